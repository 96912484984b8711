"""IBIS playback in ngspice against the transistor pad"""

from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np

from ..corners import CORNERS
from ..decks import DECKS, step_seconds
from ..extract.c2p import ramp_time
from ..kit import Kit, kit_header
from ..liberty.model import Header
from ..loads import BoardLoad
from ..netlist.flat import pad_devices
from ..spice.engine import Engine, Job, RunError, make_job
from . import IbisError
from .model import COLUMNS, EDGES, Model
from .runs import EDGE_START, WINDOW, c2p_transition, corner_text, held_lines
from .switching import Coefficients, solve, table_current

PLAYBACK_DECK = DECKS / "ibis_playback.sp"
LOAD_DECK = DECKS / "ibis_load.sp"
FIGURES = ("delay", "slew")
# Five time constants of the weaker driver's Vcc/2 resistance and the board's R into its C come after the
# fixed window, so a heavy load reaches its upper slew threshold inside the run
TIME_CONSTANTS = 5.0
NUMBERS_PER_LINE = 8


def number(value: float) -> str:
    return f"{value:.7g}"


def continued(values: list[str], separator: str) -> str:
    """Values on continuation lines, a few per line."""
    lines = [separator.join(values[start:start + NUMBERS_PER_LINE])
             for start in range(0, len(values), NUMBERS_PER_LINE)]
    return f"{separator}\n+ ".join(lines)


def pwl_source(time: np.ndarray, values: np.ndarray, start: float) -> str:
    pairs = [f"{number(start + when)} {number(value)}" for when, value in zip(time, values)]
    return "pwl(\n+ " + continued(pairs, " ") + " )"


def table_text(model: Model, column: str, keyword: str) -> str:
    """A table's rows as pwl() pairs; a model without the table gets a zero row pair."""
    table = model.tables.get(keyword)
    if table is None:
        return "0, 0, 1, 0"
    pairs = [f"{number(volts)}, {number(current)}" for volts, current in zip(table.voltage, table.current[column])]
    return "\n+ " + continued(pairs, ", ")


def table_argument(model: Model, expression: str, held: bool) -> str:
    """The table's voltage; held, it stops at the first and last rows, as a simulator that holds the ends reads
    a table."""
    if not held:
        return expression
    voltages = [volts for table in model.tables.values() for volts in table.voltage]
    return f"min(max({expression}, {number(min(voltages))}), {number(max(voltages))})"


def playback_deck(model: Model, column: str, what: str, pullup: str, pulldown: str, load: str,
                  held: bool = False) -> str:
    """The deck of one column of a model: tables, Ku and Kd sources, C_comp and the load."""
    return Template(PLAYBACK_DECK.read_text()).substitute(
        model=model.name, column=column, what=what, vcc=number(model.voltage_range[column]), ku=pullup,
        kd=pulldown, pin=table_argument(model, "v(pad)", held),
        below_vcc=table_argument(model, "v(vcc) - v(pad)", held),
        **{keyword: table_text(model, column, keyword) for keyword in ("pullup", "pulldown", "gnd_clamp",
                                                                       "power_clamp")},
        c_comp=number(model.c_comp[column]), load=load)


def levels(header: Header, vcc: float, edge: str) -> tuple[float, float, float]:
    """Output threshold and slew thresholds of an edge, in volts."""
    thresholds = header.thresholds()
    key = "rise" if edge == "rising" else "fall"
    return tuple(vcc * thresholds[name] / 100.0 for name in
                 (f"output_{key}", f"slew_lower_{key}", f"slew_upper_{key}"))


def stop_time(model: Model, column: str, load: BoardLoad) -> float:
    """End of a run into a load: the fixed window and five time constants of the load."""
    vcc = model.voltage_range[column]
    half = vcc / 2
    currents = [abs(float(table_current(model, column, keyword, half))) for keyword in ("pullup", "pulldown")]
    if min(currents) <= 0:
        raise IbisError(f"[Model] {model.name} {column}: a driver carries no current at Vcc/2")
    resistance = half / min(currents) + load.resistance
    return EDGE_START + WINDOW + TIME_CONSTANTS * resistance * load.capacitance


@dataclass(frozen=True)
class Setting:
    """What a column of a model is played back against: its corner's netlist, header, step and ramp."""
    cell: str
    state: str
    column: str
    corner: str
    netlist: Path
    header: Header
    step: float
    transition: float


def load_deck(cell: str, ports: list[str], setting: Setting, edge: str, load: BoardLoad, stop: float) -> str:
    corner = CORNERS[setting.corner]
    thresholds = setting.header.thresholds()
    key = "rise" if edge == "rising" else "fall"
    ramp = ramp_time(setting.transition * setting.header.slew_derate_from_library, thresholds, key)
    held = {"c2p_en": corner.vdd} if "c2p_en" in ports else {}
    start, end = (0.0, corner.vdd) if edge == "rising" else (corner.vdd, 0.0)
    return Template(LOAD_DECK.read_text()).substitute(
        cell=cell, edge=edge, what=f"{load.name} ({load.describe()})", load=load.spice(),
        netlist=Path(setting.netlist).resolve(), ports=" ".join(ports), held=held_lines(held), c2p_start=f"{start:g}", c2p_end=f"{end:g}", tedge=number(EDGE_START),
        tend=number(EDGE_START + ramp), tstep=number(setting.step), tstop=number(stop), **corner_text(corner))


def transistor_job(kit: Kit, setting: Setting, edge: str, load: BoardLoad, stop: float) -> Job:
    """The transistor pad into a board load, from the same c2p ramp as its waveforms."""
    ports, _ = pad_devices(kit, setting.cell)
    corner = CORNERS[setting.corner]
    thresholds = setting.header.thresholds()
    key = "rise" if edge == "rising" else "fall"
    deck = load_deck(setting.cell, ports, setting, edge, load, stop)
    return make_job(deck, f"ibis_load {setting.cell} {edge} {load.name} {setting.corner}", {},
                    f"tran {number(setting.step)} {number(stop)} 0 {number(setting.step)}",
                    ("time", "v(c2p)", "v(pad)"), "knage.ibis.measure:edge_figures", output_node="v(pad)",
                    levels=levels(setting.header, corner.iovdd, edge), rising=edge == "rising",
                    input_node="v(c2p)", input_level=corner.vdd * thresholds[f"input_{key}"] / 100.0)


def playback_job(model: Model, setting: Setting, edge: str, coefficients: Coefficients, load: BoardLoad,
                 stop: float) -> Job:
    """The model's column into a board load, Ku and Kd starting at the playback's c2p crossing."""
    deck = playback_deck(model, setting.column, f"{edge} edge into {load.name} ({load.describe()})",
                         pwl_source(coefficients.time, coefficients.pullup, EDGE_START),
                         pwl_source(coefficients.time, coefficients.pulldown, EDGE_START), load.spice())
    return make_job(deck, f"ibis_playback {model.name} {setting.column} {edge} {load.name}", {},
                    f"tran {number(setting.step)} {number(stop)} 0 {number(setting.step)}", ("time", "v(pad)"),
                    "knage.ibis.measure:edge_figures", output_node="v(pad)",
                    levels=levels(setting.header, model.voltage_range[setting.column], edge),
                    rising=edge == "rising", start=EDGE_START)


def settings(kit: Kit, cell: str, build: Path, states: dict[str, dict[str, str]], netlists: dict | None = None) -> dict:
    """The setting of every state and column of a pad; netlists maps (state, column) to the corner's netlists
    where the caller has them already."""
    from .stage import corner_netlists
    found = {}
    for state, names in states.items():
        for column, name in names.items():
            corner = CORNERS[name]
            header = kit_header(kit, corner)
            own = (netlists or {}).get((state, column)) or corner_netlists(kit, corner, cell, build)
            found[state, column] = Setting(cell, state, column, name, own.transient, header,
                                           step_seconds("c2p_pad", corner), c2p_transition(kit, cell, header))
    return found


@dataclass
class Played:
    """One model column on one edge into one load, against its transistor pad."""
    cell: str
    state: str
    column: str
    edge: str
    load: BoardLoad
    reference: dict[str, float]
    played: dict[str, float]
    condition: float

    def difference(self, figure: str) -> float:
        return self.played[figure] - self.reference[figure]

    def error_pct(self, figure: str) -> float:
        return 100.0 * self.difference(figure) / self.reference[figure]


@dataclass
class Unplayed:
    """A model column and edge whose Ku and Kd can't be solved from the file."""
    cell: str
    state: str
    column: str
    edge: str
    reason: str


def play(engine: Engine, kit: Kit, models: dict[str, Model], found: dict, loads: list[BoardLoad],
         columns=COLUMNS, edges=EDGES) -> tuple[list[Played], list[Unplayed]]:
    """Every model column on every edge into every load, with its transistor runs, in one batch."""
    plan, jobs, unplayed = [], [], []
    for (state, column), setting in found.items():
        if column not in columns:
            continue
        model = models[state]
        for edge in edges:
            try:
                coefficients = solve(model, column, edge)
            except IbisError as error:
                unplayed.append(Unplayed(setting.cell, state, column, edge, str(error)))
                continue
            for load in loads:
                stop = stop_time(model, column, load)
                jobs += [transistor_job(kit, setting, edge, load, stop),
                         playback_job(model, setting, edge, coefficients, load, stop)]
                plan.append((setting, edge, load, coefficients.condition))
    try:
        results = engine.run(jobs)
    except RunError:
        # Run each pair alone, from the cache where it ran, so that one failed run names its own edge and load
        results = []
        for index, (setting, edge, load, _) in enumerate(plan):
            try:
                results += engine.run(jobs[2 * index:2 * index + 2])
            except RunError as error:
                unplayed.append(Unplayed(setting.cell, setting.state, setting.column, edge,
                                         f"into {load.name}: {error}"))
                results += [None, None]
    played = []
    for index, (setting, edge, load, condition) in enumerate(plan):
        reference, figures = results[2 * index], results[2 * index + 1]
        if reference is None:
            continue
        played.append(Played(setting.cell, setting.state, setting.column, edge, load,
                             {name: reference[name] for name in FIGURES}, {name: figures[name] for name in FIGURES},
                             condition))
    return played, unplayed
