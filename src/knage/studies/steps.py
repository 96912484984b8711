"""Transient step study"""

import json
from dataclasses import dataclass

from ..checks.limits import UNSEEN_PCT, UNSEEN_PS
from ..decks import SAMPLES, STEPS
from ..extract import c2p
from ..kit import kit_grid, kit_header
from ..netlist.cdl import checked_netlists
from ..spice.engine import Engine

# Each step is half the one before; the last is only the reference of its neighbour
LADDER_PS = (400.0, 200.0, 100.0, 50.0, 25.0, 12.5, 6.25)
SHARE_OF_BOUND = 0.1


@dataclass
class Movement:
    step_ps: float
    cell: str
    point: str
    table: str
    value: float
    moved: float
    allowed: float

    @property
    def within(self) -> bool:
        return self.moved < self.allowed


def allowed_movement(seconds: float) -> float:
    """A tenth of the accuracy bound at a figure, both in seconds."""
    return SHARE_OF_BOUND * max(UNSEEN_PCT / 100.0 * abs(seconds), UNSEEN_PS * 1e-12)


def movements(results: dict, ladder=LADDER_PS) -> list[Movement]:
    """Movement of every figure when the step is halved.

    results maps (step_ps, cell, point) to a dict of figures in seconds.
    """
    rows = []
    for coarse, fine in zip(ladder, ladder[1:]):
        for (step, cell, point), figures in results.items():
            if step != coarse:
                continue
            reference = results.get((fine, cell, point))
            if reference is None:
                raise KeyError(f"step study lacks {cell} {point} at {fine} ps")
            for table, value in figures.items():
                moved = abs(value - reference[table])
                rows.append(Movement(coarse, cell, point, table, reference[table], moved,
                                     allowed_movement(reference[table])))
    return rows


def choose_step(rows: list[Movement], ladder=LADDER_PS) -> float:
    """Largest step whose movement, and that of every finer step, stays within a tenth of the bound."""
    studied = ladder[:-1]
    chosen = None
    for step in reversed(studied):
        if all(row.within for row in rows if row.step_ps == step):
            chosen = step
        else:
            break
    if chosen is None:
        raise ValueError(f"no step of {', '.join(f'{s:g}' for s in studied)} ps moves the figures by less "
                         f"than a tenth of the bound; the ladder must go finer")
    return chosen


def noise_ps(rows: list[Movement], chosen: float) -> float:
    """Numerical noise of a figure at the chosen step: its largest movement when the step is halved."""
    mine = [row.moved for row in rows if row.step_ps == chosen]
    if not mine:
        raise ValueError(f"the step study has no movement at the chosen {chosen:g} ps")
    return max(mine) * 1e12


def record_step(arc_class: str, figures: dict):
    """Write one arc class into decks/steps.json, keeping the others."""
    try:
        steps = json.loads(STEPS.read_text()) if STEPS.exists() else {}
    except ValueError as error:
        raise ValueError(f"{STEPS}: can't read the step study result ({error})") from None
    steps["generator"] = "knage steps (step study); do not edit"
    steps[arc_class] = figures
    STEPS.write_text(json.dumps(steps, indent=1) + "\n")


def study_points(index_1: list[float], index_2: list[float]) -> list[tuple[float, float]]:
    """Fastest input into the lightest and heaviest load, and slowest input into the heaviest."""
    return [(index_1[0], index_2[0]), (index_1[0], index_2[-1]), (index_1[-1], index_2[-1])]


def run(kit, corner, cells, build, workers, ladder=LADDER_PS):
    """Run the c2p to pad study, write decks/steps.json and samples/step_study.md."""
    header = kit_header(kit, corner)
    time_unit, cap_unit = header.time_unit_seconds, header.capacitance_unit_farads
    paths = checked_netlists(kit, corner.name, cells, build)
    results = {}
    with Engine(kit, build, workers) as engine:
        for cell in cells:
            index_1, index_2 = kit_grid(kit, corner, cell)
            points = [c2p.Point(*point) for point in study_points(index_1, index_2)]
            for step in ladder:
                deck = c2p.deck(kit, corner, cell, paths[cell], header, step * 1e-12)
                rows = c2p.measure_points(engine, deck, cell, corner, header, points, step * 1e-12)
                for point, row in zip(points, rows):
                    label = f"{point.slew * time_unit * 1e9:g} ns, {point.load * cap_unit * 1e12:g} pF"
                    results[(step, cell, label)] = {name: row[name] * time_unit for name in c2p.TABLES}
                print(f"steps    {cell} {step:g} ps done", flush=True)
    rows = movements(results, ladder)
    chosen = choose_step(rows, ladder)
    noise = noise_ps(rows, chosen)
    record_step("c2p_pad", {"step_ps": chosen, "noise_ps": round(noise, 3)})
    report = SAMPLES / "step_study.md"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(render_report(rows, chosen, cells, corner.name, ladder))
    print(f"steps    c2p_pad: {chosen:g} ps chosen, written to {STEPS} and {report}", flush=True)
    return chosen


def render_report(rows: list[Movement], chosen: float, cells, corner: str, ladder=LADDER_PS) -> str:
    lines = ["# Step study, c2p to pad", "",
             f"Generated by `knage steps --corner {corner}`; do not edit.", "",
             f"Each figure of {', '.join(cells)} was simulated at every maximum step of the ladder, and "
             "the movement when the step is halved was compared with a tenth of the accuracy bound "
             f"(5 % or 2 ps, whichever is larger). The chosen step is **{chosen:g} ps**.", "",
             "| step (ps) | worst movement (ps) | at | share of allowed movement | within |",
             "| --- | --- | --- | --- | --- |"]
    for step in ladder[:-1]:
        mine = [row for row in rows if row.step_ps == step]
        top = max(mine, key=lambda row: row.moved / row.allowed)
        lines.append(f"| {step:g} | {top.moved * 1e12:.2f} | {top.cell} {top.table}, {top.point} | "
                     f"{top.moved / top.allowed:.2f} | {'yes' if all(row.within for row in mine) else 'no'} |")
    return "\n".join(lines) + "\n"
