"""Table interpolation"""

import bisect
import math

from .model import Table


def _interval(axis: list[float], point: float) -> tuple[int, int, float]:
    """Grid points around point and the weight of the upper one."""
    if len(axis) == 1:
        return 0, 0, 0.0

    # Clamp to the edge intervals so that points outside the grid extrapolate linearly
    lower = bisect.bisect_right(axis, point) - 1
    lower = min(max(lower, 0), len(axis) - 2)
    weight = (point - axis[lower]) / (axis[lower + 1] - axis[lower])
    return lower, lower + 1, weight


def interpolate(table: Table, x: float, y: float) -> float:
    """Value of table at input transition x and output load y.

    Bilinear inside the grid and linear from the nearest edge interval outside it,
    which is how OpenSTA looks up delay tables. An axis with a single point is constant.
    """
    if not (math.isfinite(x) and math.isfinite(y)):
        raise ValueError(f"interpolation point ({x}, {y}) is not finite")
    row_low, row_high, row_weight = _interval(table.index_1, x)
    column_low, column_high, column_weight = _interval(table.index_2, y)
    values = table.values

    # Blend along the load axis, then along the transition axis
    low = (1 - column_weight) * values[row_low, column_low] + column_weight * values[row_low, column_high]
    high = (1 - column_weight) * values[row_high, column_low] + column_weight * values[row_high, column_high]
    return float((1 - row_weight) * low + row_weight * high)
