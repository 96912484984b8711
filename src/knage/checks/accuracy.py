"""Accuracy summary by corner"""

import csv
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..extract.tables import load_tables, measured_tables
from ..kit import KitError
from .limits import UNSEEN_PCT, UNSEEN_PS

FRESH = ("typ", "slow", "fast")
SHORT = "sg13g2_IOPad"


@dataclass(frozen=True)
class Figure:
    value: float
    table: str
    error_ps: float = math.nan
    error_pct: float = math.nan


def read_rows(path: Path, needed: tuple[str, ...]) -> list[dict]:
    try:
        with Path(path).open(newline="") as handle:
            reader = csv.DictReader(handle)
            missing = [name for name in needed if name not in (reader.fieldnames or [])]
            if missing:
                raise KitError(f"{path}: no column {', '.join(missing)}")
            rows = list(reader)
    except OSError as error:
        raise KitError(f"{path}: can't read the report ({error.strerror}); run knage check first") from None
    if not rows:
        raise KitError(f"{path}: the report holds no rows")
    return rows


def number(row: dict, name: str, path: Path, line: int) -> float:
    try:
        value = float(row[name])
    except (TypeError, ValueError):
        raise KitError(f"{path}:{line}: {name} {row.get(name)!r} is not a number") from None
    if not math.isfinite(value):
        raise KitError(f"{path}:{line}: {name} is {value}")
    return value


def largest(path: Path, column: str) -> dict[tuple[str, str], Figure]:
    """Largest figure of a column per cell and arc, with the table that holds it."""
    found: dict[tuple[str, str], Figure] = {}
    for line, row in enumerate(read_rows(path, ("cell", "arc", "table", column)), start=2):
        value = number(row, column, path, line)
        key = (row["cell"], row["arc"])
        if key not in found or value > found[key].value:
            found[key] = Figure(value, row["table"])
    return found


def unseen_worst(reports: Path, corner: str) -> dict[tuple[str, str], Figure]:
    """Unseen point of each cell and arc with the largest share of its bound, 5 % or 2 ps, whichever is larger.

    A delay near zero has a large percentage within 2 ps, so the share picks the worst.
    """
    path = reports / f"unseen_{corner}.csv"
    found: dict[tuple[str, str], Figure] = {}
    for line, row in enumerate(read_rows(path, ("cell", "arc", "table", "ngspice_ns", "error_pct", "error_ps")),
                               start=2):
        reference_ps = abs(number(row, "ngspice_ns", path, line)) * 1000.0
        error_ps, error_pct = number(row, "error_ps", path, line), number(row, "error_pct", path, line)
        share = error_ps / max(UNSEEN_PCT / 100.0 * reference_ps, UNSEEN_PS)
        key = (row["cell"], row["arc"])
        if key not in found or share > found[key].value:
            found[key] = Figure(share, row["table"], error_ps, error_pct)
    return found


def median_largest(reports: Path, corner: str) -> dict[tuple[str, str], Figure]:
    return largest(reports / f"kit_median_{corner}.csv", "median_pct")


def aged_range(build: Path, corner: str, cell: str, time_unit_ps: float) -> dict[str, tuple[float, float]]:
    """Least and greatest aged-minus-fresh value over every point of each arc's tables, in ps."""
    aged, fresh = load_tables(build, corner, cell), load_tables(build, corner.removesuffix("_aged"), cell)
    ranges = {}
    for arc in aged["arcs"]:
        if arc not in fresh["arcs"]:
            raise KitError(f"{cell}: arc {arc} measured at {corner} but not at its fresh corner")
        differences = []
        for name, table in measured_tables(aged, arc).items():
            other = measured_tables(fresh, arc)[name]
            if list(table.index_1) != list(other.index_1) or list(table.index_2) != list(other.index_2):
                raise KitError(f"{cell} {arc} {name}: the aged and fresh grids differ")
            differences.append((table.values - other.values).ravel())
        every = np.concatenate(differences) * time_unit_ps
        ranges[arc] = (float(every.min()), float(every.max()))
    return ranges


def shown_worst(worst: Figure) -> str:
    return f"{worst.error_pct:.2f} % ({worst.error_ps:.1f} ps), {worst.value:.2f} of bound"


def signed(value: float) -> str:
    return f"{value:+.1f}"


def render(reports: Path, build: Path, cells, arcs_of, time_unit_ps: float, fresh=FRESH) -> str:
    """Two Markdown tables: each fresh corner's gates, and each aged corner's shift against its fresh one."""
    unseen = {corner: unseen_worst(reports, corner) for corner in fresh}
    unseen_aged = {corner: unseen_worst(reports, f"{corner}_aged") for corner in fresh}
    medians = {corner: median_largest(reports, corner) for corner in fresh}
    ranges = {(corner, cell): aged_range(build, f"{corner}_aged", cell, time_unit_ps)
              for corner in fresh for cell in cells}

    def look(table, key, corner):
        if key not in table:
            raise KitError(f"{reports}: no figure of {key[0]} {key[1]} at {corner}")
        return table[key]

    lines = ["| cell | arc | " + " | ".join(f"{corner} unseen worst | {corner} kit median, largest (%)"
                                           for corner in fresh) + " |",
             "| --- | --- |" + " --- | --- |" * len(fresh)]
    for cell in cells:
        for arc in arcs_of(cell):
            cells_text = []
            for corner in fresh:
                worst, median = look(unseen[corner], (cell, arc), corner), look(medians[corner], (cell, arc), corner)
                cells_text += [shown_worst(worst), f"{median.value:.1f} ({median.table})"]
            lines.append(f"| {cell.removeprefix(SHORT)} | {arc} | " + " | ".join(cells_text) + " |")
    lines += ["", "| cell | arc | " + " | ".join(f"{corner}_aged unseen worst | {corner}_aged minus {corner} (ps)"
                                                 for corner in fresh) + " |",
              "| --- | --- |" + " --- | --- |" * len(fresh)]
    for cell in cells:
        for arc in arcs_of(cell):
            cells_text = []
            for corner in fresh:
                worst = look(unseen_aged[corner], (cell, arc), f"{corner}_aged")
                least, greatest = ranges[(corner, cell)][arc]
                cells_text += [shown_worst(worst), f"{signed(least)} to {signed(greatest)}"]
            lines.append(f"| {cell.removeprefix(SHORT)} | {arc} | " + " | ".join(cells_text) + " |")
    return "\n".join(lines) + "\n"
