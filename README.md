# knage

knage characterises the SG13G2 I/O pads of the ihp-sg13g2 kit in ngspice and writes the models that board and chip
timing tools read. You give it the kit, and later a mission profile and a board load. It gives you a small Liberty
file per pad and corner, and in later releases IBIS models fresh and aged, and the delay and slew of the pad into
your board load.

Every number in a written model comes from an ngspice run of the kit's own pad netlist with the kit's own device
models. The kit's shipped Liberty is read only for its header (units, thresholds, voltage maps) and as the
reference that the tables are compared with.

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
make            # characterise the Output pads at typ and write their Liberty
make test       # tests, accuracy gates and sign-off
```

`make` writes `build/out/lib/typ/<cell>.lib`. The build sets `PDK=ihp-sg13g2` for every run, because the
machine's default kit is another one. `.ci/run` does all of the above in a fresh clone, then prints
`signoff/pending`.

## Design

The work runs in one direction, and each stage writes the files that the next one reads.

| stage | command | reads | writes |
| --- | --- | --- | --- |
| netlist | `knage netlist` | kit SPICE netlist, kit CDL for the cross-check | `build/<corner>/<cell>.sp` |
| extraction | `knage extract` | flat netlist, `decks/c2p_pad.sp` | `build/tables/<corner>/<cell>.json` |
| Liberty | `knage liberty` | measured tables, kit Liberty header | `build/out/lib/<corner>/<cell>.lib` |
| gates | `knage check` | written tables, direct ngspice runs, kit tables | `build/out/reports/*.csv` |

`knage build` runs the first three stages. Every command takes `--corner`, `--cells`, `--build` and `--workers`.

The package keeps one subpackage a stage. Each stage imports only the stages before it and the helpers below
them, so data never climbs back up.

| package or module | holds |
| --- | --- |
| `knage.kit`, `knage.corners`, `knage.decks` | kit paths, the kit's header, grid and cell area, the corners, deck templates and the chosen step |
| `knage.spice` | the run engine and libngspice |
| `knage.netlist` | the flattener, the substrate tie, the antenna copy and the CDL cross-check |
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

DC netlists (`<cell>.dc.sp`) keep the kit's diode model. The cross-check against the kit's CDL requires equal
finger counts, total W and total L of every MOS kind. The kit's two netlists draw the clamp gate antenna diodes at
different sizes, and those differences are listed, with their figures, in
`src/knage/netlist/cdl_differences.toml`.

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

### Measurement

Thresholds and units are read from the kit's typ sg13g2_io Liberty header at run time. Delay runs from c2p
crossing its threshold of vdd to pad crossing its threshold of iovdd, and slew between the slew thresholds of the
pad edge, without derating. The input is a linear ramp whose slew thresholds span the table's input transition.
The c2p capacitance is the charge drawn from the c2p source over an edge divided by vdd.

The maximum transient step comes from a step study (`knage steps`, report in `samples/step_study.md`). The
largest step whose halving moves no delay or slew by a tenth of the accuracy bound is used, which is 50 ps for the
c2p to pad arcs. A test re-runs the chosen step against its half at the worst point of the study.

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

| corner | MOS | vdd (V) | iovdd (V) | temp (C) | kit Liberty compared |
| --- | --- | --- | --- | --- | --- |
| typ | mos_tt | 1.2 | 3.3 | 25 | sg13g2_io_typ_1p2V_3p3V_25C |

The slow and fast corners and the aged states are not built yet and stand on `signoff/pending`.

## Accuracy gates

The gates fail `make test` when missed, and never stand on the pending list. A test fails when the pending list
holds a row of an accuracy gate.

| gate | compared | bound |
| --- | --- | --- |
| unseen points | Liberty interpolation against direct ngspice runs at 6 points per arc drawn with a fixed seed, off the grid in both axes, one in the last interval of both | worst error 5 % or 2 ps, whichever is larger |
| unseen points, capacitance | c2p capacitance of the Liberty against the charge measured at the same points | 5 % |
| kit median | every delay and slew table against the kit's typ table of the same cell | median error 25 % (plain netlist) |

Results of `knage check` on the typical corner:

| cell | table | unseen worst (%) | kit median (%) |
| --- | --- | --- | --- |
| sg13g2_IOPadOut4mA | cell_rise | 0.44 | 5.7 |
| sg13g2_IOPadOut4mA | cell_fall | 0.16 | 8.3 |
| sg13g2_IOPadOut4mA | rise_transition | 0.08 | 2.4 |
| sg13g2_IOPadOut4mA | fall_transition | 0.15 | 2.4 |
| sg13g2_IOPadOut30mA | cell_rise | 1.32 | 6.1 |
| sg13g2_IOPadOut30mA | cell_fall | 0.47 | 8.3 |
| sg13g2_IOPadOut30mA | rise_transition | 1.40 | 4.0 |
| sg13g2_IOPadOut30mA | fall_transition | 1.00 | 2.9 |

## Sign-off

`signoff run signoff/knage.toml` reads every Liberty with OpenSTA and Yosys, runs the cells' logic, simulates each
table again at a grid point and between points on the netlist `build/{corner}/{cell}.sp`, and compares the
committed samples with the built ones. Sign-off reports its kit reference check as not applicable to these cells
("the kit ships none of its cells at tt, 1.2 V, 25 C"), so the project's kit-median gate stands in for it. Sign-off
compares pin capacitance only roughly, so the capacitance gate above gives the bound.

Open items stand in `signoff/pending`, a row each. Rows named `part:` are parts of the statement of work not built
yet, and rows named `case:` are review cases whose part is not built yet, with the rule they set. Nothing else
may be skipped.

## CI time

Measured on a clean clone with `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` (two cores). Each figure is the
time that the step itself printed, and sign-off is the remainder of `make test`.

| step | time (s) |
| --- | --- |
| python environment (pip, no cache) | 54 |
| pytest, 297 tests | 38 |
| `knage build`, 84 points | 45 |
| `knage check`, 12 unseen points and the kit median | 10 |
| `signoff run` and the pending rules | 10 |
| total | 157 |

## Review

The design review table, with the test or run that covers each finding, is in `doc/design_review.rst`.
