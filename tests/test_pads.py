"""Pad cells of the receiving pads"""

import dataclasses
import shutil
import subprocess

import numpy as np
import pytest

from knage.corners import corner
from knage.extract import arcs
from knage.extract.arcs import C2P_PAD, PAD_P2C, cell_arcs
from knage.kit import KitError, find_kit, kit_header
from knage.liberty.header import read_cell, read_timing
from knage.liberty.pads import liberty_corner, pad_cell
from knage.liberty.writer import write_library

SLEWS = [0.12, 3.5, 14.0]
LOADS = [0.024, 0.24]
C2P_SLEWS = [0.02, 2.5]
PAD_LOADS = [1.0, 10.0]


@pytest.fixture(scope="module")
def kit():
    return find_kit(name="ihp-sg13g2")


def measured(index_1, index_2, offset: float) -> dict:
    """An arc's measured tables, each table its own values."""
    shape = (len(index_1), len(index_2))
    base = np.arange(shape[0] * shape[1], dtype=float).reshape(shape) / 10
    tables = {name: (base + offset + number).tolist() for number, name in
              enumerate(("cell_rise", "cell_fall", "rise_transition", "fall_transition"))}
    tables["cell_rise"] = (-np.array(tables["cell_rise"])).tolist()
    return {"index_1": index_1, "index_2": index_2, "step_ps": 5.0, "tables": tables}


def receiver_data(cell: str, pins: dict, driver: bool = False) -> dict:
    found = {"pad_p2c": measured(SLEWS, LOADS, 0.1)}
    if driver:
        for offset, name in enumerate(arcs.THREE_STATE_ARCS):
            found[name] = measured(C2P_SLEWS, PAD_LOADS, 5.0 + offset)
    return {"cell": cell, "corner": "typ", "arcs": found, "pins": pins}


def pins_by_name(cell) -> dict:
    return {pin.name: pin for pin in cell.pins}


def test_registry():
    for cell in ("sg13g2_IOPadOut4mA", "sg13g2_IOPadOut30mA"):
        assert cell_arcs(cell) == [C2P_PAD]
    assert cell_arcs("sg13g2_IOPadIn") == [PAD_P2C]
    for cell in ("sg13g2_IOPadInOut4mA", "sg13g2_IOPadInOut30mA"):
        names = [arc.name for arc in cell_arcs(cell)]
        print(cell, names)
        assert names[-1] == "pad_p2c" and names.count("pad_p2c") == 1
    assert PAD_P2C.key == ("pad", "p2c", "combinational") and PAD_P2C.timing_sense == "positive_unate"


def test_input_pad_without_its_capacitance_fails(kit):
    with pytest.raises(KitError, match="no pad capacitance"):
        pad_cell(kit, receiver_data("sg13g2_IOPadIn", {}))


@pytest.mark.parametrize("pins, capacitance", [({"pad": 0.22}, 0.22)])
def test_input_pad_pins(kit, pins, capacitance):
    cell = pad_cell(kit, receiver_data("sg13g2_IOPadIn", pins))
    found = pins_by_name(cell)
    print({name: (pin.direction, pin.capacitance, pin.max_transition, pin.max_capacitance)
           for name, pin in found.items()})
    assert sorted(found) == ["p2c", "pad"]
    pad, p2c = found["pad"], found["p2c"]
    assert (pad.direction, pad.is_pad, pad.input_voltage, pad.capacitance) == ("input", True, "pad", capacitance)
    assert (pad.related_power_pin, pad.related_ground_pin, pad.max_transition) == ("iovdd", "iovss", SLEWS[-1])
    assert pad.timing == []
    assert (p2c.direction, p2c.function, p2c.output_voltage, p2c.is_pad) == ("output", "pad", "core", False)
    assert (p2c.related_power_pin, p2c.related_ground_pin, p2c.max_capacitance) == ("vdd", "vss", LOADS[-1])
    [arc] = p2c.timing
    assert (arc.related_pin, arc.timing_sense, arc.timing_type) == ("pad", "positive_unate", "combinational")
    assert arc.tables["cell_rise"].index_1 == SLEWS and arc.tables["cell_rise"].values[0, 0] == pytest.approx(-0.1)


def test_io_pad_carries_both_sides(kit):
    cell_name = "sg13g2_IOPadInOut4mA"
    cell = pad_cell(kit, receiver_data(cell_name, {"c2p": 0.04, "c2p_en": 0.03, "pad": 0.2}, driver=True))
    found = pins_by_name(cell)
    print({name: (pin.direction, pin.max_capacitance, [arc.related_pin for arc in pin.timing])
           for name, pin in found.items()})
    assert sorted(found) == ["c2p", "c2p_en", "p2c", "pad"]
    pad = found["pad"]
    assert (pad.direction, pad.function, pad.input_voltage, pad.output_voltage) == ("inout", "c2p", "pad", "pad")
    assert pad.max_capacitance == PAD_LOADS[-1]
    assert [arc.related_pin for arc in pad.timing] == ["c2p", "c2p_en", "c2p_en"]
    assert pad.capacitance == 0.2 and pad.three_state == "c2p_en'"
    assert found["p2c"].max_capacitance == LOADS[-1]
    assert [arc.related_pin for arc in found["p2c"].timing] == ["pad"]


def test_written_input_pad_reads_back_and_in_opensta(kit, tmp_path):
    typ = corner("typ")
    cell = pad_cell(kit, receiver_data("sg13g2_IOPadIn", {"pad": 0.22}))
    path = write_library(tmp_path / "sg13g2_IOPadIn.lib", kit_header(kit, typ), liberty_corner(typ), [cell],
                         "sg13g2_IOPadIn_typ", "knage pad cell test")
    written = read_cell(path, "sg13g2_IOPadIn").pins
    assert [dataclasses.replace(pin, timing=[]) for pin in written] == \
        [dataclasses.replace(pin, timing=[]) for pin in cell.pins]
    [(key, arc)] = read_timing(path, "sg13g2_IOPadIn").items()
    assert key == ("pad", "p2c", "combinational")
    for name, table in cell.pins[1].timing[0].tables.items():
        assert np.allclose(arc.tables[name].values, table.values, rtol=1e-6, atol=0), name

    # Read it in OpenSTA, negative delays included
    assert shutil.which("sta"), "sta is not on PATH"
    (tmp_path / "read.tcl").write_text(f"read_liberty {path.name}\nreport_lib_cell sg13g2_IOPadIn_typ/sg13g2_IOPadIn\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "read.tcl"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=120)
    output = done.stdout + done.stderr
    print(output)
    assert done.returncode == 0 and "Warning" not in output and "Error" not in output, output
    assert "pad -> p2c" in output and "pad input" in output
