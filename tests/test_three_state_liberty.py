"""Liberty cells of the three-state and I/O pads"""

import shutil
import subprocess

import numpy as np
import pytest

from knage.corners import corner
from knage.extract.arcs import cell_arcs
from knage.kit import KitError, find_kit, kit_grid, kit_header
from knage.liberty.header import read_cell, read_timing
from knage.liberty.pads import pad_cell, write_pad_liberty

PINS = {"pad": 0.16, "pad_rise": 0.161, "pad_fall": 0.159, "c2p": 0.0333, "c2p_rise": 0.0334, "c2p_fall": 0.0332,
        "c2p_en_rise": 0.0304, "c2p_en_fall": 0.0308}


@pytest.fixture(scope="module")
def kit():
    return find_kit()


def measured(kit, cell: str, pins=PINS) -> dict:
    """Tables data of a pad, each table a plane over the kit's own grid with its own offset."""
    typ = corner("typ")
    arcs = {}
    for offset, arc in enumerate(cell_arcs(cell)):
        index_1, index_2 = kit_grid(kit, typ, cell, arc.key)
        plane = 1.0 + offset + 0.1 * np.add.outer(index_1, index_2)
        arcs[arc.name] = {"index_1": index_1, "index_2": index_2, "step_ps": 25.0,
                          "tables": {name: (plane + 0.01 * number).tolist() for number, name in
                                     enumerate(("cell_rise", "cell_fall", "rise_transition", "fall_transition"))}}
    return {"cell": cell, "corner": "typ", "arcs": arcs, "pins": dict(pins)}


def run_tool(command: list[str], cwd) -> str:
    assert shutil.which(command[0]), f"{command[0]} is not on PATH"
    done = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=120)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    return output


@pytest.mark.parametrize("cell, direction", [("sg13g2_IOPadTriOut16mA", "output"), ("sg13g2_IOPadInOut4mA", "inout")])
def test_three_state_cell(kit, tmp_path, cell, direction):
    typ = corner("typ")
    path = write_pad_liberty(typ, kit_header(kit, typ), pad_cell(kit, measured(kit, cell)), tmp_path)
    written = read_cell(path, cell)
    pins = {pin.name: pin for pin in written.pins}
    print(f"{cell}: pins {[(pin.name, pin.direction, pin.capacitance) for pin in written.pins]}")

    # c2p_en carries the mean of its rising and falling charge, the pad its own capacitance
    assert [pin.name for pin in written.pins] == ["c2p", "c2p_en", "pad"] + (["p2c"] if direction == "inout" else [])
    assert pins["c2p"].capacitance == pytest.approx(0.0333)
    assert pins["c2p_en"].capacitance == pytest.approx(0.0306)
    assert pins["c2p_en"].direction == "input" and pins["c2p_en"].max_transition == 2.5
    pad = pins["pad"]
    assert pad.direction == direction and pad.capacitance == pytest.approx(0.16)
    assert pad.three_state == "c2p_en'" and pad.function == "c2p" and pad.is_pad
    assert pad.input_voltage == ("pad" if direction == "inout" else None) and pad.output_voltage == "pad"
    assert pad.max_capacitance == 10.0

    # One arc of each timing type, with the sense the enable gives it
    timing = read_timing(path, cell)
    print("arcs", {key: arc.timing_sense for key, arc in timing.items()})
    expected = {("c2p", "pad", "combinational"): "positive_unate",
                ("c2p_en", "pad", "three_state_enable"): "positive_unate",
                ("c2p_en", "pad", "three_state_disable"): "negative_unate"}
    if direction == "inout":
        expected[("pad", "p2c", "combinational")] = "positive_unate"
    assert {key: arc.timing_sense for key, arc in timing.items()} == expected

    # OpenSTA and Yosys read it with no warning
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nreport_lib_cell {cell}_typ/{cell}\n")
    output = run_tool(["sta", "-no_init", "-no_splash", "-exit", str(script)], tmp_path)
    print(output)
    assert "Warning" not in output and "Error" not in output
    assert "c2p_en -> pad" in output
    output = run_tool(["yosys", "-p", f"read_liberty -lib {path}"], tmp_path)
    assert "Warning" not in output and "ERROR" not in output


def test_missing_pad_capacitance_fails(kit):
    pins = {name: value for name, value in PINS.items() if not name.startswith("pad")}
    with pytest.raises(KitError, match="sg13g2_IOPadTriOut16mA: measured tables hold no pad capacitance"):
        pad_cell(kit, measured(kit, "sg13g2_IOPadTriOut16mA", pins))


@pytest.mark.parametrize("missing", ["c2p_en_rise", "c2p_en_fall"])
def test_missing_enable_edge_fails(kit, missing):
    pins = {name: value for name, value in PINS.items() if name != missing}
    with pytest.raises(KitError, match=f"no c2p_en capacitance \\({missing} missing\\)"):
        pad_cell(kit, measured(kit, "sg13g2_IOPadInOut30mA", pins))
