"""Pad Liberty writer"""

import dataclasses
import math
import re
from pathlib import Path

from .header import INPUT_VOLTAGE_KEYS, LOAD_VARIABLE, OUTPUT_VOLTAGE_KEYS, THRESHOLD_FIELDS, \
    TRANSITION_VARIABLE, UNIT_FIELDS
from .model import TABLE_NAMES, Corner, Header, LibertyError, PadCell, Pin, Table, TimingArc, unit_scale

CORE_SUPPLY = "vdd"
PAD_SUPPLY = "iovdd"
VOLTAGE_GROUPS = {"pad": PAD_SUPPLY, "core": CORE_SUPPLY}
DIRECTIONS = ("input", "output", "inout", "internal")
PG_TYPES = ("primary_power", "primary_ground", "backup_power", "backup_ground",
            "internal_power", "internal_ground")
TIMING_SENSES = ("positive_unate", "negative_unate", "non_unate")
INDENT = "  "
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
EXPRESSION = re.compile(r"[A-Za-z0-9_ !&|^'()*+]+")


def number(value) -> str:
    """A number with 6 significant digits, as Liberty text."""
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{value} is not a finite number")
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def _numbers(values) -> str:
    return ", ".join(number(value) for value in values)


def _name(text: str, what: str) -> str:
    if not isinstance(text, str) or not NAME.fullmatch(text):
        raise LibertyError(f"{what} {text!r} is not a plain Liberty name")
    return text


# Header checks

def _check_header(header: Header, library_name: str) -> None:
    source = header.source or f"header of {header.library}"

    def fail(message: str):
        raise LibertyError(f"{source}: {message}, needed to write library {library_name}")

    # Check that every field is present
    for field in dataclasses.fields(Header):
        value = getattr(header, field.name)
        if field.name != "source" and (value is None or value == "" or value == {} or value == ()):
            fail(f"header lacks {field.name}")

    # Check units and numbers
    if header.delay_model != "table_lookup":
        fail(f"delay_model is {header.delay_model}, not table_lookup")
    for field, base in UNIT_FIELDS.items():
        try:
            unit_scale(getattr(header, field), base)
        except ValueError as error:
            fail(f"{field}: {error}")
    try:
        header.capacitance_unit_farads
    except (TypeError, ValueError) as error:
        fail(f"capacitive_load_unit: {error}")
    for field in THRESHOLD_FIELDS + ("nom_process",):
        value = getattr(header, field)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            fail(f"{field} is {value!r}, not a finite number")

    # Check supplies and voltage groups
    for supply in (CORE_SUPPLY, PAD_SUPPLY):
        if supply not in header.voltage_maps:
            fail(f"header lacks voltage_map {supply}")
    for supply, volts in header.voltage_maps.items():
        _name(supply, "voltage_map")
        if supply not in (CORE_SUPPLY, PAD_SUPPLY) and volts != 0:
            fail(f"voltage_map {supply} is {volts} V, neither {CORE_SUPPLY}, {PAD_SUPPLY} nor a ground")
    for kind, groups, keys in (("input_voltage", header.input_voltages, INPUT_VOLTAGE_KEYS),
                               ("output_voltage", header.output_voltages, OUTPUT_VOLTAGE_KEYS)):
        for name in VOLTAGE_GROUPS:
            if name not in groups:
                fail(f"header lacks {kind} ({name})")
            missing = [key for key in keys if key not in groups[name]]
            if missing:
                fail(f"header {kind} ({name}) lacks {', '.join(missing)}")


def _check_corner(corner: Corner) -> None:
    for field in ("vdd", "iovdd", "temperature"):
        value = getattr(corner, field)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise LibertyError(f"corner {corner.name}: {field} is {value!r}, not a finite number")
    for field in ("vdd", "iovdd"):
        if getattr(corner, field) <= 0:
            raise LibertyError(f"corner {corner.name}: {field} is {getattr(corner, field)}, not a positive voltage")


# Cell checks

def _ordered_pins(cell: PadCell) -> list[Pin]:
    return sorted(cell.pins, key=lambda pin: pin.direction != "input")


def _check_cell(cell: PadCell, header: Header) -> None:
    where = f"cell {cell.name}"
    _name(cell.name, "cell")
    try:
        number(cell.area)
    except (TypeError, ValueError) as error:
        raise LibertyError(f"{where}: area {error}") from None

    # Check supply pins
    for name, (pg_type, voltage_name) in cell.pg_pins.items():
        _name(name, f"{where} pg_pin")
        if pg_type not in PG_TYPES:
            raise LibertyError(f"{where} pg_pin {name}: pg_type {pg_type} is not one of {', '.join(PG_TYPES)}")
        if voltage_name not in header.voltage_maps:
            raise LibertyError(f"{where} pg_pin {name}: voltage_name {voltage_name} has no voltage_map")

    # Check signal pins
    names = [pin.name for pin in cell.pins]
    if not names:
        raise LibertyError(f"{where} has no pins")
    duplicates = sorted({name for name in names if names.count(name) > 1} | (set(names) & set(cell.pg_pins)))
    if duplicates:
        raise LibertyError(f"{where} defines pin {', '.join(duplicates)} twice")
    for pin in cell.pins:
        _check_pin(pin, cell, f"{where} pin {pin.name}")


def _check_pin(pin: Pin, cell: PadCell, where: str) -> None:
    _name(pin.name, f"cell {cell.name} pin")
    if pin.direction not in DIRECTIONS:
        raise LibertyError(f"{where}: direction {pin.direction} is not one of {', '.join(DIRECTIONS)}")

    # Check references to supplies and voltage groups
    for field, kind in (("related_power_pin", "power"), ("related_ground_pin", "ground")):
        supply = getattr(pin, field)
        if supply is None:
            continue
        if supply not in cell.pg_pins:
            raise LibertyError(f"{where}: {field} {supply} is not a pg_pin of the cell")
        if not cell.pg_pins[supply][0].endswith(kind):
            raise LibertyError(f"{where}: {field} {supply} is a {cell.pg_pins[supply][0]} pin")
    for field in ("input_voltage", "output_voltage"):
        group = getattr(pin, field)
        if group is not None and group not in VOLTAGE_GROUPS:
            raise LibertyError(f"{where}: {field} {group} is not one of {', '.join(VOLTAGE_GROUPS)}")
    for field in ("function", "three_state"):
        expression = getattr(pin, field)
        if expression is not None and not EXPRESSION.fullmatch(expression):
            raise LibertyError(f"{where}: {field} {expression!r} is not a Liberty expression")
    for field in ("capacitance", "drive_current", "max_capacitance", "max_transition"):
        value = getattr(pin, field)
        if value is not None:
            try:
                number(value)
            except (TypeError, ValueError) as error:
                raise LibertyError(f"{where}: {field} {error}") from None

    # Check timing arcs
    pin_names = {other.name for other in cell.pins}
    for arc in pin.timing:
        label = f"{where} timing from {arc.related_pin}"
        if arc.related_pin not in pin_names:
            raise LibertyError(f"{label}: related_pin {arc.related_pin} is not a pin of the cell")
        _name(arc.timing_type, f"{label} timing_type")
        if arc.timing_sense is not None and arc.timing_sense not in TIMING_SENSES:
            raise LibertyError(f"{label}: timing_sense {arc.timing_sense} is not one of {', '.join(TIMING_SENSES)}")
        unknown = sorted(set(arc.tables) - set(TABLE_NAMES))
        missing = [name for name in TABLE_NAMES if name not in arc.tables]
        if unknown or missing:
            raise LibertyError(f"{label}: tables must be exactly {', '.join(TABLE_NAMES)}; "
                               f"unknown {unknown or 'none'}, missing {missing or 'none'}")
        for name, table in arc.tables.items():
            if not isinstance(table, Table):
                raise LibertyError(f"{label}: {name} is a {type(table).__name__}, not a Table")


# Templates

def _axis_key(table: Table) -> tuple[tuple[str, ...], tuple[str, ...]]:
    return tuple(number(value) for value in table.index_1), tuple(number(value) for value in table.index_2)


def _templates(cells: list[PadCell]) -> dict[tuple, str]:
    templates = {}
    counts = {}
    for cell in cells:
        for pin in _ordered_pins(cell):
            for arc in pin.timing:
                for name in TABLE_NAMES:
                    key = _axis_key(arc.tables[name])
                    if key in templates:
                        continue
                    size = f"{len(key[0])}x{len(key[1])}"
                    counts[size] = counts.get(size, 0) + 1
                    templates[key] = f"delay_template_{size}_{counts[size]}"
    return templates


# Text blocks

def _library_lines(header: Header, corner: Corner, library_name: str, templates: dict) -> list[str]:
    lines = [
        "delay_model : table_lookup;",
        f'time_unit : "{header.time_unit}";',
        f'voltage_unit : "{header.voltage_unit}";',
        f'current_unit : "{header.current_unit}";',
        f'pulling_resistance_unit : "{header.pulling_resistance_unit}";',
        f'leakage_power_unit : "{header.leakage_power_unit}";',
        f"capacitive_load_unit ({number(header.capacitive_load_unit[0])},{header.capacitive_load_unit[1]});",
    ]

    # Map the supplies to the corner voltages
    corner_supplies = {CORE_SUPPLY: corner.vdd, PAD_SUPPLY: corner.iovdd}
    for supply in header.voltage_maps:
        lines.append(f"voltage_map ({supply}, {number(corner_supplies.get(supply, 0))});")

    # Add thresholds and nominal conditions
    lines += [f"{field} : {number(getattr(header, field))};" for field in THRESHOLD_FIELDS]
    lines += [
        f"nom_process : {number(header.nom_process)};",
        f"nom_temperature : {number(corner.temperature)};",
        f"nom_voltage : {number(corner.vdd)};",
        f"operating_conditions ({library_name}) {{",
        f"{INDENT}process : {number(header.nom_process)};",
        f"{INDENT}temperature : {number(corner.temperature)};",
        f"{INDENT}voltage : {number(corner.vdd)};",
        "}",
        f"default_operating_conditions : {library_name};",
    ]

    # Add the pad and core voltage groups
    for kind, keys in (("input_voltage", INPUT_VOLTAGE_KEYS), ("output_voltage", OUTPUT_VOLTAGE_KEYS)):
        for group, supply in VOLTAGE_GROUPS.items():
            high, low, maximum, minimum = keys
            volts = number(corner_supplies[supply])
            lines += [f"{kind} ({group}) {{", f"{INDENT}{high} : {volts};", f"{INDENT}{low} : 0;",
                      f"{INDENT}{maximum} : {volts};", f"{INDENT}{minimum} : 0;", "}"]

    # Add one template per table grid
    for (index_1, index_2), name in templates.items():
        lines += [
            f"lu_table_template ({name}) {{",
            f"{INDENT}variable_1 : {TRANSITION_VARIABLE};",
            f"{INDENT}variable_2 : {LOAD_VARIABLE};",
            f'{INDENT}index_1 ("{", ".join(index_1)}");',
            f'{INDENT}index_2 ("{", ".join(index_2)}");',
            "}",
        ]
    return lines


def _table_lines(name: str, table: Table, template: str) -> list[str]:
    rows = [f'{INDENT * 2}"{_numbers(row)}"' for row in table.values]
    return [
        f"{name} ({template}) {{",
        f'{INDENT}index_1 ("{_numbers(table.index_1)}");',
        f'{INDENT}index_2 ("{_numbers(table.index_2)}");',
        f"{INDENT}values ( \\",
        *[f"{row}, \\" for row in rows[:-1]],
        f"{rows[-1]} \\",
        f"{INDENT});",
        "}",
    ]


def _arc_lines(arc: TimingArc, templates: dict) -> list[str]:
    lines = ["timing () {", f'{INDENT}related_pin : "{arc.related_pin}";']
    if arc.timing_sense is not None:
        lines.append(f"{INDENT}timing_sense : {arc.timing_sense};")
    lines.append(f"{INDENT}timing_type : {arc.timing_type};")
    for name in TABLE_NAMES:
        table = arc.tables[name]
        lines += [INDENT + line for line in _table_lines(name, table, templates[_axis_key(table)])]
    lines.append("}")
    return lines


def _pin_lines(pin: Pin, templates: dict) -> list[str]:
    lines = [f"pin ({pin.name}) {{", f"{INDENT}direction : {pin.direction};"]
    if pin.capacitance is not None:
        lines.append(f"{INDENT}capacitance : {number(pin.capacitance)};")
    if pin.is_pad:
        lines.append(f"{INDENT}is_pad : true;")
    if pin.function is not None:
        lines.append(f'{INDENT}function : "{pin.function}";')
    if pin.three_state is not None:
        lines.append(f'{INDENT}three_state : "{pin.three_state}";')
    if pin.drive_current is not None:
        lines.append(f"{INDENT}drive_current : {number(pin.drive_current)};")
    for field in ("input_voltage", "output_voltage", "related_power_pin", "related_ground_pin"):
        if getattr(pin, field) is not None:
            lines.append(f"{INDENT}{field} : {getattr(pin, field)};")
    for field in ("max_capacitance", "max_transition"):
        if getattr(pin, field) is not None:
            lines.append(f"{INDENT}{field} : {number(getattr(pin, field))};")
    for arc in pin.timing:
        lines += [INDENT + line for line in _arc_lines(arc, templates)]
    lines.append("}")
    return lines


def _cell_lines(cell: PadCell, templates: dict) -> list[str]:
    lines = [
        f"cell ({cell.name}) {{",
        f"{INDENT}pad_cell : true;",
        f"{INDENT}area : {number(cell.area)};",
        f"{INDENT}dont_touch : true;",
        f"{INDENT}dont_use : true;",
    ]
    for name, (pg_type, voltage_name) in cell.pg_pins.items():
        lines += [f"{INDENT}pg_pin ({name}) {{", f"{INDENT * 2}pg_type : {pg_type};",
                  f'{INDENT * 2}voltage_name : "{voltage_name}";', f"{INDENT}}}"]
    for pin in _ordered_pins(cell):
        lines += [INDENT + line for line in _pin_lines(pin, templates)]
    lines.append("}")
    return lines


# Library

def render_library(header: Header, corner: Corner, cells: list[PadCell], library_name: str, generator: str) -> str:
    """Liberty text of pad cells at one corner, with the units and thresholds of a kit header."""
    _name(library_name, "library")
    if not generator or "*/" in generator or "\n" in generator:
        raise LibertyError(f"generator {generator!r} can't go in a one-line comment")
    _check_header(header, library_name)
    _check_corner(corner)
    if not cells:
        raise LibertyError(f"library {library_name} has no cells")
    cell_names = [cell.name for cell in cells]
    if len(set(cell_names)) != len(cell_names):
        raise LibertyError(f"library {library_name} holds a cell twice: {', '.join(cell_names)}")
    for cell in cells:
        _check_cell(cell, header)

    # Assemble the groups
    templates = _templates(cells)
    body = _library_lines(header, corner, library_name, templates)
    for cell in cells:
        body += _cell_lines(cell, templates)
    lines = [f"/* Generated by {generator}; do not edit */", f"library ({library_name}) {{"]
    lines += [INDENT + line for line in body]
    lines.append("}")
    return "\n".join(lines) + "\n"


def write_library(path, header: Header, corner: Corner, cells: list[PadCell], library_name: str,
                  generator: str) -> Path:
    """Write render_library output to path and return the path."""
    text = render_library(header, corner, cells, library_name, generator)
    path = Path(path)
    path.write_text(text)
    return path
