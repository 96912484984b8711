"""Flat pad netlists"""

import re
from collections import Counter
from pathlib import Path

from ..kit import Kit
from .spice import Device, NetlistError, flatten, read_subckts

SUBSTRATE = "sub!"
ANTENNA = "dantenna"
ANTENNA_COPY = "dantenna_notransit"
ANTENNA_MODELS = ("darea", "dperim", "dcorner")


def pad_devices(kit: Kit, cell: str) -> tuple[list[str], list[Device]]:
    subckts = read_subckts(kit.io_spice)
    key = cell.lower()
    if key not in subckts:
        raise NetlistError(f"{kit.io_spice}: cell {cell} not found")
    return subckts[key].ports, flatten(subckts, key)


def antenna_copy(kit: Kit) -> list[str]:
    """The kit's dantenna subcircuit and models, renamed and without transit time."""
    path = kit.models_dir / "diodes.lib"
    text = path.read_text()
    lines = []
    for name in ANTENNA_MODELS:
        match = re.search(rf"^\.MODEL\s+{name}\s+D\s*\((.*?)\)\s*$", text, re.IGNORECASE | re.MULTILINE)
        if not match:
            raise NetlistError(f"{path}: model {name} not found")
        body = re.sub(r"\btt\s*=\s*\S+", "", match.group(1), flags=re.IGNORECASE)
        lines.append(f".model {name}_notransit D ({' '.join(body.split())})")
    match = re.search(rf"^\.subckt\s+{ANTENNA}\s+(.*?)^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise NetlistError(f"{path}: subcircuit {ANTENNA} not found")
    body = match.group(1)
    for name in ANTENNA_MODELS:
        body = re.sub(rf"\b{name}\b", f"{name}_notransit", body)
    lines.append(f".subckt {ANTENNA_COPY} " + body.strip())
    lines.append(f".ends {ANTENNA_COPY}")
    return lines


def render(cell: str, ports: list[str], devices: list[Device], kit: Kit, transient: bool,
           kit_antennas: frozenset = frozenset()) -> str:
    """Write the flat subcircuit with the substrate tie and, for transients, the antenna copy.

    kit_antennas names dantenna instances that keep the kit's model in a transient
    netlist; the antenna study uses it to measure the copy's effect.
    """
    lines = [f"* {cell}, flattened by knage netlist from {kit.io_spice.name}",
             f"* sub! is tied to iovss inside the cell"]
    if transient:
        lines.append(f"* {ANTENNA} is replaced by {ANTENNA_COPY}, the kit's model without tt")
        lines += antenna_copy(kit)
    lines.append(f".subckt {cell} {' '.join(ports)}")
    for device in devices:
        nodes = ["iovss" if node == SUBSTRATE else node for node in device.nodes]
        copied = transient and device.model == ANTENNA and device.name not in kit_antennas
        model = ANTENNA_COPY if copied else device.model
        params = " ".join(f"{key}={value}" for key, value in device.params.items())
        lines.append(f"{device.name} {' '.join(nodes)} {model} {params}".rstrip())
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def write_flat(kit: Kit, cell: str, out_dir: Path, transient: bool = True,
               kit_antennas: frozenset = frozenset()) -> Path:
    ports, devices = pad_devices(kit, cell)
    if "iovss" not in ports:
        raise NetlistError(f"{cell}: no iovss port to tie {SUBSTRATE} to")
    out_dir.mkdir(parents=True, exist_ok=True)
    suffix = ".sp" if transient else ".dc.sp"
    path = out_dir / f"{cell}{suffix}"
    text = render(cell, ports, devices, kit, transient, kit_antennas)
    if not path.exists() or path.read_text() != text:
        path.write_text(text)
    return path


def device_summary(devices: list[Device]) -> Counter:
    return Counter(device.model for device in devices)
