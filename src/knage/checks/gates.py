"""Accuracy gates: unseen points and kit median"""

import csv
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..corners import PadCorner
from ..decks import step_seconds
from ..extract import c2p
from ..extract.arcs import cell_arcs
from ..extract.capacitance import ac_capacitance
from ..extract.pad_capacitance import has_pad_capacitance
from ..kit import Kit
from ..liberty.header import read_header, read_pin_capacitance
from ..liberty.model import LibertyError, Table
from ..liberty.pads import liberty_path
from ..liberty.table import interpolate
from ..netlist.flat import pad_devices
from ..spice.engine import Engine
from ..extract.tables import load_tables, measured_tables
from .aged import run_aged_checks
from .pending import PENDING, left_out_arcs
from .limits import (CAPACITANCE_METHODS_PCT, KIT_MEDIAN_PLAIN_PCT, UNSEEN_PCT, UNSEEN_POINTS, UNSEEN_PS,
                     UNSEEN_SEED)
from .tables import arc_tables


@dataclass
class PointError:
    """Liberty against ngspice at one point, in the library's own units."""
    cell: str
    table: str
    slew: float
    load: float
    model: float
    reference: float
    time_unit: float

    @property
    def error(self) -> float:
        return self.model - self.reference

    @property
    def percent(self) -> float:
        return 100.0 * abs(self.error) / abs(self.reference)

    @property
    def error_ps(self) -> float:
        return abs(self.error) * self.time_unit * 1e12

    @property
    def allowed(self) -> float:
        """The larger of the percentage and 2 ps."""
        return max(UNSEEN_PCT / 100.0 * abs(self.reference), UNSEEN_PS * 1e-12 / self.time_unit)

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


def judge_unseen(cell: str, tables: dict[str, Table], points, measured: list[dict],
                 time_unit: float) -> list[PointError]:
    errors = []
    for (slew, load), row in zip(points, measured):
        for name, table in tables.items():
            errors.append(PointError(cell, name, slew, load, interpolate(table, slew, load), row[name], time_unit))
    return errors


def capacitance_error(liberty: float, measured: list[float]) -> tuple[float, float]:
    """Worst relative error in percent of the Liberty pin capacitance, and the measurement it came from."""
    if not measured:
        raise ValueError("no capacitance measured")
    errors = [(100.0 * abs(liberty - value) / value, value) for value in measured]
    return max(errors)


def methods_agree(liberty: float, small_signal: float) -> tuple[float, bool]:
    """Difference in percent of the Liberty's charge figure from the small-signal one, and whether it holds."""
    if not small_signal > 0:
        raise ValueError(f"small-signal capacitance {small_signal} is not positive")
    percent = 100.0 * abs(liberty - small_signal) / small_signal
    return percent, percent <= CAPACITANCE_METHODS_PCT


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


def rescaled(table: Table, time_factor: float, cap_factor: float) -> Table:
    """A delay or slew table in other units of time and capacitance."""
    return Table([value * time_factor for value in table.index_1], [value * cap_factor for value in table.index_2],
                 table.values * time_factor)


def write_csv(path: Path, header: list[str], rows: list[list]):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def charge_figures(pin: str, measured_by_arc: dict) -> list[float]:
    """Charge over swing of an input pin at each unseen point, the mean of its rising and falling edge.

    The arcs from a pin share their unseen points, and between them measure each
    edge of the pin exactly once, as the c2p arc does both and the enable and
    disable arcs one each.
    """
    related = [(name, points, rows) for name, (arc, points, rows) in measured_by_arc.items() if arc.related_pin == pin]
    if not related:
        return []
    first_name, first_points, _ = related[0]
    for name, points, _ in related[1:]:
        if points != first_points:
            raise ValueError(f"arcs {first_name} and {name} from {pin} were judged at different unseen points")
    figures = []
    for index in range(len(first_points)):
        edges = {}
        for name, _, rows in related:
            for edge in ("rise_capacitance", "fall_capacitance"):
                if edge in rows[index]:
                    edges.setdefault(edge, []).append(rows[index][edge])
        counts = {edge: len(edges.get(edge, [])) for edge in ("rise_capacitance", "fall_capacitance")}
        if set(counts.values()) != {1}:
            raise ValueError(f"arcs from {pin} measure its edges {counts} times at unseen point {index}, not once each")
        figures.append((edges["rise_capacitance"][0] + edges["fall_capacitance"][0]) / 2)
    return figures


def check_capacitances(engine: Engine, kit: Kit, corner: PadCorner, cell: str, netlist: Path, written: Path,
                       pins: dict, measured_by_arc: dict, cap_unit: float) -> tuple[list[list], list[str]]:
    """Every input pin's capacitance against its charge at the unseen points, and every pin's against
    small-signal runs; the pad pin of a pad whose driver can be off must state one."""
    ports, _ = pad_devices(kit, cell)
    judged = {pin: charge_figures(pin, measured_by_arc) for pin in ("c2p", "c2p_en")}
    judged = {pin: figures for pin, figures in judged.items() if figures}
    if has_pad_capacitance(ports):
        judged["pad"] = []
    rows, failed = [], []
    for pin, figures in judged.items():
        if pin not in pins:
            raise LibertyError(f"{written}: cell {cell} pin {pin} states no capacitance")
        liberty_cap = pins[pin]

        # Charge at the unseen points
        if figures:
            percent, value = capacitance_error(liberty_cap, figures)
            status = "pass" if percent <= UNSEEN_PCT else "FAIL"
            print(f"unseen   {cell} {pin} capacitance: {liberty_cap * cap_unit * 1e15:.2f} fF against "
                  f"{value * cap_unit * 1e15:.2f} fF, {percent:.2f} %, bound {UNSEEN_PCT:g} %: {status}", flush=True)
            if status != "pass":
                failed.append(f"{cell}/{pin}_capacitance/unseen")

        # Small-signal runs, on fresh corners only: the latch-free path at iovdd 0.5 V does not
        # converge on every aged netlist, and the method stands compared on each pin at the fresh twin
        if corner.aged:
            print(f"ac       {cell} {pin} capacitance: not compared with small-signal runs on {corner.name} "
                  f"(compared at {corner.fresh}; listed as case:aged-capacitance-second-method)", flush=True)
            continue
        small_signal = ac_capacitance(engine, kit, corner, cell, netlist, pin) / cap_unit
        percent, agreed = methods_agree(liberty_cap, small_signal)
        status = "pass" if agreed else "FAIL"
        print(f"ac       {cell} {pin} capacitance: charge {liberty_cap * cap_unit * 1e15:.3f} fF, small-signal "
              f"{small_signal * cap_unit * 1e15:.3f} fF, {percent:.2f} %, bound "
              f"{CAPACITANCE_METHODS_PCT:g} %: {status}", flush=True)
        rows.append([cell, pin, f"{liberty_cap * cap_unit * 1e15:.4f}", f"{small_signal * cap_unit * 1e15:.4f}",
                     f"{percent:.3f}", status])
        if not agreed:
            failed.append(f"{cell}/{pin}_capacitance/ac")
    return rows, failed


def left_out_verdict(corner: PadCorner, left_out_fresh: bool, misses: list[str]) -> tuple[str | None, str]:
    """Whether an arc left out of the library may stay out: a fresh one must still miss a gate, an aged one
    must be left out at its fresh twin too. Returns the failure, if any, and a line for the log."""
    if corner.aged:
        if not left_out_fresh:
            return "left_out_alone", f"FAIL, left out at {corner.name} but not at {corner.fresh}"
        return None, f"stays out, as at {corner.fresh}"
    if not misses:
        return "left_out_passes", "FAIL, it passes every gate now; take its row off signoff/pending"
    return None, f"stays out, missing {', '.join(misses)}"


def run_gates(kit: Kit, corner: PadCorner, cells, build: Path, workers: int) -> list[str]:
    """Run the gates on the written Liberty; return the names of failed checks."""
    kit_arcs_path = kit.io_liberty(corner.kit_liberty)
    kit_header = read_header(kit_arcs_path)
    unseen_rows, median_rows, capacitance_rows, failed = [], [], [], []
    left = left_out_arcs(PENDING, corner.name)
    fresh_left = left_out_arcs(PENDING, corner.fresh)
    with Engine(kit, build, workers) as engine:
        for cell in cells:
            # Judge the written Liberty in the units and thresholds that it states
            written = liberty_path(build, corner.name, cell)
            header = read_header(written)
            time_unit, cap_unit = header.time_unit_seconds, header.capacitance_unit_farads
            netlist = build / corner.name / f"{cell}.sp"
            pins = read_pin_capacitance(written, cell)
            measured_by_arc = {}
            for arc in cell_arcs(cell):
                kit_tables = arc_tables(kit_arcs_path, cell, arc.key)
                label = f"{cell} {arc.name}"
                before = len(failed)

                # Judge an arc that the pending list leaves out on its measured tables
                left_out = (cell, arc.name) in left
                if left_out:
                    tables = measured_tables(load_tables(build, corner.name, cell), arc.name)
                    print(f"left out {label}: not in the written library, judged on its measured tables "
                          f"(signoff/pending: {left[(cell, arc.name)]})", flush=True)
                else:
                    tables = arc_tables(written, cell, arc.key)

                # Unseen points
                module, step = arc.characteriser(), step_seconds(arc.step_class, corner)
                index_1, index_2 = tables["cell_rise"].index_1, tables["cell_rise"].index_2
                deck = module.deck(kit, corner, cell, netlist, header, step, pins)
                points = unseen_points(index_1, index_2, UNSEEN_POINTS, UNSEEN_SEED)
                measured = module.measure_points(engine, deck, cell, corner, header,
                                                 [c2p.Point(*point) for point in points], step, pins)
                measured_by_arc[arc.name] = (arc, points, measured)
                errors = judge_unseen(cell, tables, points, measured, time_unit)
                for name in tables:
                    mine = [item for item in errors if item.table == name]
                    top = worst(mine)
                    status = "pass" if all(item.passed for item in mine) else "FAIL"
                    print(f"unseen   {label} {name}: worst {top.percent:.2f} % ({top.error_ps:.1f} ps) at "
                          f"{top.slew * time_unit * 1e9:.3g} ns, {top.load * cap_unit * 1e12:.3g} pF, "
                          f"bound {top.allowed * time_unit * 1e12:.1f} ps: {status}", flush=True)
                    if status != "pass":
                        failed.append(f"{cell}/{arc.name}/{name}/unseen")
                unseen_rows += [[item.cell, arc.name, item.table, f"{item.slew * time_unit * 1e9:.6g}",
                                 f"{item.load * cap_unit * 1e12:.6g}", f"{item.model * time_unit * 1e9:.6g}",
                                 f"{item.reference * time_unit * 1e9:.6g}", f"{item.percent:.3f}",
                                 f"{item.error_ps:.2f}", "pass" if item.passed else "FAIL"] for item in errors]

                # Kit median, in the kit's units
                if corner.aged:
                    print(f"kit      {label}: the kit median does not apply to {corner.name}, because the kit "
                          f"ships no aged tables", flush=True)
                else:
                    time_factor = time_unit / kit_header.time_unit_seconds
                    cap_factor = cap_unit / kit_header.capacitance_unit_farads
                    for name, table in tables.items():
                        result = kit_median(cell, name, rescaled(table, time_factor, cap_factor), kit_tables[name])
                        status = "pass" if result.passed else "FAIL"
                        print(f"kit      {label} {name}: median error {result.median_pct:.1f} % over "
                              f"{result.points} points, bound {KIT_MEDIAN_PLAIN_PCT:g} %: {status}", flush=True)
                        median_rows.append([cell, arc.name, name, f"{result.median_pct:.2f}", result.points,
                                            status])
                        if not result.passed:
                            failed.append(f"{cell}/{arc.name}/{name}/kit_median")

                # A left-out arc must still miss, or its aged twin's fresh arc must be left out
                if left_out:
                    misses, failed[before:] = failed[before:], []
                    problem, text = left_out_verdict(corner, (cell, arc.name) in fresh_left, misses)
                    print(f"left out {label}: {text}", flush=True)
                    if problem:
                        failed.append(f"{cell}/{arc.name}/{problem}")

            # Pin capacitances against the charge at the unseen points and small-signal runs
            rows, problems = check_capacitances(engine, kit, corner, cell, netlist, written, pins,
                                                measured_by_arc, cap_unit)
            capacitance_rows += rows
            failed += problems

        if corner.aged:
            failed += run_aged_checks(engine, kit, corner, cells, build)

    reports = build / "out" / "reports"
    write_csv(reports / f"unseen_{corner.name}.csv",
              ["cell", "arc", "table", "slew_ns", "load_pf", "liberty_ns", "ngspice_ns", "error_pct", "error_ps", "status"],
              unseen_rows)
    write_csv(reports / f"kit_median_{corner.name}.csv", ["cell", "arc", "table", "median_pct", "points", "status"],
              median_rows)
    write_csv(reports / f"capacitance_{corner.name}.csv",
              ["cell", "pin", "liberty_ff", "small_signal_ff", "difference_pct", "status"], capacitance_rows)
    return failed
