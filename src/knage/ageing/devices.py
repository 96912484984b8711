"""Aged devices of a pad"""

from dataclasses import dataclass

from ..kit import Kit
from ..netlist.flat import pad_devices
from ..netlist.spice import Device
from . import AgeingError

PMOS_KINDS = {"sg13_lv_pmos": "lv", "sg13_hv_pmos": "hv"}
NMOS_MODELS = ("sg13_lv_nmos", "sg13_hv_nmos")
BULK_SUPPLIES = ("vdd", "iovdd")


@dataclass(frozen=True)
class Pmos:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    supply: str


def pmos_devices(cell: str, devices: list[Device]) -> list[Pmos]:
    """The pMOS of a flat pad; nMOS are left out because positive bias instability is negligible on SiON."""
    found = []
    for device in devices:
        model = device.model.lower()
        kind = PMOS_KINDS.get(model)

        # Refuse an unknown MOS model, so that no pMOS is left unaged unnoticed
        if kind is None:
            if "mos" in model and model not in NMOS_MODELS:
                raise AgeingError(f"{cell}: device {device.name} has MOS model {device.model}, "
                                  f"not one of {', '.join([*PMOS_KINDS, *NMOS_MODELS])}")
            continue

        if len(device.nodes) != 4:
            raise AgeingError(f"{cell}: pMOS {device.name} has {len(device.nodes)} nodes, "
                              "not drain, gate, source and bulk")
        drain, gate, source, bulk = device.nodes
        if bulk not in BULK_SUPPLIES:
            raise AgeingError(f"{cell}: pMOS {device.name} has its bulk on {bulk}, not on {' or '.join(BULK_SUPPLIES)}")
        found.append(Pmos(device.name, kind, drain, gate, source, bulk, supply=bulk))
    return found


def pad_pmos(kit: Kit, cell: str) -> list[Pmos]:
    ports, devices = pad_devices(kit, cell)
    return pmos_devices(cell, devices)
