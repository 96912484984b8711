"""Accuracy gate arithmetic"""

import numpy as np
import pytest

from knage.checks.gates import PointError, capacitance_error, kit_median, unseen_points, worst
from knage.liberty.model import Table

INDEX_1 = [0.02, 0.1, 0.17, 0.33]
INDEX_2 = [1.0, 2.0, 4.0]


def point(model, reference, table="cell_rise"):
    return PointError("cell", table, 0.5, 1.5, model, reference)


@pytest.mark.parametrize("model, passed", [(1.0499, True), (1.0501, False), (0.9501, True), (0.9499, False)])
def test_percent_bound(model, passed):
    print(f"model {model} against 1 ns")
    assert point(model, 1.0).passed is passed


@pytest.mark.parametrize("model, passed", [(0.0119, True), (0.0121, False)])
def test_picosecond_bound(model, passed):
    # 5 % of 10 ps is 0.5 ps, so the 2 ps floor governs
    print(f"model {model} against 0.010 ns")
    assert point(model, 0.010).passed is passed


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
