"""Kit Liberty reader"""

from __future__ import annotations

import functools
import math
from pathlib import Path

import numpy as np
from typing import TYPE_CHECKING

from .model import Header, LibertyError, PadCell, Pin, Table, TimingArc, unit_scale

if TYPE_CHECKING:
    from liberty.types import Group

__all__ = ["LibertyError", "read_header", "read_timing", "read_pin_capacitance", "read_cell"]

UNIT_FIELDS = {
    "time_unit": "s",
    "voltage_unit": "V",
    "current_unit": "A",
    "pulling_resistance_unit": "ohm",
    "leakage_power_unit": "W",
}
THRESHOLD_FIELDS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)
NOMINAL_FIELDS = ("nom_process", "nom_temperature", "nom_voltage")
INPUT_VOLTAGE_KEYS = ("vih", "vil", "vimax", "vimin")
OUTPUT_VOLTAGE_KEYS = ("voh", "vol", "vomax", "vomin")
TRANSITION_VARIABLE = "input_net_transition"
LOAD_VARIABLE = "total_output_net_capacitance"
PIN_NUMBERS = ("capacitance", "drive_current", "max_capacitance", "max_transition")
PIN_NAMES = ("function", "three_state", "input_voltage", "output_voltage",
             "related_power_pin", "related_ground_pin")


# Parsing and cache

def _parse(path) -> Group:
    path = Path(path)
    try:
        resolved = path.resolve(strict=True)
        status = resolved.stat()
    except OSError as error:
        raise LibertyError(f"{path}: can't read the file ({error.strerror})") from error
    return _parse_cached(str(resolved), status.st_mtime_ns, status.st_size)


@functools.lru_cache(maxsize=8)
def _parse_cached(path: str, mtime_ns: int, size: int) -> Group:
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: can't read the file ({error})") from error

    # Import the parser here, because it loads sympy, which every spawned run worker would import again
    from liberty.parser import parse_liberty

    # Wrap every parser failure, because liberty-parser raises several unrelated types on bad input
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise LibertyError(f"{path}: not a parsable Liberty file ({error})") from error
    if library.group_name != "library" or not library.args:
        raise LibertyError(f"{path}: top group is {library.group_name}, not a named library")
    return library


# Attribute values

def _text(value) -> str:
    from liberty.types import EscapedString, WithUnit
    if isinstance(value, EscapedString):
        return str(value.value)
    if isinstance(value, WithUnit):
        return f"{value.value:g}{value.unit}"
    return str(value)


def _number(path, where: str, name: str, value) -> float:
    try:
        number = float(value) if isinstance(value, (int, float)) else float(_text(value))
    except ValueError:
        raise LibertyError(f"{path}: {where} {name} is {_text(value)!r}, not a number") from None
    if not math.isfinite(number):
        raise LibertyError(f"{path}: {where} {name} is {number}, not a finite number")
    return number


def _single(path, group: Group, name: str, where: str):
    values = group.get_attributes(name)
    if not values:
        raise LibertyError(f"{path}: {where} lacks {name}")
    if len(values) > 1:
        raise LibertyError(f"{path}: {where} has {len(values)} {name} attributes")
    return values[0]


def _optional(path, group: Group, name: str, where: str):
    if name not in group:
        return None
    return _single(path, group, name, where)


def _optional_number(path, group: Group, name: str, where: str) -> float | None:
    value = _optional(path, group, name, where)
    return None if value is None else _number(path, where, name, value)


def _optional_text(path, group: Group, name: str, where: str) -> str | None:
    value = _optional(path, group, name, where)
    return None if value is None else _text(value)


def _array(path, group: Group, name: str, where: str) -> np.ndarray:
    entries = _single(path, group, name, where)
    if not isinstance(entries, list):
        entries = [entries]
    rows = []
    for entry in entries:
        text = _text(entry).replace("\\\n", " ")
        try:
            rows.append([float(item) for item in text.split(",")])
        except ValueError:
            raise LibertyError(f"{path}: {where} {name} holds {text!r}, not a list of numbers") from None
    if len({len(row) for row in rows}) != 1:
        raise LibertyError(f"{path}: {where} {name} has rows of unequal length")
    return np.array(rows, dtype=float)


def _group_name(group: Group) -> str:
    return _text(group.args[0]) if group.args else ""


# Header

def read_header(path) -> Header:
    """Units, thresholds, nominal conditions and supply groups of a Liberty library."""
    library = _parse(path)
    name = _group_name(library)
    where = f"library {name}"

    # Read the units
    units = {}
    for field, base in UNIT_FIELDS.items():
        units[field] = _text(_single(path, library, field, where))
        try:
            unit_scale(units[field], base)
        except ValueError as error:
            raise LibertyError(f"{path}: {where} {field}: {error}") from None
    load_unit = _single(path, library, "capacitive_load_unit", where)
    if not isinstance(load_unit, list) or len(load_unit) != 2:
        raise LibertyError(f"{path}: {where} capacitive_load_unit is {load_unit!r}, not (number, unit)")
    load_unit = (_number(path, where, "capacitive_load_unit", load_unit[0]), _text(load_unit[1]))
    try:
        unit_scale(f"1{load_unit[1]}", "f")
    except ValueError as error:
        raise LibertyError(f"{path}: {where} capacitive_load_unit: {error}") from None

    # Read thresholds and nominal conditions
    numbers = {field: _number(path, where, field, _single(path, library, field, where))
               for field in THRESHOLD_FIELDS + NOMINAL_FIELDS}

    # Read the voltage maps
    voltage_maps = {}
    for entry in library.get_attributes("voltage_map"):
        if not isinstance(entry, list) or len(entry) != 2:
            raise LibertyError(f"{path}: {where} voltage_map {entry!r} is not (name, voltage)")
        supply = _text(entry[0])
        if supply in voltage_maps:
            raise LibertyError(f"{path}: {where} has two voltage_map entries for {supply}")
        voltage_maps[supply] = _number(path, where, f"voltage_map {supply}", entry[1])
    if not voltage_maps:
        raise LibertyError(f"{path}: {where} lacks voltage_map")

    return Header(
        library=name,
        delay_model=_text(_single(path, library, "delay_model", where)),
        time_unit=units["time_unit"],
        capacitive_load_unit=load_unit,
        voltage_unit=units["voltage_unit"],
        current_unit=units["current_unit"],
        pulling_resistance_unit=units["pulling_resistance_unit"],
        leakage_power_unit=units["leakage_power_unit"],
        voltage_maps=voltage_maps,
        input_voltages=_voltage_groups(path, library, "input_voltage", INPUT_VOLTAGE_KEYS, where),
        output_voltages=_voltage_groups(path, library, "output_voltage", OUTPUT_VOLTAGE_KEYS, where),
        source=str(path),
        **numbers,
    )


def _voltage_groups(path, library: Group, kind: str, keys: tuple[str, ...], where: str) -> dict:
    groups = {}
    for group in library.get_groups(kind):
        name = _group_name(group)
        if name in groups:
            raise LibertyError(f"{path}: {where} has two {kind} ({name}) groups")
        label = f"{kind} ({name})"
        groups[name] = {key: _number(path, label, key, _single(path, group, key, label)) for key in keys}
    if not groups:
        raise LibertyError(f"{path}: {where} lacks {kind}")
    return groups


# Cells, pins and tables

def _cell(path, cell: str) -> tuple[Group, Group]:
    library = _parse(path)
    matches = [group for group in library.get_groups("cell") if _group_name(group) == cell]
    if not matches:
        raise LibertyError(f"{path}: cell {cell} not found")
    if len(matches) > 1:
        raise LibertyError(f"{path}: cell {cell} is defined {len(matches)} times")
    return library, matches[0]


def _pins(cell: Group) -> list[tuple[str, Group]]:
    return [(_text(name), group) for group in cell.get_groups("pin") for name in group.args]


def _template(path, library: Group, name: str, where: str) -> Group:
    matches = [group for group in library.get_groups("lu_table_template") if _group_name(group) == name]
    if not matches:
        raise LibertyError(f"{path}: {where} uses lu_table_template {name!r}, which is not defined")
    return matches[0]


def _table(path, library: Group, group: Group, where: str) -> Table:
    template_name = _group_name(group)
    template = _template(path, library, template_name, where)
    template_where = f"lu_table_template {template_name}"
    variables = (_text(_single(path, template, "variable_1", template_where)),
                 _text(_single(path, template, "variable_2", template_where)))

    # Take each index from the table itself, else from its template
    axes = []
    for name in ("index_1", "index_2"):
        if name in group:
            axes.append(_array(path, group, name, where).ravel())
        elif name in template:
            axes.append(_array(path, template, name, template_where).ravel())
        else:
            raise LibertyError(f"{path}: {where} has no {name} in the table or in {template_where}")
    values = _array(path, group, "values", where)

    # Transpose tables whose template puts the load first
    if variables == (TRANSITION_VARIABLE, LOAD_VARIABLE):
        transitions, loads = axes
    elif variables == (LOAD_VARIABLE, TRANSITION_VARIABLE):
        loads, transitions = axes
        values = values.T
    else:
        raise LibertyError(f"{path}: {template_where} has variables {variables}, "
                           f"not {TRANSITION_VARIABLE} and {LOAD_VARIABLE}")
    try:
        return Table(list(transitions), list(loads), values)
    except ValueError as error:
        raise LibertyError(f"{path}: {where}: {error}") from None


def _arcs(path, library: Group, cell: str, pin: str, pin_group: Group) -> list[TimingArc]:
    arcs = []
    for timing in pin_group.get_groups("timing"):
        where = f"cell {cell} pin {pin} timing"
        related = _text(_single(path, timing, "related_pin", where))
        where = f"cell {cell} pin {pin} timing from {related}"
        timing_type = _optional_text(path, timing, "timing_type", where)
        tables = {}
        for table in timing.groups:
            if "values" not in table:
                continue
            if table.group_name in tables:
                raise LibertyError(f"{path}: {where} has two {table.group_name} tables")
            tables[table.group_name] = _table(path, library, table, f"{where} {table.group_name}")
        for related_pin in related.split():
            arcs.append(TimingArc(
                related_pin=related_pin,
                timing_sense=_optional_text(path, timing, "timing_sense", where),
                timing_type=timing_type or "combinational",
                tables=dict(tables),
            ))
    return arcs


def read_timing(path, cell: str) -> dict[tuple[str, str, str], TimingArc]:
    """Timing arcs of a cell keyed by (related_pin, pin, timing_type)."""
    library, cell_group = _cell(path, cell)
    arcs = {}
    for pin, pin_group in _pins(cell_group):
        for arc in _arcs(path, library, cell, pin, pin_group):
            key = (arc.related_pin, pin, arc.timing_type)
            if key in arcs:
                raise LibertyError(f"{path}: cell {cell} has two {arc.timing_type} arcs "
                                   f"from {arc.related_pin} to {pin}")
            arcs[key] = arc
    return arcs


def read_pin_capacitance(path, cell: str) -> dict[str, float]:
    """Capacitance of every pin of a cell that states one."""
    _, cell_group = _cell(path, cell)
    capacitances = {}
    for pin, pin_group in _pins(cell_group):
        where = f"cell {cell} pin {pin}"
        capacitance = _optional_number(path, pin_group, "capacitance", where)
        if capacitance is not None:
            capacitances[pin] = capacitance
    return capacitances


def read_cell(path, cell: str) -> PadCell:
    """Area, supply pins, pins and timing arcs of a cell."""
    library, cell_group = _cell(path, cell)
    where = f"cell {cell}"
    area = _number(path, where, "area", _single(path, cell_group, "area", where))

    # Read the supply pins
    pg_pins = {}
    for group in cell_group.get_groups("pg_pin"):
        name = _group_name(group)
        label = f"{where} pg_pin {name}"
        pg_pins[name] = (_text(_single(path, group, "pg_type", label)),
                         _text(_single(path, group, "voltage_name", label)))

    # Read the signal pins
    pins = []
    for name, group in _pins(cell_group):
        label = f"{where} pin {name}"
        is_pad = _optional(path, group, "is_pad", label)
        if is_pad is not None and _text(is_pad) not in ("true", "false"):
            raise LibertyError(f"{path}: {label} is_pad is {_text(is_pad)!r}, not true or false")
        numbers = {field: _optional_number(path, group, field, label) for field in PIN_NUMBERS}
        names = {field: _optional_text(path, group, field, label) for field in PIN_NAMES}
        pins.append(Pin(
            name=name,
            direction=_text(_single(path, group, "direction", label)),
            is_pad=is_pad is not None and _text(is_pad) == "true",
            timing=_arcs(path, library, cell, name, group),
            **numbers,
            **names,
        ))
    return PadCell(name=cell, area=area, pg_pins=pg_pins, pins=pins)
