"""Pad to p2c arcs of the receiving pads"""

import math
from pathlib import Path
from string import Template

from ..corners import PadCorner
from ..decks import DECKS, SAMPLES
from ..kit import Kit, KitError, kit_grid
from ..liberty.header import read_cell, read_header
from ..liberty.model import THRESHOLD_KEYS, Header, LibertyError
from ..netlist.flat import pad_devices
from ..spice.engine import Engine, Job, make_job
from .c2p import EDGE_START, TRANSITIONS, Point, ramps

DECK = DECKS / "pad_p2c.sp"
DELAYS = ("cell_rise", "cell_fall")
TABLES = DELAYS + TRANSITIONS

# The I/O pads hold c2p and c2p_en low, so that their driver stays off
HELD_LOW = ("c2p", "c2p_en")

# p2c settles within this time after the pad ramp ends, at the heaviest load
SETTLE = 3e-9


def window(ramp: float) -> tuple[float, float]:
    """Half period and stop time for one point, in seconds.

    The settle check of the measurement catches a window that is too short.
    """
    half = SETTLE + ramp
    stop = EDGE_START + 2 * half + ramp
    # Stop on a whole nanosecond past the last edge, as the c2p decks do, because an
    # odd stop time can leave a last step below ngspice's minimum
    return half, (math.ceil(stop / 1e-9) + 1) * 1e-9


def pad_pulse(rise: float, fall: float, half: float, supply: float) -> tuple[float, ...]:
    """Time and value pairs of the pad pulse, as the deck's PWL writes them."""
    return (0.0, 0.0, EDGE_START, 0.0, EDGE_START + rise, supply, EDGE_START + half, supply,
            EDGE_START + half + fall, 0.0)


def held_sources(ports: list[str]) -> str:
    lines = [f"v{port} {port} 0 0" for port in HELD_LOW if port in ports]
    if not lines:
        return ""
    return "\n* driver off\n" + "\n".join(lines) + "\n"


def render(template: Path, cell: str, ports: list[str], netlist: Path, corner: PadCorner, thresholds: dict,
           point: Point, step: float, time_unit: float, cap_unit: float, *, derate: float) -> str:
    rise, fall = ramps(point, thresholds, time_unit, derate)
    half, stop = window(max(rise, fall))

    # Pad thresholds are of iovdd, p2c thresholds of vdd
    volts = {}
    for key in THRESHOLD_KEYS:
        supply = corner.iovdd if key.startswith("input") else corner.vdd
        volts[f"{key}_v"] = f"{supply * thresholds[key] / 100.0:.6g}"

    return Template(template.read_text()).substitute(
        cell=cell, corner=corner.name, mos=corner.mos, res=corner.res, dio=corner.dio,
        netlist=netlist.resolve(), temperature=f"{corner.temperature:g}", vdd=f"{corner.vdd:g}",
        iovdd=f"{corner.iovdd:g}", ports=" ".join(ports), held=held_sources(ports), tramp_rise=f"{rise:.6g}",
        tramp_fall=f"{fall:.6g}", cload=f"{point.load * cap_unit:.6g}", thalf=f"{half:.6g}",
        tedge=f"{EDGE_START:.6g}", tstep=f"{step:.6g}", tstop=f"{stop:.6g}", tmax=f"{step:.6g}", **volts)


def point_job(deck: str, cell: str, corner: PadCorner, thresholds: dict, point: Point, step: float,
              time_unit: float, cap_unit: float, *, derate: float) -> Job:
    rise, fall = ramps(point, thresholds, time_unit, derate)
    half, stop = window(max(rise, fall))
    return make_job(
        deck, f"pad_p2c {cell} {corner.name}", {},
        f"tran {step:.6g} {stop:.6g} 0 {step:.6g}", ("time", "v(pad)", "v(p2c)"),
        "knage.extract.measure:edges", input_node="v(pad)", output_node="v(p2c)", input_supply=corner.iovdd,
        output_supply=corner.vdd, thresholds=tuple(sorted(thresholds.items())), first_edge=EDGE_START,
        second_edge=EDGE_START + half, end=stop,
        alters={"cload": point.load * cap_unit, "@vpad[pwl]": pad_pulse(rise, fall, half, corner.iovdd)})


def deck(kit: Kit, corner: PadCorner, cell: str, netlist: Path, header: Header, step: float,
         pins: dict | None = None) -> str:
    """The pad to p2c deck of one pad, rendered at a first point that every job alters."""
    ports, _ = pad_devices(kit, cell)
    return render(DECK, cell, ports, netlist, corner, header.thresholds(), Point(1.0, 0.1), step,
                  header.time_unit_seconds, header.capacitance_unit_farads, derate=header.slew_derate_from_library)


def library_units(result: dict, header: Header) -> dict:
    """A point's figures in library units; a written transition is the measured one over the derate."""
    time_unit = header.time_unit_seconds
    row = {name: result[name] / time_unit for name in DELAYS}
    row.update({name: result[name] / header.slew_derate_from_library / time_unit for name in TRANSITIONS})
    return row


def measure_points(engine: Engine, deck: str, cell: str, corner: PadCorner, header: Header,
                   points: list[Point], step: float, pins: dict | None = None) -> list[dict]:
    """Delay and slew at each point, in library units.

    The pad is driven by an ideal source and p2c has no pin capacitance, so the
    load index is the capacitor on p2c.
    """
    thresholds, time_unit, cap_unit = header.thresholds(), header.time_unit_seconds, header.capacitance_unit_farads
    jobs = [point_job(deck, cell, corner, thresholds, point, step, time_unit, cap_unit,
                      derate=header.slew_derate_from_library) for point in points]
    return [library_units(result, header) for result in engine.run(jobs)]


def pin_capacitances(rows: list[dict]) -> dict[str, float]:
    """The arc measures no pin capacitance; the pad pin's comes from the driver-off runs."""
    return {}


def slowest_pad_slew(folder: Path) -> tuple[float, str]:
    """Largest transition of any pad output in the libraries of a folder, in seconds, and where it lies.

    Every timing arc of a pad pin that drives (output or inout) counts, because a
    timer carries each of their transitions to the pads that receive.
    """
    paths = sorted(folder.glob("*.lib"))
    if not paths:
        raise KitError(f"{folder}: no Liberty of a driving pad to size the pad input-transition index")
    slowest, where = -math.inf, ""
    for path in paths:
        time_unit = read_header(path).time_unit_seconds
        cell = read_cell(path, path.stem)
        for pin in cell.pins:
            if not pin.is_pad or pin.direction not in ("output", "inout"):
                continue
            for arc in pin.timing:
                for name in TRANSITIONS:
                    if name not in arc.tables:
                        raise LibertyError(f"{path}: cell {cell.name} pin {pin.name} timing from "
                                           f"{arc.related_pin} lacks {name}")
                    value = float(arc.tables[name].values.max()) * time_unit
                    if value > slowest:
                        slowest, where = value, f"{cell.name} {pin.name} {name} from {arc.related_pin} ({path})"
    if not where:
        raise KitError(f"{folder}: no pad output with timing in {', '.join(path.name for path in paths)}")
    return slowest, where


def extended_index(index: list[float], slowest: float) -> list[float]:
    """The index with points added beyond its last, each twice the one before, until one reaches slowest.

    Doubling keeps the grid the same when a rebuilt driver moves its slowest slew
    by a little.
    """
    extended = list(index)
    while extended[-1] < slowest:
        extended.append(2 * extended[-1])
    return extended


# cell_rise crosses zero where the receiver trips before the pad's 50 % point, from about
# 0.6 ns of input transition, so the bound there is 2 ps. At slow the kit's index missed
# by 6.3 ps at 1.6 ns and 72 fF, and thirds of each interval from 0.6 ns miss by 0.95 ps
REFINE_FROM = 0.6
INTERVAL_PARTS = 3


def refined_index(index: list[float], start: float = REFINE_FROM, parts: int = INTERVAL_PARTS) -> list[float]:
    """The index with each interval that begins at or above start split into equal parts."""
    if parts < 1:
        raise ValueError(f"an interval splits into at least one part, not {parts}")
    if any(later <= earlier for earlier, later in zip(index, index[1:])):
        raise ValueError(f"index {index} does not rise")
    refined = [index[0]]
    for earlier, later in zip(index, index[1:]):
        if earlier >= start:
            refined += [round(earlier + (later - earlier) * part / parts, 9) for part in range(1, parts)]
        refined.append(later)
    return refined


def grid(kit: Kit, corner: PadCorner, cell: str, arc: tuple[str, str, str],
         libraries: Path | None = None) -> tuple[list[float], list[float]]:
    """The kit's index of the arc, its input transitions refined between the kit's and extended to the slowest
    driving pad's slew."""
    index_1, index_2 = kit_grid(kit, corner, cell, arc)
    index_1 = refined_index(index_1)
    folder = libraries or SAMPLES / "lib" / corner.name
    slowest, where = slowest_pad_slew(folder)
    time_unit = read_header(kit.io_liberty(corner.kit_liberty)).time_unit_seconds
    extended = extended_index(index_1, slowest / time_unit)
    print(f"index    {cell} {corner.name} pad_p2c: slowest pad slew {slowest * 1e9:.3f} ns, {where}; "
          f"input transitions {', '.join(f'{value:g}' for value in extended)}", flush=True)
    return extended, index_2
