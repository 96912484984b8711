"""Pad cells and their libraries"""

from pathlib import Path

from .. import __version__
from ..corners import PadCorner
from ..extract.c2p import drive_milliamps
from ..extract.arcs import cell_arcs
from ..extract.pad_capacitance import has_pad_capacitance
from ..extract.tables import measured_tables
from ..kit import Kit, KitError, pad_area
from ..netlist.flat import pad_devices
from .model import Corner, Header, PadCell, Pin, TimingArc
from .writer import write_library

PG_PINS = {"iovdd": ("primary_power", "iovdd"), "iovss": ("primary_ground", "iovss"),
           "vdd": ("primary_power", "vdd"), "vss": ("primary_ground", "vss")}


def liberty_corner(corner: PadCorner) -> Corner:
    return Corner(corner.name, corner.mos, corner.vdd, corner.iovdd, corner.temperature, corner.kit_liberty)


def input_capacitance(cell: str, pins: dict, pin: str) -> float:
    """A pin's capacitance, or the mean of its rising and falling figures where two arcs measured them."""
    if pin in pins:
        return pins[pin]
    edges = [f"{pin}_rise", f"{pin}_fall"]
    missing = [name for name in edges if name not in pins]
    if missing:
        raise KitError(f"{cell}: measured tables hold no {pin} capacitance ({', '.join(missing)} missing)")
    return (pins[edges[0]] + pins[edges[1]]) / 2


def pad_direction(ports: list[str]) -> str:
    return "inout" if "p2c" in ports else "output"


def pad_cell(kit: Kit, data: dict, left_out=frozenset()) -> PadCell:
    """Pins and arcs of a pad from its measured tables, without the arcs named in left_out.

    The pins' limits still span every measured arc, so a left-out arc changes only
    the timing groups.
    """
    cell, pins = data["cell"], data["pins"]
    arcs = cell_arcs(cell)
    timing: dict[str, list[TimingArc]] = {}
    for arc in arcs:
        if arc.name in left_out:
            continue
        timing.setdefault(arc.pin, []).append(
            TimingArc(arc.related_pin, arc.timing_sense, arc.timing_type, measured_tables(data, arc.name)))

    def last_index(pin: str, axis: str) -> float:
        return max(max(data["arcs"][arc.name][axis]) for arc in arcs if arc.pin == pin or arc.related_pin == pin)

    ports, _ = pad_devices(kit, cell)
    if has_pad_capacitance(ports) and "pad" not in pins:
        raise KitError(f"{cell}: measured tables hold no pad capacitance, which every load index includes")

    # Input pads have no driver side
    if not any(arc.pin == "pad" for arc in arcs):
        return PadCell(cell, pad_area(kit, cell), dict(PG_PINS), receiver_side([], data, arcs, timing))

    enable = "c2p_en" in ports
    inputs = ["c2p", "c2p_en"] if enable else ["c2p"]
    found = [Pin(pin, "input", capacitance=input_capacitance(cell, pins, pin), input_voltage="core",
                 related_power_pin="vdd", related_ground_pin="vss", max_transition=last_index(pin, "index_1"))
             for pin in inputs]

    # The pad pin's capacitance is part of every load index, which is the whole net
    direction = pad_direction(ports)
    found.append(Pin("pad", direction, capacitance=pins.get("pad"), is_pad=True, function="c2p",
                     three_state="c2p_en'" if enable else None, drive_current=drive_milliamps(cell),
                     input_voltage="pad" if direction == "inout" else None, output_voltage="pad",
                     related_power_pin="iovdd", related_ground_pin="iovss",
                     max_capacitance=last_index("pad", "index_2"), timing=timing.get("pad", [])))

    # Add the receiver of the I/O pads
    if any(arc.pin == "p2c" for arc in arcs):
        found = receiver_side(found, data, arcs, timing)
    return PadCell(cell, pad_area(kit, cell), dict(PG_PINS), found)


def receiver_side(found: list[Pin], data: dict, arcs, timing: dict[str, list[TimingArc]]) -> list[Pin]:
    """The pins with the pad's input side and p2c added.

    A pad that drives as well becomes inout. The pad pin of an input pad takes
    its capacitance from the driver-off runs, where the data holds one.
    """
    pad = next((pin for pin in found if pin.name == "pad"), None)
    if pad is None:
        slews = [value for arc in arcs if arc.related_pin == "pad" for value in data["arcs"][arc.name]["index_1"]]
        pad = Pin("pad", "input", capacitance=data["pins"]["pad"], is_pad=True, input_voltage="pad",
                  related_power_pin="iovdd", related_ground_pin="iovss", max_transition=max(slews))
        found = found + [pad]
    else:
        pad.direction, pad.input_voltage = "inout", "pad"
    loads = [value for arc in arcs if arc.pin == "p2c" for value in data["arcs"][arc.name]["index_2"]]
    p2c = Pin("p2c", "output", function="pad", output_voltage="core", related_power_pin="vdd",
              related_ground_pin="vss", max_capacitance=max(loads), timing=timing.get("p2c", []))
    return found + [p2c]


def liberty_path(build: Path, corner: str, cell: str) -> Path:
    return build / "out" / "lib" / corner / f"{cell}.lib"


def write_pad_liberty(corner: PadCorner, header: Header, cell: PadCell, build: Path) -> Path:
    path = liberty_path(build, corner.name, cell.name)
    path.parent.mkdir(parents=True, exist_ok=True)
    name = f"{cell.name}_{corner.name}"
    write_library(path, header, liberty_corner(corner), [cell], name, f"knage liberty {__version__}")
    print(f"liberty  {cell.name} {corner.name}: {path}", flush=True)
    return path
