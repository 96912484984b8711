"""IBIS clamp check on copies of a written file"""

import numpy as np
import pytest

from knage.checks.clamps import CLAMP_FLOOR, CLAMP_PCT, ClampPoint, check_clamps
from knage.corners import corner
from knage.ibis.model import IbisFile, Pin
from knage.ibis.reader import read
from knage.ibis.runs import Netlists, finish_corner, plan_corner, run_planned
from knage.ibis.stage import STATES
from knage.ibis.tables import build_model, ibis_interpolate
from knage.ibis.writer import file_name, write
from knage.kit import find_kit, kit_header
from knage.netlist.cdl import checked_netlists
from knage.netlist.flat import pad_devices, write_flat
from knage.spice.engine import Engine

CELL = "sg13g2_IOPadIn"


@pytest.fixture(scope="module")
def typ_file(tmp_path_factory):
    """The written fresh model of sg13g2_IOPadIn from the runs of its typ, slow and fast corners, and the typ
    netlist."""
    kit = find_kit(name="ihp-sg13g2")
    build = tmp_path_factory.mktemp("clamps") / "build"
    records, netlists = {}, {}
    with Engine(kit, build, workers=2) as engine:
        for column, name in STATES["fresh"].items():
            found = corner(name)
            checked_netlists(kit, name, [CELL], build)
            netlists[column] = write_flat(kit, CELL, build / name, transient=False)
            data, plan = plan_corner(kit, found, CELL, Netlists(netlists[column], netlists[column]),
                                     kit_header(kit, found), corner("fast").iovdd)
            records[column] = finish_corner(data, plan, run_planned(engine, plan))
    model = build_model(CELL, records, "fresh", "off")
    written = IbisFile(file_name=file_name(CELL), component=CELL, manufacturer="test", selector=f"{CELL}_state",
                       pins=[Pin("pad", "pad", f"{CELL}_state")], models=[model], notes=["Written by a test."])
    path = write(written, build / "written")
    print(f"written {path}")
    return path, netlists["typ"], build


def run_check(tmp_path, typ_file, written):
    path, netlist, build = typ_file
    kit, typ = find_kit(name="ihp-sg13g2"), corner("typ")
    copied = write(written, tmp_path / "copy")
    models = {"fresh": read(copied).models[0]}
    with Engine(kit, build, workers=1) as engine:
        points = check_clamps(engine, kit, CELL, pad_devices(kit, CELL)[0], models, {("fresh", "typ"): typ.name},
                              {("fresh", "typ"): netlist})
    for point in points:
        print(f"  {point.text()}: {'pass' if point.passed else 'FAIL'}")
    return points


def test_clean_file_passes_at_both_overdrives(tmp_path, typ_file):
    print("sg13g2_IOPadIn at typ, -1 V and Vcc + 1 V, extended and held ends")
    points = run_check(tmp_path, typ_file, read(typ_file[0]))
    assert len(points) == 4
    assert all(point.passed for point in points)
    low = next(point for point in points if point.pin < 0)
    high = next(point for point in points if point.pin > 0)
    # The diodes conduct tens of uA through the pad's series resistor, where leakage is nA
    assert low.transistor < -10e-6 and high.transistor > 10e-6


def test_doubled_gnd_clamp_fails(tmp_path, typ_file):
    print("GND Clamp doubled in every column")
    written = read(typ_file[0])
    model = written.models[0]
    table = model.tables["gnd_clamp"]
    table.current = {column: [2 * value for value in values] for column, values in table.current.items()}
    points = run_check(tmp_path, typ_file, written)
    assert not next(point for point in points if point.pin < 0).passed


def test_ground_referenced_power_clamp_fails(tmp_path, typ_file):
    print("POWER Clamp written against the pin voltage, not against Vcc")
    written = read(typ_file[0])
    model = written.models[0]
    table = model.tables["power_clamp"]
    grid = np.asarray(table.voltage)
    table.current = {column: list(ibis_interpolate(grid, values, model.voltage_range[column] - grid))
                     for column, values in table.current.items()}
    points = run_check(tmp_path, typ_file, written)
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
