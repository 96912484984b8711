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


def pad_cell(kit: Kit, data: dict) -> PadCell:
    """Pins and arcs of a pad from its measured tables."""
    cell, pins = data["cell"], data["pins"]
    arcs = cell_arcs(cell)
    timing: dict[str, list[TimingArc]] = {}
    for arc in arcs:
        timing.setdefault(arc.pin, []).append(
            TimingArc(arc.related_pin, arc.timing_sense, arc.timing_type, measured_tables(data, arc.name)))

    def last_index(pin: str, axis: str) -> float:
        return max(max(data["arcs"][arc.name][axis]) for arc in arcs if arc.pin == pin or arc.related_pin == pin)

    ports, _ = pad_devices(kit, cell)
    enable = "c2p_en" in ports
    inputs = ["c2p", "c2p_en"] if enable else ["c2p"]
    found = [Pin(pin, "input", capacitance=input_capacitance(cell, pins, pin), input_voltage="core",
                 related_power_pin="vdd", related_ground_pin="vss", max_transition=last_index(pin, "index_1"))
             for pin in inputs]

    # The pad pin's capacitance is part of every load index, which is the whole net
    if has_pad_capacitance(ports) and "pad" not in pins:
        raise KitError(f"{cell}: measured tables hold no pad capacitance, which every load index includes")
    direction = pad_direction(ports)
    found.append(Pin("pad", direction, capacitance=pins.get("pad"), is_pad=True, function="c2p",
                     three_state="c2p_en'" if enable else None, drive_current=drive_milliamps(cell),
                     input_voltage="pad" if direction == "inout" else None, output_voltage="pad",
                     related_power_pin="iovdd", related_ground_pin="iovss",
                     max_capacitance=last_index("pad", "index_2"), timing=timing["pad"]))
    return PadCell(cell, pad_area(kit, cell), dict(PG_PINS), found)


def liberty_path(build: Path, corner: str, cell: str) -> Path:
    return build / "out" / "lib" / corner / f"{cell}.lib"


def write_pad_liberty(corner: PadCorner, header: Header, cell: PadCell, build: Path) -> Path:
    path = liberty_path(build, corner.name, cell.name)
    path.parent.mkdir(parents=True, exist_ok=True)
    name = f"{cell.name}_{corner.name}"
    write_library(path, header, liberty_corner(corner), [cell], name, f"knage liberty {__version__}")
    print(f"liberty  {cell.name} {corner.name}: {path}", flush=True)
    return path
