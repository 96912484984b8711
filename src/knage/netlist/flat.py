"""Flat pad netlists"""

import math
import numbers
import re
from collections import Counter
from collections.abc import Mapping
from pathlib import Path

from ..kit import Kit
from .spice import Device, NetlistError, flatten, read_subckts

SUBSTRATE = "sub!"
ANTENNA = "dantenna"
ANTENNA_COPY = "dantenna_notransit"
ANTENNA_MODELS = ("darea", "dperim", "dcorner")

NMOS_KINDS = ("sg13_lv_nmos", "sg13_hv_nmos")
PMOS_KINDS = ("sg13_lv_pmos", "sg13_hv_pmos")
GATE = 1
SHIFT_SOURCE = "vnbti."
SHIFT_NODE = ".nbti_gate"


class ShiftError(NetlistError):
    """A threshold shift mapping that doesn't fit the pMOS of a pad."""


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


def shift_source(device: str) -> str:
    return SHIFT_SOURCE + device


def shift_node(device: str) -> str:
    return device + SHIFT_NODE


def check_shift_mapping(cell: str, devices: list[Device], shifts: Mapping[str, float]) -> None:
    """Raise ShiftError unless shifts holds one finite, non-negative figure for every pMOS and nothing else."""
    models = {device.name: device.model for device in devices}
    problems = []
    for name, value in shifts.items():
        if name not in models:
            problems.append(f"{name} is not a device of the cell")
        elif models[name] not in PMOS_KINDS:
            problems.append(f"{name} is a {models[name]}, and only pMOS get a threshold shift")
        elif isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            problems.append(f"{name} has the shift {value!r}, not a finite number of volts")
        elif value < 0:
            problems.append(f"{name} has the negative shift {value!r} V")
    for device in devices:
        if device.model in PMOS_KINDS and device.name not in shifts:
            problems.append(f"{device.name} ({device.model}) has no shift")
    if problems:
        raise ShiftError(f"{cell}: threshold shifts don't fit the pMOS of the cell\n" + "\n".join(problems))


def render(cell: str, ports: list[str], devices: list[Device], kit: Kit, transient: bool,
           kit_antennas: frozenset = frozenset(), shifts: Mapping[str, float] | None = None) -> str:
    """Write the flat subcircuit with the substrate tie and, for transients, the antenna copy.

    kit_antennas names dantenna instances that keep the kit's model in a transient
    netlist; the antenna study uses it to measure the copy's effect. shifts, in volts
    by pMOS name, makes the aged netlist.
    """
    if shifts is not None:
        check_shift_mapping(cell, devices, shifts)
    lines = [f"* {cell}, flattened by knage netlist from {kit.io_spice.name}",
             f"* sub! is tied to iovss inside the cell"]
    if transient:
        lines.append(f"* {ANTENNA} is replaced by {ANTENNA_COPY}, the kit's model without tt")
        lines += antenna_copy(kit)
    if shifts is not None:
        lines.append(f"* aged: each pMOS gate sits its NBTI shift above its net, through {SHIFT_SOURCE}<device>")
    lines.append(f".subckt {cell} {' '.join(ports)}")
    for device in devices:
        nodes = ["iovss" if node == SUBSTRATE else node for node in device.nodes]
        copied = transient and device.model == ANTENNA and device.name not in kit_antennas
        model = ANTENNA_COPY if copied else device.model

        # put the gate source in series
        if shifts is not None and device.model in PMOS_KINDS:
            inner = shift_node(device.name)
            lines.append(f"{shift_source(device.name)} {inner} {nodes[GATE]} dc {float(shifts[device.name]):.12g}")
            nodes[GATE] = inner

        params = " ".join(f"{key}={value}" for key, value in device.params.items())
        lines.append(f"{device.name} {' '.join(nodes)} {model} {params}".rstrip())
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def write_flat(kit: Kit, cell: str, out_dir: Path, transient: bool = True,
               kit_antennas: frozenset = frozenset(), shifts: Mapping[str, float] | None = None) -> Path:
    ports, devices = pad_devices(kit, cell)
    if "iovss" not in ports:
        raise NetlistError(f"{cell}: no iovss port to tie {SUBSTRATE} to")
    out_dir.mkdir(parents=True, exist_ok=True)
    suffix = ".sp" if transient else ".dc.sp"
    path = out_dir / f"{cell}{suffix}"
    text = render(cell, ports, devices, kit, transient, kit_antennas, shifts)
    if not path.exists() or path.read_text() != text:
        path.write_text(text)
    return path


def device_summary(devices: list[Device]) -> Counter:
    return Counter(device.model for device in devices)
