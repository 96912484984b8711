"""IBIS fixture study"""

import copy
import json
from dataclasses import dataclass
from pathlib import Path


from ..checks.playback import worst
from ..corners import CORNERS
from ..decks import DECKS, SAMPLES
from ..ibis import IbisError
from ..ibis.model import COLUMNS, EDGES
from ..ibis.playback import Played, play, settings
from ..ibis.reader import read
from ..ibis.runs import Fixture, ccomp_choice, waveform_job
from ..ibis.stage import STATES, runs_path, written_path
from ..ibis.tables import c_comp, waveforms
from ..kit import Kit
from ..loads import loads_of
from ..netlist.flat import pad_devices
from ..spice.engine import Engine

FIXTURES = DECKS / "fixtures.json"
TUNING_LOADS = Path(__file__).resolve().parents[3] / "tests" / "cases" / "tuning_loads.toml"
GENERATOR = "knage fixtures (fixture study); do not edit"
# Candidate fixture resistances; each edge takes a pair of equal R, one to GND and one to Vcc
RESISTANCES = (25.0, 50.0, 100.0, 150.0, 200.0, 250.0, 300.0, 400.0, 500.0, 750.0, 1000.0)
AGED_SHIFT_PS = 2.0


def pair(resistance: float, edge: str) -> tuple[Fixture, Fixture]:
    """The pair of an edge, the one the ramp is read from first: to GND rising, to Vcc falling."""
    to_gnd, to_vcc = Fixture(resistance, "gnd"), Fixture(resistance, "vcc")
    return (to_gnd, to_vcc) if edge == "rising" else (to_vcc, to_gnd)


@dataclass
class Score:
    cell: str
    edge: str
    c_comp: str
    resistance: float
    worst_share: float
    worst_text: str
    aged_shift_ps: float
    played: list

    @property
    def worst_pct(self) -> float:
        return 5.0 * self.worst_share


def aged_shift_error(played: list[Played]) -> float:
    """Largest difference, in ps, between the aged and the fresh model's delay error on the same load and
    column."""
    errors = {}
    for item in played:
        errors.setdefault((item.column, item.load.name), {})[item.state] = item.difference("delay")
    return max(abs(both["aged"] - both["fresh"]) * 1e12 for both in errors.values())


def candidate_runs(engine: Engine, kit: Kit, cell: str, found: dict) -> dict:
    """Waveforms of every candidate pair on both edges in every column, tabled as the writer tables them."""
    ports, _ = pad_devices(kit, cell)
    plan, jobs = [], []
    for (state, column), setting in found.items():
        corner = CORNERS[setting.corner]
        for resistance in RESISTANCES:
            for edge in EDGES:
                for fixture in pair(resistance, edge):
                    jobs.append(waveform_job(cell, ports, setting.netlist, corner, setting.header,
                                             setting.transition, setting.step, edge, fixture,
                                             "knage.ibis.measure:waveform"))
                    plan.append((state, column, resistance, edge, fixture, corner.iovdd))
    records = {}
    for (state, column, resistance, edge, fixture, vcc), result in zip(plan, engine.run(jobs)):
        setting = found[state, column]
        record = records.setdefault((state, resistance), {}).setdefault(
            column, {"cell": cell, "corner": setting.corner, "vcc": vcc, "waveforms": []})
        record["waveforms"].append({"edge": edge, "r_fixture": fixture.resistance, "rail": fixture.rail,
                                    "v_fixture": fixture.volts(CORNERS[setting.corner]),
                                    "c_fixture": fixture.capacitance, "time": result["time"],
                                    "voltage": result["voltage"]})
    return {key: waveforms(columns) for key, columns in records.items()}


def ccomp_candidates(kind: str) -> tuple[str, ...]:
    """C_comp states a pad can take: an Output pad has only its driven states."""
    return ("driven",) if kind == "Output" else ("off", "driven")


def study_pad(engine: Engine, kit: Kit, cell: str, build: Path) -> list[Score]:
    """Score every C_comp choice and candidate pair of each edge on the tuning loads, in every column of both
    states."""
    written = read(written_path(build, cell))
    models = {"fresh": written.models[0], "aged": written.models[1]}
    found = settings(kit, cell, build, STATES)
    corner_runs = {key: json.loads(runs_path(build, setting.corner, cell).read_text())
                   for key, setting in found.items()}
    loads = loads_of(TUNING_LOADS, cell)
    runs = candidate_runs(engine, kit, cell, found)
    scores = []
    for choice in ccomp_candidates(models["fresh"].model_type):
        for resistance in RESISTANCES:
            trial = {}
            for state, model in models.items():
                trial[state] = copy.copy(model)
                trial[state].c_comp = {column: c_comp(corner_runs[state, column], choice)[0] for column in COLUMNS}
                trial[state].waveforms = runs[state, resistance]
            played, unplayed = play(engine, kit, trial, found, loads)
            if unplayed:
                raise IbisError(f"{cell} with {resistance:g} ohm fixtures: {unplayed[0].reason}")
            for edge in EDGES:
                group = [item for item in played if item.edge == edge]
                found_worst = worst(group)
                scores.append(Score(cell, edge, choice, resistance, found_worst.share, found_worst.text(),
                                    aged_shift_error(group), group))
    return scores


def rank(score: Score) -> tuple:
    if score.worst_share <= 1.0:
        return (0, score.aged_shift_ps > AGED_SHIFT_PS, score.worst_share, score.aged_shift_ps)
    return (1, False, score.worst_share, score.aged_shift_ps)


def choose(scores: list[Score]) -> Score:
    """The pair with the smallest worst error, first among those within the bound whose aged shift stays within
    2 ps, then among those within the bound; where none is within the bound, the smallest worst error."""
    if not scores:
        raise ValueError("no candidate to choose from")
    return min(scores, key=rank)


def choose_pad(scores: list[Score], choice: str) -> dict[str, Score]:
    """Each edge's best pair under the pad's own C_comp; the other C_comp is scored for the record."""
    return {edge: choose([score for score in scores if score.c_comp == choice and score.edge == edge])
            for edge in EDGES}


def render(scores: dict[str, list[Score]], chosen: dict, command: str) -> str:
    lines = ["# IBIS fixture study", "",
             f"Written by `{command}`. Each edge's waveforms go into a pair of fixtures of equal R, one to GND and "
             "one to Vcc, and the pair chosen here is written into `decks/fixtures.json`, which `knage ibis` "
             "reads. Every candidate was played back in every column, fresh and aged, on the tuning loads of "
             "`tests/cases/tuning_loads.toml` against the transistor pad of the same corner. The unseen loads of "
             "`tests/cases/unseen_loads.toml` were not scored in this study.",
             "",
             "Worst is the figure (delay or slew) that uses most of its bound of 5 % or 2 ps over the loads, "
             "columns, states and both figures. Aged shift is the largest difference between the aged and the "
             "fresh model's delay error on one load and column. The chosen pair has the smallest worst error, "
             f"first among the pairs within the bound whose aged shift stays within {AGED_SHIFT_PS:g} ps, then "
             "among the pairs within the bound, and where no pair is within the bound, over all.", "",
             "C_comp is the one the file holds, over the driven states on an Output pad and with the driver off on "
             "a three-state or I/O pad. A three-state or I/O pad is also "
             "scored with C_comp over its driven states, for the record, and that figure is not chosen, because "
             "the same model is the pad's receiver or bus load, where the driver is off.", ""]
    for cell, cell_scores in scores.items():
        lines += [f"## {cell}", "", "| edge | C_comp | R_fixture (ohm) | worst | aged shift (ps) | chosen |",
                  "| --- | --- | --- | --- | --- | --- |"]
        for score in cell_scores:
            mark = "yes" if chosen[cell][score.edge] is score else ""
            lines.append(f"| {score.edge} | {score.c_comp} | {score.resistance:g} | {score.worst_text} | "
                         f"{score.aged_shift_ps:.2f} | {mark} |")
        lines.append("")
    return "\n".join(lines)


def run(kit: Kit, cells, build: Path, workers: int):
    scores, chosen = {}, {}
    with Engine(kit, build, workers) as engine:
        for cell in cells:
            print(f"fixtures {cell}: {len(RESISTANCES)} pairs an edge", flush=True)
            cell_scores = study_pad(engine, kit, cell, build)
            scores[cell] = cell_scores
            kind = read(written_path(build, cell)).models[0].model_type
            chosen[cell] = choose_pad(cell_scores, ccomp_choice(kind))
            for score in cell_scores:
                print(f"fixtures {cell} {score.edge} C_comp {score.c_comp} {score.resistance:g} ohm: "
                      f"{score.worst_text}, aged shift {score.aged_shift_ps:.2f} ps", flush=True)
    saved = json.loads(FIXTURES.read_text()) if FIXTURES.is_file() else {}
    saved["generator"] = GENERATOR
    for cell, edges in chosen.items():
        saved[cell] = {edge: [{"resistance": fixture.resistance, "rail": fixture.rail}
                              for fixture in pair(score.resistance, edge)] for edge, score in edges.items()}
    FIXTURES.write_text(json.dumps(saved, indent=1, sort_keys=True) + "\n")
    command = f"knage fixtures --cells {' '.join(cells)}"
    report = SAMPLES / "fixture_study.md"
    report.write_text(render(scores, chosen, command))
    print(f"fixtures {FIXTURES} and {report}", flush=True)
