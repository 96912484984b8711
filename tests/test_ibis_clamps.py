"""IBIS clamp check on copies of a written file"""

import copy
from pathlib import Path

import numpy as np
import pytest

from knage.checks.clamps import CLAMP_FLOOR, CLAMP_PCT, ClampPoint, check_clamps
from knage.corners import corner
from knage.ibis.reader import read
from knage.ibis.tables import ibis_interpolate
from knage.ibis.writer import write
from knage.kit import find_kit
from knage.netlist.cdl import checked_netlists
from knage.netlist.flat import pad_devices, write_flat
from knage.spice.engine import Engine

CELL = "sg13g2_IOPadIn"
# Written by knage ibis --cells sg13g2_IOPadIn; the file says so in its notes
WRITTEN = Path(__file__).parent / "cases" / "ibis" / "sg13g2_iopadin.ibs"


def run_check(tmp_path, written):
    kit, typ = find_kit(name="ihp-sg13g2"), corner("typ")
    checked_netlists(kit, "typ", [CELL], tmp_path / "build")
    netlist = write_flat(kit, CELL, tmp_path / "build" / "typ", transient=False)
    folder = tmp_path / "written"
    path = write(written, folder)
    models = {"fresh": read(path).models[0]}
    with Engine(kit, tmp_path / "build", workers=1) as engine:
        points = check_clamps(engine, kit, CELL, pad_devices(kit, CELL)[0], models, {("fresh", "typ"): typ.name},
                              {("fresh", "typ"): netlist})
    for point in points:
        print(f"  {point.text()}: {'pass' if point.passed else 'FAIL'}")
    return points


def test_clean_file_passes_at_both_overdrives(tmp_path):
    print("sg13g2_IOPadIn at typ, -1 V and Vcc + 1 V, extended and held ends")
    points = run_check(tmp_path, read(WRITTEN))
    assert len(points) == 4
    assert all(point.passed for point in points)
    low = next(point for point in points if point.pin < 0)
    high = next(point for point in points if point.pin > 0)
    # The diodes conduct tens of uA through the pad's series resistor, where leakage is nA
    assert low.transistor < -10e-6 and high.transistor > 10e-6


def test_doubled_gnd_clamp_fails(tmp_path):
    print("GND Clamp doubled in every column")
    written = read(WRITTEN)
    model = written.models[0]
    table = model.tables["gnd_clamp"]
    table.current = {column: [2 * value for value in values] for column, values in table.current.items()}
    points = run_check(tmp_path, written)
    assert not next(point for point in points if point.pin < 0).passed


def test_ground_referenced_power_clamp_fails(tmp_path):
    print("POWER Clamp written against the pin voltage, not against Vcc")
    written = read(WRITTEN)
    model = written.models[0]
    table = model.tables["power_clamp"]
    grid = np.asarray(table.voltage)
    table.current = {column: list(ibis_interpolate(grid, values, model.voltage_range[column] - grid))
                     for column, values in table.current.items()}
    points = run_check(tmp_path, written)
    assert not next(point for point in points if point.pin > 0).passed


def test_bound_just_inside_and_past():
    print("1 % of 10 mA, and the 1 uA floor")
    def point(transistor, played):
        return ClampPoint("pad", "typ", "off", "extended", -1.0, transistor, played)

    assert CLAMP_PCT == 1.0 and CLAMP_FLOOR == 1e-6
    assert point(-10e-3, -10.099e-3).passed
    assert not point(-10e-3, -10.101e-3).passed
    assert not point(-10e-3, -9.899e-3).passed
    assert point(1e-8, 1.0e-6).passed
    assert not point(1e-8, 1.02e-6).passed


def test_missing_written_file_fails(tmp_path):
    print("no file")
    with pytest.raises(Exception, match="none.ibs"):
        read(tmp_path / "none.ibs")
