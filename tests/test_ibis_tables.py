"""IBIS tables, ramp, thresholds and DC solutions"""

import numpy as np
import pytest

from knage.ibis import IbisError
from knage.ibis.model import COLUMNS, IVTable, Model
from knage.ibis.runs import lattice, sweep_range
from knage.ibis.solve import fixture_voltage, half_supply_current
from knage.ibis.tables import (MAX_IV_ROWS, c_comp, current_at, ibis_interpolate, iv_tables, ramp_figure,
                               table_voltages, unity_gain, waveforms)

VCC = {"typ": 3.3, "min": 3.0, "max": 3.6}


def corner_runs(scale: dict[str, float]) -> dict[str, dict]:
    """Sweeps whose currents are lines of unequal slope in every state and column."""
    runs = {}
    for column, vcc in VCC.items():
        pins = lattice(-4.2, 7.2)
        factor = scale[column]
        sweeps = {"off": {"voltage": list(pins), "current": list(1e-3 * factor * pins)},
                  "low": {"voltage": list(pins), "current": list(0.02 * factor * pins + 1e-3 * factor * pins)},
                  "high": {"voltage": list(pins), "current": list(-0.03 * factor * (vcc - pins)
                                                                  + 1e-3 * factor * pins)}}
        runs[column] = {"cell": "pad", "corner": column, "vcc": vcc, "sweeps": sweeps}
    return runs


def test_table_rows_from_minus_vcc_to_twice_vcc():
    print("table voltages")
    voltages = table_voltages(3.6)
    assert len(voltages) == 91
    assert voltages[0] == pytest.approx(-3.6) and voltages[-1] == pytest.approx(7.2)
    assert np.diff(voltages)[-1] == pytest.approx(0.2) and np.diff(voltages)[0] == pytest.approx(0.1)
    assert len(table_voltages(3.8)) == 96
    with pytest.raises(IbisError, match=f"at most {MAX_IV_ROWS}"):
        table_voltages(4.0)


def test_lattice_and_sweep_range():
    print("sweep lattice")
    with pytest.raises(IbisError, match="off the"):
        lattice(0.05, 1.0)
    corner = type("Corner", (), {"iovdd": 3.0})()
    assert sweep_range(corner, 3.3) == pytest.approx((-3.6, 6.6))


def test_current_at_missing_voltage_fails():
    print("current at a voltage off the sweep")
    sweep = {"voltage": [0.0, 0.1, 0.2], "current": [1.0, 2.0, 3.0]}
    assert list(current_at(sweep, np.array([0.1, 0.2]), "x")) == [2.0, 3.0]
    with pytest.raises(IbisError, match="lacks"):
        current_at(sweep, np.array([0.3]), "x")


def test_interpolation_inside_and_beyond_both_ends():
    print("interpolation and extrapolation")
    voltages, currents = [0.0, 1.0, 3.0], [1.0, 3.0, 4.0]
    assert ibis_interpolate(voltages, currents, [0.5, 2.5])[0] == pytest.approx(2.0)
    assert ibis_interpolate(voltages, currents, [2.5])[0] == pytest.approx(3.75)
    assert ibis_interpolate(voltages, currents, [-1.0])[0] == pytest.approx(-1.0)
    assert ibis_interpolate(voltages, currents, [5.0])[0] == pytest.approx(5.0)


def test_driver_tables_take_the_off_current_out_per_column():
    print("pullup and pulldown less the clamps")
    scale = {"typ": 1.0, "min": 0.7, "max": 1.4}
    tables = iv_tables(corner_runs(scale), 3.6)
    grid = np.asarray(tables["pulldown"].voltage)
    for column in COLUMNS:
        assert np.allclose(tables["pulldown"].current[column], 0.02 * scale[column] * grid)
        assert np.allclose(tables["pullup"].current[column], -0.03 * scale[column] * grid)
    for keyword in ("gnd_clamp", "power_clamp"):
        assert tables[keyword].voltage == tables["pulldown"].voltage and len(grid) == 91


# Clamp split

DIODE_SCALE = {"typ": 1.0, "min": 0.7, "max": 1.4}
DIODE_SLOPE = {"typ": 0.3, "min": 0.35, "max": 0.25}


def diode_current(pins, column: str) -> np.ndarray:
    """Driver-off current of made-up pad diodes: to ground below 0 V and to Vcc above Vcc, unequal per column."""
    pins, vcc, slope = np.asarray(pins, float), VCC[column], DIODE_SLOPE[column]
    return DIODE_SCALE[column] * 1e-9 * (np.expm1((pins - vcc) / slope) - np.expm1(-pins / slope))


def diode_runs() -> dict[str, dict]:
    """Clamp sweeps of each column over its own corner's sweep range."""
    runs = {}
    for column, vcc in VCC.items():
        pins = lattice(*sweep_range(type("Corner", (), {"iovdd": vcc})(), 3.6))
        runs[column] = {"cell": "pad", "corner": column, "vcc": vcc,
                        "sweeps": {"off": {"voltage": list(pins), "current": list(diode_current(pins, column))}}}
    return runs


def hold_interpolate(voltages, currents, at) -> np.ndarray:
    """A table read as ngspice's TABLE reads it: linear between rows, the end row's current past either end."""
    return np.interp(at, voltages, currents)


READINGS = {"extend": ibis_interpolate, "hold": hold_interpolate}


def clamp_sum(tables, column: str, read, pins) -> np.ndarray:
    """GND Clamp and POWER Clamp of a column at pin voltages, each table read by read."""
    gnd, power = tables["gnd_clamp"], tables["power_clamp"]
    return (read(gnd.voltage, gnd.current[column], pins)
            + read(power.voltage, power.current[column], VCC[column] - np.asarray(pins)))


def row_pins(tables, column: str) -> np.ndarray:
    """Pin voltages of every row of both clamp tables of a column."""
    return np.concatenate((tables["gnd_clamp"].voltage, VCC[column] - np.asarray(tables["power_clamp"].voltage)))


def test_clamps_are_driver_off_only_tables():
    print("a pad without driver: both clamps, on the full rows")
    tables = iv_tables(diode_runs(), 3.6)
    assert list(tables) == ["gnd_clamp", "power_clamp"]
    assert np.allclose(tables["gnd_clamp"].voltage, table_voltages(3.6))
    assert tables["power_clamp"].voltage == tables["gnd_clamp"].voltage


@pytest.mark.parametrize("reading", READINGS)
def test_clamp_sum_where_both_tables_reach(reading):
    print(f"GND + POWER Clamp against the driver-off current, tables read by {reading}")
    tables = iv_tables(diode_runs(), 3.6)
    grid = table_voltages(3.6)
    for column, vcc in VCC.items():
        pins = row_pins(tables, column)
        pins = pins[(pins >= max(grid[0], vcc - grid[-1]) - 1e-9) & (pins <= min(grid[-1], vcc - grid[0]) + 1e-9)]
        assert np.min(pins) <= -vcc + 1e-9 and np.max(pins) >= 2 * vcc - 1e-9
        found = clamp_sum(tables, column, READINGS[reading], pins)
        print(f"  {column}: {len(pins)} rows from {np.min(pins):g} to {np.max(pins):g} V")
        assert np.allclose(found, diode_current(pins, column), rtol=1e-9, atol=1e-18)
    # The min column at 4.0 V came out a quarter low when POWER Clamp relied on extending GND Clamp
    assert clamp_sum(tables, "min", READINGS[reading], [4.0])[0] == pytest.approx(diode_current(4.0, "min"),
                                                                                  rel=1e-9)


# The Vcc-relative POWER Clamp of a column below the highest Vcc reaches pins down to Vcc - 7.2 V, past the
# first GND Clamp row at -3.6 V, and its first row's pin lies above Vcc + 3.6 V for the GND Clamp rows past
# that. There the sum depends on how a tool reads past a table's end.
PAST_AN_END = pytest.mark.xfail(strict=True, reason="rows whose pin lies past the other clamp table's end: "
                                                    "min below -3.6 V and above 6.6 V, typ below -3.6 V and "
                                                    "above 6.9 V")


@pytest.mark.parametrize("column", [pytest.param("typ", marks=PAST_AN_END), pytest.param("min", marks=PAST_AN_END),
                                    "max"])
@pytest.mark.parametrize("reading", READINGS)
def test_clamp_sum_on_every_row(reading, column):
    print(f"GND + POWER Clamp on every row of both tables, {column}, read by {reading}")
    tables = iv_tables(diode_runs(), 3.6)
    pins = row_pins(tables, column)
    found, expected = clamp_sum(tables, column, READINGS[reading], pins), diode_current(pins, column)
    off = ~np.isclose(found, expected, rtol=1e-9, atol=1e-18)
    print(f"  {np.count_nonzero(off)} of {len(pins)} rows off, at "
          f"{', '.join(f'{pin:g}' for pin in sorted(set(np.round(pins[off], 6))))} V")
    assert not np.any(off)


def test_gnd_clamp_holds_above_vcc_and_power_clamp_is_zero_below():
    print("GND Clamp flat above Vcc, POWER Clamp zero up to Vcc")
    tables = iv_tables(diode_runs(), 3.6)
    grid = table_voltages(3.6)
    for column, vcc in VCC.items():
        gnd = np.asarray(tables["gnd_clamp"].current[column])
        at_vcc = gnd[np.argmin(np.abs(grid - vcc))]
        assert at_vcc == pytest.approx(diode_current(vcc, column), rel=1e-12)
        assert np.all(gnd[grid > vcc + 1e-9] == at_vcc)
        below = grid <= vcc + 1e-9
        assert np.allclose(gnd[below], diode_current(grid[below], column), rtol=1e-12, atol=0)
        power = np.asarray(tables["power_clamp"].current[column])
        assert np.all(power[vcc - grid <= vcc + 1e-9] == 0.0)
        assert np.all(power[vcc - grid > vcc + 1e-9] > 0.0)


def test_missing_pin_in_the_off_sweep_names_the_sweep():
    print("a pin the clamp tables need is not in the off sweep")
    runs = diode_runs()
    sweep = runs["min"]["sweeps"]["off"]
    keep = np.abs(np.asarray(sweep["voltage"]) - 4.0) > 1e-6
    sweep["voltage"] = list(np.asarray(sweep["voltage"])[keep])
    sweep["current"] = list(np.asarray(sweep["current"])[keep])
    with pytest.raises(IbisError, match="pad at min clamp sweep: .* lacks the pin voltage 4 V") as caught:
        iv_tables(runs, 3.6)
    print(f"  raised: {caught.value}")


def test_ramp_of_a_linear_edge_by_hand():
    print("ramp of a linear edge")
    time = np.linspace(0, 4e-9, 401)
    wave = np.clip((time - 1e-9) / 2e-9, 0, 1) * 2.5
    dv, dt = ramp_figure(time, wave)
    assert dv == pytest.approx(1.5)
    assert dt == pytest.approx(1.2e-9, rel=1e-6)
    with pytest.raises(IbisError, match="does not move"):
        ramp_figure(time, np.ones_like(time))


def test_waveform_that_settles_too_late_fails():
    print("waveform window")
    time = np.linspace(0, 10e-9, 1001)
    runs = {}
    for column, vcc in VCC.items():
        wave = vcc * (1 - np.exp(-time / 3e-9))
        runs[column] = {"cell": "pad", "corner": column, "vcc": vcc, "waveforms": [
            {"edge": "rising", "r_fixture": 50.0, "rail": "gnd", "c_fixture": 0.0, "v_fixture": 0.0,
             "time": list(time), "voltage": list(wave)}]}
    with pytest.raises(IbisError, match="settles too late"):
        waveforms(runs)
    for column, vcc in VCC.items():
        runs[column]["waveforms"][0]["voltage"] = list(vcc * np.clip(time / 1e-9, 0, 1))
    [table] = waveforms(runs)
    assert len(table.time) == 1000 and table.time[-1] == pytest.approx(1.25e-9, rel=1e-2)
    assert table.voltage["min"][-1] == pytest.approx(3.0)


def test_unity_gain_points_of_a_known_transfer():
    print("Vinl and Vinh")
    pad = np.linspace(0, 3.3, 3301)
    p2c = 0.6 * (1 + np.tanh((pad - 1.5) / 0.1))
    vinl, vinh = unity_gain(pad, p2c)
    # slope 6 sech^2(x / 0.1) equals 1 at x = +-0.1 acosh(sqrt(6))
    offset = 0.1 * np.arccosh(np.sqrt(6.0))
    assert vinl == pytest.approx(1.5 - offset, abs=2e-3)
    assert vinh == pytest.approx(1.5 + offset, abs=2e-3)
    with pytest.raises(IbisError, match="never reaches 1"):
        unity_gain(pad, 0.1 * pad)
    with pytest.raises(IbisError, match="end of the sweep"):
        unity_gain(pad, 2 * pad)


def test_c_comp_is_the_swing_average_of_its_chosen_states():
    print("C_comp of the driven states and of the driver off")
    levels = list(np.linspace(0, 3.3, 34))
    data = {"cell": "pad", "corner": "typ", "vcc": 3.3, "ccomp_levels": levels,
            "ccomp": {"high": [1e-12] * 34, "low": list(np.linspace(0.5e-12, 2.5e-12, 34)), "off": [0.25e-12] * 34}}
    mean, states = c_comp(data, "driven")
    assert states["high"] == pytest.approx(1e-12)
    assert states["low"] == pytest.approx(1.5e-12)
    assert mean == pytest.approx(1.25e-12)
    assert c_comp(data, "off")[0] == pytest.approx(0.25e-12)
    del data["ccomp"]["low"]
    with pytest.raises(IbisError, match="no C_comp runs of the driven state"):
        c_comp(data, "driven")


def resistor_model(ohms: dict[str, float]) -> Model:
    """Pulldown and pullup as resistors to their rails, clamps off."""
    grid = list(np.linspace(-3.3, 6.6, 100))
    zero = {column: [0.0] * 100 for column in COLUMNS}
    tables = {"pulldown": IVTable(grid, {column: list(np.asarray(grid) / ohms[column]) for column in COLUMNS}),
              "pullup": IVTable(grid, {column: list(-np.asarray(grid) / ohms[column]) for column in COLUMNS}),
              "gnd_clamp": IVTable(grid, zero), "power_clamp": IVTable(grid, zero)}
    return Model("pad", "Output", {}, dict(VCC), {}, tables)


def test_fixture_solution_by_hand():
    print("DC solution into a fixture")
    model = resistor_model({"typ": 25.0, "min": 40.0, "max": 20.0})
    # 25 ohm pulldown against 50 ohm to 3.3 V
    assert fixture_voltage(model, "typ", "pulldown", 50.0, 3.3) == pytest.approx(1.1, abs=1e-9)
    # 40 ohm pullup against 50 ohm to ground: 3.0 * 50 / 90
    assert fixture_voltage(model, "min", "pullup", 50.0, 0.0) == pytest.approx(3.0 * 50 / 90, abs=1e-9)
    assert half_supply_current(model, "pullup", "max") == pytest.approx(-1.8 / 20.0)
    assert half_supply_current(model, "pulldown", "min") == pytest.approx(1.5 / 40.0)
