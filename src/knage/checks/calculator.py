"""Calculator checks"""

from dataclasses import dataclass, replace

from ..calc import CalcError
from ..calc.stage import Calculator
from ..decks import step_seconds
from ..ibis.model import EDGES
from ..ibis.playback import FIGURES, Played, stop_time, transistor_job
from ..ibis.runs import EDGE_START
from ..ibis.stage import STATES
from ..loads import BoardLoad
from .limits import UNSEEN_PS
from .playback import Worst, verdict, worst

# A second simulation of the same model: ngspice playback, whose own step is the c2p_pad class's
PLAYBACK_PCT = 1.0
PLAYBACK_PS = 2.0
# Halving the kernel's step moves no figure by more than a tenth of the 2 ps floor
STEP_SHARE = 0.1
CHECKS = {"calc": "transistor pad", "calc-sta": "OpenSTA report_dcalc", "calc-aged": "aged shift"}


@dataclass
class Verdict:
    """One check of one pad and edge."""
    check: str
    cell: str
    edge: str
    worst: Worst
    passed: bool
    text: str
    listed: bool


def judge(check: str, compared: list[Played], listed: dict, figures=FIGURES) -> list[Verdict]:
    """The worst figure of each pad and edge, against its bound or its pending row."""
    groups: dict[tuple[str, str], list[Played]] = {}
    for item in compared:
        groups.setdefault((item.cell, item.edge), []).append(item)
    found = []
    for (cell, edge), group in groups.items():
        worst_found = worst(group, figures)
        passed, text, on_list = verdict(worst_found, listed.get((check, cell, edge)))
        found.append(Verdict(check, cell, edge, worst_found, passed, text, on_list))
    return found


def against_transistor(calculator: Calculator, played: list[Played]) -> tuple[list[Played], list[Played]]:
    """The calculator on every load of playback, against the transistor pad and against ngspice's playback."""
    transistor, playback = [], []
    for item in played:
        corner = STATES[item.state][item.column]
        answer = calculator.answer(corner, item.edge, item.load).figures
        transistor.append(replace(item, played=answer))
        playback.append(replace(item, reference=item.played, played=answer))
    return transistor, playback


def playback_outside(playback: list[Played]) -> list[str]:
    """Calculator figures that differ from ngspice's playback of the same model by more than 1 % or 2 ps."""
    found = []
    for item in playback:
        for figure in FIGURES:
            allowed = max(PLAYBACK_PCT / 100.0 * abs(item.reference[figure]), PLAYBACK_PS * 1e-12)
            if abs(item.difference(figure)) > allowed:
                found.append(f"{item.state} {item.column} {item.edge} {figure} into {item.load.name}: "
                             f"{item.played[figure] * 1e12:.1f} ps against playback's "
                             f"{item.reference[figure] * 1e12:.1f} ps")
    return found


def step_movement(calculator: Calculator, played: list[Played]) -> tuple[float, str]:
    """Largest movement of any figure when the kernel's step is halved, in seconds, and where."""
    finer = Calculator(calculator.kit, calculator.cell, calculator.source, calculator.step / 2)
    largest, where = -1.0, ""
    for item in played:
        corner = STATES[item.state][item.column]
        coarse = calculator.answer(corner, item.edge, item.load).figures
        fine = finer.answer(corner, item.edge, item.load).figures
        for figure in FIGURES:
            moved = abs(coarse[figure] - fine[figure])
            if moved > largest:
                largest, where = moved, f"{item.state} {item.column} {item.edge} {figure} into {item.load.name}"
    if largest < 0:
        raise CalcError("no answer to halve the step on")
    return largest, where


def step_allowed() -> float:
    return STEP_SHARE * UNSEEN_PS * 1e-12


def shift_stop(playback_stop: float, answers: list) -> float:
    """End of a direct run of the aged shift: half as long again as the calculator's latest slew threshold, and
    1 ns more, within playback's own stop.

    ngspice's step is capped by the step given, not by the stop, so a shorter run gives the same delay and slew
    (to the last digit on 24 runs of sg13g2_IOPadOut30mA at slow and typ). A pad slower than the calculator by
    half fails its run, since the measure finds no crossing.
    """
    latest = max(answer.delay + answer.slew for answer in answers)
    return min(playback_stop, EDGE_START + 1.5 * latest + 1e-9)


def shift_jobs(kit, calculator: Calculator, found: dict, loads: list[BoardLoad]) -> tuple[list, list]:
    """Fresh and aged transistor runs of every column, edge and load at the aged-shift step."""
    plan, jobs = [], []
    written = calculator.source.written
    models = {model.name: model for model in written.models}
    for column in STATES["fresh"]:
        fresh, aged = found["fresh", column], found["aged", column]
        step = step_seconds("aged_shift", STATES["fresh"][column])
        for edge in EDGES:
            for load in loads:
                stop = max(stop_time(models[name], column, load) for name in (calculator.cell,
                                                                            f"{calculator.cell}_aged"))
                stop = shift_stop(stop, [calculator.answer(STATES[state][column], edge, load) for state in STATES])
                jobs += [transistor_job(kit, replace(fresh, step=step), edge, load, stop),
                         transistor_job(kit, replace(aged, step=step), edge, load, stop)]
                plan.append((column, edge, load))
    return plan, jobs


def aged_shift(calculator: Calculator, plan: list, results: list) -> list[Played]:
    """The calculator's aged minus fresh delay against the direct runs' own."""
    compared = []
    for index, (column, edge, load) in enumerate(plan):
        fresh, aged = results[2 * index], results[2 * index + 1]
        direct = aged["delay"] - fresh["delay"]
        answers = [calculator.answer(STATES[state][column], edge, load).delay for state in ("fresh", "aged")]
        compared.append(Played(calculator.cell, "aged", column, edge, load, {"shift": direct},
                               {"shift": answers[1] - answers[0]}, 0.0))
    return compared


def against_sta(calculator: Calculator, requests: list, results: list) -> list[Played]:
    """The calculator against OpenSTA's report_dcalc at the same corner, load and input transition."""
    compared = []
    for (corner, load), figures in zip(requests, results):
        for edge in EDGES:
            answer = calculator.answer(corner, edge, load)
            compared.append(Played(calculator.cell, answer.state, answer.column, edge, load, figures[edge],
                                   answer.figures, 0.0))
    return compared
