"""The kit's pad to p2c cell_rise"""

import shutil
from pathlib import Path

import numpy as np
import pytest

from knage.corners import corner
from knage.extract.arcs import PAD_P2C
from knage.kit import Kit, KitError, find_kit, kit_table
from knage.liberty.model import LibertyError

GARBLED = Path(__file__).parent / "cases" / "liberty" / "garbled.lib"
RECEIVING_PADS = ("sg13g2_IOPadIn", "sg13g2_IOPadInOut4mA", "sg13g2_IOPadInOut30mA")
ROW_STEP_NS = 1e-6
TOLERANCE_NS = 1e-9

# cell_rise on the smallest load (24 fF), in ns
SMALLEST_LOAD_NS = {"typ": (0.0829, 0.0832), "slow": (0.1284, 0.1304), "fast": (0.0523, 0.0526)}

# The slow file's 0.24 ns row sits 1.2 to 6.4 ps above its 0.12 ns row, and the rows are flat only from there
FLAT_FROM_ROW = {"typ": 0, "slow": 1, "fast": 0}
SLOW_FIRST_STEP_NS = (1e-3, 7e-3)


@pytest.fixture(scope="module")
def kit():
    return find_kit(name="ihp-sg13g2")


@pytest.mark.parametrize("corner_name", ["typ", "slow", "fast"])
@pytest.mark.parametrize("cell", RECEIVING_PADS)
def test_cell_rise_is_flat_across_input_transition(kit, corner_name, cell):
    table = kit_table(kit, corner(corner_name), cell, PAD_P2C.key)
    values = np.array(table.values)
    steps = np.diff(values, axis=0)
    print(f"{cell} {corner_name}: input transitions {table.index_1} ns, loads {table.index_2} pF")
    for load, column in zip(table.index_2, values.T):
        print(f"  {load:g} pF: {column[0]:.7f} to {column[-1]:.7f} ns, "
              f"steps {', '.join(f'{step * 1e3:.4f}' for step in np.diff(column))} ps")

    # Check the rows that step by 1e-6 ns on every load
    flat_from = FLAT_FROM_ROW[corner_name]
    worst = np.abs(steps[flat_from:] - ROW_STEP_NS).max()
    print(f"  rows {flat_from + 1} on: worst departure from a 1e-6 ns step {worst:.3g} ns")
    assert worst <= TOLERANCE_NS

    # Check the slow file's first step
    if flat_from:
        low, high = SLOW_FIRST_STEP_NS
        print(f"  first step {', '.join(f'{step * 1e3:.3f}' for step in steps[0])} ps")
        assert np.all((steps[0] > low) & (steps[0] < high))

    # Check the smallest load's level and the rise with load
    low, high = SMALLEST_LOAD_NS[corner_name]
    assert np.all((values[:, 0] >= low) & (values[:, 0] <= high))
    assert np.all(np.diff(values, axis=1) > 0)


def kit_copy(tmp_path: Path) -> Kit:
    folder = tmp_path / "ihp-sg13g2" / "libs.ref" / "sg13g2_io" / "lib"
    folder.mkdir(parents=True)
    return Kit(tmp_path, "ihp-sg13g2")


def test_missing_file_fails_with_path_and_cell(tmp_path):
    copy = kit_copy(tmp_path)
    path = copy.io_liberty(corner("typ").kit_liberty)
    with pytest.raises(KitError, match=f"{path}: .*corner typ to read sg13g2_IOPadIn") as caught:
        kit_table(copy, corner("typ"), "sg13g2_IOPadIn", PAD_P2C.key)
    print(f"raised: {caught.value}")


def test_garbled_file_fails_with_its_path(tmp_path):
    copy = kit_copy(tmp_path)
    path = copy.io_liberty(corner("typ").kit_liberty)
    shutil.copy(GARBLED, path)
    with pytest.raises(LibertyError, match=str(path)) as caught:
        kit_table(copy, corner("typ"), "sg13g2_IOPadIn", PAD_P2C.key)
    print(f"raised: {caught.value}")


@pytest.mark.parametrize("cell, name, error, message", [
    ("sg13g2_IOPadOut4mA", "cell_rise", KitError,
     "sg13g2_IOPadOut4mA has no combinational arc from pad to p2c"),
    ("sg13g2_IOPadNone", "cell_rise", LibertyError, "cell sg13g2_IOPadNone not found"),
    ("sg13g2_IOPadIn", "cell_rise_sigma", KitError, "sg13g2_IOPadIn has no cell_rise_sigma"),
])
def test_missing_cell_arc_or_table_fails_with_path_and_cell(kit, cell, name, error, message):
    path = kit.io_liberty(corner("slow").kit_liberty)
    with pytest.raises(error, match=f"{path}: {message}") as caught:
        kit_table(kit, corner("slow"), cell, PAD_P2C.key, name)
    print(f"raised: {caught.value}")
