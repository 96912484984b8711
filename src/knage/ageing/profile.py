"""Mission profile reader"""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import AgeingError

MODES = ("worst_case", "duty_cycle", "simulated")
DEFAULT_MODE = "simulated"
SUPPLIES = ("vdd", "iovdd")
PIN_FIELDS = ("toggle_rate", "high_duty", "enable_duty", "pad_high_duty")
OPTIONAL_RATES = {"pad_toggle_rate": 0.0}
BOARD_FIELDS = {"input_transition_ns": 0.2, "load_pf": 5.0}
DUTY_FIELDS = ("high_duty", "enable_duty", "pad_high_duty")
TOP_KEYS = ("years", "temperature_c", "activation_energy_mev", "supplies", "mode", "pins")
DEFAULT_PINS = "default"

ABSOLUTE_ZERO_C = -273.15
MODEL_RANGE_C = (-40.0, 125.0)
ENERGY_RANGE_MEV = (10.0, 3000.0)

# Edge run board limits
BOARD_RANGES = {"input_transition_ns": (0.01, 10.0), "load_pf": (0.1, 100.0)}


class ProfileError(AgeingError):
    """A mission profile or mission figure that can't be used."""


@dataclass(frozen=True)
class PinProfile:
    toggle_rate: float
    high_duty: float
    enable_duty: float
    pad_high_duty: float
    input_transition_ns: float = BOARD_FIELDS["input_transition_ns"]
    load_pf: float = BOARD_FIELDS["load_pf"]
    pad_toggle_rate: float = OPTIONAL_RATES["pad_toggle_rate"]


@dataclass(frozen=True)
class Profile:
    path: Path
    years: float
    temperature_c: float
    activation_energy_mev: float
    supplies: dict[str, float]
    mode: str
    pins: dict[str, PinProfile]
    extrapolation: str | None

    def pins_of(self, cell: str) -> PinProfile:
        return self.pins.get(cell, self.pins[DEFAULT_PINS])


# Field checks
def number(source, field: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ProfileError(f"{source}: {field} is {value!r}, not a number")
    if not math.isfinite(value):
        raise ProfileError(f"{source}: {field} is {value!r}, not a finite number")
    return float(value)


def at_least(source, field: str, raw, low: float) -> float:
    value = number(source, field, raw)
    if value < low:
        raise ProfileError(f"{source}: {field} is {raw!r}, below {low:g}")
    return value


def within(source, field: str, raw, low: float, high: float) -> float:
    value = number(source, field, raw)
    if not low <= value <= high:
        raise ProfileError(f"{source}: {field} is {raw!r}, not within {low:g} to {high:g}")
    return value


def check_years(source, field: str, value) -> float:
    return at_least(source, field, value, 0.0)


def check_temperature(source, field: str, raw) -> float:
    value = number(source, field, raw)
    if value <= ABSOLUTE_ZERO_C:
        raise ProfileError(f"{source}: {field} is {raw!r} C, at or below absolute zero ({ABSOLUTE_ZERO_C} C)")
    return value


def check_energy(source, field: str, value) -> float:
    return within(source, field, value, *ENERGY_RANGE_MEV)


def check_supply(source, field: str, raw) -> float:
    value = number(source, field, raw)
    if value <= 0:
        raise ProfileError(f"{source}: {field} is {raw!r} V, not above 0")
    return value


def extrapolation_note(temperature_c: float) -> str | None:
    low, high = MODEL_RANGE_C
    if low <= temperature_c <= high:
        return None
    return f"model extrapolation: {temperature_c:g} C lies outside {low:g} to {high:g} C"


# Table access
def unknown_keys(source, prefix: str, table: dict, known) -> None:
    for key in table:
        if key not in known:
            raise ProfileError(f"{source}: {prefix}{key} is not a known key (expected one of {', '.join(known)})")


def required(source, prefix: str, table: dict, key: str):
    if key not in table:
        raise ProfileError(f"{source}: {prefix}{key} is missing")
    return table[key]


def subtable(source, prefix: str, table: dict, key: str) -> dict:
    value = required(source, prefix, table, key)
    if not isinstance(value, dict):
        raise ProfileError(f"{source}: {prefix}{key} is {value!r}, not a table")
    return value


def read_pins(source, prefix: str, table: dict) -> PinProfile:
    unknown_keys(source, prefix, table, (*PIN_FIELDS, *OPTIONAL_RATES, *BOARD_FIELDS))
    values = {}
    for key in PIN_FIELDS:
        value = required(source, prefix, table, key)
        if key in DUTY_FIELDS:
            values[key] = within(source, prefix + key, value, 0.0, 1.0)
        else:
            values[key] = at_least(source, prefix + key, value, 0.0)

    # Read the board's toggle rate of a received pad
    for key, default in OPTIONAL_RATES.items():
        values[key] = at_least(source, prefix + key, table.get(key, default), 0.0)

    # Read the edge run's board
    for key, default in BOARD_FIELDS.items():
        values[key] = within(source, prefix + key, table.get(key, default), *BOARD_RANGES[key])
    return PinProfile(**values)


def read_profile(path, cells=None) -> Profile:
    """Read a mission profile; with cells given, every pin table must name one of them."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ProfileError(f"{path}: can't read profile ({error.strerror})") from None
    except UnicodeDecodeError:
        raise ProfileError(f"{path}: can't read profile (not UTF-8 text)") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ProfileError(f"{path}: not valid TOML ({error})") from None

    # Read mission time, temperature and energy
    unknown_keys(path, "", data, TOP_KEYS)
    years = check_years(path, "years", required(path, "", data, "years"))
    temperature_c = check_temperature(path, "temperature_c", required(path, "", data, "temperature_c"))
    energy_mev = check_energy(path, "activation_energy_mev", required(path, "", data, "activation_energy_mev"))

    # Read the mission supplies
    supplies_table = subtable(path, "", data, "supplies")
    unknown_keys(path, "supplies.", supplies_table, SUPPLIES)
    supplies = {name: check_supply(path, f"supplies.{name}", required(path, "supplies.", supplies_table, name))
                for name in SUPPLIES}

    # Pick the mode
    mode = data.get("mode", DEFAULT_MODE)
    if mode not in MODES:
        raise ProfileError(f"{path}: mode is {mode!r}, not one of {', '.join(MODES)}")

    # Read default and per-cell pin tables
    pins_table = subtable(path, "", data, "pins")
    subtable(path, "pins.", pins_table, DEFAULT_PINS)
    pins = {}
    for name in pins_table:
        if cells is not None and name != DEFAULT_PINS and name not in cells:
            raise ProfileError(f"{path}: pins.{name} names no known cell")
        pins[name] = read_pins(path, f"pins.{name}.", subtable(path, "pins.", pins_table, name))

    return Profile(path, years, temperature_c, energy_mev, supplies, mode, pins, extrapolation_note(temperature_c))
