"""Checks of aged corners"""

import numpy as np
import pytest

from knage.checks.aged import AgedCheckError, Speedup, describe, faster_points, read_shifts, row_problems
from knage.liberty.model import Table

INDEX_1 = [0.1, 0.5]
INDEX_2 = [1.0, 4.0]
NOISE = 0.002


def tables(values):
    return {"cell_fall": Table(INDEX_1, INDEX_2, np.array(values, dtype=float))}


def test_faster_just_past_the_noise():
    fresh = tables([[1.0, 2.0], [3.0, 4.0]])
    aged = tables([[1.0 - 0.00201, 2.0 - 0.00199], [3.1, 4.0]])
    found = faster_points("cell", fresh, aged, NOISE)
    print("faster points:", found)
    assert [(item.slew, item.load) for item in found] == [(0.1, 1.0)]
    assert found[0].speedup == pytest.approx(0.00201)


def test_slower_in_both_orders_is_never_faster():
    low, high = tables([[1.0, 1.0], [1.0, 1.0]]), tables([[1.5, 1.5], [1.5, 1.5]])
    assert len(faster_points("cell", high, low, NOISE)) == 4
    assert faster_points("cell", low, high, NOISE) == []


def test_missing_or_regridded_aged_table_fails():
    fresh = tables([[1.0, 2.0], [3.0, 4.0]])
    with pytest.raises(AgedCheckError, match="no cell_fall"):
        faster_points("cell", fresh, {}, NOISE)
    other = {"cell_fall": Table(INDEX_1, [1.0, 5.0], np.ones((2, 2)))}
    with pytest.raises(AgedCheckError, match="different grids"):
        faster_points("cell", fresh, other, NOISE)


def test_pending_rows_must_match_the_faster_tables():
    speedup = Speedup("padA", "fall_transition", 0.1, 1.0, 1.0, 0.99)
    key = "case:faster-typ_aged-padA-fall_transition"
    assert row_problems("typ_aged", ["padA"], [speedup], {key, "part:ibis"}) == []
    missing = row_problems("typ_aged", ["padA"], [speedup], {"part:ibis"})
    stale = row_problems("typ_aged", ["padA"], [], {key})
    print(missing, stale)
    assert missing and "has no such row" in missing[0]
    assert stale and "no point is faster" in stale[0]
    assert row_problems("typ_aged", ["padB"], [], {key}) == []


def test_reason_names_every_point():
    items = [Speedup("padA", "fall_transition", 0.1, 1.0, 1.0, 0.995),
             Speedup("padA", "fall_transition", 0.5, 4.0, 2.0, 1.989)]
    text = describe(items, 1000.0, 2.29)
    print(text)
    assert "2 points" in text and "most 11.0 ps" in text and "0.1 ns/1 pF 5.0 ps" in text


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

