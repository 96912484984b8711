"""IBIS clamp check"""

from dataclasses import dataclass

from ..corners import CORNERS
from ..ibis.model import Model
from ..ibis.playback import number, playback_deck
from ..ibis.runs import CLAMP_CELL, driver_states, iv_deck, point_jobs
from ..netlist.flat import pad_devices
from ..spice.engine import make_job

# The pad is forced this far past each rail, where the clamp diodes conduct
OVERDRIVE = 1.0
# Currents agree within 1 % or 1 uA, whichever is larger
CLAMP_PCT = 1.0
CLAMP_FLOOR = 1e-6
# Playback reads each table as a simulator that extends it past the ends, and as one that holds the end rows
END_RULES = {"extended": False, "held": True}
DRIVEN = {"high": ("1", "0"), "low": ("0", "1"), "off": ("0", "0")}


@dataclass
class ClampPoint:
    """The current into the pin at one forced voltage, transistor pad against playback."""
    model: str
    column: str
    state: str
    ends: str
    pin: float
    transistor: float
    played: float

    @property
    def passed(self) -> bool:
        return abs(self.played - self.transistor) <= max(CLAMP_PCT / 100.0 * abs(self.transistor), CLAMP_FLOOR)

    def text(self) -> str:
        return (f"{self.model} {self.column} driver {self.state} at {self.pin:g} V ({self.ends} ends): "
                f"{self.played * 1e3:.4f} mA played, {self.transistor * 1e3:.4f} mA in the pad")


def forced_pins(model: Model, column: str) -> tuple[float, float]:
    return (-OVERDRIVE, round(model.voltage_range[column] + OVERDRIVE, 6))


def clamp_states(ports: list[str], vdd: float) -> dict[str, dict[str, float]]:
    """The driver off where the pad can turn it off, each driven state where it can't, the bare input pad."""
    states = driver_states(ports, vdd)
    if "off" in states:
        return {"off": states["off"]}
    return {"high": states["high"], "low": states["low"]} if states else {"off": {}}


def playback_point_job(model: Model, column: str, state: str, pin: float, held: bool):
    pullup, pulldown = DRIVEN[state]
    deck = playback_deck(model, column, f"driver {state}, pad forced to {pin:g} V", pullup, pulldown,
                         f"vpad pad 0 {number(pin)}", held=held)
    return make_job(deck, f"ibis_clamp {model.name} {column} {state} {pin:g}", {}, "op", ("v(pad)", "vpad#branch"),
                    "knage.ibis.measure:operating_point", node="v(pad)", source="vpad#branch")


def check_clamps(engine, kit, cell: str, ports: list[str], models: dict[str, Model], corners: dict,
                 netlists: dict, clamp_netlists: dict | None = None) -> list[ClampPoint]:
    """The pad forced past each rail, in its DC netlist and in playback of the written model, per column, state
    and end rule; corners maps (state, column) to the corner's name and netlists to its DC netlist.

    An Output pad's clamp tables come from CLAMP_CELL, and its driven states carry a hundred
    times their current, so its clamps alone are also held to that cell's netlist with the driver
    tables at Ku = Kd = 0.
    """
    plan, jobs = [], []
    for (model_state, column), name in corners.items():
        model = models[model_state]
        corner = CORNERS[name]
        sources = [(state, held_pins, cell, ports, netlists[model_state, column])
                   for state, held_pins in clamp_states(ports, corner.vdd).items()]
        if "off" not in clamp_states(ports, corner.vdd):
            if not clamp_netlists or (model_state, column) not in clamp_netlists:
                raise ValueError(f"{cell}: no {CLAMP_CELL} netlist for the clamps of {model_state} {column}")
            clamp_ports, _ = pad_devices(kit, CLAMP_CELL)
            sources.append(("off", {}, CLAMP_CELL, clamp_ports, clamp_netlists[model_state, column]))
        for state, held_pins, source_cell, source_ports, netlist in sources:
            pins = forced_pins(model, column)
            deck = iv_deck(source_cell, source_ports, netlist, corner, f"{state} clamp check", held_pins)
            transistor = point_jobs(deck, f"ibis_clamp {source_cell} {state} {name}", pins)
            for pin, job in zip(pins, transistor):
                for ends, held in END_RULES.items():
                    jobs += [job, playback_point_job(model, column, state, pin, held)]
                    plan.append((model.name, column, state, ends, pin))
    results = engine.run(jobs)
    points = []
    for index, (name, column, state, ends, pin) in enumerate(plan):
        transistor, played = results[2 * index], results[2 * index + 1]
        points.append(ClampPoint(name, column, state, ends, pin, transistor["current"], played["current"]))
    return points
