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


def settle_time(cell: str, ramp: float, load: float) -> float:
    """Time from the start of an input ramp until the pad has settled at its rail, in seconds.

    The settle check of the measurement fails a run that ends too soon.
    """
    settle_per_farad = 10e-9 / drive_milliamps(cell) / 1e-12
    return 4e-9 + 3 * ramp + settle_per_farad * load


def stop_time(cell: str, ramp: float, load: float) -> float:
    """End of the run of one input edge, in seconds."""
    stop = EDGE_START + ramp + settle_time(cell, ramp, load)
    # Stop on a whole nanosecond past the edge: an odd stop time can leave a last
    # step below ngspice's minimum and abort with "timestep too small".
    return (math.ceil(stop / 1e-9) + 1) * 1e-9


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
           point: Point, step: float, time_unit: float, cap_unit: float, *, derate: float,
           rising: bool = True) -> str:
    """The deck of one input edge at one point."""
    ramp = ramps(point, thresholds, time_unit, derate)[0 if rising else 1]
    edge = "rise" if rising else "fall"
    volts = {}
    for key in THRESHOLD_KEYS:
        supply = corner.iovdd if key.startswith(("output", "slew")) else corner.vdd
        volts[f"{key}_v"] = f"{supply * thresholds[key] / 100.0:.6g}"
    first, last = ("lower", "upper") if rising else ("upper", "lower")
    start, end = (0.0, corner.vdd) if rising else (corner.vdd, 0.0)
    return Template(template.read_text()).substitute(
        cell=cell, corner=corner.name, mos=corner.mos, res=corner.res, dio=corner.dio,
        netlist=netlist.resolve(), temperature=f"{corner.temperature:g}", vdd=f"{corner.vdd:g}",
        iovdd=f"{corner.iovdd:g}", ports=" ".join(ports), tramp=f"{ramp:.6g}", vstart=f"{start:g}",
        vend=f"{end:g}", edge=edge, input_v=volts[f"input_{edge}_v"], output_v=volts[f"output_{edge}_v"],
        slew_first_v=volts[f"slew_{first}_{edge}_v"], slew_last_v=volts[f"slew_{last}_{edge}_v"],
        cext=f"{point.load * cap_unit:.6g}", tedge=f"{EDGE_START:.6g}", tstep=f"{step:.6g}",
        tstop=f"{stop_time(cell, ramp, point.load * cap_unit):.6g}", tmax=f"{step:.6g}")


def edge_job(deck: str, cell: str, corner: PadCorner, thresholds: dict, point: Point, step: float,
             time_unit: float, cap_unit: float, *, derate: float, rising: bool) -> Job:
    """The run of one input edge, from the operating point with c2p at its first rail."""
    ramp = ramps(point, thresholds, time_unit, derate)[0 if rising else 1]
    stop = stop_time(cell, ramp, point.load * cap_unit)
    return make_job(
        deck, f"c2p_pad {cell} {corner.name} {'rise' if rising else 'fall'}", {},
        f"tran {step:.6g} {stop:.6g} 0 {step:.6g}", ("time", "v(c2p)", "v(pad)", "vc2p#branch"),
        "knage.extract.measure:edge", input_node="v(c2p)", output_node="v(pad)", input_supply=corner.vdd,
        output_supply=corner.iovdd, thresholds=tuple(sorted(thresholds.items())), start=EDGE_START, end=stop,
        input_rising=rising, input_source="vc2p#branch",
        alters={"cext": point.load * cap_unit, "@vc2p[pwl]": input_pulse(ramp, corner.vdd, rising)})


def point_jobs(deck: str, cell: str, corner: PadCorner, thresholds: dict, point: Point, step: float,
               time_unit: float, cap_unit: float, *, derate: float) -> list[Job]:
    """The rising and the falling run of one point."""
    return [edge_job(deck, cell, corner, thresholds, point, step, time_unit, cap_unit, derate=derate, rising=rising)
            for rising in (True, False)]


def input_pulse(ramp: float, supply: float, rising: bool) -> tuple[float, ...]:
    """Time and value pairs of the c2p step, as the deck's PWL writes them."""
    start, end = (0.0, supply) if rising else (supply, 0.0)
    return (0.0, start, EDGE_START, start, EDGE_START + ramp, end)


def both_edges(results: list[dict]) -> list[dict]:
    """The figures of each point from its rising and falling runs, which follow each other."""
    if len(results) % 2:
        raise ValueError(f"{len(results)} edge runs; each point has a rising and a falling run")
    return [{**rising, **falling} for rising, falling in zip(results[::2], results[1::2])]


def deck(kit: Kit, corner: PadCorner, cell: str, netlist: Path, header: Header, step: float,
         pins: dict | None = None) -> str:
    """The c2p to pad deck of one pad, rendered at a first point and edge that every job alters."""
    ports, _ = pad_devices(kit, cell)
    return render(DECK, cell, ports, netlist, corner, header.thresholds(), Point(1.0, 1.0), step,
                  header.time_unit_seconds, header.capacitance_unit_farads, derate=header.slew_derate_from_library)


def header_jobs(deck: str, cell: str, corner: PadCorner, header: Header, point: Point, step: float) -> list[Job]:
    """The two runs of one point with the thresholds, units and derate of a Liberty header."""
    return point_jobs(deck, cell, corner, header.thresholds(), point, step, header.time_unit_seconds,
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
    jobs = [job for point in points for job in header_jobs(deck, cell, corner, header, point, step)]
    return [library_units(result, header) for result in both_edges(engine.run(jobs))]


def pin_capacitances(rows: list[dict]) -> dict[str, float]:
    """c2p capacitance from the charge of every point, the median of each edge averaged."""
    rise = float(np.median([row["rise_capacitance"] for row in rows]))
    fall = float(np.median([row["fall_capacitance"] for row in rows]))
    return {"c2p": (rise + fall) / 2, "c2p_rise": rise, "c2p_fall": fall}
