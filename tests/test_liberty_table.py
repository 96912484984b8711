"""Table interpolation tests"""

import re
import shutil
import subprocess

import numpy as np
import pytest

from knage.liberty.model import Corner, Header, PadCell, Pin, Table, TimingArc
from knage.liberty.table import interpolate
from knage.liberty.writer import write_library

# The last cell has corners 2.0, 5.0, 3.0 and 7.5, which is not a plane (2.0 + 7.5 != 5.0 + 3.0)
TRANSITIONS = [0.1, 0.5, 1.3]
LOADS = [1.0, 4.0, 10.0]
VALUES = [[1.0, 2.5, 4.0],
          [1.5, 2.0, 5.0],
          [2.5, 3.0, 7.5]]


@pytest.fixture
def table():
    return Table(TRANSITIONS, LOADS, VALUES)


def test_last_interval_off_grid(table):
    print("case: inside the last interval of both axes")
    # Transition 0.7 is 1/4 of the way from 0.5 to 1.3, load 8 is 2/3 of the way from 4 to 10
    at_low_transition = 2.0 + (5.0 - 2.0) * 2 / 3
    at_high_transition = 3.0 + (7.5 - 3.0) * 2 / 3
    expected = at_low_transition + (at_high_transition - at_low_transition) * 0.25
    assert expected == pytest.approx(4.5)
    assert interpolate(table, 0.7, 8.0) == pytest.approx(expected, rel=1e-12)


def test_first_interval_off_grid(table):
    print("case: inside the first interval of both axes")
    # Transition 0.2 is 1/4 of the way from 0.1 to 0.5, load 2 is 1/3 of the way from 1 to 4
    at_low_transition = 1.0 + (2.5 - 1.0) / 3
    at_high_transition = 1.5 + (2.0 - 1.5) / 3
    expected = at_low_transition + (at_high_transition - at_low_transition) * 0.25
    assert interpolate(table, 0.2, 2.0) == pytest.approx(expected, rel=1e-12)


def test_swapped_axes_differ(table):
    print("case: weights on the wrong axes give another value")
    # Load weight 1/4 and transition weight 2/3 at the same cell give 3.667 instead of 4.5
    at_low_transition = 2.0 + (5.0 - 2.0) * 0.25
    at_high_transition = 3.0 + (7.5 - 3.0) * 0.25
    wrong = at_low_transition + (at_high_transition - at_low_transition) * 2 / 3
    assert interpolate(table, 0.7, 8.0) != pytest.approx(wrong)

    # Transpose the table and swap the point, which must give the same value
    transposed = Table(LOADS, TRANSITIONS, np.array(VALUES).T)
    assert interpolate(transposed, 8.0, 0.7) == pytest.approx(interpolate(table, 0.7, 8.0), rel=1e-12)


@pytest.mark.parametrize("row", range(3))
@pytest.mark.parametrize("column", range(3))
def test_on_grid_points(table, row, column):
    print(f"case: grid point ({TRANSITIONS[row]}, {LOADS[column]})")
    assert interpolate(table, TRANSITIONS[row], LOADS[column]) == VALUES[row][column]


def test_extrapolate_below_both(table):
    print("case: below the grid on both axes")
    # Transition 0 lies 1/4 interval below 0.1, load 0 lies 1/3 interval below 1
    at_low_transition = 1.0 + (2.5 - 1.0) * (-1 / 3)
    at_high_transition = 1.5 + (2.0 - 1.5) * (-1 / 3)
    expected = at_low_transition + (at_high_transition - at_low_transition) * (-0.25)
    assert interpolate(table, 0.0, 0.0) == pytest.approx(expected, rel=1e-12)


def test_extrapolate_above_both(table):
    print("case: above the grid on both axes")
    # Transition 1.7 and load 13 both lie 1.5 intervals above the start of the last interval
    at_low_transition = 2.0 + (5.0 - 2.0) * 1.5
    at_high_transition = 3.0 + (7.5 - 3.0) * 1.5
    expected = at_low_transition + (at_high_transition - at_low_transition) * 1.5
    assert expected == pytest.approx(11.375)
    assert interpolate(table, 1.7, 13.0) == pytest.approx(expected, rel=1e-12)


def test_extrapolate_below_transition_above_load(table):
    print("case: below the transition axis and above the load axis")
    at_low_transition = 2.5 + (4.0 - 2.5) * 1.5
    at_high_transition = 2.0 + (5.0 - 2.0) * 1.5
    expected = at_low_transition + (at_high_transition - at_low_transition) * (-0.25)
    assert interpolate(table, 0.0, 13.0) == pytest.approx(expected, rel=1e-12)


def test_extrapolate_above_transition_below_load(table):
    print("case: above the transition axis and below the load axis")
    at_low_transition = 1.5 + (2.0 - 1.5) * (-1 / 3)
    at_high_transition = 2.5 + (3.0 - 2.5) * (-1 / 3)
    expected = at_low_transition + (at_high_transition - at_low_transition) * 1.5
    assert interpolate(table, 1.7, 0.0) == pytest.approx(expected, rel=1e-12)


def test_just_past_last_point(table):
    print("case: just past the last grid point on both axes")
    step = 1e-9
    # Slopes of the last cell at its far corner, plus the cross term of both steps
    along_transition = (7.5 - 5.0) / 0.8
    along_load = (7.5 - 3.0) / 6.0
    cross = (7.5 - 5.0 - 3.0 + 2.0) / (0.8 * 6.0)
    expected = 7.5 + along_transition * step + along_load * step + cross * step * step
    assert interpolate(table, 1.3 + step, 10.0 + step) == pytest.approx(expected, abs=1e-15)
    assert interpolate(table, 1.3 + step, 10.0 + step) > 7.5


def test_single_transition_point():
    print("case: one transition point, constant along transitions")
    table = Table([0.3], [1.0, 3.0], [[2.0, 6.0]])
    for transition in (0.0, 0.3, 5.0):
        assert interpolate(table, transition, 2.0) == pytest.approx(4.0)
        assert interpolate(table, transition, 4.0) == pytest.approx(8.0)


def test_single_load_point():
    print("case: one load point, constant along loads")
    table = Table([0.1, 0.5], [2.0], [[1.0], [3.0]])
    for load in (0.0, 2.0, 50.0):
        assert interpolate(table, 0.3, load) == pytest.approx(2.0)
        assert interpolate(table, 0.7, load) == pytest.approx(4.0)


def test_single_point():
    print("case: one point on both axes")
    table = Table([0.1], [2.0], [[3.25]])
    assert interpolate(table, -1.0, 100.0) == 3.25


@pytest.mark.parametrize("point", [(float("nan"), 1.0), (0.5, float("inf"))])
def test_point_not_finite(table, point):
    print(f"case: point {point} is refused")
    with pytest.raises(ValueError, match="not finite"):
        interpolate(table, *point)


@pytest.mark.parametrize("index_1, index_2, values, message", [
    ([0.1, 0.5], [1.0, 2.0], [[1.0, 2.0]], "shape"),
    ([0.1, 0.5], [1.0, 2.0], [[1.0], [2.0]], "shape"),
    ([0.5, 0.1], [1.0, 2.0], [[1.0, 2.0], [3.0, 4.0]], "index_1"),
    ([0.1, 0.1], [1.0, 2.0], [[1.0, 2.0], [3.0, 4.0]], "index_1"),
    ([0.1, 0.5], [2.0, 1.0], [[1.0, 2.0], [3.0, 4.0]], "index_2"),
    ([0.1, 0.5], [2.0, 2.0], [[1.0, 2.0], [3.0, 4.0]], "index_2"),
    ([], [1.0], np.zeros((0, 1)), "index_1"),
    ([0.1, 0.5], [1.0, 2.0], [[1.0, float("nan")], [3.0, 4.0]], "not finite"),
])
def test_bad_table(index_1, index_2, values, message):
    print(f"case: bad table refused for {message}")
    with pytest.raises(ValueError, match=message):
        Table(index_1, index_2, values)


# Cross-check with OpenSTA

def _sta_table_values(tmp_path, table: Table, transition: float, load: float) -> list[float]:
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"
    header = Header(
        library="table_check", delay_model="table_lookup", time_unit="1ns", capacitive_load_unit=(1.0, "pf"),
        voltage_unit="1V", current_unit="1uA", pulling_resistance_unit="1kohm", leakage_power_unit="1pW",
        input_threshold_pct_rise=50.0, input_threshold_pct_fall=50.0, output_threshold_pct_rise=50.0,
        output_threshold_pct_fall=50.0, slew_lower_threshold_pct_rise=10.0, slew_lower_threshold_pct_fall=10.0,
        slew_upper_threshold_pct_rise=90.0, slew_upper_threshold_pct_fall=90.0, slew_derate_from_library=1.0,
        nom_process=1.0, nom_temperature=25.0, nom_voltage=1.0, voltage_maps={"vdd": 1.0, "iovdd": 3.0, "vss": 0.0},
        input_voltages={name: {"vih": 1.0, "vil": 0.0, "vimax": 1.0, "vimin": 0.0} for name in ("pad", "core")},
        output_voltages={name: {"voh": 1.0, "vol": 0.0, "vomax": 1.0, "vomin": 0.0} for name in ("pad", "core")},
    )
    corner = Corner("check", "mos_tt", 1.0, 3.0, 25.0, "table_check")

    # Scale every table by its own factor so the four lookups can be told apart
    scales = {"cell_rise": 1.0, "rise_transition": 2.0, "cell_fall": 3.0, "fall_transition": 4.0}
    tables = {name: Table(table.index_1, table.index_2, table.values * scale) for name, scale in scales.items()}
    cell = PadCell("check_pad", 1.0, {"vdd": ("primary_power", "vdd"), "vss": ("primary_ground", "vss")}, [
        Pin("c2p", "input", capacitance=0.01),
        Pin("pad", "output", function="c2p", timing=[TimingArc("c2p", "positive_unate", "combinational", tables)]),
    ])
    write_library(tmp_path / "check.lib", header, corner, [cell], "table_check", "knage table test")

    # Look up all four tables through a one-instance design
    (tmp_path / "top.v").write_text("module top (a, y);\n  input a;\n  output y;\n"
                                    "  check_pad u1 (.c2p(a), .pad(y));\nendmodule\n")
    (tmp_path / "check.tcl").write_text(
        "read_liberty check.lib\nread_verilog top.v\nlink_design top\n"
        f"set_input_transition {transition!r} [get_ports a]\nset_load {load!r} [get_ports y]\n"
        "report_dcalc -from u1/c2p -to u1/pad -digits 9\n")
    result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", "check.tcl"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "Warning" not in output and "Error" not in output, output
    found = [float(value) for value in re.findall(r"Table value = (\S+)", output)]
    assert len(found) == 4, output
    return [value / scale for value, scale in zip(found, scales.values())]


@pytest.mark.parametrize("point", [(0.7, 8.0), (0.2, 2.0), (0.0, 0.0), (1.7, 13.0), (0.05, 12.0)])
def test_matches_opensta(tmp_path, table, point):
    print(f"case: OpenSTA lookup at {point}")
    expected = interpolate(table, *point)
    # Compare to 1e-5 because OpenSTA interpolates in single precision
    for value in _sta_table_values(tmp_path, table, *point):
        assert value == pytest.approx(expected, rel=1e-5)
