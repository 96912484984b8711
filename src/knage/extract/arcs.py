"""Timing arcs of the pads"""

import importlib
from dataclasses import dataclass

from ..kit import KitError


@dataclass(frozen=True)
class Arc:
    """One timing arc of a pad and the module that characterises it.

    module names a module of knage.extract with deck(kit, corner, cell, netlist,
    header, step, pins) and measure_points(engine, deck, cell, corner, header,
    points, step, pins), pins being the measured pin capacitances. A module with
    grid(kit, corner, cell, key) sets its own index; any other takes the kit's.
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

# Arcs of the three-state and I/O pads, whose step comes from a study of their own
C2P_PAD_ENABLED = Arc("c2p_pad_enabled", "c2p", "pad", "combinational", "positive_unate", "c2p_enabled",
                      "three_state")
C2P_EN_PAD_ENABLE = Arc("c2p_en_pad_enable", "c2p_en", "pad", "three_state_enable", "positive_unate", "enable",
                        "three_state")
C2P_EN_PAD_DISABLE = Arc("c2p_en_pad_disable", "c2p_en", "pad", "three_state_disable", "negative_unate", "disable",
                         "three_state")
THREE_STATE_ARCS = ("c2p_pad_enabled", "c2p_en_pad_enable", "c2p_en_pad_disable")

ARCS = {arc.name: arc for arc in (C2P_PAD, C2P_PAD_ENABLED, C2P_EN_PAD_ENABLE, C2P_EN_PAD_DISABLE)}

# Arcs of each pad that is built
CELL_ARCS = {
    "sg13g2_IOPadOut4mA": ("c2p_pad",),
    "sg13g2_IOPadOut30mA": ("c2p_pad",),
    "sg13g2_IOPadTriOut16mA": THREE_STATE_ARCS,
    "sg13g2_IOPadInOut4mA": THREE_STATE_ARCS,
    "sg13g2_IOPadInOut30mA": THREE_STATE_ARCS,
}

# Receiving pads end with the pad to p2c arc
PAD_P2C = Arc("pad_p2c", "pad", "p2c", "combinational", "positive_unate", "p2c", "pad_p2c")
RECEIVERS = ("sg13g2_IOPadInOut4mA", "sg13g2_IOPadInOut30mA", "sg13g2_IOPadIn")
ARCS[PAD_P2C.name] = PAD_P2C
CELL_ARCS.update({cell: CELL_ARCS.get(cell, ()) + (PAD_P2C.name,) for cell in RECEIVERS})


def cell_arcs(cell: str) -> list[Arc]:
    if cell not in CELL_ARCS:
        raise KitError(f"cell {cell} is not built yet; built cells: {', '.join(CELL_ARCS)}")
    return [ARCS[name] for name in CELL_ARCS[cell]]
