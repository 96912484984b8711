"""Timing arcs of the pads"""

import importlib
from dataclasses import dataclass

from ..kit import KitError


@dataclass(frozen=True)
class Arc:
    """One timing arc of a pad and the module that characterises it.

    module names a module of knage.extract with deck(kit, corner, cell, netlist,
    header, step, pins) and measure_points(engine, deck, cell, corner, header,
    points, step, pins), pins being the measured pin capacitances.
    """
    name: str
    related_pin: str
    pin: str
    timing_type: str
    timing_sense: str
    module: str
    step_class: str

    @property
    def key(self) -> tuple[str, str, str]:
        return (self.related_pin, self.pin, self.timing_type)

    def characteriser(self):
        return importlib.import_module(f"knage.extract.{self.module}")


C2P_PAD = Arc("c2p_pad", "c2p", "pad", "combinational", "positive_unate", "c2p", "c2p_pad")
ARCS = {arc.name: arc for arc in (C2P_PAD,)}

# Arcs of each pad that is built
CELL_ARCS = {
    "sg13g2_IOPadOut4mA": ("c2p_pad",),
    "sg13g2_IOPadOut30mA": ("c2p_pad",),
}


def cell_arcs(cell: str) -> list[Arc]:
    if cell not in CELL_ARCS:
        raise KitError(f"cell {cell} is not built yet; built cells: {', '.join(CELL_ARCS)}")
    return [ARCS[name] for name in CELL_ARCS[cell]]
