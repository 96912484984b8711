Design review
=============

The first table holds the findings of the design review made on the plan before design work. The second holds
the cases found later by reading the plan and the statement of work. Each row below gives the failing case, its severity,
the fix, and the test or run that covers it. A finding whose part is not built yet names its row in
``signoff/pending``, where the rule it sets is written down.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The kit's ``sub!`` floats inside sg13g2_SecondaryProtection, so a DC sweep of sg13g2_IOPadInOut4mA logs
       "singular matrix", finishes, and reports 1.07 uA where the true current is 1.4 nA.
     - high
     - Every flat netlist ties ``sub!`` to iovss, and the run engine fails a run that logs "singular matrix" or
       failed gmin or source stepping.
     - ``tests/test_substrate.py`` (untied netlist raises, tied netlist gives nA), ``tests/test_engine.py``
       (singular deck raises)
   * - 2
     - With the NBTI shift patched onto the nMOS, the mV check and the aged gate compare the engine with itself,
       and at 125 C the Arrhenius factor hides an Ea read in meV as eV.
     - high
     - An 85 C reference profile with hand-computed shifts for named devices, a gate-source count against the
       CDL, and direct runs from the hand-computed sources.
     - ``tests/test_ageing_reference.py``, ``tests/test_aged_direct.py``, sign-off faults ``nbti_on_nmos`` and
       ``ea_mev_as_ev`` (see Ageing engine below)
   * - 3
     - A disabled sg13g2_IOPadTriOut16mA pad into a capacitor never crosses 50 %, and an enable arc starts from a
       floating pad at 0.17 to 1.19 V.
     - high
     - Enable arcs start on the opposite rail by an initial condition. Disable arcs are measured into 1 kohm to
       the opposite rail until the pad leaves its driven level by 5 % of iovdd, and their transition tables
       repeat the delay. A trial run found that sign-off's own decks also start an enable on the opposite rail,
       and leave disable arcs unsimulated.
     - ``tests/test_three_state.py`` (enable and disable by hand and against plain ``ngspice -b`` runs, a pad
       that never crosses names the arc and point), unseen points and kit median of every enable and disable
       table in ``knage check``
   * - 4
     - The charge method on a driven sg13g2_IOPadOut4mA counts driver current and gives a C_comp of 1.08 pF
       against 0.13 pF by AC.
     - high
     - C_comp from a small-signal AC run, driven states averaged for Output pads, driver off otherwise.
     - ``knage ibis`` (C_comp with the driver off against the charge of a ramp on the pad, within 0.13 % on
       four pads at typ), ``samples/ibis/sg13g2_IOPadOut4mA.md`` (0.1295 pF at typ)
   * - 5
     - The run time first measured was that of a stalled transient, and the CI sample came to about 72 minutes.
     - high
     - A step study per arc class sets the maximum step, the ``dantenna`` copy without ``tt`` removes the stall,
       and the README keeps a measured CI time table.
     - ``samples/step_study.md`` from ``knage steps``, ``tests/test_steps.py`` (step guard at one point),
       ``samples/antenna_transform.md``, CI time table in the README
   * - 6
     - Attributing a faster aged arc by one run per pMOS per point would take 15 to 54 CPU-hours.
     - high
     - Devices sharing a gate net and stress form one group, one attribution run per group at the largest
       speed-up, with the step study's noise printed beside it.
     - ``tests/test_ageing_attribution.py``, ``samples/faster_arcs_typ_aged.md``
   * - 7
     - A pad-in arc characterised with a ramp misreads a slow pad edge, so a timed path reads -12.7 % at 5 pF and
       -19.2 % at 10 pF.
     - high
     - The pad-in slew index reaches the slowest pad slew, and the gate is measured first with a ramp, then with
       a pad-shaped edge or one class-wide bound with this measurement as its reason. The index is the kit's
       0.12 to 3.5 ns, doubled beyond until it reaches the slowest slew of any driving pad in the committed
       libraries (9.06 ns at typ, so 7 and 14 ns are added). The arc misses the kit median on cell_rise (67.7 %),
       because the receiver trips at 0.589 V in a DC sweep and p2c switches with the pad at 1.055 V on a 3.5 ns
       ramp into 24 fF, while the kit's cell_rise is flat across input transition. It is left out of the library and
       stands in ``signoff/pending`` with that figure.
     - ``tests/test_p2c.py`` (index from the written libraries, the slowest slew in the first or the last file),
       ``tests/test_receiver_trip.py``, ``tests/test_kit_p2c_tables.py``, ``part:sta-paths`` for the timed path
   * - 8
     - Signed min < typ < max fails on correct pullup data, because IBIS pullup currents are negative.
     - medium
     - Compare magnitudes, for driver tables only, tested in both orders.
     - ``tests/test_ibis_checks.py::test_order_in_both_orders``, the order check of ``knage ibis`` on every
       driving pad (sg13g2_IOPadInOut4mA pullup -3.533, -2.085 and -5.532 mA)
   * - 9
     - OpenSTA adds the pad pin's own capacitance to the load, 5.3 % of the delay of sg13g2_IOPadInOut4mA at
       1 pF.
     - medium
     - The load index is the total net capacitance, and the deck's capacitor is the index less the pad pin
       capacitance, measured with the driver off before the arcs. The Output pads carry no pad pin capacitance,
       so there the two are equal. A trial run found that sign-off places the index as an external capacitor, so
       its slew items of the I/O pads at light loads stand as ``tool:`` rows.
     - ``tests/test_three_state.py::test_every_deck_capacitor_is_the_index_less_the_pad``,
       ``tests/test_pad_capacitance.py``, the pad capacitance against small-signal runs in ``knage check``,
       ``tests/test_flow.py`` (Output pad Liberty has no pad capacitance)
   * - 10
     - A pin held high for the whole mission has no period to simulate, and a 10 toggle/s pin would need 2e10
       time points.
     - medium
     - Stress from the DC operating points of the static states weighted by duty, plus the toggle rate times one
       simulated pair of edges.
     - ``tests/test_ageing_stress.py``, ``tests/test_ageing_edges.py`` (see Ageing engine below)
   * - 11
     - A worker that keeps every plot would hold about 76 GB, and the full library did not fit two cores.
     - medium
     - Workers save only the measured nodes and destroy each plot after measuring, and the library is built as
       per-pad jobs.
     - ``tests/test_engine.py`` (worker memory over a sweep), ``scripts/bench_engine.py``
   * - 12
     - IBIS files and histograms were to be committed.
     - medium
     - Everything generated stays in ``build/``, and only small Liberty samples and short reports are committed.
     - ``tests/test_repository.py`` (no tracked file over 200 kB, nothing under ``build/``); the IBIS files
       (about 0.5 MB a pad) stay in ``build/out/ibis`` and only ``samples/ibis/<cell>.md`` is committed
   * - 13
     - The cache key missed the OSDI files and the ``.spiceinit``, and a temperature below absolute zero was
       accepted.
     - low
     - The key hashes every kit model file, OSDI file and the ``.spiceinit``, the included netlist and the
       ngspice version. A temperature at or below absolute zero fails in the profile reader.
     - ``tests/test_engine.py`` (a changed netlist simulates again), ``tests/test_ageing_profile.py``

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The field-scaled shift of an hv pMOS at 3.3 V and 125 C for 10 years is 38 mV, the shift of a 1.97 nm
       oxide. Equal field traps equal charge, and the threshold shift is that charge over Cox, so the 6.95 nm
       device shifts about 133 mV. Every check uses the same law and passes.
     - high
     - Multiply the field-scaled shift by tox_dev/tox_lv in the engine, the hand-computed reference and the
       report.
     - ``tests/test_ageing_law.py::test_kit_oxide_thickness``, ``tests/test_ageing_reference.py``
   * - 2
     - sg13g2_IOPadInOut4mA used as an input for the whole mission floats in the operating point, so the stress
       lands on the receiver transistors of the wrong level.
     - high
     - Static states with the pad driven high and low from outside, weighted by the pad pin's own high duty.
     - ``tests/test_ageing_receiver.py::test_pad_held_stresses_the_pmos_with_a_low_gate`` (pad held high and
       low, both I/O pads and sg13g2_IOPadIn)
   * - 3
     - Playback loads keep the pad between the rails, so a doubled clamp table or a power clamp referenced to
       ground passes every check.
     - high
     - power_clamp referenced to Vcc, and the pad forced to -1 V and Vcc + 1 V in the transistor netlist and in
       a playback of the written file.
     - the clamps check of ``knage ibis`` (every pad, column, state and driver state, tables read extended and
       held), ``tests/test_ibis_clamps.py`` (a doubled GND Clamp and a ground-referenced POWER Clamp fail on a
       copy of the written sg13g2_IOPadIn file)
   * - 4
     - At 50 million toggles per second and 50 % duty, the static states already weight the whole mission, so
       adding the edge integral gives S = 1.5 against a worst case of 1.0.
     - high
     - Integrate only the stress above the static stress around each edge, and scale the pair's total by half
       the toggle rate.
     - ``tests/test_ageing_edges.py::test_no_shift_above_worst_case``

Repairs to the first cells
--------------------------

These faults were shown in copies of the project after the Output pads landed. Each was repaired at its cause,
with a test that fails before the repair.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The c2p capacitance gate compared the charge method with itself at other points, so a charge multiplied
       by 1.3 passed ``knage check``, sign-off (which compares capacitance within a factor of 1.35) and every test.
     - high
     - ``knage check`` compares the Liberty's charge figure with a second method, small-signal runs integrated
       along a path that keeps the level shifters out of their latch (iovdd lowered to 0.5 V while c2p swings),
       with a bound of 2 %. The two differ by under 0.1 % at typ.
     - ``tests/test_capacitance.py`` (complex vectors, capacitors by hand, the path arithmetic),
       ``tests/test_gates.py::test_capacitance_methods_just_past_the_bound``,
       ``tests/test_flow.py::test_sample_capacitance_against_small_signal``
   * - 2
     - A swapped threshold of one edge, the slew thresholds of the other edge or a reversed ramp order passed every
       test, because the tests used equal thresholds for every edge.
     - high
     - The measurement tests use thresholds that differ per edge and kind (input 40/60, output 45/55, slew 20/80
       rising and 15/85 falling), and the ramp of each edge has its own test.
     - ``tests/test_measure.py``, ``tests/test_c2p.py``, ``tests/test_liberty_header.py`` (each swap planted
       alone in a copy fails at least one test)
   * - 3
     - ``tests/test_substrate.py`` accepted any current below 10 nA, zero included.
     - medium
     - The tied pull-up current is compared with a plain ``ngspice -b`` run of the same deck within 1 %, and must
       lie within 20 % of -1.45 nA, so zero or twice the figure fails.
     - ``tests/test_substrate.py``
   * - 4
     - The unseen-point bound, the step study and the reports assumed a time unit of 1 ns, so a 1 ps header failed
       a good model and a 1 us header passed a 20 % error.
     - high
     - The 2 ps floor and every reported figure are converted from the unit that the header states.
     - ``tests/test_gates.py::test_bound_in_the_header_unit`` (1 ps, 1 ns and 1 us headers),
       ``tests/test_steps.py``, ``tests/test_antenna.py``
   * - 5
     - ``slew_derate_from_library`` was read and copied but never applied, so a derate of 0.5 would have put the
       input index and slew tables off by a factor of 2.
     - medium
     - A ramp's slew-threshold crossings lie the index times the derate apart, and a written transition is the
       measured slew over the derate.
     - ``tests/test_c2p.py`` (derate 1 and 0.5 on a 1 ps header)
   * - 6
     - With ``fall_transition`` removed from both written files, ``knage check`` judged three tables per cell and
       passed.
     - high
     - Every table of the c2p to pad arc must be present in the written and the kit files; a missing table or arc
       fails with the file, cell, arc and table.
     - ``tests/test_gates.py::test_missing_table_fails``, ``test_missing_arc_fails``,
       ``test_check_fails_on_a_written_liberty_without_a_table``
   * - 7
     - The pending-list rules accepted a gate under another name, for example ``part:unseen-points  worst 7 %``.
     - high
     - A row whose key or reason names a gate's subject (unseen, median, path, arc, reference) and whose reason
       states a measured miss is refused; a left-out cell row must still name its error.
     - ``tests/test_pending.py``
   * - 11
     - ``pytest`` alone failed when ``PDK`` was not exported, because the machine's default kit is another one.
     - low
     - The test session sets ``PDK=ihp-sg13g2`` and defaults ``PDK_ROOT``, as the build does.
     - ``tests/conftest.py``, ``tests/test_session.py``
   * - 8
     - A worker that waited for its number fell back after 10 seconds to a folder named after its process, a
       limit by seconds.
     - low
     - Workers take their number from a shared counter as the pool starts, and a number past the pool's size
       fails at once.
     - ``tests/test_engine.py::test_run_folders_are_handed_out_by_count``,
       ``test_results_keep_job_order`` (folders worker0 and worker1 only)
   * - 9
     - When ngspice exited during a point, the error of ``destroy all`` replaced the one that named the deck and
       the point.
     - medium
     - Plots are destroyed only on an instance that has not exited, so the first error stands.
     - ``tests/test_engine.py::test_exited_ngspice_keeps_the_first_error``
   * - 10
     - The cache key left out the failure patterns and the modules that a measurement imports, so a stricter
       failure rule kept old points.
     - medium
     - The key hashes the failure patterns and the source of every module that the measure's module imports,
       other than the standard library and installed packages.
     - ``tests/test_engine.py::test_failure_rules_and_imported_measure_code_change_the_key``
   * - 12
     - ngspice 45's ``reset`` re-parses and expands the whole circuit at every point, 35 to 45 ms of the
       engine's 60 to 70 ms overhead per point, so the models were not loaded once per session.
     - medium
     - A c2p point changes the loaded circuit with ``alter`` on ``cext`` and on ``@vc2p[pwl]``. ``alterparam``
       and ``reset`` stay only for deck parameters. The written Liberty of both Output pads is unchanged to the
       last printed digit.
     - ``tests/test_engine.py::test_alters_change_the_loaded_circuit_without_reset`` (altered points against
       each point's own deck in ``ngspice -b``), ``[[rebuilt]]`` on the committed samples
   * - 13
     - The benchmark paired the engine on 100 grid points with ``ngspice -b`` on 10 other points, and divided
       by an analysis time measured under contention.
     - low
     - Both run the same 100 points. The pure analysis time comes from the one-worker run, taken as the step
       of ngspice's summed analysis time, because the circuit is no longer reset between points.
     - ``scripts/bench_engine.py``
   * - 14
     - ``flow.py`` was both orchestration and a library that the step and antenna studies imported, so data
       climbed back up between stages.
     - low
     - The kit and corner helpers moved below the stages (``knage.kit``, ``knage.decks``,
       ``Header.thresholds``), ``flow.py`` only orchestrates, and the studies live in ``knage.studies``.
     - README design table, the import lines of each package
   * - 15
     - The c2p charge window was chosen by comparing sample times with the edge time, so a breakpoint that
       landed one rounding step early dropped the first segment of the edge (0.23 % of the charge at one point).
     - low
     - The window is cut at the exact edge times by interpolation.
     - ``tests/test_measure.py::test_charge_window_cut_at_exact_times``

Ageing engine
-------------

These rows cover the findings of the second and third review rounds and the first-round findings whose part is the
ageing engine. The numbering follows the design review's own list.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 2
     - With the NBTI shift on the nMOS, or Ea read in meV as eV, the checks compared the engine with itself.
     - high
     - An 85 C reference profile with hand-computed worst-case shifts, a named nMOS at 0 mV in duty-cycle mode,
       a gate-source count against the CDL, and direct runs from the hand-computed sources that hold both the
       aged delay and the aged shift.
     - ``tests/test_ageing_reference.py``, ``tests/test_aged_direct.py``, sign-off faults ``nbti_on_nmos`` and
       ``ea_mev_as_ev``
   * - 6
     - Attributing a faster aged arc by one run per pMOS per point would take CPU-hours.
     - high
     - Devices sharing a gate net and shift form one group; at the point of largest speed-up each group's shift is
       applied alone, runs bounded by groups times faster arcs, with the step study's noise printed beside it.
     - ``tests/test_ageing_attribution.py``, ``knage check --corner typ_aged``, ``samples/faster_arcs_typ_aged.md``
   * - 10
     - A static pin has no period to simulate.
     - medium
     - Stress from the DC operating points of the static states weighted by duty, plus half the toggle rate times
       the excess of one simulated pair of edges; exact for a toggle rate of 0.
     - ``tests/test_ageing_stress.py::test_simulated_static_stress_by_hand``,
       ``tests/test_ageing_edges.py::test_static_pin_equals_the_static_part_exactly``,
       ``test_excess_of_a_known_ramp_by_hand``
   * - 13
     - The field-scaled shift of a thick-oxide pMOS is the shift of a 1.97 nm oxide.
     - high
     - The shift is multiplied by tox_dev/tox_lv, with both thicknesses read from the kit's PSP parameter files.
     - ``tests/test_ageing_law.py`` (oxide thickness from the kit), ``tests/test_ageing_reference.py``
   * - 16
     - Adding the whole edge integral to the static states counts edge time twice.
     - high
     - Only the excess over the static states' step model in the same window is added, times half the toggle rate.
     - ``tests/test_ageing_edges.py::test_no_shift_above_worst_case`` (5e7 toggles per second),
       ``test_pair_times_half_the_toggle_rate_by_hand``, the whole-window case of the hand test
   * - 14
     - sg13g2_IOPadInOut4mA used as an input for the whole mission floated in its operating point, so the stress
       landed on the wrong receiver pMOS.
     - high
     - While the driver is off, the board holds the pad high and low in two static states weighted by the pad's
       own high duty, and sg13g2_IOPadIn has only these two states.
     - ``tests/test_ageing_receiver.py::test_pad_held_stresses_the_pmos_with_a_low_gate``,
       ``tests/test_ageing_pads.py::test_every_static_state_converges``
   * - 17
     - Each corner aged at its own supplies showed 58 % of the ageing at the slow corner.
     - high
     - The profile states the mission's supplies, and one set of shifts ages every corner's twin.
     - ``knage.ageing.stage.age_pad`` writes every aged corner from one mapping, and ``samples/ageing_slow_aged/``
       and ``samples/ageing_fast_aged/`` from ``make`` hold the same shifts as ``samples/ageing_typ_aged/``
   * - 18
     - Counting gate sources against CDL instances fails five pads, because the CDL draws a driver as one device
       with many fingers.
     - high
     - The written aged netlist is read back and its pMOS gate sources are counted against the CDL's sum of
       fingers per kind, with none on nMOS.
     - ``tests/test_aged_netlist.py`` (all six pads), the ageing stage on every build
   * - 19
     - Worst case has no single hv figure, because the receiver's hv pMOS sits on vdd.
     - high
     - Three hand-computed figures, hv on iovdd, hv on vdd and lv on vdd, chosen by model and bulk net.
     - ``tests/test_ageing_reference.py::test_hand_reference``, ``tests/test_aged_direct.py``
   * - 20
     - c2p is undefined while the driver is off.
     - medium
     - The driver-off states are split by c2p with its own duty. c2p keeps toggling while the driver is off, so
       its edges are simulated with the driver on and off, weighted by the enable duty and its complement.
     - ``tests/test_ageing_stress.py::test_three_state_and_io_states``, ``test_three_state_and_io_edge_runs``,
       ``test_weighted_runs_by_hand``, ``tests/test_ageing_pads.py::test_every_static_state_converges``
   * - 21
     - An activation energy typed in the wrong unit, a negative one or -273.15 C were accepted.
     - medium
     - 10 to 3000 meV and a temperature above absolute zero, each an error naming the file and field.
     - ``tests/test_ageing_profile.py`` (a case just past each limit)

Slow and fast corners
---------------------

These faults were met while the slow and fast corners were built. Each was repaired at its cause, with a test or
run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The enable arc of sg13g2_IOPadInOut4mA at slow (0.17 ns, 7 pF) stopped with "timestep too small" at its own
       25 ns stop time, in the engine and in plain ``ngspice -b``; 24, 26 and 27 ns stalled too, and 25.0125 ns
       ran through.
     - high
     - A transient whose only failure is a stall on its own stop time runs once more half a step longer. The
       measurement still ends at the job's stop time.
     - ``tests/test_engine.py::test_stall_on_the_stop_time_runs_half_a_step_longer``, the slow build of every pad
   * - 2
     - At slow the small-signal path of sg13g2_IOPadTriOut16mA and sg13g2_IOPadInOut4mA failed its operating point
       where neither driver holds the pad, because 0.9 nA of clamp leakage at 125 C lifts a pad held through
       1 Gohm.
     - high
     - The small-signal decks hold an undriven pad through 10 Mohm, which carries only real current. The typ
       figures are unchanged to 1e-10 %.
     - ``tests/test_capacitance.py`` (the slow c2p path against its charge, the hold just past its limit)
   * - 3
     - Sign-off's point between grid points of the pad to p2c arc of sg13g2_IOPadIn at slow (1.8 ns, 72 fF)
       read -84.8 ps in the table against -77.7 ps, where cell_rise crosses zero and the bound is 2 ps.
     - high
     - The arc's input-transition index holds thirds of every kit interval from 0.6 ns, which a probe at 72 fF
       put at 0.95 ps worst against 6.3 ps on the kit's own points.
     - ``tests/test_p2c.py::test_index_refined_in_thirds_from_its_start``, ``signoff run signoff/knage.toml``
   * - 4
     - At slow, c2p fell before the 30 mA pads settled high: fall_transition of sg13g2_IOPadInOut30mA read -6.0 %
       at 0.025 ns, 1.1 pF.
     - high
     - Each c2p edge runs alone from the operating point.
     - ``tests/test_settled_fall.py``, ``tests/test_measure.py`` (still pad before the edge)

Static timing
-------------

This row covers a finding of the design review on the timing of the written three-state pads. The numbering
follows the design review's own list.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - OpenSTA gives 1.364 ns of slew at the pad of sg13g2_IOPadInOut30mA on the c2p path (0.5 ns on c2p and
       c2p_en, 1 pF on the pad), the 0 to Z transition of the disable arc, where the c2p arc gives 0.453 ns.
       ``set_case_analysis 1`` on c2p_en leaves it at 1.364 ns.
     - high
     - The disable arcs keep the kit's form, because OpenSTA warns when their transition tables are left out and
       zero tables would miss the kit median. A pad whose enable is static is timed with its enable arcs
       disabled, which ``disable_pad_enable_arcs`` in ``tcl/pads.tcl`` does, and the README says so.
     - ``tests/test_sta_three_state.py`` (pad slew both ways against the tables of three pads, a garbled line,
       a warning in the log, ``sta`` missing, a missing input and a wrong instance)

CI and budgets
--------------

This row covers a finding of the design review on the time that CI takes. The numbering follows the design
review's own list.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - Six pads at typ and typ_aged took 44 minutes of CI's hour on two cores, and one pad of each kind at slow,
       fast and their aged twins adds 40 to 48 minutes. A mixed sample can't be one sign-off configuration, and
       committed samples that CI never rebuilds go stale while CI passes.
     - high
     - ``make test`` builds a fixed sample in four sign-off configurations, one a group of cells and corners,
       sized from the measured cost of each corner-state. ``make`` builds the whole library and ``make signoff``
       judges it with ``signoff/knage.toml``. The README lists the samples that only ``make signoff`` holds.
     - the README's CI time table, from a clean-clone ``.ci/run`` on two cores

IBIS writer
-----------

These rows cover the design review's finding on the IBIS checks. The numbering follows the design review's own
list.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - The aged-shift gate sat below its own noise, and the IBIS model's own error at a load must stay the same
       fresh and aged to within 2 ps.
     - high
     - Fresh and aged waveforms use the same fixtures and step, and the fixture study scores the difference
       between the aged and the fresh model's delay error on each tuning load and column, preferring a pair
       within 2 ps among the pairs within the bound. The direct pair of the aged-shift gate belongs to the
       calculator.
     - ``samples/fixture_study.md`` (aged shift of every pair), ``knage fixtures``; the gate itself stands as
       ``part:delay-calculator``
   * - 25
     - The swap of pullup and pulldown on sg13g2_IOPadOut30mA was caught only by its playback, which the
       planning probe expects to miss at 2 pF, and the ordering test does not see a swap.
     - medium
     - The written file is read back and every pullup, pulldown and clamp column is compared with its own
       corner's DC runs, so a swap fails both tables. A second run meters each driver finger and holds the
       pullup and pulldown at one row to their own transistors.
     - ``tests/test_ibis_checks.py::test_swapped_driver_tables_fail_both``, the columns and fingers checks of
       ``knage ibis``, and sign-off's faults ``ibis_swapped_tables_columns`` and ``ibis_swapped_tables_playback``
       on sg13g2_IOPadOut30mA

One more reviewer, who had no part in the IBIS writer, read its modules, decks and written files as they stood at
commit 31c5650, before the fixes below. The reviewer ran ngspice probes on sg13g2_IOPadOut4mA and
sg13g2_IOPadOut30mA and a small two-waveform playback of the written files that read only their own tables. The
code after the fixes was not put to a reviewer again. The findings are numbered R1 to R7.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A file whose waveform time is 1000 times too small, or whose [Ramp] rising and falling are exchanged,
       passed all 60 checks of sg13g2_IOPadOut30mA, because no check held waveform time against anything.
     - high
     - The first fixture of each edge at typ runs again with its own measurement, and the file's delay and
       20 to 80 % time must lie within 3 %. [Ramp] dt must lie within 10 % of its waveform's 20 to 80 % time,
       and dV within 5 % of the swing that the I-V tables give into the fixture.
     - the timing and ramp checks of ``knage ibis`` (worst 0.38 % on the six pads),
       ``tests/test_ibis_checks.py::test_ramp_against_waveform_and_tables`` (exchanged ramp fails)
   * - R2
     - A bound of 1 % of Vcc on the waveform ends passed an aged sg13g2_IOPadOut4mA model that carried the fresh
       waveforms (7.6 mV off on a 0.2 V swing), where the worst real end lies 0.82 mV off.
     - medium
     - The bound is 0.1 % of Vcc.
     - ``tests/test_ibis_checks.py::test_end_points_just_inside_and_past_the_bound``
   * - R3
     - The same 30 mA driver gets C_comp 0.906 pF driven on sg13g2_IOPadOut30mA and 0.236 pF with the driver off
       on sg13g2_IOPadInOut30mA, and in the probe playback that choice moved the rising slew error at 2 pF from
       7.5 % to 19.3 %.
     - medium
     - The rule of the plan stands: driven states on an Output pad, the driver off on the others, because the
       same model is the pad's receiver or bus load. The fixture study also scores each three-state and I/O pad
       with C_comp over its driven states, for the record.
     - ``samples/fixture_study.md`` (both C_comp figures per pad, edge and pair)
   * - R4
     - The shared voltage column ran from -3.3 to 6.6 V, 0.6 V short of the fast corner's own -Vcc and 2 Vcc,
       and a simulator's extension read 2.4 % low at -3.6 V.
     - low
     - The column runs from -3.6 to 7.2 V, in 0.1 V rows up to 3.6 V and 0.2 V rows above (91 rows).
     - ``tests/test_ibis_tables.py::test_table_rows_from_minus_vcc_to_twice_vcc``, the columns check of
       ``knage ibis``
   * - R5
     - Vinl and Vinh fell on the 5 mV sweep grid (0.5800 and 0.5989 V where a 0.1 mV sweep gives 0.5848 and
       0.5928 V), and the second run used the same grid.
     - low
     - The receiver sweep steps by 0.5 mV, and the second run by 0.2 mV around the switching point.
     - ``tests/test_ibis_receiver.py`` (0.5846 and 0.5929 V against ngspice's 0.5847 and 0.5928 V)
   * - R6
     - The C_comp of the Output pads, averaged over both driven states, has no second method.
     - low
     - Not built; the charge method counts driver current on a driven pad.
     - ``case:ccomp-driven-second-method``
   * - R7
     - C_comp min, typ and max are not in numeric order (0.925, 0.906 and 0.894 pF on sg13g2_IOPadOut30mA), and
       a board designer reads only the file.
     - low
     - The file's notes say that the min and max columns come from the slow and fast corners.
     - ``knage ibis`` notes, README section IBIS

A swap of pullup and pulldown inside the table stage made the end-point solution raise and stop the run without a
report. The end-point and ramp checks now record such a case as a failed check.

IBIS playback
-------------

The playback, the fixture study, the clamp check and the split of the clamp tables change the plan's IBIS writer.
One more reviewer, who had no part in them, read the requirements, the plan's IBIS sections, the changed modules,
decks, load lists and fault patches as they stood before the fixes below, and ran probes on copies of the written
files and of ``src``. The reviewer did not run ``knage ibis`` or a playback on the unseen loads. The findings are
numbered P1 to P7. The row P8 comes from a test written with the clamp split, and P9 from a reading of the
change before it landed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - An Output pad's clamps carry about 0.08 mA against about 35 mA of driver at -1 V and Vcc + 1 V, so a
       doubled GND Clamp or a ground-referenced POWER Clamp on sg13g2_IOPadOut30mA failed 0 of 12 points of the
       clamp check.
     - high
     - An Output pad's clamps are also judged alone, Ku and Kd at 0, against sg13g2_IOPadIn's DC netlist at the
       same corner, from which they come.
     - the clamps check of ``knage ibis``, ``tests/test_ibis_clamps.py``
   * - P2
     - A playback miss listed in ``signoff/pending`` hid every other miss smaller than the listed figure: a
       second load at +6.6 % passed beside a listed +6.70 %.
     - high
     - A listed edge passes only when its row holds the whole verdict, figure and count of misses, and a listed
       edge that passes fails so that the row is removed.
     - ``tests/test_playback_gate.py::test_listed_miss_passes_only_with_its_own_figure``
   * - P3
     - A build played back on the tuning loads wrote reports that called them unseen, under a command line
       without ``--loads``.
     - high
     - The command line names any other load list, and the report calls only ``tests/cases/unseen_loads.toml``
       unseen.
     - ``knage ibis`` reports, ``samples/ibis/*.md``
   * - P4
     - The committed study came from an earlier code that scored typ only, and its chosen pairs missed the
       tuning loads in the min and max columns.
     - medium
     - The study scores every column, fresh and aged, and ``decks/fixtures.json`` and
       ``samples/fixture_study.md`` are written by one run.
     - ``knage fixtures``
   * - P5
     - A C_comp chosen over the driven states would put 3.9 times the pad's input capacitance on an I/O model's
       receiver (0.924 against 0.236 pF on sg13g2_IOPadInOut30mA), and the charge check would not see it.
     - medium
     - The plan's rule stands for the file, and the driven figure is scored for the record only (R3).
     - ``samples/fixture_study.md``
   * - P6
     - A played-back edge that never crosses its threshold aborted the whole batch, so the fault with its time
       axis in ps was caught only as one "can't play back" for the pad, and its falling edge was never judged.
     - medium
     - A failed pair runs again alone and fails only its own edge. Each detector of each fault is its own
       ``[[fault]]`` entry, whose ``says`` names the failed check and edge.
     - sign-off's faults ``ibis_swapped_tables_columns``, ``ibis_swapped_tables_playback`` and
       ``ibis_ns_as_ps_playback``
   * - P7
     - The committed pad reports still showed 50 ohm fixtures and no playback or clamp check.
     - low
     - Rebuilt from the run on the unseen loads.
     - ``[[rebuilt]]`` of ``samples/ibis/sg13g2_IOPadOut30mA.md`` in CI, ``make signoff`` for the others
   * - P9
     - A playback miss stood in ``signoff/pending`` while its file stayed in ``build/out/ibis``, so a board
       designer could take a model that misses the bound, where a Liberty arc that misses is left out.
     - medium
     - A model whose edge misses playback and stands in the list is moved to ``build/left_out/ibis``, where only
       playback and the fixture study read it, and its report says so. An ``ibis:`` row must say it is left out.
     - ``knage ibis`` (sg13g2_IOPadOut30mA and sg13g2_IOPadInOut30mA), ``tests/test_pending.py::test_ibis_miss_rows``
   * - P8
     - Split by pin voltage, the clamp sum is exact inside each column's own -Vcc to 2 Vcc, but on the rows
       past the other table's end (min below -3.6 V and above 6.6 V) it depends on how a tool reads past a
       table's end.
     - low
     - Not built; both tables would need rows from -4.2 V.
     - ``tests/test_ibis_tables.py::test_clamp_sum_on_every_row`` (expected failures),
       ``case:clamp-sum-past-column-range``


Delay calculator
----------------

The calculator, its three checks and the compiled kernel change the plan's delay calculator, which named SciPy's
stiff solvers first. One more reviewer, who had no part in them, read the requirements, the plan's calculator and
gate sections, the new modules, tests and Tcl, and ran probes on copies of ``src`` and of the written files: about
260 playback runs, 30 transistor runs and the benchmark on sg13g2_IOPadOut4mA. The reviewer did not run the
aged-shift check at slow or fast, CI or sign-off. The findings are numbered C1 to C14.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The aged model's mission was matched as a substring of its description, so a 5-year profile took the
       15-year model, and the check refused fresh answers for a profile that plays no part in them.
     - high
     - The description must equal the profile's mission and the notes must name the profile's file and mission,
       on aged corners only. The file does not carry the profile's other fields (mode, activation energy, rates).
     - ``tests/test_calc_checks.py::test_aged_model_of_another_mission_is_refused``,
       ``case:calc-mission-fields``
   * - C2
     - A ladder with a section R near zero (``--load=10p,10p,20``, R typed as 10 pF) gave a rising slew 15 %
       short with no error, because the trapezoidal steps ring on a section far faster than the step.
     - high
     - A section below 1 mohm is refused with its field named. At 1 mohm a 20-section ladder gives the plain C
       answer within 0.2 ps.
     - ``tests/test_calc.py::test_ladder_at_the_resistance_floor_is_a_plain_c_load``, ``tests/test_loads.py``
   * - C3
     - Putting the whole board capacitance on the first node of the SPEF passed every test, and moved OpenSTA's
       ladder delays by 65 to 168 ps.
     - medium
     - The SPEF test checks each node's C/n and each section's R/n.
     - ``tests/test_calc_spef.py::test_text_of_each_load``
   * - C4
     - The benchmark's ratio leaves out the file read and the Ku and Kd solve (68 times with them on
       sg13g2_IOPadOut4mA), and one ``knage calc`` call takes about 2 s, mostly reading the PDK's Liberty header.
     - medium
     - Not changed. The README gives both ratios and the cost of one call.
     - ``scripts/bench_calc.py``, README section Delay calculator
   * - C5
     - The transistor check ran on the five playback loads only, with no 20-section ladder, and an answer far
       outside the checked loads was not flagged.
     - medium
     - ``tests/cases/calc_loads.toml`` adds a 20-section ladder and a higher series R per pad group, and an answer
       outside the checked span of C or R is flagged.
     - ``knage calc-check``, ``flow.calc``
   * - C6
     - The answer did not say that delay and slew are taken at the pad pin, where R plus C reads shorter than C
       alone (4.98 against 5.20 ns).
     - medium
     - The answer names the pad pin for both figures.
     - ``tests/test_calc_checks.py::test_calc_answers_from_a_written_file``
   * - C7
     - The OpenSTA check passed with no C load to judge.
     - medium
     - A check that judges no edge fails the pad.
     - ``flow.calc_check``
   * - C8
     - CI runs the calculator checks on sg13g2_IOPadOut30mA only, whose IBIS file is left out for its rising edge.
     - medium
     - Not changed, for CI's time. Its falling edge passes and is judged in CI; ``make`` runs all five driving
       pads.
     - ``make calc``
   * - C9
     - A written file with C_comp doubled passes the transistor check on sg13g2_IOPadTriOut16mA (+4.25 % against 5 %).
     - low
     - Not changed here; the bound is the specification's. A second C_comp method is ``case:ccomp-driven-second-method``.
     - ``case:ccomp-driven-second-method``
   * - C10
     - A 12.5 ps offset on every delay passed every test, because the tests called the kernel and not the answer.
     - low
     - The answer from a written file is compared with a second simulation (RK45) of the same driver within
       0.5 ps.
     - ``tests/test_calc_checks.py::test_answer_against_second_simulation``
   * - C11
     - The ladder's R and C split per section was not tested.
     - low
     - Tested.
     - ``tests/test_calc.py::test_ladder_splits_r_and_c_with_c_comp_at_the_pad``
   * - C12
     - A legal 200 kohm, 20 nF ladder needed 8e9 steps, which wrapped in the kernel's integer.
     - low
     - A run longer than 2,000,000 steps is refused with the load named.
     - ``tests/test_calc.py::test_run_past_the_step_limit_is_refused``
   * - C13
     - Comments cited a test that does not exist, a kernel test claimed clamps that never conducted, the answer
       took its input transition from the PDK rather than the file, and the report's command line dropped options.
     - low
     - Mended. The transition is read from the file's notes and checked against the PDK's in ``calc-check``.
     - ``tests/test_calc.py::test_kernel_against_python_reference``
   * - C14
     - A swap of rise and fall thresholds could not be caught, since the PDK's are symmetric.
     - low
     - A test header with unequal thresholds per edge.
     - ``tests/test_calc.py::test_thresholds_follow_the_edge``
