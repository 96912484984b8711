"""c2p_en to pad, three_state_enable"""

from pathlib import Path

from ..corners import PadCorner
from ..kit import Kit
from ..liberty.model import Header
from ..spice.engine import Engine
from . import three_state
from .c2p import Point


def deck(kit: Kit, corner: PadCorner, cell: str, netlist: Path, header: Header, step: float,
         pins: dict | None = None) -> str:
    return three_state.deck(three_state.ENABLE, kit, corner, cell, netlist, header, step)


def measure_points(engine: Engine, deck: str, cell: str, corner: PadCorner, header: Header,
                   points: list[Point], step: float, pins: dict | None = None) -> list[dict]:
    """Z to 1 and Z to 0 delay and slew at each point, in library units."""
    return three_state.measure_points(three_state.ENABLE, engine, deck, cell, corner, header, points, step, pins)


def pin_capacitances(rows: list[dict]) -> dict[str, float]:
    return three_state.pin_capacitances(three_state.ENABLE, rows)
