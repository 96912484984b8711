"""c2p to pad arcs with the enable held high"""

from pathlib import Path

from ..corners import PadCorner
from ..decks import DECKS
from ..kit import Kit
from ..liberty.model import Header
from ..netlist.flat import pad_devices
from ..spice.engine import Engine
from . import c2p
from .c2p import Point
from .pad_capacitance import external_load

DECK = DECKS / "c2p_pad_enabled.sp"


def deck(kit: Kit, corner: PadCorner, cell: str, netlist: Path, header: Header, step: float,
         pins: dict | None = None) -> str:
    """The deck of one pad, rendered at a first point that every job alters."""
    ports, _ = pad_devices(kit, cell)
    return c2p.render(DECK, cell, ports, netlist, corner, header.thresholds(), Point(1.0, 1.0), step,
                      header.time_unit_seconds, header.capacitance_unit_farads,
                      derate=header.slew_derate_from_library)


def measure_points(engine: Engine, deck: str, cell: str, corner: PadCorner, header: Header,
                   points: list[Point], step: float, pins: dict | None = None) -> list[dict]:
    """Delay, slew and c2p capacitance at each point, in library units, with the load index taken as the
    whole net."""
    external = [Point(point.slew, external_load(cell, point.load, pins)) for point in points]
    return c2p.measure_points(engine, deck, cell, corner, header, external, step)


def pin_capacitances(rows: list[dict]) -> dict[str, float]:
    return c2p.pin_capacitances(rows)
