"""Accuracy gates: unseen points and kit median"""

import csv
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..corners import PadCorner
from ..decks import step_seconds
from ..extract import c2p
from ..kit import Kit, kit_header
from ..liberty.header import read_pin_capacitance, read_timing
from ..liberty.model import Table
from ..liberty.pads import liberty_path
from ..liberty.table import interpolate
from ..spice.engine import Engine
from .limits import KIT_MEDIAN_PLAIN_PCT, UNSEEN_PCT, UNSEEN_POINTS, UNSEEN_PS, UNSEEN_SEED


@dataclass
class PointError:
    cell: str
    table: str
    slew: float
    load: float
    model: float
    reference: float

    @property
    def error(self) -> float:
        return self.model - self.reference

    @property
    def percent(self) -> float:
        return 100.0 * abs(self.error) / abs(self.reference)

    @property
    def allowed(self) -> float:
        """Bound in library time units (ns): the larger of the percentage and 2 ps."""
        return max(UNSEEN_PCT / 100.0 * abs(self.reference), UNSEEN_PS / 1000.0)

    @property
    def passed(self) -> bool:
        return abs(self.error) <= self.allowed


def worst(errors: list[PointError]) -> PointError:
    """The point with the largest error relative to its own bound."""
    if not errors:
        raise ValueError("no points to judge")
    return max(errors, key=lambda item: abs(item.error) / item.allowed)


def unseen_points(index_1: list[float], index_2: list[float], count: int, seed: int) -> list[tuple[float, float]]:
    """Points strictly between grid lines of both axes; the first lies in the last interval of both."""
    if len(index_1) < 2 or len(index_2) < 2:
        raise ValueError("an unseen point needs at least two grid points on each axis")
    generator = np.random.default_rng(seed)

    def inside(axis, interval):
        share = generator.uniform(0.2, 0.8)
        return float(axis[interval] + share * (axis[interval + 1] - axis[interval]))

    points = [(inside(index_1, len(index_1) - 2), inside(index_2, len(index_2) - 2))]
    while len(points) < count:
        row = int(generator.integers(0, len(index_1) - 1))
        column = int(generator.integers(0, len(index_2) - 1))
        points.append((inside(index_1, row), inside(index_2, column)))
    return points


def judge_unseen(cell: str, tables: dict[str, Table], points, measured: list[dict]) -> list[PointError]:
    errors = []
    for (slew, load), row in zip(points, measured):
        for name, table in tables.items():
            errors.append(PointError(cell, name, slew, load, interpolate(table, slew, load), row[name]))
    return errors


def capacitance_error(liberty: float, measured: list[float]) -> tuple[float, float]:
    """Worst relative error in percent of the Liberty pin capacitance, and the measurement it came from."""
    if not measured:
        raise ValueError("no capacitance measured")
    errors = [(100.0 * abs(liberty - value) / value, value) for value in measured]
    return max(errors)


@dataclass
class MedianResult:
    cell: str
    table: str
    median_pct: float
    points: int

    @property
    def passed(self) -> bool:
        return self.median_pct <= KIT_MEDIAN_PLAIN_PCT


def kit_median(cell: str, name: str, ours: Table, kit: Table) -> MedianResult:
    """Median relative error of our table against the kit's, at the kit's grid points."""
    errors = []
    for row, slew in enumerate(kit.index_1):
        for column, load in enumerate(kit.index_2):
            reference = kit.values[row, column]
            if reference == 0:
                raise ValueError(f"{cell} {name}: kit value 0 at ({slew}, {load}) can't be a reference")
            errors.append(100.0 * abs(interpolate(ours, slew, load) - reference) / abs(reference))
    return MedianResult(cell, name, float(np.median(errors)), len(errors))


def write_csv(path: Path, header: list[str], rows: list[list]):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def run_gates(kit: Kit, corner: PadCorner, cells, build: Path, workers: int) -> list[str]:
    """Run both gates on the written Liberty; return the names of failed tables."""
    header = kit_header(kit, corner)
    step = step_seconds("c2p_pad")
    kit_arcs_path = kit.io_liberty(corner.kit_liberty)
    unseen_rows, median_rows, failed = [], [], []
    with Engine(kit, build, workers) as engine:
        for cell in cells:
            # judge the written Liberty, not the tables it was written from
            written = liberty_path(build, corner.name, cell)
            tables = read_timing(written, cell)[("c2p", "pad", "combinational")].tables
            index_1, index_2 = tables["cell_rise"].index_1, tables["cell_rise"].index_2
            netlist = build / corner.name / f"{cell}.sp"
            deck = c2p.deck(kit, corner, cell, netlist, header, step)
            points = unseen_points(index_1, index_2, UNSEEN_POINTS, UNSEEN_SEED)
            measured = c2p.measure_points(engine, deck, cell, corner, header,
                                          [c2p.Point(*point) for point in points], step)
            errors = judge_unseen(cell, tables, points, measured)
            for name in tables:
                mine = [item for item in errors if item.table == name]
                top = worst(mine)
                status = "pass" if all(item.passed for item in mine) else "FAIL"
                print(f"unseen   {cell} {name}: worst {top.percent:.2f} % ({abs(top.error) * 1000:.1f} ps) "
                      f"at {top.slew:.3g} ns, {top.load:.3g} pF, bound {top.allowed * 1000:.1f} ps: {status}",
                      flush=True)
                if status != "pass":
                    failed.append(f"{cell}/{name}/unseen")
            unseen_rows += [[item.cell, item.table, f"{item.slew:.6g}", f"{item.load:.6g}", f"{item.model:.6g}",
                             f"{item.reference:.6g}", f"{item.percent:.3f}", f"{abs(item.error) * 1000:.2f}",
                             "pass" if item.passed else "FAIL"] for item in errors]

            liberty_cap = read_pin_capacitance(written, cell)["c2p"]
            percent, value = capacitance_error(
                liberty_cap, [(row["rise_capacitance"] + row["fall_capacitance"]) / 2 for row in measured])
            status = "pass" if percent <= UNSEEN_PCT else "FAIL"
            print(f"unseen   {cell} c2p capacitance: {liberty_cap * 1000:.2f} fF against {value * 1000:.2f} fF, "
                  f"{percent:.2f} %, bound {UNSEEN_PCT:g} %: {status}", flush=True)
            if status != "pass":
                failed.append(f"{cell}/c2p_capacitance/unseen")

            kit_arcs = read_timing(kit_arcs_path, cell)
            kit_tables = kit_arcs[("c2p", "pad", "combinational")].tables
            for name, table in tables.items():
                result = kit_median(cell, name, table, kit_tables[name])
                status = "pass" if result.passed else "FAIL"
                print(f"kit      {cell} {name}: median error {result.median_pct:.1f} % over "
                      f"{result.points} points, bound {KIT_MEDIAN_PLAIN_PCT:g} %: {status}", flush=True)
                median_rows.append([cell, name, f"{result.median_pct:.2f}", result.points, status])
                if not result.passed:
                    failed.append(f"{cell}/{name}/kit_median")

    reports = build / "out" / "reports"
    write_csv(reports / f"unseen_{corner.name}.csv",
              ["cell", "table", "slew_ns", "load_pf", "liberty_ns", "ngspice_ns", "error_pct", "error_ps", "status"],
              unseen_rows)
    write_csv(reports / f"kit_median_{corner.name}.csv", ["cell", "table", "median_pct", "points", "status"],
              median_rows)
    return failed
