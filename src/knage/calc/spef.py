"""SPEF of a board net"""

import math
import re
from pathlib import Path

from .. import __version__
from ..loads import MAX_SECTIONS, BoardLoad
from . import CalcError

NAME = re.compile(r"[A-Za-z_]\w*")
PIN = re.compile(r"[A-Za-z_]\w*:[A-Za-z_]\w*")
DIRECTIONS = {"output": "O", "inout": "B"}


def number(value: float) -> str:
    return f"{value:.9g}"


def check_load(load: BoardLoad, where: str):
    if not isinstance(load, BoardLoad):
        raise CalcError(f"{where}: load is {load!r}, not a board load")
    where = f"{where}, load {load.name}"
    sections = load.sections
    if isinstance(sections, bool) or not isinstance(sections, int) or not 1 <= sections <= MAX_SECTIONS:
        raise CalcError(f"{where}: sections is {sections!r}, not a whole number from 1 to {MAX_SECTIONS}")
    for field, value in (("capacitance", load.capacitance), ("resistance", load.resistance)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CalcError(f"{where}: {field} is {value!r}, not a finite number")
    if load.capacitance <= 0:
        raise CalcError(f"{where}: capacitance is {load.capacitance:g} F, not above zero")
    if load.resistance < 0:
        raise CalcError(f"{where}: resistance is {load.resistance:g} ohm, below zero")
    if sections > 1 and load.resistance == 0:
        raise CalcError(f"{where}: a ladder of {sections} sections has no resistance")


def spef_text(load: BoardLoad, design: str = "top", net: str = "pad", driver: str = "u_pad:pad",
              port: str = "pad", *, direction: str = "output", cell: str | None = None,
              where: str | None = None) -> str:
    """The board net as one D_NET from the driver pin (instance:pin) to the top port, in ns, pF and ohm."""
    where = where or f"SPEF of net {net!r}"
    check_load(load, where)
    for field, name, pattern in (("design", design, NAME), ("net", net, NAME), ("driver", driver, PIN),
                                 ("port", port, NAME), ("cell", cell, NAME)):
        if field == "cell" and name is None:
            continue
        if not isinstance(name, str) or not pattern.fullmatch(name):
            form = "instance:pin" if pattern is PIN else "a plain name"
            raise CalcError(f"{where}: {field} is {name!r}, not {form}")
    if direction not in DIRECTIONS:
        raise CalcError(f"{where}: pad pin direction is {direction!r}, not {' or '.join(DIRECTIONS)}")
    side = DIRECTIONS[direction]

    # Put the port at the far end, so that OpenSTA's wire delay to it is the board net's far-end delay.
    # A plain C load joins its port to the pad pin with a zero resistor, as OpenSTA otherwise counts the port
    # as an unannotated load.
    if load.resistance == 0:
        nodes = [port]
        resistors = [(driver, port, 0.0)]
    else:
        nodes = [f"{net}:{index}" for index in range(1, load.sections)] + [port]
        ends = [driver] + nodes
        resistors = [(ends[index], ends[index + 1], load.resistance / load.sections)
                     for index in range(load.sections)]
    capacitors = [(node, load.capacitance / len(nodes)) for node in nodes]

    # Header
    lines = [
        '*SPEF "IEEE 1481-1998"',
        f'*DESIGN "{design}"',
        '*DATE ""',
        '*VENDOR "knage"',
        '*PROGRAM "knage calc"',
        f'*VERSION "{__version__}"',
        '*DESIGN_FLOW "NETLIST_TYPE_VERILOG" "PIN_CAP NONE"',
        "*DIVIDER /",
        "*DELIMITER :",
        "*BUS_DELIMITER [ ]",
        "*T_UNIT 1 NS",
        "*C_UNIT 1 PF",
        "*R_UNIT 1 OHM",
        "*L_UNIT 1 HENRY",
        "",
        "*PORTS",
        f"{port} {side}",
        "",
    ]

    # Board net
    driver_cell = f" *D {cell}" if cell else ""
    lines += [f"*D_NET {net} {number(load.capacitance * 1e12)}", "", "*CONN",
              f"*I {driver} {side}{driver_cell}", f"*P {port} {side}", "", "*CAP"]
    lines += [f"{index} {node} {number(value * 1e12)}" for index, (node, value) in enumerate(capacitors, 1)]
    lines += ["", "*RES"]
    lines += [f"{index} {near} {far} {number(value)}" for index, (near, far, value) in enumerate(resistors, 1)]
    lines += ["*END", ""]
    return "\n".join(lines)


def write_spef(path, load: BoardLoad, design: str = "top", net: str = "pad", driver: str = "u_pad:pad",
               port: str = "pad", *, direction: str = "output", cell: str | None = None) -> Path:
    path = Path(path)
    text = spef_text(load, design, net, driver, port, direction=direction, cell=cell, where=str(path))
    try:
        path.write_text(text)
    except OSError as error:
        raise CalcError(f"{path}: can't write the SPEF ({error.strerror})") from None
    return path
