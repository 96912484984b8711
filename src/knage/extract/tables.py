"""Measured tables of a pad"""

import json
from pathlib import Path

import numpy as np

from ..corners import PadCorner
from ..decks import step_seconds
from ..kit import Kit, KitError, kit_grid
from ..liberty.model import Header, Table
from ..spice.engine import Engine
from .arcs import cell_arcs
from .c2p import TABLES, Point
from .pad_capacitance import pad_pins


def tables_path(build: Path, corner: str, cell: str) -> Path:
    return build / "tables" / corner / f"{cell}.json"


def grid_tables(rows: list[dict], index_1: list[float], index_2: list[float]) -> dict[str, np.ndarray]:
    shape = (len(index_1), len(index_2))
    return {name: np.array([row[name] for row in rows]).reshape(shape) for name in TABLES}


def characterise(engine: Engine, kit: Kit, corner: PadCorner, cell: str, netlist: Path, header: Header) -> dict:
    """Every arc of a pad on the kit's grid, and the pin capacitances that its arcs measure.

    The pad pin's own capacitance comes first, because an arc's load index holds it.
    """
    pins = pad_pins(engine, kit, corner, cell, netlist, header.capacitance_unit_farads)
    arcs = {}
    for arc in cell_arcs(cell):
        module = arc.characteriser()
        step = step_seconds(arc.step_class, corner)
        grid = getattr(module, "grid", kit_grid)
        index_1, index_2 = grid(kit, corner, cell, arc.key)
        deck = module.deck(kit, corner, cell, netlist, header, step, pins)
        points = [Point(slew, load) for slew in index_1 for load in index_2]
        rows = module.measure_points(engine, deck, cell, corner, header, points, step, pins)
        arcs[arc.name] = {"index_1": index_1, "index_2": index_2, "step_ps": step * 1e12,
                          "tables": {name: values.tolist() for name, values in grid_tables(rows, index_1,
                                                                                           index_2).items()}}
        pins.update(module.pin_capacitances(rows))
        print(f"extract  {cell} {corner.name} {arc.name}: {len(points)} points", flush=True)
    return {"cell": cell, "corner": corner.name, "arcs": arcs, "pins": pins}


def save_tables(build: Path, data: dict) -> Path:
    path = tables_path(build, data["corner"], data["cell"])
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1) + "\n")
    return path


def load_tables(build: Path, corner: str, cell: str) -> dict:
    path = tables_path(build, corner, cell)
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise KitError(f"{path}: can't read measured tables ({error}); run knage extract first") from None
    if "arcs" not in data or "pins" not in data:
        raise KitError(f"{path}: measured tables of an older layout; run knage extract again")
    return data


def measured_tables(data: dict, arc: str) -> dict[str, Table]:
    found = data["arcs"][arc]
    return {name: Table(found["index_1"], found["index_2"], np.array(values))
            for name, values in found["tables"].items()}
