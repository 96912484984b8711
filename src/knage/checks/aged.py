"""Checks of aged corners"""

import csv
from pathlib import Path

import numpy as np

from ..ageing import AgeingError
from ..ageing.attribution import Speedup, attribute_on_engine, report
from ..corners import PadCorner
from ..decks import noise_seconds
from ..extract.arcs import cell_arcs
from ..extract.tables import load_tables, measured_tables
from ..extract.threshold import ThresholdError, check_shifts, format_report
from ..kit import Kit
from ..liberty.header import read_header, read_pin_capacitance
from ..liberty.model import Table
from ..liberty.pads import liberty_path
from ..spice.engine import Engine
from .pending import PENDING, left_out_arcs
from .tables import arc_tables


class AgedCheckError(Exception):
    """An aged corner whose inputs can't be checked."""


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


def faster_points(cell: str, arc: str, fresh: dict[str, Table], aged: dict[str, Table],
                  noise: float) -> list[Speedup]:
    """Points of one arc where the aged table is below the fresh one by more than the noise, in library units."""
    points = []
    for name, table in fresh.items():
        if name not in aged:
            raise AgedCheckError(f"{cell} {arc}: the aged library has no {name} table")
        other = aged[name]
        if other.index_1 != table.index_1 or other.index_2 != table.index_2:
            raise AgedCheckError(f"{cell} {arc} {name}: the aged and fresh tables lie on different grids")
        for row, slew in enumerate(table.index_1):
            for column, load in enumerate(table.index_2):
                before, after = table.values[row, column], other.values[row, column]
                if before - after > noise:
                    points.append(Speedup(cell, arc, name, slew, load, before, after))
    return points


def shift_range(fresh: dict[str, Table], aged: dict[str, Table]) -> dict[str, tuple[float, float]]:
    """Least and greatest aged minus fresh figure of each table."""
    return {name: (float(np.min(aged[name].values - table.values)), float(np.max(aged[name].values - table.values)))
            for name, table in fresh.items()}


def run_aged_checks(engine: Engine, kit: Kit, corner: PadCorner, cells, build: Path) -> list[str]:
    """Shift in mV of every aged pMOS, and the never-faster rule on every arc against the fresh twin.

    Return what failed.
    """
    left, fresh_left = left_out_arcs(PENDING, corner.name), left_out_arcs(PENDING, corner.fresh)

    failed, speedups, shifts, pins, noises, reports = [], [], {}, {}, {}, build / "out" / "reports"
    for cell in cells:
        shifts[cell] = read_shifts(reports / f"ageing_{cell}.csv")

        # Threshold shift of every pMOS by the constant-current method
        fresh_netlist, aged_netlist = build / corner.fresh / f"{cell}.sp", build / corner.name / f"{cell}.sp"
        try:
            found = check_shifts(engine, fresh_netlist, aged_netlist, cell, shifts[cell], corner)
            (reports / f"shift_mv_{corner.name}_{cell}.md").write_text(format_report(found))
        except ThresholdError as error:
            print(f"vth_cc   {cell}: FAIL {error}", flush=True)
            failed.append(f"{cell}/shift_mv")

        # Aged against fresh at every grid point of every arc
        aged_path, fresh_path = liberty_path(build, corner.name, cell), liberty_path(build, corner.fresh, cell)
        header = read_header(aged_path)
        unit_ps = header.time_unit_seconds * 1e12
        pins[cell] = read_pin_capacitance(fresh_path, cell)
        for arc in cell_arcs(cell):
            noise = noises.setdefault(arc.name, noise_seconds(arc.step_class, corner) / header.time_unit_seconds)

            # Compare an arc left out of both libraries on its measured tables
            if (cell, arc.name) in left and (cell, arc.name) in fresh_left:
                fresh = measured_tables(load_tables(build, corner.fresh, cell), arc.name)
                aged = measured_tables(load_tables(build, corner.name, cell), arc.name)
            else:
                fresh, aged = arc_tables(fresh_path, cell, arc.key), arc_tables(aged_path, cell, arc.key)
            for name, (least, most) in shift_range(fresh, aged).items():
                print(f"aged     {cell} {arc.name} {name}: aged minus fresh {least * unit_ps:+.1f} to "
                      f"{most * unit_ps:+.1f} ps", flush=True)
            mine = faster_points(cell, arc.name, fresh, aged, noise)
            print(f"aged     {cell} {arc.name}: {len(mine)} points faster than fresh beyond the noise of "
                  f"{noise * unit_ps:.2f} ps", flush=True)
            speedups += mine

    # Name the group behind every faster arc
    found = []
    if speedups:
        try:
            found = attribute_on_engine(engine, kit, corner, header, speedups, shifts, pins, noises, build)
        except AgeingError as error:
            print(f"faster   FAIL {error}", flush=True)
            return failed + [f"{corner.name}/faster/unnamed"]
        for item in found:
            point = item.point
            print(f"faster   {point.cell} {point.arc} {point.table}: {point.speedup * unit_ps:.2f} ps faster at "
                  f"{point.slew:g} ns, {point.load:g} pF (noise {item.noise * unit_ps:.2f} ps), named group "
                  f"{item.named.group.name} ({len(item.named.group.transistors)} pMOS, "
                  f"{item.named.speedup * unit_ps:.2f} ps alone)", flush=True)

    # Write one report a cell
    for cell in cells:
        mine = [item for item in found if item.point.cell == cell]
        text = report(mine) if mine else f"No aged arc of {cell} is faster than fresh beyond the noise.\n"
        path = reports / f"faster_arcs_{corner.name}" / f"{cell}.md"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f"# Faster aged arcs of {cell}, {corner.name}\n\nGenerated by `knage check --corner "
                        f"{corner.name} --cells {cell}`; do not edit.\n\n{text}")
    return failed
