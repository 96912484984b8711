# knage

knage characterises the SG13G2 I/O pads of the ihp-sg13g2 kit in ngspice, ages them for a mission, and writes the
models that board and chip timing tools read. You give it the kit and a mission profile. It gives you a small
Liberty file per pad and corner, fresh and aged, and in later releases IBIS models and the delay and slew of the
pad into your board load.

Every number in a written model comes from an ngspice run of the kit's own pad netlist with the kit's own device
models. The kit's shipped Liberty is read only for its header (units, thresholds, voltage maps) and as the
reference that the tables are compared with. The kit ships no ageing data, so the aged pads carry threshold
shifts from a published power law, and every ageing report says so.

## Set-up

You need the tools below on your PATH and the kit under `PDK_ROOT` (default `/opt/pdk`).

| tool | used for |
| --- | --- |
| ngspice 45 with libngspice | every simulation, through the shared library and in batch runs |
| OpenSTA (`sta`) | reading every written Liberty with no warning |
| Yosys | reading every written Liberty |
| `signoff` | the project's sign-off; a result is signed off only when its last line reads SIGNOFF PASS |
| Python 3.11 | the `knage` package, with NumPy, SciPy and liberty-parser |

Two commands set you up and run the work. The first one also makes the virtual environment `.venv` and installs
the package into it.

```
make            # characterise the Output pads at typ and typ_aged and write their Liberty
make test       # tests, accuracy gates and sign-off
```

`make` writes `build/out/lib/<corner>/<cell>.lib` for the corners typ and typ_aged. The build sets `PDK=ihp-sg13g2` for every run, because the
machine's default kit is another one. `.ci/run` does all of the above in a fresh clone, then prints
`signoff/pending`.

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
them, so data never climbs back up.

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

### Netlist

Each pad is flattened into one subcircuit whose devices keep their hierarchical names
(`xgatelu.xpgate_levelup.xp_lvld_n_inv`). Two transforms are applied, to the project's decks and to the netlist
that sign-off simulates alike:

| transform | reason | measured effect |
| --- | --- | --- |
| `sub!` tied to iovss | the node is local in ngspice and floats inside sg13g2_SecondaryProtection, so DC sweeps go singular | `tests/test_substrate.py`: the untied pull-up sweep of sg13g2_IOPadInOut4mA fails with "singular matrix", the tied one gives 1.45 nA at 3.3 V |
| `dantenna` replaced by `dantenna_notransit` in transients | the kit's model stalls every transient of these pads at the n clamp's gate antenna ("timestep too small") | at most 0.18 ps on any delay or slew, `samples/antenna_transform.md` from `knage antenna` |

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
| `simulated` (default) | the static states' operating points weighted by their share, plus half the toggle rate times the excess stress of one simulated pair of c2p edges over the static states in the same window |

The profile is a TOML file. You give the mission, its supplies and a pin table per cell or a default one.

| key | meaning | default profile |
| --- | --- | --- |
| `years` | mission time | 15 |
| `temperature_c` | die temperature; outside -40 to 125 C it is flagged as model extrapolation | 85 |
| `activation_energy_mev` | energy that scales stress time, 10 to 3000 meV | 1122 |
| `mode` | `worst_case`, `duty_cycle` or `simulated` | simulated |
| `supplies.vdd`, `supplies.iovdd` | the mission's supplies in V | 1.2, 3.3 |
| `pins.<cell or default>.toggle_rate` | c2p toggles per second, 0 for a static pin | 1e7 |
| `pins.*.high_duty`, `enable_duty`, `pad_high_duty` | c2p high, enable high, and the pad high while the board drives it | 0.5, 1, 0.5 |
| `pins.*.input_transition_ns`, `load_pf` | c2p transition and pad load of the edge run | 0.2, 5 |

A missing field, a value out of range, an unknown key or garbled TOML stops the run with an error that names the
file and the field. Each cell's report (`build/out/reports/ageing_<cell>.csv`) gives every pMOS's stress and shift
in the chosen mode and in the other two, and `samples/ageing_summary_typ_aged.md` sums them up for the default
profile. Worst case gives the largest shift at every transistor, which a test holds.

The aged result must never be faster than the fresh one unless the report names the transistor responsible.
`knage check` on an aged corner compares every table point with the fresh twin. For each table that comes out
faster than the numerical noise of the step study (2.29 ps), it takes the point of largest speed-up, applies the
shift of each group of pMOS that share a gate net and a shift alone there, and names the group whose shift alone
gives the largest speed-up. An arc that is faster with no group named fails the check.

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
runs no simulation.

`scripts/bench_engine.py` runs the engine and one `ngspice -b` per point on the same 100 points of
sg13g2_IOPadOut4mA (a 10 by 10 grid over the kit's index ranges, 50 ps step), each on a fresh cache. The pure
analysis time is ngspice's own, from the one-worker run. Its last run, on two cores (`taskset -c 6,7`):

| run | points per second | wall time over pure analysis time |
| --- | --- | --- |
| engine, 1 worker | 4.19 | 1.28 |
| engine, 2 workers | 6.63 | 0.81 (1.62 worker-seconds) |
| one `ngspice -b` per point, `num_threads=1` | 2.73 | |
| one `ngspice -b` per point, default threads | 3.20 | |

The engine with one worker runs 1.53 times the points per second of one `ngspice -b` per point, and the two
differ by at most 0.003 % on any figure. A worker's peak memory stays at 85.9 MiB from the first ten points to the
last ten.

### Measurement

Thresholds and units are read from the kit's typ sg13g2_io Liberty header at run time. Delay runs from c2p
crossing its threshold of vdd to pad crossing its threshold of iovdd, and slew between the slew thresholds of the
pad edge. A written transition is that slew over `slew_derate_from_library`, which is 1 in the kit. The input is
a linear ramp whose slew-threshold crossings lie the table's input transition times the derate apart. The c2p
capacitance is the charge drawn from the c2p source over an edge divided by vdd, and `knage check` compares it
with small-signal runs integrated along a path that keeps the level shifters out of their latch.

The maximum transient step comes from a step study (`knage steps`, report in `samples/step_study.md`). The
largest step whose halving moves no delay or slew by a tenth of the accuracy bound is used, which is 50 ps for the
c2p to pad arcs, and the largest movement at that step (2.29 ps) is the numerical noise of a delay or slew. The
edge run of the ageing stage has a study of its own (`knage steps --study edge_stress`, 25 ps, report in
`samples/step_study_edge_stress.md`). A test re-runs each chosen step against its half.

### Liberty

Each pad gets one library per corner. The header is the kit's (units, thresholds, voltage maps, input and output
voltage groups) with the corner's operating conditions. Tables lie on the kit's own index grid. The committed
samples in `samples/lib/` must equal the built files, which sign-off's `rebuilt` check holds.

| pin | direction | attributes |
| --- | --- | --- |
| c2p | input | capacitance, input_voltage core, vdd and vss, max_transition (last index) |
| pad | output | is_pad, function c2p, drive_current, output_voltage pad, iovdd and iovss, max_capacitance (last index), the c2p arc |

The pad pin of an Output pad has no capacitance, so the load index (total net capacitance) equals the deck's
external capacitor.

## Corners

| corner | MOS | vdd (V) | iovdd (V) | temp (C) | netlist | kit Liberty compared |
| --- | --- | --- | --- | --- | --- | --- |
| typ | mos_tt | 1.2 | 3.3 | 25 | fresh | sg13g2_io_typ_1p2V_3p3V_25C |
| typ_aged | mos_tt | 1.2 | 3.3 | 25 | aged, default profile | none, the kit ships no aged tables |

The slow and fast corners and their aged twins are not built yet and stand on `signoff/pending`.

## Accuracy gates and checks

The gates fail `make test` when missed, and never stand on the pending list. A test fails when the pending list
holds a row of an accuracy gate.

| gate or check | compared | bound |
| --- | --- | --- |
| unseen points | Liberty interpolation against direct ngspice runs at 6 points per arc drawn with a fixed seed, off the grid in both axes, one in the last interval of both | worst error 5 % or 2 ps, whichever is larger |
| unseen points, capacitance | c2p capacitance of the Liberty against the charge measured at the same points | 5 % |
| capacitance, second method | c2p capacitance of the Liberty against small-signal runs | 2 % |
| kit median | every delay and slew table against the kit's typ table of the same cell; not on aged corners | median error 25 % (plain netlist) |
| shift in mV | each aged pMOS's threshold by the constant-current method (thesis section 3.3.2.2, 70 nA per W/L at 50 mV) on the fresh and aged netlists, against the engine's shift | 0.5 mV |
| never faster | every aged table point against the fresh one, with the group named behind a faster arc | the step study's noise |

Results of `make test` (`knage check` on both corners):

| cell | table | typ unseen worst (%) | typ kit median (%) | typ_aged unseen worst (%) | aged minus fresh (ps) |
| --- | --- | --- | --- | --- | --- |
| sg13g2_IOPadOut4mA | cell_rise | 0.44 | 5.7 | 0.45 | +25.3 to +177.8 |
| sg13g2_IOPadOut4mA | cell_fall | 0.16 | 8.3 | 0.21 | +8.3 to +109.5 |
| sg13g2_IOPadOut4mA | rise_transition | 0.08 | 2.4 | 0.10 | +27.5 to +267.0 |
| sg13g2_IOPadOut4mA | fall_transition | 0.15 | 2.4 | 0.07 | -1.2 to +0.5 |
| sg13g2_IOPadOut30mA | cell_rise | 1.32 | 6.1 | 1.33 | +26.8 to +83.2 |
| sg13g2_IOPadOut30mA | cell_fall | 0.47 | 8.3 | 0.60 | +10.8 to +116.7 |
| sg13g2_IOPadOut30mA | rise_transition | 1.40 | 4.0 | 1.16 | +5.9 to +100.6 |
| sg13g2_IOPadOut30mA | fall_transition | 1.00 | 2.9 | 1.00 | -10.5 to -3.0 |

The c2p capacitance is 40.36 fF fresh and 39.98 fF aged on both pads, within 0.04 % of the small-signal figure.
Every aged pMOS's measured shift lies within 0.0007 mV of the engine's. The fall transition of
sg13g2_IOPadOut30mA comes out faster when aged at all 42 points, by up to 10.5 ps at 0.64 ns and 2 pF. The named
group is the 30 driver fingers on pgate, whose shift alone makes that point 38.5 ps faster: the pull-up turns off
earlier and fights the pull-down less (`samples/faster_arcs_typ_aged.md`).

## Sign-off

`signoff run signoff/knage.toml` reads every Liberty with OpenSTA and Yosys, runs the cells' logic, simulates each
table again at a grid point and between points on the netlist `build/{corner}/{cell}.sp` (the aged one on
typ_aged), and compares the committed samples with the built ones. Sign-off reports its kit reference check as not applicable to these cells
("the kit ships none of its cells at tt, 1.2 V, 25 C"), so the project's kit-median gate stands in for it. Sign-off
compares pin capacitance only roughly, so the capacitance gate above gives the bound.

Sign-off also plants the project's faults in a copy and runs the ageing tests there, which must fail.

| fault | patch | caught by |
| --- | --- | --- |
| NBTI shift applied to the nMOS | `tests/faults/nbti_on_nmos.patch` (ageing engine) | the hand reference, the named nMOS at 0 mV, the direct runs |
| activation energy read in meV as eV | `tests/faults/ea_mev_as_ev.patch` (profile reader) | the 85 C hand reference, the aged rising edge against its direct run |

Open items stand in `signoff/pending`, a row each. Rows named `part:` are parts of the statement of work not built
yet, and rows named `case:` are review cases whose part is not built yet, with the rule they set. Nothing else
may be skipped.

## CI time

Measured on a clean clone with `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` (two cores). Each figure is the
time that the step itself printed, and sign-off is the remainder of `make test`.

| step | time (s) |
| --- | --- |
| python environment (pip, no cache) | 21 |
| pytest, 664 tests | 79 |
| `knage build`, typ, 84 points | 13 |
| `knage build`, typ_aged, ageing and 84 points | 17 |
| `knage check`, typ, 6 unseen points per arc, the kit median and the small-signal capacitance | 20 |
| `knage check`, typ_aged, the same with the shift in mV and the never-faster rule | 26 |
| `signoff run` with its two faults, and the pending rules | 31 |
| total | 207 |

## Review

The design review table, with the test or run that covers each finding, is in `doc/design_review.rst`.
