"""Build stages for one corner"""

from pathlib import Path

from .ageing.profile import read_profile
from .ageing.stage import SPECIFIED_PADS, age_pad, shown, summary, write_report
from .checks.pending import left_out_arcs, missed_ibis_edges
from .corners import CORNERS, PadCorner
from .decks import PROJECT
from .extract.tables import characterise, load_tables, save_tables
from .kit import Kit, KitError, kit_header
from .liberty.pads import pad_cell, write_pad_liberty
from .netlist.cdl import checked_netlists
from .spice.engine import Engine

OUTPUT_PADS = ("sg13g2_IOPadOut4mA", "sg13g2_IOPadOut30mA")
DEFAULT_PROFILE = PROJECT / "profiles" / "default.toml"
UNSEEN_LOADS = PROJECT / "tests" / "cases" / "unseen_loads.toml"


def netlists(kit: Kit, corner: PadCorner, cells, build: Path) -> dict[str, Path]:
    if corner.aged:
        paths = {cell: build / corner.name / f"{cell}.sp" for cell in cells}
        missing = [str(path) for path in paths.values() if not path.is_file()]
        if missing:
            raise KitError(f"no aged netlist {', '.join(missing)}; run knage age --corner {corner.name} first")
        return paths
    return checked_netlists(kit, corner.name, cells, build)


def age(kit: Kit, corner: PadCorner, cells, build: Path, workers: int, profile_path: Path, mode: str | None):
    """Shift every pMOS of each pad for the mission and write the aged netlists of the corner."""
    if not corner.aged:
        raise KitError(f"corner {corner.name} is not an aged corner; use {corner.name}_aged")
    profile = read_profile(profile_path, cells=SPECIFIED_PADS)
    if profile.extrapolation:
        print(f"age      flag: {profile.extrapolation}", flush=True)
    reports = build / "out" / "reports"
    ageings = []
    with Engine(kit, build, workers) as engine:
        for cell in cells:
            checked_netlists(kit, corner.fresh, [cell], build)
            ageing = age_pad(engine, kit, profile, cell, build, [corner], mode)
            ageings.append(ageing)
            report = write_report(ageing, reports)
            shifts = [shift.shift_mv for shift in ageing.shifts]
            print(f"age      {cell}: {len(shifts)} pMOS, {ageing.mode}, shifts {min(shifts):.2f} to "
                  f"{max(shifts):.2f} mV, {report}", flush=True)
    # Write one summary a cell, so that a build of some cells compares with its own samples
    for ageing in ageings:
        path = reports / f"ageing_{corner.name}" / f"{ageing.cell}.md"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(summary([ageing], f"knage age --corner {corner.name} --cells {ageing.cell} "
                                          f"--profile {shown(profile_path)}"))
        print(f"age      summary {path}", flush=True)
    return ageings


def extract(kit: Kit, corner: PadCorner, cells, build: Path, workers: int):
    paths = netlists(kit, corner, cells, build)
    header = kit_header(kit, corner)
    with Engine(kit, build, workers) as engine:
        for cell in cells:
            save_tables(build, characterise(engine, kit, corner, cell, paths[cell], header))
        print(f"engine   {engine.stats.simulated} simulated, {engine.stats.cached} from cache, "
              f"{engine.stats.seconds:.1f} s in ngspice", flush=True)


def liberty(kit: Kit, corner: PadCorner, cells, build: Path):
    header = kit_header(kit, corner)
    left = left_out_arcs(PROJECT / "signoff" / "pending", corner.name)
    for cell in cells:
        out = {arc for (name, arc) in left if name == cell}
        for arc in sorted(out):
            print(f"liberty  {cell} {corner.name}: {arc} left out ({left[(cell, arc)]})", flush=True)
        write_pad_liberty(corner, header, pad_cell(kit, load_tables(build, corner.name, cell), out), build)


def loads_text(path: Path) -> str:
    """How the report names the playback's loads: only the committed unseen list is unseen."""
    if Path(path).resolve() == UNSEEN_LOADS.resolve():
        return f"the unseen loads of {shown(path)}"
    return f"the loads of {shown(path)}, which are not the unseen list"


def prove_pad(engine: Engine, kit: Kit, cell: str, build: Path, path: Path, loads_path: Path) -> tuple:
    """Playback on the unseen loads and the clamp check of a written file, as findings."""
    from .checks.clamps import check_clamps
    from .checks.ibis import Finding
    from .checks.playback import by_edge, verdict
    from .ibis import IbisError
    from .ibis.playback import play, settings
    from .ibis.reader import read
    from .ibis.stage import STATES, corner_netlists
    from .loads import loads_of
    from .netlist.flat import pad_devices
    from .spice.engine import RunError

    written = read(path)
    models = dict(zip(STATES, written.models))
    corners = {(state, column): name for state, names in STATES.items() for column, name in names.items()}
    found = {key: corner_netlists(kit, CORNERS[name], cell, build) for key, name in corners.items()}
    findings, played, loads = [], [], []
    if "pullup" in models["fresh"].tables:
        loads = loads_of(loads_path, cell)
        try:
            played, unplayed = play(engine, kit, models, settings(kit, cell, build, STATES, found), loads)
        except (IbisError, RunError) as error:
            findings.append(Finding("playback", cell, f"can't play back: {error}", False))
            unplayed = []
        for item in unplayed:
            findings.append(Finding("playback", f"{cell} {item.edge}", f"{item.state} {item.column} can't be "
                                    f"played back: {item.reason}", False))
        listed = missed_ibis_edges(PROJECT / "signoff" / "pending")
        for (_, edge), worst in by_edge(played).items():
            passed, text, on_list = verdict(worst, listed.get((cell, edge)))
            findings.append(Finding("playback", f"{cell} {edge}", text, passed, on_list))
    netlists = {key: item.dc for key, item in found.items()}
    clamp_netlists = {key: item.clamp_dc for key, item in found.items() if item.clamp_dc is not None}
    try:
        points = check_clamps(engine, kit, cell, pad_devices(kit, cell)[0], models, corners, netlists,
                              clamp_netlists)
    except (RunError, ValueError) as error:
        findings.append(Finding("clamps", cell, f"can't run: {error}", False))
        points = []
    findings += [Finding("clamps", point.model, point.text(), point.passed) for point in points]
    return findings, played, points, loads


def ibis(kit: Kit, cells, build: Path, workers: int, profile_path: Path, loads_path: Path = UNSEEN_LOADS) -> list[str]:
    """Run, write, check and play back the IBIS model of each pad; return the failed checks."""
    from .checks.ibis import check_pad
    from .ibis.report import render as render_report
    from .ibis.stage import ibis_file, measure_pads
    from .ibis.writer import write

    profile = read_profile(profile_path, cells=SPECIFIED_PADS)
    if profile.extrapolation:
        print(f"ibis     flag: {profile.extrapolation}", flush=True)
    failed = []
    reports = build / "out" / "reports" / "ibis"
    reports.mkdir(parents=True, exist_ok=True)
    with Engine(kit, build, workers) as engine:
        runs = measure_pads(engine, kit, cells, build)
        print(f"engine   {engine.stats.simulated} simulated, {engine.stats.cached} from cache, "
              f"{engine.stats.seconds:.1f} s in ngspice", flush=True)
        for cell in cells:
            written = ibis_file(cell, runs[cell], profile, profile_path, kit)
            path = write(written, build / "out" / "ibis")
            print(f"ibis     {cell}: {path} ({', '.join(model.name for model in written.models)})", flush=True)
            findings = check_pad(engine, kit, cell, build, written, path, runs[cell])
            proved, played, clamps, loads = prove_pad(engine, kit, cell, build, path, loads_path)
            findings += proved
            for item in findings:
                if not item.passed:
                    failed.append(f"{cell}/{item.check}/{item.subject}")
                if not item.passed or item.check not in ("columns", "end_points", "clamps"):
                    print(f"ibis     {item.check} {item.subject}: {item.text}: "
                          f"{'listed miss' if item.listed else 'pass' if item.passed else 'FAIL'}", flush=True)
            passed = sum(item.passed for item in findings)
            print(f"ibis     {cell}: {passed} of {len(findings)} checks pass", flush=True)

            # A model with an edge that misses playback leaves the written library
            missed = [item.subject.split()[-1] for item in findings if item.listed]
            if missed:
                left_out = build / "left_out" / "ibis" / path.name
                left_out.parent.mkdir(parents=True, exist_ok=True)
                path.replace(left_out)
                print(f"ibis     {cell}: left out of {path.parent}, {' and '.join(missed)} edge misses playback; "
                      f"kept as {left_out} for playback only", flush=True)
            command = f"knage ibis --cells {cell} --profile {shown(profile_path)}"
            if Path(loads_path).resolve() != UNSEEN_LOADS.resolve():
                command += f" --loads {shown(loads_path)}"
            report = reports / f"{cell}.md"
            report.write_text(render_report(cell, command, written, runs[cell], findings, played, clamps, loads,
                                            loads_text(loads_path), missed))
            print(f"ibis     report {report}", flush=True)
    return failed


def calc_loads(load: str | None, load_file: Path | None) -> list:
    from .loads import parse_load, read_loads
    return [parse_load(load)] if load else read_loads(load_file)


def calc(kit: Kit, cell: str, corner: str, load: str | None, load_file: Path | None, build: Path,
         profile_path: Path, ibis_path: Path | None = None, spef_path: Path | None = None):
    """Delay and slew of each edge of a pad into board loads, from its written IBIS model."""
    from .calc import CalcError
    from .calc.driver import state_column
    from .calc.spef import write_spef
    from .calc.stage import Calculator, checked_span, mission_check, read_source
    from .checks.pending import PENDING, calculator_misses

    loads = calc_loads(load, load_file)
    if spef_path and len(loads) != 1:
        raise CalcError(f"--spef writes the net of one load; {load_file} holds {len(loads)}")
    profile = read_profile(profile_path, cells=SPECIFIED_PADS)
    source = read_source(build, cell, ibis_path)
    if state_column(corner)[0] == "aged":
        mission_check(source, cell, profile)
    calculator = Calculator(kit, cell, source)
    answers = calculator.answers(corner, loads)

    # Where the answer comes from
    first = answers[0]
    thresholds = calculator.header(corner).thresholds()
    vcc = calculator.driver(first.state, first.column, "rising").vcc
    print(f"calc     {cell} at {corner}: [Model] {first.model} ({first.state}), {first.column} column, from "
          f"{shown(source.path)}", flush=True)
    print(f"calc     c2p input transition {calculator.transition() * 1e9:g} ns, at which the file's waveforms were "
          "taken", flush=True)
    texts = {edge: f"delay from c2p at {thresholds[f'input_{key}']:g} % of vdd to the pad pin at "
                   f"{thresholds[f'output_{key}']:g} % of {vcc:g} V, slew {thresholds[f'slew_lower_{key}']:g} to "
                   f"{thresholds[f'slew_upper_{key}']:g} % at the pad pin"
             for edge, key in (("rising", "rise"), ("falling", "fall"))}
    if texts["rising"] == texts["falling"]:
        print(f"calc     both edges: {texts['rising']}", flush=True)
    else:
        for edge, text in texts.items():
            print(f"calc     {edge}: {text}", flush=True)
    print("| load | edge | delay (ns) | slew (ns) |")
    print("| --- | --- | --- | --- |")
    for answer in answers:
        print(f"| {answer.load.name} ({answer.load.describe()}, {answer.load.kind}) | {answer.edge} | "
              f"{answer.delay * 1e9:.4f} | {answer.slew * 1e9:.4f} |")

    # Flags
    if source.left_out:
        print(f"calc     flag: {shown(source.path)} is left out of the library, because an edge misses playback "
              "(signoff/pending)", flush=True)
    for (check, listed_cell, edge), reason in sorted(calculator_misses(PENDING).items()):
        if listed_cell == cell:
            print(f"calc     flag: the {edge} edge {reason}", flush=True)
    if profile.extrapolation:
        print(f"calc     flag: {profile.extrapolation}", flush=True)
    span = checked_span(cell)
    for item in loads:
        outside = span.outside(item)
        if outside:
            print(f"calc     flag: {item.name} {outside}", flush=True)
    if spef_path:
        write_spef(spef_path, loads[0], cell=cell,
                   direction="inout" if calculator.driver(first.state, first.column, "rising").model.model_type == "I/O"
                   else "output")
        print(f"calc     SPEF of the board net: {spef_path}", flush=True)


def calc_check(kit: Kit, cells, build: Path, workers: int, profile_path: Path, loads_paths=None,
               liberty: Path | None = None) -> list[str]:
    """The calculator against the transistor pad, OpenSTA and the direct aged shift; return the failed checks."""
    from .calc import CalcError
    from .calc.report import render
    from .calc.sta import dcalc
    from .calc.stage import CHECKED_LOADS, Calculator, checked_loads, mission_check, read_source
    from .checks import calculator as checks
    from .checks.pending import PENDING, calculator_misses
    from .ibis.playback import play, settings
    from .ibis.runs import c2p_transition
    from .ibis.stage import STATES, corner_netlists

    loads_paths = list(loads_paths or CHECKED_LOADS)
    command = f"knage calc-check --cells {' '.join(cells)}"
    if [Path(path).resolve() for path in loads_paths] != [path.resolve() for path in CHECKED_LOADS]:
        command += f" --loads {' '.join(shown(path) for path in loads_paths)}"
    if liberty:
        command += f" --liberty {shown(liberty)}"
    if Path(profile_path).resolve() != DEFAULT_PROFILE.resolve():
        command += f" --profile {shown(profile_path)}"

    profile = read_profile(profile_path, cells=SPECIFIED_PADS)
    listed = calculator_misses(PENDING)
    failed = []
    reports = build / "out" / "reports" / "calc"
    reports.mkdir(parents=True, exist_ok=True)
    with Engine(kit, build, workers) as engine:
        for cell in cells:
            source = read_source(build, cell)
            mission_check(source, cell, profile)
            calculator = Calculator(kit, cell, source)
            models = {state: calculator.driver(state, "typ", "rising").model for state in STATES}
            loads = checked_loads(cell, loads_paths)
            corners = {(state, column): name for state, names in STATES.items() for column, name in names.items()}
            netlists = {key: corner_netlists(kit, CORNERS[name], cell, build) for key, name in corners.items()}
            found = settings(kit, cell, build, STATES, netlists)
            problems = []

            # Transistor pad and ngspice playback, from the runs of knage ibis
            played, unplayed = play(engine, kit, models, found, loads)
            problems += [f"{item.state} {item.column} {item.edge} can't be played back: {item.reason}"
                         for item in unplayed]
            transistor, playback = checks.against_transistor(calculator, played)
            verdicts = checks.judge("calc", transistor, listed)
            outside = checks.playback_outside(playback)
            problems += [f"against ngspice playback, {text}" for text in outside]
            moved, where = checks.step_movement(calculator, played)
            if moved > checks.step_allowed():
                problems.append(f"halving the kernel step moves {where} by {moved * 1e12:.3f} ps, above "
                                f"{checks.step_allowed() * 1e12:g} ps")
            print(f"calc     {cell}: {len(played)} answers against the transistor pad, step movement "
                  f"{moved * 1e12:.3f} ps ({where})", flush=True)

            # OpenSTA on the written Liberty of every corner
            transition = calculator.transition()
            if abs(transition - c2p_transition(kit, cell, kit_header(kit, CORNERS["typ"]))) > 1e-15:
                problems.append(f"the file's waveforms were taken at {transition * 1e9:g} ns of c2p transition, not "
                                "at the PDK's smallest c2p index")
            requests = [(name, load) for name in corners.values() for load in loads]
            liberties = [(liberty or build / "out" / "lib") / name / f"{cell}.lib" for name, _ in requests]
            results = dcalc([(liberty, cell, transition, load) for liberty, (_, load) in zip(liberties, requests)],
                            build / "calc" / cell)
            lumped = [index for index, (_, load) in enumerate(requests) if load.resistance == 0]
            sta = checks.against_sta(calculator, [requests[index] for index in lumped],
                                     [results[index] for index in lumped])
            beside = checks.against_sta(calculator, [request for index, request in enumerate(requests)
                                                     if index not in lumped],
                                        [result for index, result in enumerate(results) if index not in lumped])
            verdicts += checks.judge("calc-sta", sta, listed)
            print(f"calc     {cell}: {len(sta)} answers against OpenSTA on C loads, {len(beside)} on RC loads "
                  "reported beside", flush=True)

            # Aged shift against direct runs at the shift's own step
            plan, jobs = checks.shift_jobs(kit, calculator, found, loads)
            shifts = checks.aged_shift(calculator, plan, engine.run(jobs))
            verdicts += checks.judge("calc-aged", shifts, listed, figures=("shift",))
            print(f"calc     {cell}: {len(shifts)} aged shifts against direct runs", flush=True)

            # A check that judged nothing fails
            problems += [f"the {name} check judged no edge" for check, name in checks.CHECKS.items()
                         if not any(item.check == check for item in verdicts)]

            # Listed rows of this pad that no check judged
            judged = {(item.check, item.cell, item.edge) for item in verdicts}
            problems += [f"signoff/pending lists {check}:{cell}/{edge}, which no check judged"
                         for check, listed_cell, edge in listed if listed_cell == cell
                         and (check, listed_cell, edge) not in judged]

            for item in verdicts:
                status = "listed miss" if item.listed else "pass" if item.passed else "FAIL"
                print(f"calc     {checks.CHECKS[item.check]} {cell} {item.edge}: {item.text}: {status}", flush=True)
                if not item.passed:
                    failed.append(f"{cell}/{item.check}/{item.edge}")
            for text in problems:
                print(f"calc     {cell}: {text}: FAIL", flush=True)
                failed.append(f"{cell}/{text.split(':')[0]}")
            report = reports / f"{cell}.md"
            report.write_text(render(command, cell, shown(source.path), source.left_out, transition, verdicts, transistor,
                                     playback, sta, beside, shifts, moved, problems))
            print(f"calc     report {report}", flush=True)
        print(f"engine   {engine.stats.simulated} simulated, {engine.stats.cached} from cache, "
              f"{engine.stats.seconds:.1f} s in ngspice", flush=True)
    if not cells:
        raise CalcError("no cell to check")
    return failed
