"""Liberty data classes"""

import math
import re
from dataclasses import dataclass, field

import numpy as np

TABLE_NAMES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
THRESHOLD_KEYS = ("input_rise", "input_fall", "output_rise", "output_fall", "slew_lower_rise",
                  "slew_upper_rise", "slew_lower_fall", "slew_upper_fall")

UNIT_PREFIXES = {"": 1.0, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class LibertyError(Exception):
    """A Liberty file or library content that can't be used."""


def unit_scale(text: str, base: str) -> float:
    """Size of a Liberty unit string such as "1ns" or "1kohm" in SI units of base."""
    match = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s*([A-Za-z]+)\s*", str(text))
    if not match:
        raise ValueError(f"unit {text!r} is not a number followed by a unit")
    number, suffix = match.groups()
    if not suffix.lower().endswith(base.lower()):
        raise ValueError(f"unit {text!r} is not a unit of {base}")
    prefix = suffix[: len(suffix) - len(base)]
    if prefix not in UNIT_PREFIXES:
        raise ValueError(f"unit {text!r} has unknown prefix {prefix!r}")
    return float(number) * UNIT_PREFIXES[prefix]


def _strictly_increasing(values: np.ndarray) -> bool:
    return bool(np.all(np.diff(values) > 0))


@dataclass(eq=False)
class Table:
    """Delay or slew table over input transition (index_1) and output load (index_2)."""

    index_1: list[float]
    index_2: list[float]
    values: np.ndarray

    def __post_init__(self):
        self.index_1 = [float(value) for value in self.index_1]
        self.index_2 = [float(value) for value in self.index_2]
        self.values = np.array(self.values, dtype=float)

        # Check the axes
        for name, axis in (("index_1", self.index_1), ("index_2", self.index_2)):
            if not axis:
                raise ValueError(f"table {name} is empty")
            if not all(math.isfinite(value) for value in axis):
                raise ValueError(f"table {name} {axis} holds a value that is not finite")
            if not _strictly_increasing(np.array(axis)):
                raise ValueError(f"table {name} {axis} is not strictly increasing")

        # Check the values
        shape = (len(self.index_1), len(self.index_2))
        if self.values.shape != shape:
            raise ValueError(f"table values have shape {self.values.shape}, index_1 and index_2 need {shape}")
        if not np.all(np.isfinite(self.values)):
            raise ValueError("table values hold a value that is not finite")

    def __eq__(self, other):
        if not isinstance(other, Table):
            return NotImplemented
        return (self.index_1 == other.index_1 and self.index_2 == other.index_2
                and np.array_equal(self.values, other.values))

    __hash__ = None


@dataclass
class TimingArc:
    related_pin: str
    timing_sense: str | None
    timing_type: str
    tables: dict[str, Table]


@dataclass
class Pin:
    name: str
    direction: str
    capacitance: float | None = None
    is_pad: bool = False
    function: str | None = None
    three_state: str | None = None
    drive_current: float | None = None
    input_voltage: str | None = None
    output_voltage: str | None = None
    related_power_pin: str | None = None
    related_ground_pin: str | None = None
    max_capacitance: float | None = None
    max_transition: float | None = None
    timing: list[TimingArc] = field(default_factory=list)


@dataclass
class PadCell:
    name: str
    area: float
    pg_pins: dict[str, tuple[str, str]]
    pins: list[Pin]


@dataclass
class Header:
    """Library-level settings of a Liberty file, in its own units."""

    library: str
    delay_model: str
    time_unit: str
    capacitive_load_unit: tuple[float, str]
    voltage_unit: str
    current_unit: str
    pulling_resistance_unit: str
    leakage_power_unit: str
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    nom_process: float
    nom_temperature: float
    nom_voltage: float
    voltage_maps: dict[str, float]
    input_voltages: dict[str, dict[str, float]]
    output_voltages: dict[str, dict[str, float]]
    source: str | None = None

    def thresholds(self) -> dict[str, float]:
        """Measurement thresholds in percent, keyed input_rise, slew_lower_fall and so on."""
        values = {}
        for key in THRESHOLD_KEYS:
            kind, edge = key.rsplit("_", 1)
            values[key] = getattr(self, f"{kind}_threshold_pct_{edge}")
        return values

    @property
    def time_unit_seconds(self) -> float:
        return unit_scale(self.time_unit, "s")

    @property
    def capacitance_unit_farads(self) -> float:
        number, unit = self.capacitive_load_unit
        return float(number) * unit_scale(f"1{unit}", "f")

    @property
    def voltage_unit_volts(self) -> float:
        return unit_scale(self.voltage_unit, "V")

    @property
    def current_unit_amperes(self) -> float:
        return unit_scale(self.current_unit, "A")

    @property
    def resistance_unit_ohms(self) -> float:
        return unit_scale(self.pulling_resistance_unit, "ohm")

    @property
    def power_unit_watts(self) -> float:
        return unit_scale(self.leakage_power_unit, "W")


@dataclass(frozen=True)
class Corner:
    name: str
    process_corner: str
    vdd: float
    iovdd: float
    temperature: float
    liberty_stem: str
