"""Checks of aged corners"""

import numpy as np
import pytest

from knage.checks.aged import AgedCheckError, faster_points, read_shifts
from knage.liberty.model import Table

INDEX_1 = [0.1, 0.5]
INDEX_2 = [1.0, 4.0]
NOISE = 0.002


def tables(values):
    return {"cell_fall": Table(INDEX_1, INDEX_2, np.array(values, dtype=float))}


def test_faster_just_past_the_noise():
    fresh = tables([[1.0, 2.0], [3.0, 4.0]])
    aged = tables([[1.0 - 0.00201, 2.0 - 0.00199], [3.1, 4.0]])
    found = faster_points("cell", "c2p_pad", fresh, aged, NOISE)
    print("faster points:", found)
    assert [(item.arc, item.table, item.slew, item.load) for item in found] == [("c2p_pad", "cell_fall", 0.1, 1.0)]
    assert found[0].speedup == pytest.approx(0.00201)


def test_slower_in_both_orders_is_never_faster():
    low, high = tables([[1.0, 1.0], [1.0, 1.0]]), tables([[1.5, 1.5], [1.5, 1.5]])
    assert len(faster_points("cell", "c2p_pad", high, low, NOISE)) == 4
    assert faster_points("cell", "c2p_pad", low, high, NOISE) == []


def test_missing_or_regridded_aged_table_fails():
    fresh = tables([[1.0, 2.0], [3.0, 4.0]])
    with pytest.raises(AgedCheckError, match="cell enable: the aged library has no cell_fall"):
        faster_points("cell", "enable", fresh, {}, NOISE)
    other = {"cell_fall": Table(INDEX_1, [1.0, 5.0], np.ones((2, 2)))}
    with pytest.raises(AgedCheckError, match="cell enable cell_fall: the aged and fresh tables lie on different grids"):
        faster_points("cell", "enable", fresh, other, NOISE)


def headerless(folder):
    path = folder / "headerless.csv"
    path.write_text("name,value\nm1,1\n")
    return path


def test_ageing_report_reader(tmp_path):
    good = tmp_path / "good.csv"
    good.write_text("# The kit ships no ageing data.\ndevice,kind,shift_mv\nm1,hv,65.5\nm2,lv,72.25\n")
    assert read_shifts(good) == {"m1": pytest.approx(0.0655), "m2": pytest.approx(0.07225)}
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("device,kind,shift_mv\nm1,hv,lots\n")
    with pytest.raises(AgedCheckError, match="not a number"):
        read_shifts(garbled)
    with pytest.raises(AgedCheckError, match="no device and shift_mv"):
        read_shifts(headerless(tmp_path))
    with pytest.raises(AgedCheckError, match="can't read"):
        read_shifts(tmp_path / "absent.csv")



def test_shift_range_in_both_orders():
    from knage.checks.aged import shift_range

    fresh = tables([[1.0, 2.0], [3.0, 4.0]])
    aged = tables([[1.5, 1.9], [3.0, 4.2]])
    least, most = shift_range(fresh, aged)["cell_fall"]
    print(f"aged minus fresh {least:+.2f} to {most:+.2f}")
    assert (least, most) == pytest.approx((-0.1, 0.5))
    assert shift_range(aged, fresh)["cell_fall"] == pytest.approx((-0.5, 0.1))
