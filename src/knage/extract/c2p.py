"""c2p to pad arcs of the output pads"""

import math
import re
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np

from ..corners import PadCorner
from ..decks import DECKS
from ..kit import Kit
from ..liberty.model import THRESHOLD_KEYS, Header
from ..netlist.flat import pad_devices
from ..spice.engine import Engine, Job, make_job

DECK = DECKS / "c2p_pad.sp"
DELAYS = ("cell_rise", "cell_fall")
TRANSITIONS = ("rise_transition", "fall_transition")
TABLES = DELAYS + TRANSITIONS
EDGE_START = 1e-9


@dataclass(frozen=True)
class Point:
    slew: float
    load: float


def drive_milliamps(cell: str) -> float:
    match = re.search(r"(\d+)mA$", cell)
    if not match:
        raise ValueError(f"{cell}: no drive strength in the cell name")
    return float(match.group(1))


def window(cell: str, ramp: float, load: float) -> tuple[float, float]:
    """Half period and stop time for one point, in seconds.

    The output must settle before the input turns round; the settle check in
    the measurement catches a window that is too short.
    """
    settle_per_farad = 10e-9 / drive_milliamps(cell) / 1e-12
    half = 4e-9 + 3 * ramp + settle_per_farad * load
    stop = EDGE_START + 2 * half + ramp
    # Stop on a whole nanosecond past the last edge: an odd stop time can leave a
    # last step below ngspice's minimum and abort with "timestep too small".
    return half, (math.ceil(stop / 1e-9) + 1) * 1e-9


def ramp_time(slew: float, thresholds: dict, edge: str) -> float:
    """Full 0 to 100 % ramp whose slew thresholds of that edge are the given time apart."""
    span = (thresholds[f"slew_upper_{edge}"] - thresholds[f"slew_lower_{edge}"]) / 100.0
    return slew / span


def ramps(point: Point, thresholds: dict, time_unit: float, derate: float) -> tuple[float, float]:
    """Rising and falling input ramps in seconds for an input transition in library units.

    A Liberty transition times slew_derate_from_library is the time between the
    slew thresholds.
    """
    return tuple(ramp_time(point.slew * derate * time_unit, thresholds, edge) for edge in ("rise", "fall"))


def render(template: Path, cell: str, ports: list[str], netlist: Path, corner: PadCorner, thresholds: dict,
           point: Point, step: float, time_unit: float, cap_unit: float, *, derate: float) -> str:
    rise, fall = ramps(point, thresholds, time_unit, derate)
    half, stop = window(cell, max(rise, fall), point.load * cap_unit)
    volts = {}
    for key in THRESHOLD_KEYS:
        supply = corner.iovdd if key.startswith(("output", "slew")) else corner.vdd
        volts[f"{key}_v"] = f"{supply * thresholds[key] / 100.0:.6g}"
    return Template(template.read_text()).substitute(
        cell=cell, corner=corner.name, mos=corner.mos, res=corner.res, dio=corner.dio,
        netlist=netlist.resolve(), temperature=f"{corner.temperature:g}", vdd=f"{corner.vdd:g}",
        iovdd=f"{corner.iovdd:g}", ports=" ".join(ports), tramp_rise=f"{rise:.6g}",
        tramp_fall=f"{fall:.6g}",
        cext=f"{point.load * cap_unit:.6g}", thalf=f"{half:.6g}", tedge=f"{EDGE_START:.6g}",
        tstep=f"{step:.6g}", tstop=f"{stop:.6g}", tmax=f"{step:.6g}", **volts)


def point_job(deck: str, cell: str, corner: PadCorner, thresholds: dict, point: Point, step: float,
              time_unit: float, cap_unit: float, *, derate: float) -> Job:
    rise, fall = ramps(point, thresholds, time_unit, derate)
    half, stop = window(cell, max(rise, fall), point.load * cap_unit)
    return make_job(
        deck, f"c2p_pad {cell} {corner.name}", {},
        f"tran {step:.6g} {stop:.6g} 0 {step:.6g}", ("time", "v(c2p)", "v(pad)", "vc2p#branch"),
        "knage.extract.measure:edges", input_node="v(c2p)", output_node="v(pad)", input_supply=corner.vdd,
        output_supply=corner.iovdd, thresholds=tuple(sorted(thresholds.items())), first_edge=EDGE_START,
        second_edge=EDGE_START + half, end=stop, input_source="vc2p#branch",
        alters={"cext": point.load * cap_unit, "@vc2p[pwl]": input_pulse(rise, fall, half, corner.vdd)})


def input_pulse(rise: float, fall: float, half: float, supply: float) -> tuple[float, ...]:
    """Time and value pairs of the c2p pulse, as the deck's PWL writes them."""
    return (0.0, 0.0, EDGE_START, 0.0, EDGE_START + rise, supply, EDGE_START + half, supply,
            EDGE_START + half + fall, 0.0)


def deck(kit: Kit, corner: PadCorner, cell: str, netlist: Path, header: Header, step: float,
         pins: dict | None = None) -> str:
    """The c2p to pad deck of one pad, rendered at a first point that every job alters."""
    ports, _ = pad_devices(kit, cell)
    return render(DECK, cell, ports, netlist, corner, header.thresholds(), Point(1.0, 1.0), step,
                  header.time_unit_seconds, header.capacitance_unit_farads, derate=header.slew_derate_from_library)


def header_job(deck: str, cell: str, corner: PadCorner, header: Header, point: Point, step: float) -> Job:
    """The job of one point with the thresholds, units and derate of a Liberty header."""
    return point_job(deck, cell, corner, header.thresholds(), point, step, header.time_unit_seconds,
                     header.capacitance_unit_farads, derate=header.slew_derate_from_library)


def library_units(result: dict, header: Header) -> dict:
    """A point's figures in library units.

    A written transition is the measured time between the slew thresholds over
    slew_derate_from_library.
    """
    time_unit, cap_unit = header.time_unit_seconds, header.capacitance_unit_farads
    row = {name: result[name] / time_unit for name in DELAYS}
    row.update({name: result[name] / header.slew_derate_from_library / time_unit for name in TRANSITIONS})
    row["rise_capacitance"] = result["rise_capacitance"] / cap_unit
    row["fall_capacitance"] = result["fall_capacitance"] / cap_unit
    return row


def measure_points(engine: Engine, deck: str, cell: str, corner: PadCorner, header: Header,
                   points: list[Point], step: float, pins: dict | None = None) -> list[dict]:
    """Delay, slew and input capacitance at each point, in library units."""
    results = engine.run([header_job(deck, cell, corner, header, point, step) for point in points])
    return [library_units(result, header) for result in results]


def pin_capacitances(rows: list[dict]) -> dict[str, float]:
    """c2p capacitance from the charge of every point, the median of each edge averaged."""
    rise = float(np.median([row["rise_capacitance"] for row in rows]))
    fall = float(np.median([row["fall_capacitance"] for row in rows]))
    return {"c2p": (rise + fall) / 2, "c2p_rise": rise, "c2p_fall": fall}
