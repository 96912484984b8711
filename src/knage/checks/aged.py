"""Checks of aged corners"""

import csv
from dataclasses import dataclass
from pathlib import Path

from ..liberty.model import Table

FASTER_ROW = "case:faster-{corner}-{cell}-{table}"


class AgedCheckError(Exception):
    """An aged corner whose inputs can't be checked."""


@dataclass(frozen=True)
class Speedup:
    cell: str
    table: str
    slew: float
    load: float
    fresh: float
    aged: float

    @property
    def speedup(self) -> float:
        return self.fresh - self.aged


def read_shifts(path: Path) -> dict[str, float]:
    """Threshold shift in volts of every pMOS, from the ageing report that the engine wrote."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if not line.startswith("#")]
    except OSError as error:
        raise AgedCheckError(f"{path}: can't read the ageing report ({error.strerror}); run knage age first") from None
    rows = list(csv.DictReader(lines))
    if not rows or "device" not in rows[0] or "shift_mv" not in rows[0]:
        raise AgedCheckError(f"{path}: the ageing report has no device and shift_mv columns")
    shifts = {}
    for number, row in enumerate(rows, start=2):
        try:
            shifts[row["device"]] = float(row["shift_mv"]) / 1000.0
        except (TypeError, ValueError):
            raise AgedCheckError(f"{path}: row {number} shift_mv is {row['shift_mv']!r}, not a number") from None
    return shifts


def faster_points(cell: str, fresh: dict[str, Table], aged: dict[str, Table], noise: float) -> list[Speedup]:
    """Points where the aged table is below the fresh one by more than the noise, in library units."""
    points = []
    for name, table in fresh.items():
        if name not in aged:
            raise AgedCheckError(f"{cell}: the aged library has no {name} table")
        other = aged[name]
        if other.index_1 != table.index_1 or other.index_2 != table.index_2:
            raise AgedCheckError(f"{cell} {name}: the aged and fresh tables lie on different grids")
        for row, slew in enumerate(table.index_1):
            for column, load in enumerate(table.index_2):
                before, after = table.values[row, column], other.values[row, column]
                if before - after > noise:
                    points.append(Speedup(cell, name, slew, load, before, after))
    return points


def row_problems(corner: str, cells, speedups: list[Speedup], pending_keys: set[str]) -> list[str]:
    """Faster tables with no pending row, and pending rows of these cells with no faster point left."""
    needed = {FASTER_ROW.format(corner=corner, cell=item.cell, table=item.table) for item in speedups}
    prefixes = tuple(FASTER_ROW.format(corner=corner, cell=cell, table="") for cell in cells)
    listed = {key for key in pending_keys if key.startswith(prefixes)}
    problems = [f"{key}: aged faster than fresh, and signoff/pending has no such row" for key in sorted(needed - listed)]
    problems += [f"{key}: stands in signoff/pending, but no point is faster now" for key in sorted(listed - needed)]
    return problems


def describe(speedups: list[Speedup], time_unit_ps: float, noise_ps: float) -> str:
    """A pending row's reason: every faster point of one table with its speed-up."""
    points = ", ".join(f"{item.slew:g} ns/{item.load:g} pF {item.speedup * time_unit_ps:.1f} ps" for item in speedups)
    worst = max(speedups, key=lambda item: item.speedup)
    return (f"aged faster than fresh beyond the noise of {noise_ps:.2f} ps at {len(speedups)} points, "
            f"most {worst.speedup * time_unit_ps:.1f} ps; transistor not named yet: {points}")
