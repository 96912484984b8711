# knage

knage characterises the SG13G2 I/O pads of the ihp-sg13g2 kit in ngspice, ages them for a mission, and writes the
models that board and chip timing tools read. You give it the kit and a mission profile. It gives you a small
Liberty file per pad and corner and an IBIS file per pad, each fresh and aged, and the delay and slew of the pad
into your board load.

Every number in a written model comes from an ngspice run of the kit's own pad netlist with the kit's own device
models. The kit's shipped Liberty is read only for its header (units, thresholds, voltage maps) and as the
reference that the tables are compared with. The kit ships no ageing data, so the aged pads carry threshold
shifts from a published power law, and every ageing report says so.

## Set-up

You need the tools below on your PATH and the kit under `PDK_ROOT` (default `/opt/pdk`).

| tool | used for |
| --- | --- |
| ngspice 45 with libngspice | every simulation, through the shared library and in batch runs |
| OpenSTA (`sta`) | reading every written Liberty with no warning, and the three-state slew test |
| Yosys | reading every written Liberty |
| `signoff` | the project's sign-off; a result is signed off only when its last line reads SIGNOFF PASS |
| Python 3.11 | the `knage` package, with NumPy, SciPy, liberty-parser and pyibis-ami (the second IBIS reader) |
| gcc | the delay calculator's kernel, compiled on first use into `~/.cache/knage` (or `$XDG_CACHE_HOME/knage`) |

Three commands set you up and run the work. The first one also makes the virtual environment `.venv` and installs
the package into it.

```
make            # characterise all six pads at every corner and state, check them and write the samples
make signoff    # judge all of it with signoff/knage.toml
make test       # tests, and the CI sample built, gated and signed off afresh, which CI runs
```

`make` writes `build/out/lib/<corner>/<cell>.lib` for the six corners below and the IBIS file of each pad (`make
ibis` alone, once the aged netlists exist), runs the delay calculator's checks on every driving pad (`make calc`),
and copies each Liberty, ageing summary, faster-arc summary and IBIS
report over its committed sample in `samples/`. `git diff` then shows you what a change
moved. `make signoff` compares the committed samples with the build, so run it after `make`. You can narrow
either with `CELLS="..."` and `CORNERS="..."`, keeping each aged corner after its fresh one, but sign-off then
needs a configuration that names the same cells and corners. The build sets `PDK=ihp-sg13g2` for every run,
because the machine's default kit is another one.

`make test` builds a fixed sample afresh, because the whole library does not fit CI's hour on two cores. Each
group of the sample has its own sign-off configuration, since sign-off judges every cell of a configuration at
every corner of it.

| group | cells | corners | configuration |
| --- | --- | --- | --- |
| Output and three-state pads | sg13g2_IOPadOut30mA, sg13g2_IOPadTriOut16mA | typ, typ_aged | `signoff/knage-ci-typ.toml` |
| I/O pad | sg13g2_IOPadInOut4mA | typ | `signoff/knage-ci-inout.toml` |
| heavy driver | sg13g2_IOPadOut30mA | slow, slow_aged, fast, fast_aged | `signoff/knage-ci-out30.toml` |
| receiver | sg13g2_IOPadIn | slow, fast | `signoff/knage-ci-in.toml` |

The sample also writes and checks the IBIS file of sg13g2_IOPadOut30mA, whose columns need all six corner-states,
runs the delay calculator's checks on it, and sign-off holds `samples/ibis/sg13g2_IOPadOut30mA.md` equal to its build. Every pad kind is in the sample. CI
therefore holds only these committed samples equal to their build. The IBIS reports of the other five pads are
held only by `make signoff`, and so are these Liberty samples:

| cell | corners held only by `make signoff` |
| --- | --- |
| sg13g2_IOPadOut4mA, sg13g2_IOPadInOut30mA | every corner |
| sg13g2_IOPadTriOut16mA | slow, slow_aged, fast, fast_aged |
| sg13g2_IOPadInOut4mA | typ_aged, slow, slow_aged, fast, fast_aged |
| sg13g2_IOPadIn | typ, typ_aged, slow_aged, fast_aged |

The ageing and faster-arc summaries follow the Liberty of the same cell and aged corner. The study reports
(`samples/step_study*.md`, `samples/fixture_study.md`, `samples/shift_step_study.md`) and the files that they
write (`decks/steps.json`, `decks/fixtures.json`) are written only by their own commands, `knage steps`, `knage
fixtures` and `knage shiftstep`, and neither CI nor `make signoff` holds them to a build. A clean-clone `.ci/run`
on two cores with five pads at typ and typ_aged took 3,045 s while other builds shared the machine, past the 50
minutes that CI may take, so the typ group was cut to this size.

`.ci/run` runs `make test` in a fresh clone, then prints `signoff/pending`.

## Design

The work runs in one direction, and each stage writes the files that the next one reads.

| stage | command | reads | writes |
| --- | --- | --- | --- |
| netlist | `knage netlist` | kit SPICE netlist, kit CDL for the cross-check | `build/<corner>/<cell>.sp` |
| ageing | `knage age` | mission profile, fresh flat netlist | `build/out/reports/ageing_<cell>.csv`, `build/<corner>_aged/<cell>.sp` |
| extraction | `knage extract` | flat netlist, `decks/c2p_pad.sp` | `build/tables/<corner>/<cell>.json` |
| Liberty | `knage liberty` | measured tables, kit Liberty header | `build/out/lib/<corner>/<cell>.lib` |
| gates | `knage check` | written Liberty, direct ngspice runs, kit tables | `build/out/reports/*.csv`, `*.md` |

`knage build` runs netlist, extraction and Liberty, with the ageing stage first on an aged corner. Every command
takes `--corner`, `--cells`, `--build`, `--workers`, `--profile` (default `profiles/default.toml`) and `--mode`.
`knage shift` prints the shift law for one stress, so that you can check it by hand.

The package keeps one subpackage a stage. Each stage imports only the stages before it and the helpers below
them, so data never climbs back up. `tests/test_import_layers.py` checks that no module of `knage.ageing` imports
or loads a check, and that the aged checks don't import the gates that run them.

| package or module | holds |
| --- | --- |
| `knage.kit`, `knage.corners`, `knage.decks` | kit paths, the kit's header, grid and cell area, the corners, deck templates and the chosen step |
| `knage.spice` | the run engine and libngspice |
| `knage.netlist` | the flattener, the substrate tie, the antenna copy, the aged netlist and the CDL cross-check |
| `knage.ageing` | the mission profile, the shift law, static states and edges, and the naming of faster arcs |
| `knage.extract` | deck rendering, measurement and the measured tables |
| `knage.liberty` | the Liberty reader, interpolation, pad cells and the writer |
| `knage.checks` | the accuracy gates and the pending-list rules |
| `knage.studies` | the step and antenna studies, which use the stages and are used by none |
| `knage.flow` | orchestration of the stages for the command line, and nothing else |

### Pads and arcs

| cell | pad pin | arcs | step class |
| --- | --- | --- | --- |
| sg13g2_IOPadOut4mA, sg13g2_IOPadOut30mA | output | c2p to pad | c2p_pad |
| sg13g2_IOPadTriOut16mA | output, three-state | c2p to pad with c2p_en held high, c2p_en to pad `three_state_enable` and `three_state_disable` | three_state |
| sg13g2_IOPadInOut4mA, sg13g2_IOPadInOut30mA | inout | as sg13g2_IOPadTriOut16mA, plus pad to p2c | three_state, pad_p2c |
| sg13g2_IOPadIn | input | pad to p2c | pad_p2c |

`knage.extract.arcs` lists the arcs of each cell and the module that characterises each kind. Every arc is
characterised on the kit's own index grid of that arc, and the gates judge every arc that the registry lists.

The load index of every arc means the total capacitance of the net, as OpenSTA sums it, which includes the pad
pin's own capacitance. A deck's external capacitor is therefore the index less that capacitance. The pad pin
capacitance of a pad whose driver can be off is measured first, with the driver off (c2p and c2p_en low, p2c
free): a source ramps the pad from 0 to iovdd and back over 2 ns each way, and the charge it delivers, over
iovdd, gives the capacitance (the mean of both ramps). An Output pad's pad pin states no capacitance, so its
index is the external capacitor.

#### Three-state arcs

Liberty keeps these edges in the arcs' tables:

| arc | rise tables | fall tables |
| --- | --- | --- |
| `three_state_enable` | Z to 1 | Z to 0 |
| `three_state_disable` | 0 to Z | 1 to Z |

Each enable or disable run holds two copies of the pad that share the supplies and one c2p_en ramp, and each copy
gives one table.

| arc | c2p of the rise copy and the fall copy | pad before the c2p_en edge | delay | transition |
| --- | --- | --- | --- | --- |
| enable | high, low | floating, started on the opposite rail by an initial condition | c2p_en at its input threshold of vdd to the pad at its output threshold of iovdd | between the pad's slew thresholds |
| disable | low, high | driven against 1 kohm to the opposite rail | c2p_en at its input threshold of vdd to the pad leaving its driven level by 5 % of iovdd (165 mV) | repeats the delay |

The 1 kohm pull draws 3.3 mA from the far rail, less than the 4 mA rating of the weakest pad, so every driver holds
the pad on its own side of the swing until it is released, and its time constant stays at 10 ns on the largest
load index. The 5 % is counted from the driven level, so a weak driver's droop is not taken for its release. A
pad at Z has no slew of its own, because the board sets what it does next, so the disable transition tables
repeat the delay, as the kit's tables do. A three-state run whose pad never crosses its level fails with the arc,
cell, corner and point in the message. c2p_en carries the mean of its charge over swing on the enable runs'
rising edge and the disable runs' falling edge.

OpenSTA takes the worst slew of all arcs into a pin. With the library as written, the disable arc's 0 to Z and
1 to Z transitions therefore reach every path through the pad, the c2p path included. If your pad's enable is
static, time it with its enable arcs disabled, `set_disable_timing -from c2p_en -to pad [get_cells <instance>]`,
which the proc `disable_pad_enable_arcs` in `tcl/pads.tcl` does for you. `set_case_analysis` on c2p_en does not
remove them. The disable arcs keep the kit's form, because OpenSTA warns when their transition tables are left
out and zero tables would miss the kit median.

`pytest -s tests/test_sta_three_state.py` runs `tcl/three_state_slew.tcl` on the committed typ samples with
0.5 ns on c2p and c2p_en and 1 pF on the pad port, and reports the worst slew at the pad both ways. The test
checks each figure against the Liberty tables, the worst of all arcs into the pad while the enable arcs are timed
and the c2p arc's own slew once they are disabled. It gave these slews in ns.

| cell | edge | enable arcs timed | worst arc | enable arcs disabled |
| --- | --- | --- | --- | --- |
| sg13g2_IOPadInOut30mA | rise | 1.364 | `three_state_disable` (0 to Z) | 0.453 |
| sg13g2_IOPadInOut30mA | fall | 2.188 | `three_state_disable` (1 to Z) | 0.897 |
| sg13g2_IOPadInOut4mA | rise | 1.052 | `three_state_enable` (Z to 1) | 1.051 |
| sg13g2_IOPadInOut4mA | fall | 0.952 | c2p | 0.952 |
| sg13g2_IOPadTriOut16mA | rise | 1.114 | `three_state_disable` (0 to Z) | 0.469 |
| sg13g2_IOPadTriOut16mA | fall | 1.407 | `three_state_disable` (1 to Z) | 0.558 |

To run the script on your own library, set `KNAGE_LIBERTY` and `KNAGE_NETLIST` and call
`sta -no_init -exit tcl/three_state_slew.tcl`. The netlist's top module is `top` and the pad instance `ua`,
unless you set `KNAGE_TOP` and `KNAGE_INSTANCE`, and its ports c2p, c2p_en and pad carry the pad's pin names, as
in `tests/cases/sta/`.

#### Pad to p2c

The testbench `decks/pad_p2c.sp` drives the pad from an ideal source with a linear ramp between 0 and iovdd, and
the capacitor on p2c is the load index. Delay runs from the pad crossing its input threshold of iovdd to p2c
crossing its output threshold of vdd, and transitions are p2c's. On the I/O pads c2p and c2p_en are held low. The
input-transition index starts from the kit's 0.12 to 3.5 ns. Two points are added in thirds of every kit interval
from 0.6 ns, where cell_rise crosses zero and the bound shrinks to 2 ps (Design review, Slow and fast corners).
Points are added beyond 3.5 ns, each twice the one before, until one reaches the slowest slew of any driving pad
pin in the committed libraries of the corner.

| corner | slowest driving slew | pin | index ends at |
| --- | --- | --- | --- |
| typ | 9.06 ns | sg13g2_IOPadOut4mA rising into 10 pF | 7 and 14 ns |
| slow | 14.01 ns | the same | 7, 14 and 28 ns |
| fast | 6.32 ns | the same | 7 ns |

The aged corners read their own aged libraries (14.45 ns at slow_aged and 6.49 ns at fast_aged), which end on the
same points.

In a DC sweep the receiver trips at 0.589 V of the pad at typ, the same sweeping up or down and the same on all
three receiving pads, as `pytest -s tests/test_receiver_trip.py` prints. Under a ramp p2c switches later than that,
and the same run prints the pad voltage of sg13g2_IOPadIn at the instant p2c crosses vdd/2.

| input transition | pad at 24 fF | pad at 240 fF |
| --- | --- | --- |
| 0.12 ns, the kit's fastest | 3.276 V | 3.300 V |
| 3.5 ns, the kit's slowest | 1.055 V | 1.180 V |
| 14 ns, the end of the index at typ | 0.852 V | 0.895 V |

A slow rising pad therefore trips the receiver well before its 50 % point, and cell_rise turns negative from about
0.6 ns of input transition (-0.79 ns at 3.5 ns into 24 fF, in that run and in a plain `ngspice -b` run). The kit's
cell_rise at typ does not follow the input transition. Each row is the one above plus 1e-6 ns, from 0.083 ns at 24
fF to 0.234 ns at 240 fF, on all three receiving pads, as `pytest -s tests/test_kit_p2c_tables.py` prints. The fast
file is flat in the same way (0.052 to 0.151 ns), and the slow file is flat from 0.24 ns (0.130 to 0.372 ns), with
its 0.12 ns row 1.2 to 6.4 ps lower. So the arc misses the kit median on cell_rise at typ and fast, while
cell_fall, both transitions and every unseen point pass. At slow, where the kit's cell_rise is largest, it passes.

| corner | kit median of cell_rise, three receiving pads | bound | arc in the written library |
| --- | --- | --- | --- |
| typ | 67.7 % | 25 % | no |
| slow | 23.3 to 23.4 % | 25 % | yes |
| fast | 149.2 to 149.4 % | 25 % | no |

The figures come from `knage check --corner CORNER` on each pad. Where the arc is left out of the written library
of a corner and its aged twin, it stands in `signoff/pending` with that figure as `arc:CELL/CORNER/pad_p2c`. `knage liberty`
leaves out every arc that such a row names, and `knage check` still judges it on its measured tables and fails if
it passes every gate while its row stands.

### Netlist

Each pad is flattened into one subcircuit whose devices keep their hierarchical names
(`xgatelu.xpgate_levelup.xp_lvld_n_inv`). Two transforms are applied, to the project's decks and to the netlist
that sign-off simulates alike:

| transform | reason | measured effect |
| --- | --- | --- |
| `sub!` tied to iovss | the node is local in ngspice and floats inside sg13g2_SecondaryProtection, so DC sweeps go singular | `tests/test_substrate.py`: the untied pull-up sweep of sg13g2_IOPadInOut4mA fails with "singular matrix", the tied one gives 1.45 nA at 3.3 V |
| `dantenna` replaced by `dantenna_notransit` in transients | the kit's model stalls the rising c2p run of these pads at the n clamp's gate antenna ("timestep too small"), and a falling run on it ran past 5 minutes | at most 0.18 ps on any delay or slew, `samples/antenna_transform.md` from `knage antenna` |

An aged netlist (`build/<corner>_aged/<cell>.sp` and `.dc.sp`) is the same flat subcircuit with one DC source,
`vnbti.<device>`, in series with the gate of every pMOS. It holds the gate its threshold shift above the net that
drives it, which raises the magnitude of the threshold, and no nMOS gets a source. The ageing stage reads each
written aged netlist back and counts one source per pMOS finger against the sum of fingers (ng) of the kit's CDL
per kind.

DC netlists (`<cell>.dc.sp`) keep the kit's diode model. The cross-check against the kit's CDL requires equal
finger counts, total W and total L of every MOS kind. The kit's two netlists draw the clamp gate antenna diodes at
different sizes, and those differences are listed, with their figures, in
`src/knage/netlist/cdl_differences.toml`.

### Ageing

The ageing stage follows the four-step flow of the bias-temperature-stress thesis (section 6.2). Each pMOS gets
its own stress from simulations of the pad in use, on typical models at the mission's supplies and temperature,
and one set of shifts ages every corner's twin. The shift is

dVth = (tox_dev / tox_lv) * A * (t_eff * S_eq)^n, with S_eq the time average of max(0, Vsg * tox_lv / tox_dev)^(m/n),

with A = 0.0016, m = 5.46 and n = 0.18 from the ageing-challenges paper (section 3, equations 3 and 4). t_eff is the
mission time carried to the 125 C of those coefficients by the Arrhenius law of the thesis (section 2.6.3.2), and
the oxide thicknesses (toxo) are read from the kit's PSP parameter files at mos_tt. Vsg is the higher diffusion
terminal minus the gate, clipped at zero, because the kit draws some driver fingers with drain and source swapped.

| mode | stress of a pMOS |
| --- | --- |
| `worst_case` | full gate bias, the mission supply on its own bulk net, for the whole mission |
| `duty_cycle` | full gate bias for the share of the mission in which it is on (Vsg above 0.1 V) |
| `simulated` (default) | the static states' operating points weighted by their share, plus, for each pair of edges that the pad's pins make, half that pin's toggle rate times the pair's share times its excess stress over the static states in the same window |

The profile is a TOML file. You give the mission, its supplies and a pin table per cell or a default one.

| key | meaning | default profile |
| --- | --- | --- |
| `years` | mission time | 15 |
| `temperature_c` | die temperature; outside -40 to 125 C it is flagged as model extrapolation | 85 |
| `activation_energy_mev` | energy that scales stress time, 10 to 3000 meV | 1122 |
| `mode` | `worst_case`, `duty_cycle` or `simulated` | simulated |
| `supplies.vdd`, `supplies.iovdd` | the mission's supplies in V | 1.2, 3.3 |
| `pins.<cell or default>.toggle_rate` | c2p toggles per second, with the driver on or off, 0 for a static pin, at most 5e7 | 1e7 |
| `pins.*.pad_toggle_rate` | toggles per second of a pad that the board drives (sg13g2_IOPadIn, and a three-state or I/O pad while its driver is off), at most 5e7 | 0 |
| `pins.*.high_duty`, `enable_duty`, `pad_high_duty` | c2p high, enable high, and the pad high while the board drives it | 0.5, 1, 0.5 |
| `pins.*.input_transition_ns`, `load_pf` | transition of c2p and of the board's pad edge, and the pad load while the pad's own driver drives it, in the edge runs | 0.2, 5 |

The static states are the input levels that a pad can hold: c2p high or low while the driver is on, and, while it
is off, c2p high or low with the pad held high or low by the board. The pairs of edges are these (e is the enable
duty, h the c2p high duty and p the pad high duty):

| pad | pair of edges | held | share | rate |
| --- | --- | --- | --- | --- |
| Output | c2p | nothing, driver into `load_pf` | 1 | `toggle_rate` |
| three-state, I/O | c2p, driver on | c2p_en high, driver into `load_pf` | e | `toggle_rate` |
| three-state, I/O | c2p, driver off, pad high or low | c2p_en low, pad held | (1-e)p, (1-e)(1-p) | `toggle_rate` |
| three-state, I/O | pad, driver off, c2p high or low | c2p_en low, c2p held | (1-e)h, (1-e)(1-h) | `pad_toggle_rate` |
| sg13g2_IOPadIn | pad | nothing | 1 | `pad_toggle_rate` |

c2p keeps toggling while the driver is off, because the NAND and NOR input pMOS still switch. The step of the edge
runs comes from a study at 5e7 toggles per second on every pin (`profiles/edge_step_study.toml`), and the ageing
stage refuses a faster profile.

A missing field, a value out of range, an unknown key or garbled TOML stops the run with an error that names the
file and the field. Each cell's report (`build/out/reports/ageing_<cell>.csv`) gives every pMOS's stress and shift
in the chosen mode and in the other two, and `samples/ageing_typ_aged/<cell>.md` sums them up for the default
profile. The summaries of slow_aged and fast_aged hold the same shifts, because every aged corner takes one set. Worst case gives the largest shift at every transistor, which a test holds.

The aged result must never be faster than the fresh one unless the report names the transistor responsible.
`knage check` on an aged corner compares every table point of every arc with the fresh twin. For each table that
comes out faster than the numerical noise of its arc's step study, it takes the point of largest speed-up, applies the
shift of each group of pMOS that share a gate net and a shift alone there, and names the group whose shift alone
gives the largest speed-up. An arc that is faster with no group named fails the check. The reports are in
`samples/faster_arcs_<corner>/<cell>.md` for each aged corner.

### Run engine

ngspice runs through libngspice by ctypes. Each worker process has its own run folder (`build/runs/workerN`,
numbered by count as the pool starts) with the kit's `.spiceinit`, loads a deck once, and steps through the sweep
points on one thread. A point changes the loaded circuit with `alter` on the load capacitor and on the c2p
source's PWL vector, and then runs the analysis, so the circuit is parsed once per deck. ngspice 45's `reset`
parses and expands the whole circuit again, so `alterparam` and `reset` are kept for deck parameters that
`alter` can't reach. Only the measured nodes are saved, and each plot is destroyed after measuring. A point
fails, with an error naming the deck and the point, on any ngspice error, "timestep too small", "singular
matrix", failed gmin or source stepping, a missing measurement, or ngspice exiting. A failed point is never
replaced.

Results are cached in `build/cache` by a hash of the deck text, the included netlist, the point, the measurement,
the source of its module and of every project module that it imports, the failure patterns, every kit model and
OSDI file, the `.spiceinit` and the ngspice version. A second `make` with nothing changed
runs no simulation. An engine reads each measurement module once, when the first job that needs it is keyed, so
an edit to a measurement takes effect with the next engine, as it does in the workers.

`scripts/bench_engine.py` times the build's own c2p to pad characterisation. The engine runs `c2p.measure_points`
on the deck of `c2p.deck`, measured by `knage.extract.measure:edge`, at 100 points of sg13g2_IOPadOut4mA. The
points form a 10 by 10 geometric grid over the kit's index ranges, and the step is the step study's 50 ps at typ.
The same points then run as `ngspice -b` with `num_threads=1`, on the deck of each edge rendered at that point and
measured by its own `.meas` lines. The machine's speed drifts by up to 40 % between phases, so the engine on one
worker and `ngspice -b` alternate twice, and each points-per-second ratio comes from two adjacent phases. Every
engine phase starts on a fresh cache with a fresh worker, and its wall time includes starting that worker. The
analysis time is the Total analysis time that ngspice reports, summed over the points of a phase. An engine
phase takes it from its worker after the sweep.

The figures below come from one run of
`PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 taskset -c 0,1 .venv/bin/python scripts/bench_engine.py`, with each point
measured as two edge runs, on a machine whose other six cores were busy with a library build.

| phase | run | wall time (s) | points per second | ngspice analysis time (s) |
| --- | --- | --- | --- | --- |
| 1 | engine, 1 worker | 57.3 | 1.74 | 55.8 |
| 2 | two `ngspice -b` per point, `num_threads=1` | 136.7 | 0.73 | 54.1 |
| 3 | engine, 1 worker | 60.5 | 1.65 | 58.6 |
| 4 | two `ngspice -b` per point, `num_threads=1` | 144.7 | 0.69 | 57.1 |
| 5 | engine, 2 workers | 30.8 | 3.25 | |

| figure | goal | this run | goal met |
| --- | --- | --- | --- |
| engine points per second over `ngspice -b` points per second, one core each, phases 1 and 2, 2 and 3, 3 and 4 | at least 1.8 | 2.384, 2.260, 2.393 (median 2.384) | in all three pairs |
| ngspice analysis time over the engine's wall time, one worker, phases 1 and 3 | at least 0.9 | 0.973, 0.970 | in both |

The engine on two workers runs 4.70 times the points per second of the last `ngspice -b` phase, 2.35 per core.
The engine and `ngspice -b` differ by at most 0.000223 % on any figure. A worker's peak memory after a one-worker
sweep is 76.3 and 77.7 MiB, and `tests/test_engine.py::test_worker_memory_stays_flat` checks that it stays flat
over a sweep. The engine phases' analysis times are 1.46 and 1.71 times those of the same phases in the earlier run
of the command, which measured each point as one c2p pulse (38.2 and 34.3 s over 100 points).

### Measurement

Thresholds and units are read at run time from the header of the kit's sg13g2_io Liberty of the corner. Delay runs from c2p
crossing its threshold of vdd to pad crossing its threshold of iovdd, and slew between the slew thresholds of the
pad edge. A written transition is that slew over `slew_derate_from_library`, which is 1 in the kit. The input is
a linear ramp whose slew-threshold crossings lie the table's input transition times the derate apart. The c2p
capacitance is the charge drawn from the c2p source over an edge divided by vdd, and `knage check` compares it
with small-signal runs integrated along a path that keeps the level shifters out of their latch.

Each point of a c2p to pad arc takes two runs, one for each c2p edge (`decks/c2p_pad.sp`,
`decks/c2p_pad_enabled.sp`). Each run starts from ngspice's operating point with c2p on its first rail, so the
pad and every node inside it have settled before the edge at every corner, state and load.

| run check | bound |
| --- | --- |
| pad still before the c2p ramp starts at 1 ns | moves by 0.01 % of iovdd at most |
| pad at its new rail when the run ends | within 1 % of iovdd |
| run length after the ramp | 4 ns, plus three input ramps, plus 10 ns per pF of external load over the drive in mA, on a whole nanosecond |

`pytest -s tests/test_settled_fall.py` runs a c2p pulse at slow whose fall comes 150 ns after its rise, at the step
of the pad's c2p arc. Against it, the two runs give the same four figures within 0.17 ps at sg13g2_IOPadInOut30mA,
0.02 ns and 1 pF, and to the last digit at sg13g2_IOPadOut4mA, 0.02 ns and 10 pF. The test holds them to the step
noise of the arc's class at slow (1.64 and 1.96 ps), and the written slow Liberty of sg13g2_IOPadInOut30mA to the
bound at 0.025 ns and 1.1 pF.

The maximum transient step of each step class comes from a study at each fresh corner
(`knage steps --corner CORNER --study CLASS`), because the edges at fast (-40 C, 3.6 V) are the sharpest. The
largest step whose halving moves no figure by a tenth of its bound (5 % or 2 ps) is used, and the largest movement
at that step is the numerical noise of a delay or slew of that class. An aged corner takes the step of its fresh
corner. A test re-runs the typ step against its half.

| step class | typ step (ps) | typ noise (ps) | slow step (ps) | slow noise (ps) | fast step (ps) | fast noise (ps) |
| --- | --- | --- | --- | --- | --- | --- |
| c2p_pad | 50 | 2.29 | 50 | 1.96 | 25 | 1.24 |
| three_state | 12.5 | 1.06 | 25 | 1.64 | 12.5 | 0.80 |
| pad_p2c | 5 | 0.24 | 5 | 0.17 | 2.5 | 0.06 |

The reports are `samples/step_study.md`, `samples/step_study_three_state.md` and `samples/step_study_pad_p2c.md`
at typ, and the same names ending in `_slow` and `_fast` at the other corners. The edge stress runs of the ageing
stage take a 12.5 ps step from a study at 5e7 toggles per second, which bounds the movement of every shift to a
tenth of 0.5 mV (`samples/step_study_edge_stress.md`). It runs at the mission, not at a corner.

### Liberty

Each pad gets one library per corner. The header is the kit's (units, thresholds, voltage maps, input and output
voltage groups) with the corner's operating conditions. Tables lie on the kit's own index grid. The committed
samples in `samples/lib/` must equal the built files, which sign-off's `rebuilt` check holds.

| pin | direction | attributes |
| --- | --- | --- |
| c2p | input | capacitance, input_voltage core, vdd and vss, max_transition (last index) |
| c2p_en | input | as c2p |
| pad (Out) | output | is_pad, function c2p, drive_current, output_voltage pad, iovdd and iovss, max_capacitance (last index), the c2p arc |
| pad (TriOut) | output | as Out, plus three_state c2p_en', capacitance, and the enable and disable arcs |
| pad (InOut) | inout | as TriOut, plus input_voltage pad |
| pad (In) | input | is_pad, input_voltage pad, capacitance, iovdd and iovss, max_transition |
| p2c | output | function pad, output_voltage core, vdd and vss, max_capacitance, the pad arc where it is not left out |

### IBIS

`knage ibis --cells CELLS` writes one IBIS 5.0 file per pad, `build/out/ibis/<cell>.ibs` with the cell name in
lower case, because IBIS file names must be lower case. Each file holds the fresh model `<cell>` and the aged model
`<cell>_aged`, offered by the selector `<cell>_state` that the pad pin names. The columns come from the corners of
the model's own state.

| column | fresh model | aged model | Vcc (V) | temp (C) |
| --- | --- | --- | --- | --- |
| typ | typ | typ_aged | 3.3 | 25 |
| min | slow | slow_aged | 3.0 | 125 |
| max | fast | fast_aged | 3.6 | -40 |

| keyword | content |
| --- | --- |
| [Component], [Pin], [Package] | the pad pin, which names the selector, and iovdd, iovss, vdd and vss as POWER and GND; [Package] is zero, because the PDK ships no package data, and you put your package there |
| [Model] | Model_type Output, 3-state, I/O or Input as the cell is; C_comp; Vinl and Vinh (typ) on I/O and Input models |
| [Model Spec] | Vinl and Vinh, typ, min and max, on I/O and Input models |
| [Pulldown], [Pullup] | the driver's own state (c2p low or high, c2p_en high) less the driver-off current, 91 rows from -3.6 to 7.2 V; Pullup is referenced to Vcc |
| [GND Clamp] | the driver-off current up to the column's Vcc, held at its Vcc figure above, 91 rows from -3.6 to 7.2 V |
| [POWER Clamp] | the rest of the driver-off current, zero up to the column's Vcc, 91 rows from -3.6 to 7.2 V below Vcc |
| [Ramp] | 20 to 80 % of the first fixture of each edge, the one to GND rising and to Vcc falling |
| [Rising Waveform], [Falling Waveform] | into the pad's own pair of fixtures (below), 1000 rows from the c2p threshold crossing to a quarter past the latest settling time of the three columns |

The DC sweeps and small-signal runs use the DC netlists, which keep the PDK's diode model, and the waveforms use
the transient netlists. Every sweep point lies on a 0.1 V lattice that holds 3.0, 3.3 and 3.6 V, so each min and
max column is read at its own corner's pin voltages with no interpolation. The table voltage runs from -Vcc to
2 Vcc of the highest column (3.6 V), in 0.1 V rows up to Vcc, where the drivers and diodes bend, and 0.2 V rows
above, 91 rows within the 100 that IBIS allows. A sweep point that fails stops the run with an error that names
the pad, table, corner and the first pin voltage that fails on its own.

The driver of an Output pad can't be turned off, so its driver-off current comes from sg13g2_IOPadIn at the same
corner, which carries the same pad diodes. NBTI leaves the diodes alone, so the aged model of an Output pad takes
the fresh sg13g2_IOPadIn. The waveforms start at the c2p threshold crossing, so they hold the pad's delay, and c2p
ramps with the smallest input transition of the PDK's c2p index (0.02 ns). The aged model uses the same fixtures
and step as the fresh one.

Both clamp tables span the whole column, and GND Clamp is flat where POWER Clamp is not zero, so at every row of
either table inside a column's own -Vcc to 2 Vcc their sum is the driver-off current whether a simulator extends a
table past its last row or holds it there. A split that extends GND Clamp linearly past 3.6 V and takes it out of
POWER Clamp is exact only for a simulator that extends too. Read with held ends, such a split of the slow
corner's runs of sg13g2_IOPadOut30mA from `knage ibis` comes out 25.1 % low at 4.0 V in the min column.

C_comp is the small-signal capacitance at the pad at 10 MHz, averaged over 34 pad levels from 0 to Vcc, in both
driven states for an Output pad, bare on sg13g2_IOPadIn, and with the driver off or over the driven states on a
three-state or I/O pad, as the fixture study chose for that pad. Its min and max columns come from the slow and
fast corners like every other column, although the slow corner's C_comp is the largest of the three, and the
file's notes say so. Vinl and Vinh are the pad voltages where the DC transfer from pad to p2c, driver off, has a
slope of 1, from a sweep in 0.5 mV steps. The receiver is an hv inverter on the 1.2 V core supply, so both lie
near 0.59 V.

Each file is read back by the project's own reader, waveforms included, and by pyibis-ami's IBIS parser
(`pyibisami.ibis.parser.parse_ibis_file`), and every table of both readings is compared with the data written. A
file that either reader can't read, or a warning of pyibis-ami, fails. The checks below run on the file as read
back, and `knage ibis` exits 1 when one fails.

| check | compared | bound |
| --- | --- | --- |
| columns | every pullup, pulldown and clamp column against its own corner's DC runs | 1e-5 of the value |
| order | pullup and pulldown magnitude at Vcc/2 of each column | min < typ < max |
| end points | first and last point of each waveform against the DC solution of the I-V tables into its fixture | 0.1 % of Vcc |
| timing | delay to the middle of the swing and 20 to 80 % time of the first fixture of each edge at typ, against a second run of that fixture | 3 % |
| ramp | [Ramp] dt against the 20 to 80 % time of its first fixture's waveform, and dV against the swing that the I-V tables give into that fixture | 10 %; 5 % |
| fingers | pullup and pulldown at the row nearest Vcc/2 at typ against the summed current through a 0 V meter on each of that driver's own fingers, in a second run | 0.1 % |
| aged drivers | aged pulldown at Vcc/2 against the fresh one, because no nMOS ages; aged pullup | 0.5 %; weaker than fresh |
| C_comp, second method | the small-signal figure with the driver off at typ against the charge that a ramp on the pad draws | 2 % |
| playback | every column of both models played back from the file on the unseen loads, delay and slew against the transistor pad, per pad and edge (below) | 5 % or 2 ps, whichever is larger |
| clamps | the pad forced to -1 V and Vcc + 1 V in its DC netlist against playback of the file, tables read extended and held past their ends, each driver state; an Output pad's clamps also alone against sg13g2_IOPadIn | 1 % or 1 uA, whichever is larger |

Run with `knage ibis` on all six pads (the C_comp figures are the mean over the swing, and the currents are into
the pin at half the column's Vcc):

| cell | C_comp fresh, typ / min / max (pF) | pullup at Vcc/2, typ / min / max (mA) | pulldown at Vcc/2, typ / min / max (mA) | aged pullup, typ / min / max (mA) |
| --- | --- | --- | --- | --- |
| Out4mA | 0.1295 / 0.1354 / 0.1245 | -3.533 / -2.085 / -5.532 | 3.657 / 2.131 / 5.602 | -3.417 / -2.011 / -5.371 |
| Out30mA | 0.9062 / 0.9251 / 0.8936 | -26.500 / -15.638 / -41.493 | 27.424 / 15.985 / 42.014 | -25.633 / -15.086 / -40.287 |
| TriOut16mA | 0.1600 / 0.1692 / 0.1521 | -14.133 / -8.340 / -22.130 | 14.626 / 8.525 / 22.407 | -13.670 / -8.045 / -21.485 |
| InOut4mA | 0.1281 / 0.1340 / 0.1228 | -3.533 / -2.085 / -5.532 | 3.657 / 2.131 / 5.602 | -3.417 / -2.011 / -5.371 |
| InOut30mA | 0.2361 / 0.2486 / 0.2257 | -26.500 / -15.638 / -41.493 | 27.424 / 15.985 / 42.014 | -25.633 / -15.086 / -40.287 |
| In | 0.1115 / 0.1164 / 0.1070 | | | |

The end points lie within 0.025 % of Vcc of the I-V solution, and the second runs give every delay and 20 to
80 % time within 0.4 %. The aged pulldown equals the fresh one to the printed digit on every pad. The C_comp of an Output pad differs
between its driven states (0.743 and 1.069 pF for sg13g2_IOPadOut30mA at typ, from 0.29 to 1.43 pF over the swing),
which the report of each pad gives. The second methods agree within 0.13 % on C_comp and to the printed digit on
the fingers. Vinl and Vinh are 0.585 and 0.593 V at typ, 0.557 and 0.564 V at slow and 0.608 and 0.619 V at fast
on every receiving pad. `tests/test_ibis_receiver.py` holds them against ngspice's own `meas` of the slope in a
second run. The short report of each pad is `samples/ibis/<cell>.md`.

#### Playback

`knage ibis` plays every written file back in ngspice and compares it with the transistor pad. The deck
`decks/ibis_playback.sp` holds the four I-V tables as B-source `pwl()` tables (which extend past a table's last
row), Ku and Kd as PWL sources that weight Pullup and Pulldown, and C_comp. Ku and Kd are solved from the file as
read back, from the two waveforms of each edge at every time point, with the C_comp and C_fixture currents taken
out of the fixture current. Nothing comes from the writer's own data, so a file with a wrong unit or a swapped table
plays back wrong. A 1 Tohm shunt at the pad keeps Newton's first step regular, where Ku and Kd still read 0.

Each column of both models runs on both edges into every unseen load of its pad, against the transistor pad of the
same corner and state (`decks/ibis_load.sp`) with the same c2p ramp. Delay runs from the c2p threshold crossing
(playback: the start of Ku and Kd) to 50 % of Vcc at the pad, and slew from 10 to 90 %, the thresholds of the
PDK's Liberty header. The bound is the specification's, 5 % or 2 ps, whichever is larger, per pad and edge, over
columns, states, loads and both figures. The unseen loads in `tests/cases/unseen_loads.toml` were chosen before
any playback ran, and nothing is tuned on them.

| pads | C (pF) | R plus C | RC ladders |
| --- | --- | --- | --- |
| Out4mA, TriOut16mA, InOut4mA, InOut30mA (load index 1 to 10 pF) | 1.5, 8.2 | 33 ohm, 4.7 pF | 40 ohm, 6.8 pF, 5 sections; 75 ohm, 3.3 pF, 8 sections |
| Out30mA (load index 2 to 30 pF) | 3.3, 27 | 22 ohm, 12 pF | 30 ohm, 18 pF, 5 sections; 60 ohm, 8.2 pF, 8 sections |

The fixtures of each pad and edge come from a fixture study, `knage fixtures` (`make fixtures`), which plays back
pairs of equal R to GND and to Vcc, from 25 to 1000 ohm, in every column fresh and aged on the tuning loads of
`tests/cases/tuning_loads.toml` (the PDK's own load index points, one R plus C and one ladder). It writes
`decks/fixtures.json`, which `knage ibis` reads, and `samples/fixture_study.md`. The chosen pair has the smallest
worst error, first among the pairs within the bound whose aged-minus-fresh delay error stays within 2 ps. The study
needs a written file, so you run `knage ibis` once before it and once after.

Playback on the unseen loads, from `knage ibis` on all six pads (worst figure of all columns, states and loads;
the fixture is R_fixture of both fixtures of the edge):

| cell | edge | fixtures (ohm) | worst on the tuning loads | worst on the unseen loads | verdict |
| --- | --- | --- | --- | --- | --- |
| Out4mA | rising | 250 | delay +0.47 % at min aged, 1 pF | delay -0.31 % (-4.7 ps) at max fresh, ladder_8 | pass |
| Out4mA | falling | 250 | delay +2.07 % at max fresh, 1 pF | delay +1.63 % (+13.9 ps) at max fresh, 1.5 pF | pass |
| Out30mA | rising | 750 | delay -6.24 % at max fresh, 2 pF | delay -6.22 % (-81.0 ps) at max fresh, 3.3 pF; 6 of 60 figures past the bound | miss, left out |
| Out30mA | falling | 250 | delay +5.06 % at max aged, ladder_6 | delay +4.93 % (+73.2 ps) at max aged, ladder_5 | pass |
| TriOut16mA | rising | 300 | slew -2.20 % at min fresh, 3 pF | slew -2.13 % (-33.7 ps) at min aged, ladder_8 | pass |
| TriOut16mA | falling | 500 | delay +4.19 % at max aged, ladder_6 | delay +4.20 % (+39.6 ps) at max aged, r_c | pass |
| InOut4mA | rising | 500 | slew -1.45 % at min fresh, 1 pF | slew -1.12 % (-25.8 ps) at min fresh, 1.5 pF | pass |
| InOut4mA | falling | 300 | delay +1.26 % at max fresh, 1 pF | delay +0.87 % (+8.0 ps) at max fresh, 1.5 pF | pass |
| InOut30mA | rising | 50 | slew -2.98 % at typ aged, 10 pF | slew -2.93 % (-40.2 ps) at typ aged, 8.2 pF | pass |
| InOut30mA | falling | 750 | delay +5.92 % at max aged, 10 pF | delay +5.65 % (+73.3 ps) at max aged, 8.2 pF; 8 of 60 figures past the bound | miss, left out |

The 30 mA driver misses on one edge of each of its pads. No wider bound is claimed, so both edges stand in
`signoff/pending` by name with their figures, and both files are left out of `build/out/ibis`, like an arc left out
of a Liberty file. `knage ibis` keeps them in `build/left_out/ibis`, where playback and the fixture study read
them. It passes such an edge only while its row holds the very verdict that the run gives, figure and count of
misses, and fails it when the edge passes or the figure moves. The fixture study also scores each three-state and I/O pad with C_comp over its
driven states, for the record. The file keeps the driver-off figure, because the same model is the pad's receiver or
bus load, where a driven C_comp would put 3.9 times the pad's capacitance on sg13g2_IOPadInOut30mA.

The clamp check forces the pad to -1 V and to Vcc + 1 V, where the diodes conduct, in the pad's DC netlist and in
playback of the file, with the driver off on the three-state, I/O and input pads and in each driven state on the
Output pads. Playback reads the tables once extended past their ends and once held at their end rows. An Output
pad's clamps also run alone, Ku and Kd at 0, against the DC netlist of sg13g2_IOPadIn, from which they come. The
currents must agree within 1 % or 1 uA, whichever is larger. In the run above all 240 points pass. The diodes
of sg13g2_IOPadIn carry -0.077 mA at -1 V and 0.090 mA at 4.3 V at typ, through the pad's series resistor, and
sg13g2_IOPadOut30mA carries -34.7 mA at -1 V driving high and 40.8 mA at 4.3 V driving low. The largest difference
is 0.81 % of the current, on the aged sg13g2_IOPadOut30mA driving low at 4.3 V, where Pulldown is read between its
0.2 V rows.

### Delay calculator

`knage calc` gives the delay and slew of each edge of a pad into your board load, at one corner, from the
behavioural driver of the pad's written IBIS file. It integrates the four I-V tables, Ku and Kd and C_comp into the
load, as playback does in ngspice, but in a compiled fixed-step trapezoidal kernel (`src/knage/calc/trapezoid.c`).
Ku and Kd are solved from the file's own waveforms, as for playback, once per model, column and edge.

| option | meaning |
| --- | --- |
| `--cell` | the pad; its file is `build/out/ibis/<cell>.ibs`, or `build/left_out/ibis` where playback left it out |
| `--corner` | typ, slow or fast, which pick the typ, min and max column, or an aged twin (typ_aged and so on), which answers from the `<cell>_aged` model |
| `--load` | a capacitance (`10p`), R plus C (`25,10p`) or an RC ladder of equal sections (`50,10p,5`, up to 20 sections) |
| `--load-file` | a TOML file of `[[load]]` entries, each with `name`, `c`, and `r` and `sections` where it has them |
| `--spef` | writes the board net of one load as SPEF, which OpenSTA reads with no warning |
| `--ibis` | another IBIS file of the pad |
| `--profile` | the mission profile of the aged model (default `profiles/default.toml`) |

A ladder's first resistor sits next to the pad, and each section is R/n in series and C/n to ground. A value with a
unit that can't be read, an element of zero or less, a section below 1 mohm or more than 20 sections is refused with
the argument, or the file, load and field, named. A section below 1 mohm is refused because its time constant lies
far under the kernel's step, where trapezoidal steps ring, and such a net is a plain C load.

Three answers of sg13g2_IOPadOut4mA, one for each load form:

```
$ knage calc --cell sg13g2_IOPadOut4mA --corner typ --load 4.7p
calc     sg13g2_IOPadOut4mA at typ: [Model] sg13g2_IOPadOut4mA (fresh), typ column, from build/out/ibis/sg13g2_iopadout4ma.ibs
calc     c2p input transition 0.02 ns, at which the file's waveforms were taken
calc     both edges: delay from c2p at 50 % of vdd to the pad pin at 50 % of 3.3 V, slew 10 to 90 % at the pad pin
| load | edge | delay (ns) | slew (ns) |
| --- | --- | --- | --- |
| board (4.7 pF, C) | rising | 2.9123 | 4.3211 |
| board (4.7 pF, C) | falling | 2.7294 | 3.9981 |
```

| command | edge | delay (ns) | slew (ns) |
| --- | --- | --- | --- |
| `--corner typ --load 4.7p` | rising | 2.9123 | 4.3211 |
| | falling | 2.7294 | 3.9981 |
| `--corner typ --load 25,4.7p` | rising | 2.8132 | 4.4605 |
| | falling | 2.6277 | 4.1149 |
| `--corner slow_aged --load-file board.toml`, one load of 60 ohm, 6.8 pF and 10 sections | rising | 6.2221 | 10.0805 |
| | falling | 6.0189 | 9.2054 |

The answer names the model, its state, the column and the file that gave it, and the c2p input transition at
which the waveforms were taken, which it reads from the file's notes. Delay and slew are taken at the pad pin, by the thresholds of the PDK's
Liberty header, so R plus C reads shorter than the same C alone. The answer flags a file that playback left out,
every calculator check that the pad's edge misses in `signoff/pending`, a load outside the C or R that the checks
cover for the pad, and a profile temperature outside -40 to 125 C. On an aged corner the aged model's entry and the
file's notes must name the profile's file, years and temperature. The file does not carry the profile's other
fields, so a profile that differs only in its mode, activation energy, supplies or rates is not refused
(`case:calc-mission-fields`).

The kernel's step is 2.5 ps. The pad node is solved by Newton at every step, and the ladder's tridiagonal system is
factored once per answer. The run stops once the pad has crossed its last slew threshold, or fails at playback's own
stop time with the load named. A run longer than 2,000,000 steps is refused.

#### Calculator checks

`knage calc-check` (`make calc`) runs three checks on each driving pad, every column of both models and both edges,
on the unseen loads of `tests/cases/unseen_loads.toml` and `tests/cases/calc_loads.toml`. The second file adds a
20-section ladder and a higher series R per pad group (1 to 10 pF pads: 100 ohm with 2.2 pF, and 50 ohm with 5.6 pF
in 20 sections; sg13g2_IOPadOut30mA: 68 ohm with 6.8 pF, and 45 ohm with 15 pF in 20 sections). Each bound is the
specification's, 5 % or 2 ps, whichever is larger, on the worst figure of each pad and edge.

| check | reference | figures |
| --- | --- | --- |
| transistor | ngspice on the transistor pad of the same corner and state, with the c2p ramp of the waveforms (`decks/ibis_load.sp`) | delay and slew, 7 loads |
| OpenSTA | `report_dcalc` of the c2p to pad arcs on the written Liberty of the corner, at the same input transition and load (`tcl/dcalc.tcl`) | delay and slew, the C loads; RC loads through the SPEF are reported beside |
| aged shift | the aged minus fresh delay of direct ngspice runs of the transistor pad, fresh and aged netlist, at the aged-shift step | the calculator's aged minus fresh delay, 7 loads |

The aged-shift step comes from its own study, `knage shiftstep`, which halves the step on two tuning loads of every
driving pad until the shift moves by less than 0.2 ps. It chose 12.5 ps at typ, 3.125 ps at slow and 25 ps at fast
(`samples/shift_step_study.md`). At slow the fresh delay alone still moves by 0.32 ps at 3.125 ps, and only the
difference settles. The direct runs of the check end half as long again after the calculator's latest slew
threshold. Against playback's full run length this gives the same delay and slew to the last digit (24 runs of
sg13g2_IOPadOut30mA at slow and typ), because ngspice's step is capped by the step given and not by the stop.

Two more comparisons run with the checks. The calculator's figures must agree with ngspice's playback of the same
file within 1 % or 2 ps, a second simulation of the same model, and halving the kernel's step must move no figure by
more than 0.2 ps. A check that judges no edge fails. An edge that misses may stand in `signoff/pending` as
`calc:`, `calc-sta:` or `calc-aged:` with the very verdict that the run gives, as an IBIS edge does.

Results of `knage calc-check --cells sg13g2_IOPadOut4mA sg13g2_IOPadOut30mA sg13g2_IOPadTriOut16mA
sg13g2_IOPadInOut4mA sg13g2_IOPadInOut30mA`, as `make` ran it on the build's Liberty of every corner, which
`make signoff` holds equal to the committed samples, worst figure of each pad and edge:

| cell | edge | transistor | OpenSTA, C loads | aged shift |
| --- | --- | --- | --- | --- |
| Out4mA | rising | delay -0.31 % (-4.7 ps) | slew -0.40 % (-5.9 ps) | +0.5 ps |
| Out4mA | falling | delay +1.63 % (+13.9 ps) | delay +1.63 % (+13.9 ps) | -1.5 ps |
| Out30mA | rising | delay -8.15 % (-100.4 ps), 10 of 84 past, listed | delay -5.05 % (-65.0 ps), 1 of 24 past, listed | +5.1 ps, 17 of 21 past, listed |
| Out30mA | falling | delay +4.93 % (+73.2 ps) | delay +4.62 % (+90.7 ps) | +3.4 ps, 14 of 21 past, listed |
| TriOut16mA | rising | slew -2.13 % (-33.7 ps) | slew -1.97 % (-60.3 ps) | +1.2 ps |
| TriOut16mA | falling | delay +4.20 % (+39.6 ps) | delay +3.92 % (+50.5 ps) | +1.3 ps |
| InOut4mA | rising | slew -1.10 % (-25.3 ps) | slew -1.19 % (-27.5 ps) | -0.6 ps |
| InOut4mA | falling | delay +0.87 % (+7.9 ps) | delay +0.87 % (+7.9 ps) | -2.7 ps (4.40 % of a 61 ps shift) |
| InOut30mA | rising | slew +3.14 % (+16.9 ps) | slew -2.85 % (-59.1 ps) | -1.4 ps |
| InOut30mA | falling | delay +5.65 % (+73.3 ps), 8 of 84 past, listed | delay +5.71 % (+74.1 ps), 6 of 24 past, listed | +3.0 ps, 11 of 21 past, listed |

The calculator carries the IBIS model's own error. Its figures differ from ngspice's playback of the same file by
1.1 ps at most, and halving its step moves them by 0.098 ps at most. The two edges whose IBIS model playback leaves
out miss here too, and the 30 mA driver's model reads the aged shift up to 5.2 ps large on sg13g2_IOPadOut30mA and on
the falling edge of sg13g2_IOPadInOut30mA, against shifts of 3 to 119 ps. These edges stand in `signoff/pending` by
name with their figures, and `knage calc` flags them in its answers. The OpenSTA figures on RC loads differ from
the calculator's slew by up to 41 %, because OpenSTA reduces the SPEF to an effective capacitance at the driver. On a
pad with no pin capacitance of its own (sg13g2_IOPadOut4mA and sg13g2_IOPadOut30mA) a one-section R plus C gives
OpenSTA's plain C delay, whatever the R.

#### Speed

`python scripts/bench_calc.py` runs the calculator and the transistor transient on the same ten answers per pad
(typ, five unseen loads, both edges) in one run, the transient from an empty cache on one worker.

A run on two cores of this machine (`taskset -c 2,3 .venv/bin/python scripts/bench_calc.py`) gave:

| cell | transient (ms) | ngspice alone (ms) | calculator (ms) | ratio | ratio to ngspice alone | ratio with the file read | NumPy loop (ms) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| sg13g2_IOPadOut4mA | 1192 | 539 | 1.142 | 1044 | 472 | 50 | 4151 |
| sg13g2_IOPadOut30mA | 1972 | 1231 | 0.566 | 3484 | 2175 | 231 | 3298 |

Once the file is read and Ku and Kd are solved, an answer costs 0.6 to 1.1 ms, 1,044 and 3,484 times less than the
transient, and 472 and 2,175 times less than ngspice's own analysis time. Reading the file and solving Ku and Kd
costs 80 to 225 ms per pad, so over the ten answers the ratio falls to 50 and 231, short of the 300 that the
statement of work asks for. A single `knage calc` call takes about 2 s, most of it spent reading the PDK's Liberty
header for its thresholds, about the cost of one transient. The same integration as a plain NumPy loop takes 3.3 to
4.2 s an answer, longer than the transient, so the kernel is compiled. The calculator's time per answer moved by a
factor of two between runs of the benchmark on this shared machine (0.60 to 1.15 ms on sg13g2_IOPadOut4mA).

## Corners

| corner | MOS | resistor | diode | vdd (V) | iovdd (V) | temp (C) | netlist | kit Liberty compared |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| typ | mos_tt | res_typ | dio_tt | 1.2 | 3.3 | 25 | fresh | sg13g2_io_typ_1p2V_3p3V_25C |
| slow | mos_ss | res_wcs | dio_ss | 1.08 | 3.0 | 125 | fresh | sg13g2_io_slow_1p08V_3p0V_125C |
| fast | mos_ff | res_bcs | dio_ff | 1.32 | 3.6 | -40 | fresh | sg13g2_io_fast_1p32V_3p6V_m40C |
| typ_aged, slow_aged, fast_aged | as the fresh corner | | | | | | aged, default profile | none, the kit ships no aged tables |

The resistor and diode sections follow the MOS corner. Sign-off's own decks take the diode section from the
process and the resistor section from the corner's `res` key, so the sign-off configurations set `res = "wcs"` at
slow and `res = "bcs"` at fast, and both sides simulate the same models. Thresholds, units and operating
conditions come from the header of the kit's Liberty of the same corner.

Every aged corner carries the one set of shifts that the stress runs give on typical models at the mission's own
supplies and temperature. The aged twin of a corner differs from it only by the gate sources of the aged netlist,
and is judged against its own fresh corner by the never-faster rule.

## Accuracy gates and checks

The gates fail `make test` when missed, and never stand on the pending list. A test fails when the pending list
holds a row of an accuracy gate. A part that misses stands there by name with its measured error instead: an arc
left out of the library, an IBIS edge that misses playback (IBIS, Playback), or a calculator edge that misses one
of its checks (Delay calculator).

| gate or check | compared | bound |
| --- | --- | --- |
| unseen points | Liberty interpolation against direct ngspice runs at 6 points per arc drawn with a fixed seed, off the grid in both axes, one in the last interval of both | worst error 5 % or 2 ps, whichever is larger |
| unseen points, capacitance | c2p and c2p_en capacitance of the Liberty against the charge measured at the same points | 5 % |
| capacitance, second method | c2p, c2p_en and pad capacitance of the Liberty against small-signal runs, at fresh corners | 2 % |
| kit median | every delay and slew table against the kit's table of the same arc and corner; not on aged corners | median error 25 % (plain netlist) |
| shift in mV | each aged pMOS's threshold by the constant-current method (thesis section 3.3.2.2, 70 nA per W/L at 50 mV) on the fresh and aged netlists, against the engine's shift | 0.5 mV |
| never faster | every aged table point against its own fresh corner's, with the group named behind a faster arc | its step class's noise at that corner |
| playback | IBIS playback in ngspice against the transistor pad on the unseen loads, per pad and edge | worst error 5 % or 2 ps |
| calculator, transistor | `knage calc` against the transistor pad on the unseen loads, per pad and edge | worst error 5 % or 2 ps |
| calculator, OpenSTA | `knage calc` against OpenSTA's `report_dcalc` on the written Liberty, C loads, per pad and edge | worst error 5 % or 2 ps |
| calculator, aged shift | the calculator's aged minus fresh delay against direct runs at the aged-shift step | 5 % of the direct shift or 2 ps |

The tables below come from `knage check --corner CORNER` on all six pads at every corner, the checks that `make` runs, gathered by
`python scripts/accuracy_table.py`. The unseen worst of an arc is its point with the largest share of the bound,
over the arc's four tables, given with its error in percent and in ps. A delay near zero can show a large
percentage within the 2 ps floor, as the pad to p2c arc does at typ_aged. The kit median is the largest of the
arc's four tables. The aged columns give the least and greatest change of any table point from the fresh corner.

| cell | arc | typ unseen worst | typ kit median, largest (%) | slow unseen worst | slow kit median, largest (%) | fast unseen worst | fast kit median, largest (%) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| Out4mA | c2p_pad | 0.44 % (7.1 ps), 0.09 of bound | 8.3 (cell_fall) | 0.12 % (2.8 ps), 0.02 of bound | 8.6 (cell_fall) | 0.15 % (3.7 ps), 0.03 of bound | 7.9 (cell_fall) |
| Out30mA | c2p_pad | 1.40 % (12.9 ps), 0.28 of bound | 8.2 (cell_fall) | 1.11 % (15.3 ps), 0.22 of bound | 8.1 (cell_fall) | 1.80 % (12.3 ps), 0.36 of bound | 8.4 (cell_fall) |
| TriOut16mA | c2p_pad_enabled | 0.48 % (2.7 ps), 0.10 of bound | 11.7 (cell_fall) | 0.42 % (10.6 ps), 0.08 of bound | 11.2 (cell_fall) | 0.68 % (2.8 ps), 0.14 of bound | 12.3 (cell_fall) |
| TriOut16mA | c2p_en_pad_enable | 0.43 % (6.3 ps), 0.09 of bound | 14.9 (cell_fall) | 0.33 % (7.5 ps), 0.07 of bound | 12.6 (cell_fall) | 0.59 % (6.1 ps), 0.12 of bound | 16.8 (cell_fall) |
| TriOut16mA | c2p_en_pad_disable | 0.29 % (4.9 ps), 0.06 of bound | 8.3 (cell_rise) | 0.29 % (8.0 ps), 0.06 of bound | 8.8 (cell_rise) | 0.21 % (2.7 ps), 0.04 of bound | 19.6 (cell_fall) |
| InOut4mA | c2p_pad_enabled | 0.12 % (3.1 ps), 0.02 of bound | 9.5 (cell_fall) | 0.13 % (3.5 ps), 0.03 of bound | 9.6 (cell_fall) | 0.18 % (2.0 ps), 0.04 of bound | 9.6 (cell_fall) |
| InOut4mA | c2p_en_pad_enable | 0.13 % (1.9 ps), 0.03 of bound | 14.7 (cell_fall) | 0.14 % (3.1 ps), 0.03 of bound | 11.4 (cell_fall) | 0.17 % (1.8 ps), 0.03 of bound | 15.8 (cell_fall) |
| InOut4mA | c2p_en_pad_disable | 0.30 % (2.5 ps), 0.06 of bound | 12.6 (cell_rise) | 0.39 % (6.5 ps), 0.08 of bound | 11.0 (cell_rise) | 0.29 % (2.5 ps), 0.06 of bound | 21.4 (cell_fall) |
| InOut4mA | pad_p2c | 8.78 % (0.8 ps), 0.41 of bound | 67.7 (cell_rise) | 1.87 % (7.2 ps), 0.37 of bound | 23.4 (cell_rise) | 0.85 % (0.7 ps), 0.17 of bound | 149.2 (cell_rise) |
| InOut30mA | c2p_pad_enabled | 1.29 % (6.8 ps), 0.26 of bound | 10.0 (cell_fall) | 1.21 % (9.4 ps), 0.24 of bound | 9.4 (cell_fall) | 1.46 % (5.6 ps), 0.29 of bound | 10.7 (cell_fall) |
| InOut30mA | c2p_en_pad_enable | 0.94 % (5.2 ps), 0.19 of bound | 12.9 (cell_fall) | 0.84 % (6.8 ps), 0.17 of bound | 12.9 (fall_transition) | 1.01 % (4.2 ps), 0.20 of bound | 14.5 (cell_fall) |
| InOut30mA | c2p_en_pad_disable | 0.21 % (5.1 ps), 0.04 of bound | 15.5 (cell_fall) | 0.19 % (8.0 ps), 0.04 of bound | 5.8 (cell_rise) | 0.15 % (2.8 ps), 0.03 of bound | 28.5 (cell_fall) |
| InOut30mA | pad_p2c | 8.78 % (0.8 ps), 0.41 of bound | 67.7 (cell_rise) | 1.87 % (7.2 ps), 0.37 of bound | 23.4 (cell_rise) | 0.85 % (0.7 ps), 0.17 of bound | 149.2 (cell_rise) |
| In | pad_p2c | 8.78 % (0.8 ps), 0.41 of bound | 67.7 (cell_rise) | 1.87 % (7.2 ps), 0.37 of bound | 23.3 (cell_rise) | 0.85 % (0.7 ps), 0.17 of bound | 149.4 (cell_rise) |

| cell | arc | typ_aged unseen worst | typ_aged minus typ (ps) | slow_aged unseen worst | slow_aged minus slow (ps) | fast_aged unseen worst | fast_aged minus fast (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| Out4mA | c2p_pad | 0.45 % (7.5 ps), 0.09 of bound | -1.2 to +267.0 | 0.12 % (2.7 ps), 0.02 of bound | -1.5 to +437.9 | 0.14 % (3.6 ps), 0.03 of bound | -0.3 to +165.4 |
| Out30mA | c2p_pad | 1.33 % (26.5 ps), 0.27 of bound | -10.5 to +116.7 | 1.06 % (26.2 ps), 0.21 of bound | -18.5 to +176.3 | 1.70 % (11.7 ps), 0.34 of bound | -6.7 to +90.7 |
| TriOut16mA | c2p_pad_enabled | 0.42 % (2.4 ps), 0.08 of bound | -10.1 to +135.3 | 0.41 % (10.6 ps), 0.08 of bound | -18.7 to +205.2 | 0.62 % (2.6 ps), 0.12 of bound | -30.1 to +95.8 |
| TriOut16mA | c2p_en_pad_enable | 0.43 % (6.4 ps), 0.09 of bound | +1.3 to +68.2 | 0.33 % (8.3 ps), 0.07 of bound | +1.7 to +104.0 | 0.60 % (6.3 ps), 0.12 of bound | +0.9 to +42.8 |
| TriOut16mA | c2p_en_pad_disable | 0.29 % (4.9 ps), 0.06 of bound | -1.9 to +13.7 | 0.28 % (7.9 ps), 0.06 of bound | +11.3 to +16.4 | 0.21 % (2.7 ps), 0.04 of bound | -2.2 to +8.8 |
| InOut4mA | c2p_pad_enabled | 0.14 % (3.7 ps), 0.03 of bound | -5.2 to +264.1 | 0.14 % (6.8 ps), 0.03 of bound | -2.1 to +433.0 | 0.20 % (2.3 ps), 0.04 of bound | -27.9 to +163.7 |
| InOut4mA | c2p_en_pad_enable | 0.12 % (3.3 ps), 0.02 of bound | +0.1 to +264.1 | 0.13 % (2.9 ps), 0.03 of bound | -0.1 to +432.9 | 0.19 % (2.1 ps), 0.04 of bound | +0.0 to +163.7 |
| InOut4mA | c2p_en_pad_disable | 0.29 % (2.5 ps), 0.06 of bound | +0.1 to +10.8 | 0.39 % (6.6 ps), 0.08 of bound | +6.8 to +36.3 | 0.29 % (2.5 ps), 0.06 of bound | -1.4 to +6.8 |
| InOut4mA | pad_p2c | 851.34 % (0.8 ps), 0.40 of bound | -17.4 to +51.9 | 1.95 % (11.9 ps), 0.39 of bound | -38.8 to +103.8 | 0.89 % (0.7 ps), 0.18 of bound | -9.6 to +26.4 |
| InOut30mA | c2p_pad_enabled | 1.26 % (6.7 ps), 0.25 of bound | -19.5 to +137.1 | 1.18 % (9.3 ps), 0.24 of bound | -35.1 to +205.4 | 1.41 % (5.5 ps), 0.28 of bound | -26.8 to +97.5 |
| InOut30mA | c2p_en_pad_enable | 0.93 % (5.2 ps), 0.19 of bound | +0.8 to +55.6 | 0.82 % (6.8 ps), 0.16 of bound | +1.3 to +85.4 | 1.00 % (4.2 ps), 0.20 of bound | +0.2 to +35.8 |
| InOut30mA | c2p_en_pad_disable | 0.21 % (5.1 ps), 0.04 of bound | -3.2 to +14.7 | 0.19 % (8.1 ps), 0.04 of bound | +7.3 to +14.2 | 0.15 % (1.8 ps), 0.03 of bound | -3.9 to +9.4 |
| InOut30mA | pad_p2c | 1444.99 % (0.8 ps), 0.40 of bound | -17.4 to +51.7 | 1.95 % (11.9 ps), 0.39 of bound | -38.6 to +103.3 | 0.89 % (0.7 ps), 0.18 of bound | -9.5 to +26.3 |
| In | pad_p2c | 2513.74 % (0.8 ps), 0.40 of bound | -17.3 to +51.6 | 1.95 % (11.9 ps), 0.39 of bound | -38.5 to +103.1 | 0.89 % (0.7 ps), 0.18 of bound | -9.5 to +26.3 |

The pad to p2c arc is left out of the written library at typ and fast for its kit median, as described under Pad
to p2c. The disable arc of sg13g2_IOPadInOut30mA is left out at fast, where its cell_fall and fall_transition miss
the kit median by 28.5 % against 25 %. Both stand in `signoff/pending` with these figures, at the fresh corner and
its aged twin.

The pin capacitance of the Liberty (charge) against small-signal runs, from the same checks:

| cell | pin | typ charge / small-signal (fF) | slow charge / small-signal (fF) | fast charge / small-signal (fF) |
| --- | --- | --- | --- | --- |
| Out4mA | c2p | 40.36 / 40.37 (0.02 %) | 38.34 / 38.33 (0.00 %) | 42.67 / 42.70 (0.06 %) |
| Out30mA | c2p | 40.36 / 40.37 (0.02 %) | 38.34 / 38.33 (0.00 %) | 42.67 / 42.70 (0.06 %) |
| TriOut16mA | c2p | 33.38 / 33.62 (0.71 %) | 31.64 / 31.82 (0.58 %) | 35.27 / 35.48 (0.61 %) |
| TriOut16mA | c2p_en | 30.61 / 30.26 (1.16 %) | 29.10 / 28.77 (1.14 %) | 32.22 / 31.87 (1.12 %) |
| TriOut16mA | pad | 159.76 / 159.77 (0.01 %) | 168.39 / 168.41 (0.01 %) | 152.04 / 152.05 (0.00 %) |
| InOut4mA | c2p | 33.40 / 33.62 (0.64 %) | 31.67 / 31.82 (0.48 %) | 35.29 / 35.48 (0.54 %) |
| InOut4mA | c2p_en | 30.61 / 30.26 (1.14 %) | 29.09 / 28.77 (1.11 %) | 32.22 / 31.87 (1.11 %) |
| InOut4mA | pad | 128.09 / 128.02 (0.05 %) | 133.15 / 133.18 (0.02 %) | 123.39 / 123.42 (0.03 %) |
| InOut30mA | c2p | 33.37 / 33.62 (0.73 %) | 31.63 / 31.82 (0.60 %) | 35.26 / 35.48 (0.62 %) |
| InOut30mA | c2p_en | 30.61 / 30.26 (1.17 %) | 29.10 / 28.77 (1.15 %) | 32.22 / 31.87 (1.12 %) |
| InOut30mA | pad | 236.04 / 235.97 (0.03 %) | 247.73 / 247.77 (0.02 %) | 226.26 / 226.29 (0.01 %) |
| In | pad | 111.47 / 111.41 (0.06 %) | 115.52 / 115.55 (0.03 %) | 107.56 / 107.59 (0.03 %) |

Every aged pMOS's measured shift lies within 0.0007 mV of the engine's at every aged corner. The aged fall transition of
sg13g2_IOPadOut30mA comes out faster than fresh at all 42 points, by up to 10.5 ps at 0.64 ns and 2 pF; the named
group is the 30 driver fingers on pgate, whose shift alone makes that point 38.5 ps faster, because the pull-up
turns off earlier and fights the pull-down less. The same group is named at slow_aged and fast_aged (62.9 ps and
26.4 ps alone). The other faster arcs and their groups at every aged corner are in `samples/faster_arcs_typ_aged/`,
`samples/faster_arcs_slow_aged/` and `samples/faster_arcs_fast_aged/`.

## Sign-off

`signoff run signoff/knage.toml` (all six pads at all six corners) and the four configurations of the CI sample
read every Liberty with OpenSTA and Yosys, run the cells' logic, simulate each table again at a grid point and
between points on the netlist `build/{corner}/{cell}.sp` (the aged one on an aged corner), and compare the
committed samples with the built ones. Sign-off reports its kit reference check as not applicable to these cells at
every corner ("the kit ships none of its cells at tt, 1.2 V, 25 C", and the same at ss and ff), so the project's
kit-median gate stands in for it. Sign-off
compares pin capacitance only roughly, so the capacitance gate above gives the bound.

Sign-off also plants the project's faults in a copy and runs the ageing tests or `knage ibis` there, which must
fail. An entry for each detector names the failed check and edge that `knage ibis` prints.

| fault | patch | caught by |
| --- | --- | --- |
| NBTI shift applied to the nMOS | `tests/faults/nbti_on_nmos.patch` (ageing engine) | the hand reference, the named nMOS at 0 mV, the direct runs |
| activation energy read in meV as eV | `tests/faults/ea_mev_as_ev.patch` (profile reader) | the 85 C hand reference, the aged rising edge against its direct run |
| pullup and pulldown tables swapped on sg13g2_IOPadOut30mA | `tests/faults/ibis_swapped_tables.patch` (IBIS writer) | the columns check on every pullup and pulldown column (`ibis_swapped_tables_columns`), playback on the rising and falling edge (`ibis_swapped_tables_playback`) |
| waveform time axis in ns written as ps | `tests/faults/ibis_ns_as_ps.patch` (IBIS writer) | playback on the rising and falling waveforms (`ibis_ns_as_ps_playback`) |

Each IBIS fault runs `knage ibis --cells sg13g2_IOPadOut30mA` in the copy, whose runs come from the copied cache,
because the cache keys an included file by its name and text, not by its folder.

A trial run of sign-off on the first three-state Liberty read the decks that its arcs check writes:

| question | sign-off | project |
| --- | --- | --- |
| load on a pad pin with a capacitance | the index as an external capacitor, on top of the pin | the index less the pin, so that the net holds the index |
| enable arcs | the pad pulled to the opposite rail and released about 0.6 ns before the c2p_en edge | the pad started on the opposite rail |
| disable arcs | not simulated | 1 kohm to the opposite rail, 5 % of iovdd from the driven level |
| c2p arc of a three-state pad | c2p_en held high | the same |

Sign-off's slews of the I/O pads at 1 to 2.5 pF therefore read 5 to 11 % above the tables at every corner, and
those of sg13g2_IOPadTriOut16mA at slow up to 9 %. The project's decks with the capacitor at the index reproduce
them within 2 ps. Its logic check pulls a disabled pad through 18 to 51 kohm for only 4 to 26 ns, too short for
the pad pin's own capacitance. Its side-state run of sg13g2_IOPadTriOut16mA floats the pad with no pull, where
Newton, gmin and source stepping fail on the fresh and the aged netlist alike, and ngspice's transient operating
point then stalls on some runs of the aged one. With source stepping skipped (`optran 1 1 0`) every run of both
finishes. These items stand as `tool:` rows, with the project's own check that stands in for each.

Open items stand in `signoff/pending`, a row each. Rows named `part:` are parts of the statement of work not built
yet, rows named `case:` are review cases or checks not built yet, with the rule they set, rows named `arc:` are
arcs left out of the library with their measured error, rows named `ibis:` are IBIS models left out of the
library for an edge that misses playback, with the verdict that `knage ibis` gives, rows named `calc:`, `calc-sta:`
and `calc-aged:` are calculator edges that miss the transistor, OpenSTA or aged-shift check, with the verdict that
`knage calc-check` gives, and `knage:` rows whose reason starts with `tool:` are sign-off items that
the command can't serve. Nothing else may be skipped.

## CI time

Measured on a clean clone of main with `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` (two cores), which builds
the CI sample of the four configurations above, the IBIS file of sg13g2_IOPadOut30mA with its playback and clamp
check, and its calculator checks. Each figure is the time that the step itself printed, and sign-off is the
remainder of `make test`. Every run below ended with every configuration at SIGNOFF PASS or SIGNOFF OPEN, open only
under `tool:` rows. The machine's speed moves by a quarter from hour to hour. The same sample without the
calculator took 2,359 s at commit e5010d1 and 2,915 s at commit eb4e755. The run at f616cac, the first with each c2p
edge run alone, shared the machine with a library build and a sign-off on the other six cores. All three runs are
past the 50 minutes that leave 10 of the hour spare (`case:ci-margin`).

| step | e4e0e48 (s) | ab0503e (s) | f616cac (s) |
| --- | --- | --- | --- |
| python environment (venv and pip, no cache) | 55 | 73 | 61 |
| pytest, 1067, 1068 and 1082 tests and 4 expected failures | 570 | 564 | 593 |
| `knage build`, typ: sg13g2_IOPadOut30mA, sg13g2_IOPadTriOut16mA | 154 | 186 | 207 |
| `knage build`, typ_aged, with the ageing stage | 172 | 221 | 211 |
| `knage check`, typ | 150 | 184 | 157 |
| `knage check`, typ_aged, with the shift in mV and the never-faster rule | 169 | 191 | 183 |
| `knage build`, typ: sg13g2_IOPadInOut4mA | 323 | 404 | 337 |
| `knage check`, typ: sg13g2_IOPadInOut4mA | 136 | 153 | 133 |
| `knage build`, slow, slow_aged, fast, fast_aged: sg13g2_IOPadOut30mA | 125 | 127 | 146 |
| `knage check`, slow, slow_aged, fast, fast_aged: sg13g2_IOPadOut30mA | 116 | 124 | 105 |
| `knage ibis`: sg13g2_IOPadOut30mA, six corner-states, with its checks, playback on 5 unseen loads and clamp check | 449 | 486 | 452 |
| `knage calc-check`: sg13g2_IOPadOut30mA, 7 loads, six corner-states | 400 | 279 | 233 |
| `knage build`, slow and fast: sg13g2_IOPadIn | 82 | 81 | 76 |
| `knage check`, slow and fast: sg13g2_IOPadIn | 19 | 22 | 18 |
| four `signoff run` configurations with the five faults, and the pending rules | 257 | 271 | 239 |
| total | 3177 | 3366 | 3152 |

The calculator checks cost 279 s once their direct aged-shift runs end after the calculator's latest threshold
(400 s with playback's full run length). Sign-off and the pending rules are the remainder of the total.

## Review

The design review table, with the test or run that covers each finding, is in `doc/design_review.rst`.
