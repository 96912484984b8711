"""c2p_en to pad arcs of the three-state and I/O pads"""

import math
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
from . import c2p
from .c2p import Point
from .pad_capacitance import external_load

EDGE_START = 1e-9
SUPPLY_PORTS = ("vss", "vdd", "iovss", "iovdd")
COPIES = ("rise", "fall")

# A disable arc is measured into 1 kohm to the far rail. It draws 3.3 mA from that rail,
# under the 4 mA rating of the weakest pad, and keeps the pull's time constant at 10 ns
# on the largest load index. The pad is taken as released once it has left its driven
# level by 5 % of the iovdd swing.
PULL_OHMS = 1e3
DEPARTURE_SHARE = 0.05
DISABLE_TAIL = 4e-9


@dataclass(frozen=True)
class Kind:
    """One three-state timing type: which c2p level each copy gets and how c2p_en moves.

    Liberty's rise tables of a three_state_enable arc hold Z to 1 and its fall tables
    Z to 0; those of a three_state_disable arc hold 0 to Z and 1 to Z (timing_type in
    the Liberty User Guide, volume 1, combinational timing arcs).
    """
    timing_type: str
    template: Path
    c2p_rise: str
    c2p_fall: str
    enable_rises: bool
    measure: str
    capacitance: str


ENABLE = Kind("three_state_enable", DECKS / "three_state_enable.sp", "c2p_high", "c2p_low", True,
              "knage.extract.measure:enable_edges", "rise_capacitance")
DISABLE = Kind("three_state_disable", DECKS / "three_state_disable.sp", "c2p_low", "c2p_high", False,
               "knage.extract.measure:disable_edges", "fall_capacitance")


def copy_line(copy: str, ports: list[str], cell: str, c2p_node: str) -> str:
    """Instance of one copy of the pad; supplies and c2p_en are shared, every other node is its own."""
    nodes = []
    for port in ports:
        if port in SUPPLY_PORTS or port == "c2p_en":
            nodes.append(port)
        elif port == "c2p":
            nodes.append(c2p_node)
        elif port in ("pad", "p2c"):
            nodes.append(f"{port}_{copy}")
        else:
            raise ValueError(f"{cell}: port {port} has no place in a three-state deck")
    if "c2p_en" not in ports:
        raise ValueError(f"{cell} has no c2p_en, so it has no three-state arcs")
    return f"x{copy} {' '.join(nodes)} {cell}"


def enable_ramp(kind: Kind, slew: float, thresholds: dict, time_unit: float, derate: float) -> float:
    return c2p.ramp_time(slew * derate * time_unit, thresholds, "rise" if kind.enable_rises else "fall")


def stop_time(kind: Kind, cell: str, ramp: float, load: float) -> float:
    """End of a run in seconds, on a whole nanosecond as the c2p runs end.

    An enabled pad must settle at its rail as a c2p edge does, and a released one
    need only leave its level, well within half the pull's time constant.
    """
    if kind.enable_rises:
        end = EDGE_START + ramp + c2p.settle_time(cell, ramp, load)
    else:
        end = EDGE_START + 3 * ramp + DISABLE_TAIL + 0.5 * PULL_OHMS * load
    return (math.ceil(end / 1e-9) + 1) * 1e-9


def enable_pulse(kind: Kind, ramp: float, supply: float) -> tuple[float, ...]:
    start, end = (0.0, supply) if kind.enable_rises else (supply, 0.0)
    return (0.0, start, EDGE_START, start, EDGE_START + ramp, end)


def render(kind: Kind, cell: str, ports: list[str], netlist: Path, corner: PadCorner, thresholds: dict,
           ramp: float, load: float, step: float) -> str:
    """Deck of both copies at one ramp and one external load in farads."""
    volts = {}
    for key in THRESHOLD_KEYS:
        supply = corner.iovdd if key.startswith(("output", "slew")) else corner.vdd
        volts[f"{key}_v"] = f"{supply * thresholds[key] / 100.0:.6g}"
    copies = [copy_line("rise", ports, cell, kind.c2p_rise), copy_line("fall", ports, cell, kind.c2p_fall)]
    return Template(kind.template.read_text()).substitute(
        cell=cell, corner=corner.name, mos=corner.mos, res=corner.res, dio=corner.dio,
        netlist=netlist.resolve(), temperature=f"{corner.temperature:g}", vdd=f"{corner.vdd:g}",
        iovdd=f"{corner.iovdd:g}", copies="\n".join(copies), cext=f"{load:.6g}", rpull=f"{PULL_OHMS:g}",
        tedge=f"{EDGE_START:.6g}", tend=f"{EDGE_START + ramp:.6g}", tstep=f"{step:.6g}",
        tstop=f"{stop_time(kind, cell, ramp, load):.6g}", **volts)


def deck(kind: Kind, kit: Kit, corner: PadCorner, cell: str, netlist: Path, header: Header, step: float) -> str:
    """The deck of one pad, rendered at a first point that every job alters."""
    ports, _ = pad_devices(kit, cell)
    ramp = enable_ramp(kind, 1.0, header.thresholds(), header.time_unit_seconds, header.slew_derate_from_library)
    return render(kind, cell, ports, netlist, corner, header.thresholds(), ramp, header.capacitance_unit_farads,
                  step)


def point_job(kind: Kind, deck: str, cell: str, corner: PadCorner, header: Header, point: Point, step: float,
              pins: dict | None) -> Job:
    """One point of the table; the load index is the whole net, so each copy's capacitor is the rest of it."""
    thresholds = header.thresholds()
    ramp = enable_ramp(kind, point.slew, thresholds, header.time_unit_seconds, header.slew_derate_from_library)
    load = external_load(cell, point.load, pins) * header.capacitance_unit_farads
    stop = stop_time(kind, cell, ramp, load)
    extra = {} if kind.enable_rises else {"share": DEPARTURE_SHARE}
    return make_job(
        deck, f"{kind.timing_type} {cell} {corner.name} at input transition {point.slew:g}, load {point.load:g}",
        {}, f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
        ("time", "v(c2p_en)", "v(pad_rise)", "v(pad_fall)", "vc2p_en#branch"), kind.measure,
        alters={"crise": load, "cfall": load, "@vc2p_en[pwl]": enable_pulse(kind, ramp, corner.vdd)},
        input_node="v(c2p_en)", rise_node="v(pad_rise)", fall_node="v(pad_fall)", input_supply=corner.vdd,
        output_supply=corner.iovdd, thresholds=tuple(sorted(thresholds.items())), edge=EDGE_START, end=stop,
        input_source="vc2p_en#branch", copies=len(COPIES), **extra)


def library_units(kind: Kind, result: dict, header: Header) -> dict:
    """A point's figures in library units; a transition is the measured one over slew_derate_from_library."""
    time_unit = header.time_unit_seconds
    row = {name: result[name] / time_unit for name in c2p.DELAYS}
    row.update({name: result[name] / header.slew_derate_from_library / time_unit for name in c2p.TRANSITIONS})
    row[kind.capacitance] = result[kind.capacitance] / header.capacitance_unit_farads
    return row


def measure_points(kind: Kind, engine: Engine, deck: str, cell: str, corner: PadCorner, header: Header,
                   points: list[Point], step: float, pins: dict | None) -> list[dict]:
    results = engine.run([point_job(kind, deck, cell, corner, header, point, step, pins) for point in points])
    return [library_units(kind, result, header) for result in results]


def pin_capacitances(kind: Kind, rows: list[dict]) -> dict[str, float]:
    """c2p_en charge over swing on the edge of this arc, the median over the points."""
    edge = "rise" if kind.enable_rises else "fall"
    return {f"c2p_en_{edge}": float(np.median([row[kind.capacitance] for row in rows]))}
