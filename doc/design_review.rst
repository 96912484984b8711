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
     - ``part:ageing-engine``, ``part:fault-nbti-on-nmos``, ``part:fault-ea-mev-as-ev``
   * - 3
     - A disabled sg13g2_IOPadTriOut16mA pad into a capacitor never crosses 50 %, and an enable arc starts from a
       floating pad at 0.17 to 1.19 V.
     - high
     - Enable arcs start from the opposite rail by an initial condition, disable arcs are measured into a pull
       resistor, both checked against sign-off's own decks.
     - ``part:sg13g2_IOPadTriOut16mA``
   * - 4
     - The charge method on a driven sg13g2_IOPadOut4mA counts driver current and gives a C_comp of 1.08 pF
       against 0.13 pF by AC.
     - high
     - C_comp from a small-signal AC run, driven states averaged for Output pads, driver off otherwise.
     - ``part:ibis``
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
     - ``part:ageing-engine``
   * - 7
     - A pad-in arc characterised with a ramp misreads a slow pad edge, so a timed path reads -12.7 % at 5 pF and
       -19.2 % at 10 pF.
     - high
     - The pad-in slew index reaches the slowest pad slew, and the gate is measured first with a ramp, then with
       a pad-shaped edge or one class-wide bound with this measurement as its reason.
     - ``part:sg13g2_IOPadIn``, ``part:sta-paths``
   * - 8
     - Signed min < typ < max fails on correct pullup data, because IBIS pullup currents are negative.
     - medium
     - Compare magnitudes, for driver tables only, tested in both orders.
     - ``part:corner-slow``, ``part:corner-fast``, ``part:ibis``
   * - 9
     - OpenSTA adds the pad pin's own capacitance to the load, 5.3 % of the delay of sg13g2_IOPadInOut4mA at
       1 pF.
     - medium
     - The load index is the total net capacitance, and the deck's capacitor is the index less the pin
       capacitance. The Output pads carry no pad pin capacitance, so there the two are equal.
     - ``tests/test_flow.py`` (Output pad Liberty has no pad capacitance), ``part:sg13g2_IOPadTriOut16mA``
   * - 10
     - A pin held high for the whole mission has no period to simulate, and a 10 toggle/s pin would need 2e10
       time points.
     - medium
     - Stress from the DC operating points of the static states weighted by duty, plus the toggle rate times one
       simulated pair of edges.
     - ``part:ageing-engine``, ``case:edge-stress-twice``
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
     - ``tests/test_repository.py`` (no tracked file over 200 kB, nothing under ``build/``)
   * - 13
     - The cache key missed the OSDI files and the ``.spiceinit``, and a temperature below absolute zero was
       accepted.
     - low
     - The key hashes every kit model file, OSDI file and the ``.spiceinit``, the included netlist and the
       ngspice version. The profile reader is not built yet.
     - ``tests/test_engine.py`` (a changed netlist simulates again), ``part:ageing-engine``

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
     - ``case:thick-oxide-shift``
   * - 2
     - sg13g2_IOPadInOut4mA used as an input for the whole mission floats in the operating point, so the stress
       lands on the receiver transistors of the wrong level.
     - high
     - Static states with the pad driven high and low from outside, weighted by the pad pin's own high duty.
     - ``case:receiver-static-states``
   * - 3
     - Playback loads keep the pad between the rails, so a doubled clamp table or a power clamp referenced to
       ground passes every check.
     - high
     - power_clamp referenced to Vcc, and the pad forced to -1 V and Vcc + 1 V in the transistor netlist and in
       a playback of the written file.
     - ``case:clamp-check``
   * - 4
     - At 50 million toggles per second and 50 % duty, the static states already weight the whole mission, so
       adding the edge integral gives S = 1.5 against a worst case of 1.0.
     - high
     - Integrate only the stress above the static stress around each edge, and scale the pair's total by half
       the toggle rate.
     - ``case:edge-stress-twice``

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
