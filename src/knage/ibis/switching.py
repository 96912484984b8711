"""Switching coefficients from an IBIS model's own tables"""

from dataclasses import dataclass

import numpy as np

from . import IbisError
from .model import VCC_RELATIVE, Model, Waveform
from .tables import ibis_interpolate

# A pair of waveforms whose 2x2 system is worse conditioned than this can't be solved for Ku and Kd
MAX_CONDITION = 1e4


@dataclass
class Coefficients:
    """Ku and Kd against time from the c2p threshold crossing."""
    time: np.ndarray
    pullup: np.ndarray
    pulldown: np.ndarray
    condition: float


def table_current(model: Model, column: str, keyword: str, pin) -> np.ndarray:
    """Current into the pin from one table, read as the playback deck reads it."""
    pin = np.asarray(pin, float)
    table = model.tables.get(keyword)
    if table is None:
        return np.zeros_like(pin)
    at = model.voltage_range[column] - pin if keyword in VCC_RELATIVE else pin
    return ibis_interpolate(table.voltage, table.current[column], at)


def clamp_current(model: Model, column: str, pin) -> np.ndarray:
    return table_current(model, column, "gnd_clamp", pin) + table_current(model, column, "power_clamp", pin)


def edge_pair(model: Model, edge: str) -> tuple[Waveform, Waveform]:
    pair = [waveform for waveform in model.waveforms if waveform.edge == edge]
    if len(pair) != 2:
        raise IbisError(f"[Model] {model.name}: {len(pair)} {edge} waveforms; Ku and Kd need exactly two")
    if (pair[0].r_fixture, pair[0].v_fixture, pair[0].c_fixture) == \
            (pair[1].r_fixture, pair[1].v_fixture, pair[1].c_fixture):
        raise IbisError(f"[Model] {model.name}: both {edge} waveforms are into the same fixture")
    return pair[0], pair[1]


def fixture_current(model: Model, column: str, waveform: Waveform, time: np.ndarray) -> tuple:
    """Pin voltage, and the current into the pin that the drivers carry, at each time.

    The fixture's current has the C_comp and C_fixture currents taken out, because
    the waveform already holds the pad's own capacitance and playback adds C_comp back.
    """
    own_time = np.asarray(waveform.time, float)
    own_voltage = np.asarray(waveform.voltage[column], float)
    if len(own_time) < 3 or np.any(np.diff(own_time) <= 0):
        raise IbisError(f"[Model] {model.name} {waveform.edge} waveform into {waveform.r_fixture:g} ohm: time "
                        "must rise through three or more rows")
    slope = np.interp(time, own_time, np.gradient(own_voltage, own_time), right=0.0)
    voltage = np.interp(time, own_time, own_voltage)
    into_pin = (waveform.v_fixture[column] - voltage) / waveform.r_fixture
    into_pin -= (waveform.c_fixture + model.c_comp[column]) * slope
    return voltage, into_pin - clamp_current(model, column, voltage)


def solve(model: Model, column: str, edge: str) -> Coefficients:
    """Ku and Kd at every time of either waveform of the edge, from the two-waveform system."""
    first, second = edge_pair(model, edge)
    time = np.union1d(np.asarray(first.time, float), np.asarray(second.time, float))
    rows = []
    for waveform in (first, second):
        voltage, current = fixture_current(model, column, waveform, time)
        rows.append((table_current(model, column, "pullup", voltage),
                     table_current(model, column, "pulldown", voltage), current))
    (up_1, down_1, current_1), (up_2, down_2, current_2) = rows
    matrices = np.stack([np.stack([up_1, down_1], -1), np.stack([up_2, down_2], -1)], -2)
    conditions = np.linalg.cond(matrices)
    worst = int(np.argmax(np.where(np.isfinite(conditions), conditions, np.inf)))
    if not conditions[worst] <= MAX_CONDITION:
        raise IbisError(f"[Model] {model.name} {column} {edge}: the waveforms' system has condition number "
                        f"{conditions[worst]:.3g} at {time[worst] * 1e9:.4g} ns, above {MAX_CONDITION:g}")
    determinant = up_1 * down_2 - up_2 * down_1
    pullup = (current_1 * down_2 - current_2 * down_1) / determinant
    pulldown = (up_1 * current_2 - up_2 * current_1) / determinant
    return Coefficients(time, pullup, pulldown, float(conditions[worst]))
