"""Aged-shift step study"""

import math
import time
from dataclasses import dataclass, replace
from pathlib import Path

from ..decks import SAMPLES, STEPS, step_figure
from ..ibis.model import EDGES, Model
from ..ibis.playback import Setting, settings, stop_time, transistor_job
from ..ibis.reader import read
from ..ibis.stage import STATES, written_path
from ..kit import KitError
from ..loads import BoardLoad, loads_of
from ..spice.engine import Engine, RunError
from .fixtures import TUNING_LOADS
from .steps import Movement, choose_step, movements, record_step

ARC_CLASS = "aged_shift"
DRIVING_PADS = ("sg13g2_IOPadOut4mA", "sg13g2_IOPadOut30mA", "sg13g2_IOPadTriOut16mA", "sg13g2_IOPadInOut4mA",
                "sg13g2_IOPadInOut30mA")
# A tenth of the 2 ps bound of the aged-shift check
MOVEMENT_PS = 0.2
# Steps of each corner's ladder, halving from its c2p_pad step; the last is only the reference of its neighbour
LADDER_DEPTH = 5
# At slow no step down to 6.25 ps held, so its ladder goes one step finer
DEEPER = {"slow": 1}
REPORT = SAMPLES / "shift_step_study.md"


@dataclass(frozen=True)
class Run:
    """One state of a pad on one edge into one load, at its c2p_pad setting and playback's stop time."""
    setting: Setting
    edge: str
    load: BoardLoad
    stop: float

    @property
    def point(self) -> str:
        return f"{self.edge}, {self.load.name}"


def ladder(corner: str) -> tuple[float, ...]:
    """The corner's c2p_pad step and its halvings, in ps."""
    first = step_figure("c2p_pad", "step_ps", corner)
    return tuple(first / 2 ** index for index in range(LADDER_DEPTH + DEEPER.get(corner, 0)))


def studied_loads(cell: str) -> list[BoardLoad]:
    """The pad's smallest C tuning load and its ladder, or its R plus C where it has no ladder."""
    loads = loads_of(TUNING_LOADS, cell)
    plain = [load for load in loads if load.resistance == 0]
    distributed = ([load for load in loads if load.sections > 1]
                   or [load for load in loads if load.resistance > 0])
    if not plain or not distributed:
        raise KitError(f"{TUNING_LOADS}: {cell} needs a C load and a ladder or R plus C load for the study")
    return [min(plain, key=lambda load: load.capacitance), distributed[0]]


def state_models(build: Path, cell: str) -> dict[str, Model]:
    """The fresh and aged models of the pad's written file, which set each run's stop time."""
    path = written_path(build, cell)
    by_name = {model.name: model for model in read(path).models}
    names = {"fresh": cell, "aged": f"{cell}_aged"}
    missing = [name for name in names.values() if name not in by_name]
    if missing:
        raise KitError(f"{path}: no [Model] {', '.join(missing)}; it holds {', '.join(by_name)}")
    return {state: by_name[name] for state, name in names.items()}


def pad_runs(kit, cell: str, build: Path, column: str) -> list[Run]:
    """Both states of a pad in one column, on both edges into its studied loads."""
    found = settings(kit, cell, build, {state: {column: columns[column]} for state, columns in STATES.items()})
    models = state_models(build, cell)
    return [Run(found[state, column], edge, load, stop_time(models[state], column, load))
            for state in STATES for edge in EDGES for load in studied_loads(cell)]


def delay_of(result, where: str) -> float:
    """The delay of a run's result, which must be a finite positive number of seconds."""
    delay = result.get("delay") if isinstance(result, dict) else None
    if isinstance(delay, bool) or not isinstance(delay, (int, float)) or not math.isfinite(delay) or delay <= 0:
        raise KitError(f"{where}: no delay in the result ({result!r})")
    return float(delay)


def step_delays(engine: Engine, kit, runs: list[Run], step_ps: float) -> dict:
    """Delay of every run at one step, keyed by (step_ps, cell, point, state)."""
    jobs = [transistor_job(kit, replace(run.setting, step=step_ps * 1e-12), run.edge, run.load, run.stop)
            for run in runs]
    try:
        results = engine.run(jobs, chunk=1)
    except RunError as error:
        raise RunError(f"aged-shift study at {step_ps:g} ps: {error}") from None
    delays = {}
    for run, job, result in zip(runs, jobs, results):
        where = f"deck {job.label} at {step_ps:g} ps"
        delays[(step_ps, run.setting.cell, run.point, run.setting.state)] = delay_of(result, where)
    return delays


def shift_figures(delays: dict, steps: tuple[float, ...]) -> tuple[dict, dict]:
    """Shift (aged minus fresh delay) and fresh delay of every pad and point at every step, in seconds.

    delays maps (step_ps, cell, point, state) to a delay; every pad and point needs both states at every step.
    """
    shifts, fresh = {}, {}
    for cell, point in sorted({(key[1], key[2]) for key in delays}):
        for step in steps:
            both = {}
            for state in STATES:
                delay = delays.get((step, cell, point, state))
                if delay is None:
                    raise KitError(f"aged-shift study: no {state} delay of {cell} {point} at {step:g} ps")
                both[state] = delay_of({"delay": delay}, f"aged-shift study, {state} {cell} {point} at {step:g} ps")
            shifts[(step, cell, point)] = {"shift": both["aged"] - both["fresh"]}
            fresh[(step, cell, point)] = {"delay": both["fresh"]}
    if not shifts:
        raise KitError("aged-shift study: no delays to compare")
    return shifts, fresh


def allowed_movement(seconds: float) -> float:
    """The study's bound on a movement, in seconds, whatever the figure."""
    return MOVEMENT_PS * 1e-12


def shift_movements(delays: dict, steps: tuple[float, ...]) -> tuple[list[Movement], list[Movement]]:
    """Movement of every shift and of every fresh delay when the step is halved."""
    shifts, fresh = shift_figures(delays, steps)
    return movements(shifts, steps, allowed_movement), movements(fresh, steps, allowed_movement)


def choose(rows: list[Movement], steps: tuple[float, ...]) -> float:
    """Largest step whose shift movement, and that of every finer step, is below 0.2 ps everywhere."""
    counts = {step: sum(row.step_ps == step for row in rows) for step in steps[:-1]}
    if len(set(counts.values())) != 1 or not counts[steps[0]]:
        raise ValueError(f"aged-shift study: movements per step {counts} are not one set of points at every step")
    return choose_step(rows, steps)


def worst(rows: list[Movement], step: float) -> Movement:
    return max((row for row in rows if row.step_ps == step), key=lambda row: row.moved)


def run_corner(engine: Engine, kit, cells, build: Path, corner: str, column: str) -> dict:
    """Delays of the pads in one column at every step of the corner's ladder."""
    steps = ladder(corner)
    runs = [run for cell in cells for run in pad_runs(kit, cell, build, column)]
    delays = {}
    for step in steps:
        started, spice, cached = time.monotonic(), engine.stats.seconds, engine.stats.cached
        delays.update(step_delays(engine, kit, runs, step))
        print(f"shiftstep {corner} {step:g} ps: {len(runs)} runs, {engine.stats.cached - cached} from cache, "
              f"{time.monotonic() - started:.0f} s, {engine.stats.seconds - spice:.0f} s in ngspice", flush=True)
    return {"steps": steps, "delays": delays}


def run(kit, cells, build: Path, workers: int, command: str | None = None) -> dict[str, float]:
    """Run the study at every corner, record each corner's step and write samples/shift_step_study.md."""
    unknown = [cell for cell in cells if cell not in DRIVING_PADS]
    if unknown:
        raise KitError(f"{', '.join(unknown)}: not a driving pad; the study runs {', '.join(DRIVING_PADS)}")
    command = command or f"knage shiftstep --cells {' '.join(cells)}"
    studies, chosen = {}, {}
    with Engine(kit, build, workers) as engine:
        for column, corner in STATES["fresh"].items():
            print(f"shiftstep {corner}: column {column}, ladder "
                  f"{', '.join(f'{step:g}' for step in ladder(corner))} ps", flush=True)
            study = run_corner(engine, kit, cells, build, corner, column)
            study["shift"], study["fresh"] = shift_movements(study["delays"], study["steps"])
            try:
                chosen[corner] = choose(study["shift"], study["steps"])
            except ValueError as error:
                print(f"shiftstep {corner}: {error}", flush=True)
            studies[corner] = study

            # Record a corner as soon as it holds
            if corner in chosen:
                step = chosen[corner]
                figures = {"step_ps": step, "moved_ps": round(worst(study["shift"], step).moved * 1e12, 3),
                           "fresh_moved_ps": round(worst(study["fresh"], step).moved * 1e12, 3)}
                record_step(ARC_CLASS, figures, corner=corner)
                print(f"shiftstep {corner}: {step:g} ps chosen, written to {STEPS}", flush=True)
        print(f"engine   {engine.stats.simulated} simulated, {engine.stats.cached} from cache, "
              f"{engine.stats.seconds:.1f} s in ngspice", flush=True)
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text(render_report(studies, chosen, cells, command))
    print(f"shiftstep report {REPORT}", flush=True)
    failed = [corner for corner in studies if corner not in chosen]
    if failed:
        raise KitError(f"aged-shift study: no step holds at {', '.join(failed)}; nothing recorded there, "
                       "the ladder must go finer")
    return chosen


def deeper_text(corner: str, study: dict) -> str:
    """Why a corner's ladder goes past the usual depth, where its usual ladder holds at no step."""
    usual = study["steps"][:LADDER_DEPTH]
    if len(study["steps"]) == len(usual):
        return ""
    try:
        choose([row for row in study["shift"] if row.step_ps in usual[:-1]], usual)
    except ValueError:
        return (f"No step down to {usual[-2]:g} ps held at {corner}, so its ladder goes on to "
                f"{study['steps'][-1]:g} ps. ")
    return f"The {corner} ladder goes on to {study['steps'][-1]:g} ps, though its first {LADDER_DEPTH} steps held. "


def render_report(studies: dict, chosen: dict, cells, command: str) -> str:
    loads = {cell: " and ".join(f"{load.name} ({load.describe()})" for load in studied_loads(cell))
             for cell in cells}
    lines = ["# Step study, aged shift", "",
             f"Generated by `{command}`; do not edit.", "",
             "Each pad, fresh and aged, was driven by the c2p ramp of its IBIS waveforms into two tuning loads of "
             "`tests/cases/tuning_loads.toml`, on both edges, in every column, at every step of a ladder that "
             f"halves from the corner's c2p_pad step, {LADDER_DEPTH} steps unless a corner needs more. The loads are "
             "its smallest C and its ladder: "
             + "; ".join(f"{cell}, {text}" for cell, text in loads.items()) + ". "
             f"The shift is the aged delay minus the fresh delay, and its movement at a step is its change when the "
             f"step is halved. Each corner takes the largest step whose shift movement, and that of every finer "
             f"step, is below {MOVEMENT_PS:g} ps on every pad, edge and load, so a coarse step that holds by chance "
             "over a finer one that does not is never taken. The fresh delay's own movement is given for the "
             "record. The chosen step of each corner is recorded as class aged_shift in `decks/steps.json`.", ""]
    for corner, study in studies.items():
        lines += [f"## {corner}", "",
                  f"| step (ps) | worst shift movement (ps) | at | below {MOVEMENT_PS:g} ps | "
                  "worst fresh delay movement (ps) | at |",
                  "| --- | --- | --- | --- | --- | --- |"]
        for step in study["steps"][:-1]:
            shift, fresh = worst(study["shift"], step), worst(study["fresh"], step)
            lines.append(f"| {step:g} | {shift.moved * 1e12:.3f} | {shift.cell} {shift.point} | "
                         f"{'yes' if shift.within else 'no'} | {fresh.moved * 1e12:.3f} | "
                         f"{fresh.cell} {fresh.point} |")
        lines += ["", deeper_text(corner, study) + f"The {study['steps'][-1]:g} ps step is only the reference of "
                  "its neighbour.", ""]
    lines += ["## Chosen steps", "", "| corner | step (ps) | shift movement (ps) | fresh delay movement (ps) |",
              "| --- | --- | --- | --- |"]
    for corner, study in studies.items():
        if corner in chosen:
            step = chosen[corner]
            lines.append(f"| {corner} | {step:g} | {worst(study['shift'], step).moved * 1e12:.3f} | "
                         f"{worst(study['fresh'], step).moved * 1e12:.3f} |")
        else:
            lines.append(f"| {corner} | none holds | | |")
    return "\n".join(lines) + "\n"
