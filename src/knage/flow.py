"""Build stages for one corner"""

import json
import re
from pathlib import Path

import numpy as np

from . import __version__
from .corners import PadCorner
from .extract import c2p
from .kit import Kit, KitError
from .liberty.header import read_header, read_timing
from .liberty.model import Corner, Header, Pin, PadCell, Table, TimingArc
from .liberty.writer import write_library
from .netlist.cdl import check_pad
from .netlist.flat import pad_devices, write_flat
from .spice.engine import Engine

PROJECT = Path(__file__).resolve().parents[2]
STEPS = PROJECT / "decks" / "steps.json"
OUTPUT_PADS = ("sg13g2_IOPadOut4mA", "sg13g2_IOPadOut30mA")


def thresholds(header: Header) -> dict:
    return {
        "input_rise": header.input_threshold_pct_rise, "input_fall": header.input_threshold_pct_fall,
        "output_rise": header.output_threshold_pct_rise, "output_fall": header.output_threshold_pct_fall,
        "slew_lower_rise": header.slew_lower_threshold_pct_rise,
        "slew_upper_rise": header.slew_upper_threshold_pct_rise,
        "slew_lower_fall": header.slew_lower_threshold_pct_fall,
        "slew_upper_fall": header.slew_upper_threshold_pct_fall,
    }


def kit_header(kit: Kit, corner: PadCorner) -> Header:
    return read_header(kit.io_liberty(corner.kit_liberty))


def liberty_corner(corner: PadCorner) -> Corner:
    return Corner(corner.name, corner.mos, corner.vdd, corner.iovdd, corner.temperature, corner.kit_liberty)


def step_seconds(arc_class: str) -> float:
    """Maximum transient step of an arc class, from the committed step study."""
    try:
        steps = json.loads(STEPS.read_text())
    except (OSError, ValueError) as error:
        raise KitError(f"{STEPS}: can't read the step study result ({error})") from None
    if arc_class not in steps or "step_ps" not in steps[arc_class]:
        raise KitError(f"{STEPS}: no step_ps for arc class {arc_class}")
    return float(steps[arc_class]["step_ps"]) * 1e-12


def pad_area(kit: Kit, cell: str) -> float:
    """Cell area in square microns from the kit's LEF."""
    path = kit.base / "libs.ref/sg13g2_io/lef/sg13g2_io.lef"
    text = path.read_text()
    match = re.search(rf"^MACRO {cell}\s*$(.*?)^END {cell}", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise KitError(f"{path}: no MACRO {cell}")
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", match.group(1))
    if not size:
        raise KitError(f"{path}: MACRO {cell} has no SIZE")
    return float(size.group(1)) * float(size.group(2))


def kit_grid(kit: Kit, corner: PadCorner, cell: str) -> tuple[list[float], list[float]]:
    """Index of the kit's own c2p to pad table of this cell."""
    arc = read_timing(kit.io_liberty(corner.kit_liberty), cell).get(("c2p", "pad", "combinational"))
    if arc is None:
        raise KitError(f"{kit.io_liberty(corner.kit_liberty)}: {cell} has no c2p to pad arc")
    table = arc.tables["cell_rise"]
    return list(table.index_1), list(table.index_2)


def netlists(kit: Kit, corner: PadCorner, cells, build: Path) -> dict[str, Path]:
    paths = {}
    for cell in cells:
        check_pad(kit, cell)
        paths[cell] = write_flat(kit, cell, build / corner.name)
        print(f"netlist  {cell}: {paths[cell]} (CDL cross-check passed)", flush=True)
    return paths


def output_pad_deck(kit: Kit, corner: PadCorner, cell: str, netlist: Path, header: Header, step: float) -> str:
    ports, _ = pad_devices(kit, cell)
    point = c2p.Point(1.0, 1.0)
    return c2p.render(c2p.DECK, cell, ports, netlist, corner, thresholds(header), point, step,
                      header.time_unit_seconds, header.capacitance_unit_farads)


def characterise_output_pad(engine: Engine, kit: Kit, corner: PadCorner, cell: str, netlist: Path,
                            header: Header, grid=None) -> dict:
    """Tables and c2p capacitance of one output pad on its grid."""
    step = step_seconds("c2p_pad")
    index_1, index_2 = grid or kit_grid(kit, corner, cell)
    deck = output_pad_deck(kit, corner, cell, netlist, header, step)
    points = [c2p.Point(slew, load) for slew in index_1 for load in index_2]
    rows = c2p.measure_points(engine, deck, cell, corner, thresholds(header), points, step,
                              header.time_unit_seconds, header.capacitance_unit_farads)
    tables = c2p.grid_tables(rows, index_1, index_2)
    rise = float(np.median([row["rise_capacitance"] for row in rows]))
    fall = float(np.median([row["fall_capacitance"] for row in rows]))
    print(f"extract  {cell} {corner.name}: {len(points)} points", flush=True)
    return {"cell": cell, "corner": corner.name, "index_1": index_1, "index_2": index_2,
            "tables": {name: values.tolist() for name, values in tables.items()},
            "c2p_rise_capacitance": rise, "c2p_fall_capacitance": fall, "step_ps": step * 1e12}


def save_tables(build: Path, data: dict) -> Path:
    path = build / "tables" / data["corner"] / f"{data['cell']}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1) + "\n")
    return path


def load_tables(build: Path, corner: str, cell: str) -> dict:
    path = build / "tables" / corner / f"{cell}.json"
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise KitError(f"{path}: can't read measured tables ({error}); run knage extract first") from None


def measured_tables(data: dict) -> dict[str, Table]:
    return {name: Table(data["index_1"], data["index_2"], np.array(values)) for name, values in data["tables"].items()}


def output_pad_cell(kit: Kit, data: dict) -> PadCell:
    cell = data["cell"]
    tables = measured_tables(data)
    rise, fall = data["c2p_rise_capacitance"], data["c2p_fall_capacitance"]
    arc = TimingArc("c2p", "positive_unate", "combinational", tables)
    pins = [
        Pin("c2p", "input", capacitance=(rise + fall) / 2, input_voltage="core", related_power_pin="vdd",
            related_ground_pin="vss", max_transition=max(data["index_1"])),
        Pin("pad", "output", is_pad=True, function="c2p", drive_current=c2p.drive_milliamps(cell),
            output_voltage="pad", related_power_pin="iovdd", related_ground_pin="iovss",
            max_capacitance=max(data["index_2"]), timing=[arc]),
    ]
    pg_pins = {"iovdd": ("primary_power", "iovdd"), "iovss": ("primary_ground", "iovss"),
               "vdd": ("primary_power", "vdd"), "vss": ("primary_ground", "vss")}
    return PadCell(cell, pad_area(kit, cell), pg_pins, pins)


def liberty_path(build: Path, corner: str, cell: str) -> Path:
    return build / "out" / "lib" / corner / f"{cell}.lib"


def write_pad_liberty(kit: Kit, corner: PadCorner, header: Header, cell: PadCell, build: Path) -> Path:
    path = liberty_path(build, corner.name, cell.name)
    path.parent.mkdir(parents=True, exist_ok=True)
    name = f"{cell.name}_{corner.name}"
    write_library(path, header, liberty_corner(corner), [cell], name, f"knage liberty {__version__}")
    print(f"liberty  {cell.name} {corner.name}: {path}", flush=True)
    return path
