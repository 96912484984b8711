"""Pad cells and their libraries"""

from pathlib import Path

from .. import __version__
from ..corners import PadCorner
from ..extract.c2p import drive_milliamps
from ..extract.tables import measured_tables
from ..kit import Kit, pad_area
from .model import Corner, Header, PadCell, Pin, TimingArc
from .writer import write_library

PG_PINS = {"iovdd": ("primary_power", "iovdd"), "iovss": ("primary_ground", "iovss"),
           "vdd": ("primary_power", "vdd"), "vss": ("primary_ground", "vss")}


def liberty_corner(corner: PadCorner) -> Corner:
    return Corner(corner.name, corner.mos, corner.vdd, corner.iovdd, corner.temperature, corner.kit_liberty)


def output_pad_cell(kit: Kit, data: dict) -> PadCell:
    cell = data["cell"]
    tables = measured_tables(data)
    rise, fall = data["c2p_rise_capacitance"], data["c2p_fall_capacitance"]
    arc = TimingArc("c2p", "positive_unate", "combinational", tables)
    pins = [
        Pin("c2p", "input", capacitance=(rise + fall) / 2, input_voltage="core", related_power_pin="vdd",
            related_ground_pin="vss", max_transition=max(data["index_1"])),
        Pin("pad", "output", is_pad=True, function="c2p", drive_current=drive_milliamps(cell),
            output_voltage="pad", related_power_pin="iovdd", related_ground_pin="iovss",
            max_capacitance=max(data["index_2"]), timing=[arc]),
    ]
    return PadCell(cell, pad_area(kit, cell), dict(PG_PINS), pins)


def liberty_path(build: Path, corner: str, cell: str) -> Path:
    return build / "out" / "lib" / corner / f"{cell}.lib"


def write_pad_liberty(corner: PadCorner, header: Header, cell: PadCell, build: Path) -> Path:
    path = liberty_path(build, corner.name, cell.name)
    path.parent.mkdir(parents=True, exist_ok=True)
    name = f"{cell.name}_{corner.name}"
    write_library(path, header, liberty_corner(corner), [cell], name, f"knage liberty {__version__}")
    print(f"liberty  {cell.name} {corner.name}: {path}", flush=True)
    return path
