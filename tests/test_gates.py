"""Accuracy gate arithmetic"""

import dataclasses
import re
from pathlib import Path

import numpy as np
import pytest

from knage.checks.gates import (PointError, arc_tables, capacitance_error, charge_figures, check_capacitances,
                                kit_median, methods_agree, rescaled, run_gates, unseen_points, worst)
from knage.corners import corner
from knage.kit import find_kit
from knage.liberty.header import read_header
from knage.liberty.model import LibertyError, Table

INDEX_1 = [0.02, 0.1, 0.17, 0.33]
INDEX_2 = [1.0, 2.0, 4.0]
SMALL = Path(__file__).parent / "cases" / "liberty" / "small_pad.lib"
SAMPLES = Path(__file__).resolve().parents[1] / "samples" / "lib" / "typ"
NANOSECOND = 1e-9


def point(model, reference, table="cell_rise", time_unit=NANOSECOND):
    return PointError("cell", table, 0.5, 1.5, model, reference, time_unit)


@pytest.mark.parametrize("model, passed", [(1.0499, True), (1.0501, False), (0.9501, True), (0.9499, False)])
def test_percent_bound(model, passed):
    print(f"model {model} against 1 ns")
    assert point(model, 1.0).passed is passed


@pytest.mark.parametrize("model, passed", [(0.0119, True), (0.0121, False)])
def test_picosecond_bound(model, passed):
    # 5 % of 10 ps is 0.5 ps, so the 2 ps floor governs
    print(f"model {model} against 0.010 ns")
    assert point(model, 0.010).passed is passed


@pytest.mark.parametrize("unit", ["1ps", "1ns", "1us"])
def test_bound_in_the_header_unit(unit):
    time_unit = dataclasses.replace(read_header(SMALL), time_unit=unit).time_unit_seconds
    in_units = lambda seconds: seconds / time_unit

    # 1.9 ps and 2.1 ps off a 10 ps figure, where the 2 ps floor governs
    for error_ps, passed in ((1.9, True), (2.1, False)):
        item = point(in_units((10 + error_ps) * 1e-12), in_units(10e-12), time_unit=time_unit)
        print(f"{unit} header: {error_ps} ps off 10 ps, bound {item.allowed * time_unit * 1e12:.3f} ps, "
              f"reported {item.error_ps:.3f} ps")
        assert item.passed is passed
        assert item.error_ps == pytest.approx(error_ps)

    # 4.9 % and 20 % off 1 ns, where the percentage governs
    for share, passed in ((0.049, True), (0.2, False)):
        item = point(in_units((1 + share) * 1e-9), in_units(1e-9), time_unit=time_unit)
        print(f"{unit} header: {share * 100:g} % off 1 ns: {'pass' if item.passed else 'fail'}")
        assert item.passed is passed


def test_worst_in_both_orders():
    small = point(1.01, 1.0, "cell_rise")
    large = point(0.0115, 0.010, "cell_fall")
    for order in ([small, large], [large, small]):
        assert worst(order) is large
    with pytest.raises(ValueError):
        worst([])


def kit_table(values=None):
    base = np.arange(1, 13, dtype=float).reshape(4, 3) + np.array([[0.0, 0.3, 0.7]])
    return Table(INDEX_1, INDEX_2, base if values is None else values)


@pytest.mark.parametrize("scale, passed", [(1.249, True), (1.251, False), (0.751, True), (0.749, False)])
def test_kit_median_bound(scale, passed):
    kit = kit_table()
    ours = Table(INDEX_1, INDEX_2, kit.values * scale)
    result = kit_median("cell", "cell_rise", ours, kit)
    print(f"scale {scale}: median {result.median_pct:.2f} %")
    assert result.passed is passed


def test_kit_median_is_a_median_not_a_worst():
    kit = kit_table()
    values = kit.values.copy()
    values[0, 0] *= 3.0
    result = kit_median("cell", "cell_rise", Table(INDEX_1, INDEX_2, values), kit)
    assert result.median_pct == 0.0 and result.passed


def test_kit_median_on_a_finer_grid():
    kit = kit_table()
    finer_2 = [1.0, 1.5, 2.0, 3.0, 4.0]
    values = np.array([[np.interp(load, INDEX_2, row) for load in finer_2] for row in kit.values])
    result = kit_median("cell", "cell_rise", Table(INDEX_1, finer_2, values), kit)
    assert result.median_pct == pytest.approx(0.0, abs=1e-9)


def test_kit_zero_reference_fails():
    values = kit_table().values.copy()
    values[1, 1] = 0.0
    with pytest.raises(ValueError, match="reference"):
        kit_median("cell", "cell_rise", kit_table(), Table(INDEX_1, INDEX_2, values))


def test_unseen_points_lie_off_the_grid():
    points = unseen_points(INDEX_1, INDEX_2, 8, seed=2)
    assert len(points) == 8
    assert points == unseen_points(INDEX_1, INDEX_2, 8, seed=2)
    for slew, load in points:
        print(f"unseen point {slew:.4f} ns, {load:.4f} pF")
        assert INDEX_1[0] < slew < INDEX_1[-1] and slew not in INDEX_1
        assert INDEX_2[0] < load < INDEX_2[-1] and load not in INDEX_2
    slew, load = points[0]
    assert INDEX_1[-2] < slew < INDEX_1[-1]
    assert INDEX_2[-2] < load < INDEX_2[-1]


def test_unseen_points_need_two_grid_points():
    with pytest.raises(ValueError):
        unseen_points([0.1], INDEX_2, 3, seed=2)


def test_capacitance_error_picks_the_worst_in_both_orders():
    for measured in ([0.040, 0.044], [0.044, 0.040]):
        percent, value = capacitance_error(0.042, measured)
        assert value == 0.040 and percent == pytest.approx(5.0)
    with pytest.raises(ValueError):
        capacitance_error(0.042, [])


@pytest.mark.parametrize("liberty, passed", [(0.04199, True), (0.04201, False)])
def test_capacitance_just_past_the_bound(liberty, passed):
    percent, _ = capacitance_error(liberty, [0.040])
    assert (percent <= 5.0) is passed


@pytest.mark.parametrize("liberty, passed", [(1.0199, True), (1.0201, False), (0.9801, True), (0.9799, False),
                                             (1.3, False), (1 / 1.3, False)])
def test_capacitance_methods_just_past_the_bound(liberty, passed):
    percent, agreed = methods_agree(liberty, 1.0)
    print(f"charge figure {liberty:.4f} against small-signal 1: {percent:.2f} %")
    assert agreed is passed


def test_capacitance_methods_need_a_positive_figure():
    for value in (0.0, -0.04):
        with pytest.raises(ValueError, match="not positive"):
            methods_agree(0.04, value)


def test_rescaled_table():
    table = rescaled(kit_table(), 1000.0, 0.001)
    assert table.index_1 == pytest.approx([value * 1000 for value in INDEX_1])
    assert table.index_2 == pytest.approx([value / 1000 for value in INDEX_2])
    assert np.allclose(table.values, kit_table().values * 1000)


def test_every_table_of_the_arc_is_read():
    tables = arc_tables(SMALL, "toy_out")
    print("tables", list(tables))
    assert list(tables) == ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
    assert tables["fall_transition"].values[1, 2] == 50


@pytest.mark.parametrize("table", ["cell_rise", "cell_fall", "rise_transition", "fall_transition"])
def test_missing_table_fails(tmp_path, table):
    text = SMALL.read_text()
    start = text.index(f"        {table} (", text.index("cell (toy_out)"))
    end = text.index("\n        }\n", start) + len("\n        }\n")
    path = tmp_path / "small_pad.lib"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(LibertyError) as caught:
        arc_tables(path, "toy_out")
    print(f"  raised: {caught.value}")
    message = str(caught.value)
    assert str(path) in message and "toy_out" in message and "from c2p to pad" in message
    assert re.search(rf"lacks {table}$", message)


def test_missing_arc_fails(tmp_path):
    path = tmp_path / "small_pad.lib"
    path.write_text(SMALL.read_text().replace('related_pin : "c2p";', 'related_pin : "pad";'))
    with pytest.raises(LibertyError, match="toy_out has no combinational arc from c2p to pad") as caught:
        arc_tables(path, "toy_out")
    assert str(path) in str(caught.value)


def test_check_fails_on_a_written_liberty_without_a_table(tmp_path):
    cell = "sg13g2_IOPadOut4mA"
    written = tmp_path / "out" / "lib" / "typ" / f"{cell}.lib"
    written.parent.mkdir(parents=True)
    text = (SAMPLES / f"{cell}.lib").read_text()
    start = text.rindex("\n", 0, text.index("fall_transition ("))
    end = text.index("}", text.index(");", start))
    written.write_text(text[:start] + text[end + 1:])
    print("case: knage check on a written Liberty without fall_transition")
    with pytest.raises(LibertyError) as caught:
        run_gates(find_kit(), corner("typ"), [cell], tmp_path, workers=1)
    print(f"  raised: {caught.value}")
    assert str(caught.value) == (f"{written}: cell {cell} combinational arc from c2p to pad lacks fall_transition")


# Pin capacitances from the arcs

def arc_rows(name, related, rows):
    from knage.extract.arcs import Arc
    arc = Arc(name, related, "pad", "combinational", "positive_unate", "c2p", "c2p_pad")
    return arc, [(0.5, 1.5), (1.0, 3.0)], rows


def test_charge_figures_pair_the_edges_of_two_arcs():
    # Enable measures the rising edge of c2p_en, disable the falling one, at the same points
    measured = {"enable": arc_rows("enable", "c2p_en", [{"rise_capacitance": 30.0}, {"rise_capacitance": 31.0}]),
                "disable": arc_rows("disable", "c2p_en", [{"fall_capacitance": 32.0}, {"fall_capacitance": 35.0}]),
                "c2p": arc_rows("c2p", "c2p", [{"rise_capacitance": 40.0, "fall_capacitance": 42.0}] * 2)}
    for order in (measured, dict(reversed(list(measured.items())))):
        print("c2p_en", charge_figures("c2p_en", order), "c2p", charge_figures("c2p", order))
        assert charge_figures("c2p_en", order) == [31.0, 33.0]
        assert charge_figures("c2p", order) == [41.0, 41.0]
    assert charge_figures("pad", measured) == []


def test_charge_figures_need_each_edge_once():
    twice = {"one": arc_rows("one", "c2p", [{"rise_capacitance": 40.0, "fall_capacitance": 42.0}] * 2),
             "two": arc_rows("two", "c2p", [{"rise_capacitance": 40.0}] * 2)}
    with pytest.raises(ValueError, match="not once each"):
        charge_figures("c2p", twice)
    with pytest.raises(ValueError, match="not once each"):
        charge_figures("c2p_en", {"enable": arc_rows("enable", "c2p_en", [{"rise_capacitance": 30.0}] * 2)})
    arc, _, rows = arc_rows("disable", "c2p_en", [{"fall_capacitance": 32.0}] * 2)
    moved = {"enable": arc_rows("enable", "c2p_en", [{"rise_capacitance": 30.0}] * 2),
             "disable": (arc, [(0.5, 1.5), (1.0, 3.5)], rows)}
    with pytest.raises(ValueError, match="different unseen points"):
        charge_figures("c2p_en", moved)


def test_pad_without_a_stated_capacitance_fails(tmp_path):
    cell = "sg13g2_IOPadTriOut16mA"
    written = tmp_path / f"{cell}.lib"
    print("case: a three-state pad whose written pad pin states no capacitance")
    with pytest.raises(LibertyError) as caught:
        check_capacitances(None, find_kit(), corner("typ"), cell, tmp_path / "unused.sp", written, {"c2p": 0.03}, {},
                           1e-12)
    print(f"  raised: {caught.value}")
    assert str(caught.value) == f"{written}: cell {cell} pin pad states no capacitance"


def test_left_out_arc_verdicts():
    from knage.checks.gates import left_out_verdict
    from knage.corners import corner

    typ, aged = corner("typ"), corner("typ_aged")
    cases = [(typ, True, ["cell/pad_p2c/cell_rise/kit_median"], None),
             (typ, True, [], "left_out_passes"),
             (aged, True, [], None),
             (aged, False, ["cell/pad_p2c/cell_rise/unseen"], "left_out_alone")]
    for where, fresh, misses, expected in cases:
        problem, text = left_out_verdict(where, fresh, misses)
        print(f"{where.name}, left out at the fresh twin {fresh}, misses {misses}: {text}")
        assert problem == expected
