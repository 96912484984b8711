"""Written pad Liberty"""

from pathlib import Path

import pytest

from knage import flow
from knage.checks.gates import methods_agree
from knage.checks.limits import CAPACITANCE_METHODS_PCT
from knage.corners import corner
from knage.extract.capacitance import ac_capacitance
from knage.extract.tables import load_tables
from knage.kit import KitError, find_kit, kit_grid, kit_header, pad_area
from knage.liberty.header import read_cell, read_header, read_pin_capacitance
from knage.spice.engine import Engine

SAMPLES = Path(__file__).resolve().parents[1] / "samples" / "lib" / "typ"
CELLS = ("sg13g2_IOPadOut4mA", "sg13g2_IOPadOut30mA")


@pytest.fixture(scope="module")
def kit():
    return find_kit(name="ihp-sg13g2")


@pytest.mark.parametrize("cell", CELLS)
def test_output_pad_sample(kit, cell):
    path = SAMPLES / f"{cell}.lib"
    print("reading", path)
    written = read_cell(path, cell)
    pins = {pin.name: pin for pin in written.pins}
    pad, c2p = pins["pad"], pins["c2p"]

    # The load index is the total net capacitance, which equals the deck's capacitor only without a pad pin capacitance
    assert pad.capacitance is None
    assert pad.is_pad and pad.function == "c2p" and pad.direction == "output"
    table = pad.timing[0].tables["cell_rise"]
    assert pad.max_capacitance == table.index_2[-1]
    assert c2p.max_transition == table.index_1[-1]
    assert written.area == pad_area(kit, cell)
    assert pad.drive_current == float(cell.split("Out")[1].removesuffix("mA"))


@pytest.fixture(scope="module")
def small_signal(kit, tmp_path_factory):
    """c2p capacitance of each cell in farads, from small-signal runs."""
    build = tmp_path_factory.mktemp("small_signal")
    typ = corner("typ")
    netlists = flow.netlists(kit, typ, CELLS, build)
    with Engine(kit, build, workers=2) as engine:
        return {cell: ac_capacitance(engine, kit, typ, cell, netlists[cell]) for cell in CELLS}


@pytest.mark.parametrize("cell", CELLS)
def test_sample_capacitance_against_small_signal(small_signal, cell):
    path = SAMPLES / f"{cell}.lib"
    unit = read_header(path).capacitance_unit_farads
    liberty = read_pin_capacitance(path, cell)["c2p"]
    ac = small_signal[cell] / unit
    percent, agreed = methods_agree(liberty, ac)
    print(f"{cell} c2p: sample {liberty * unit * 1e15:.3f} fF, small-signal {ac * unit * 1e15:.3f} fF, "
          f"{percent:.3f} %, bound {CAPACITANCE_METHODS_PCT:g} %")
    assert agreed
    for factor in (1.3, 1 / 1.3):
        print(f"  sample times {factor:.3f}: {methods_agree(liberty * factor, ac)[0]:.1f} %")
        assert not methods_agree(liberty * factor, ac)[1]


def test_sample_header_follows_the_kit(kit):
    expected = kit_header(kit, corner("typ"))
    written = read_header(SAMPLES / f"{CELLS[0]}.lib")
    for field in ("time_unit", "capacitive_load_unit", "voltage_unit", "current_unit", "input_threshold_pct_rise",
                  "input_threshold_pct_fall", "output_threshold_pct_rise", "output_threshold_pct_fall",
                  "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise",
                  "slew_upper_threshold_pct_fall", "slew_derate_from_library", "voltage_maps"):
        print(field, getattr(written, field))
        assert getattr(written, field) == getattr(expected, field)


@pytest.mark.parametrize("cell", CELLS)
def test_sample_grid_starts_from_the_kit_grid(kit, cell):
    index_1, index_2 = kit_grid(kit, corner("typ"), cell)
    table = next(pin for pin in read_cell(SAMPLES / f"{cell}.lib", cell).pins if pin.name == "pad").timing[0]
    for name, written in table.tables.items():
        assert set(index_1) <= set(written.index_1) and set(index_2) <= set(written.index_2), name


def test_unknown_corner_and_cell(kit):
    with pytest.raises(KeyError, match="hot"):
        corner("hot")
    with pytest.raises(KitError, match="MACRO"):
        pad_area(kit, "sg13g2_IOPadNothing")


def test_missing_tables_fail(tmp_path):
    with pytest.raises(KitError, match="knage extract"):
        load_tables(tmp_path, "typ", CELLS[0])
