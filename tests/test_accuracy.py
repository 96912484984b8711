"""Accuracy summary"""

import json

import pytest

from knage.checks.accuracy import aged_range, largest, unseen_worst
from knage.kit import KitError

HEADER = "cell,arc,table,error_pct\n"


def write(tmp_path, text, name="unseen_typ.csv"):
    path = tmp_path / name
    path.write_text(text)
    return path


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_largest_picks_the_worst_in_either_order(tmp_path, order):
    rows = ["c,a,cell_rise,1.5\n", "c,a,fall_transition,4.25\n", "c,b,cell_fall,0.5\n"]
    path = write(tmp_path, HEADER + "".join(rows[index] for index in order))
    found = largest(path, "error_pct")
    print(f"order {order}: {found}")
    assert found[("c", "a")].value == 4.25 and found[("c", "a")].table == "fall_transition"
    assert found[("c", "b")].value == 0.5


@pytest.mark.parametrize("text, message", [
    (HEADER + "c,a,cell_rise,much\n", r"unseen_typ.csv:2: error_pct .much. is not a number"),
    (HEADER + "c,a,cell_rise,nan\n", "error_pct is nan"),
    ("cell,arc,table\nc,a,cell_rise\n", "no column error_pct"),
    (HEADER, "holds no rows"),
])
def test_garbled_report_fails(tmp_path, text, message):
    with pytest.raises(KitError, match=message):
        largest(write(tmp_path, text), "error_pct")


def test_missing_report_fails(tmp_path):
    with pytest.raises(KitError, match="run knage check first"):
        largest(tmp_path / "unseen_slow.csv", "error_pct")


def tables(tmp_path, corner, values, index_2=(1.0, 2.0)):
    folder = tmp_path / "tables" / corner
    folder.mkdir(parents=True, exist_ok=True)
    data = {"cell": "c", "corner": corner, "pins": {},
            "arcs": {"a": {"index_1": [0.1, 0.2], "index_2": list(index_2),
                           "tables": {"cell_rise": values, "cell_fall": [[1.0, 1.0], [1.0, 1.0]]}}}}
    (folder / "c.json").write_text(json.dumps(data))


def test_aged_range_by_hand(tmp_path):
    # aged minus fresh: cell_rise -0.01, +0.02, 0, +0.1 ns; cell_fall 0
    tables(tmp_path, "slow", [[1.0, 2.0], [3.0, 4.0]])
    tables(tmp_path, "slow_aged", [[0.99, 2.02], [3.0, 4.1]])
    least, greatest = aged_range(tmp_path, "slow_aged", "c", 1000.0)["a"]
    print(f"aged minus fresh {least:.3f} to {greatest:.3f} ps")
    assert least == pytest.approx(-10.0) and greatest == pytest.approx(100.0)


def test_aged_range_needs_one_grid(tmp_path):
    tables(tmp_path, "fast", [[1.0, 2.0], [3.0, 4.0]])
    tables(tmp_path, "fast_aged", [[1.0, 2.0], [3.0, 4.0]], index_2=(1.0, 3.0))
    with pytest.raises(KitError, match="grids differ"):
        aged_range(tmp_path, "fast_aged", "c", 1000.0)


UNSEEN = "cell,arc,table,slew_ns,load_pf,liberty_ns,ngspice_ns,error_pct,error_ps,status\n"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_unseen_worst_is_the_largest_share_of_its_bound(tmp_path, order):
    # 1.5 ps on 0.01 ns is 15 % but 0.75 of the 2 ps floor; 4 ps on 0.1 ns is 4 % and 0.8 of 5 ps
    rows = ["c,a,cell_rise,1,1,0.0115,0.01,15.0,1.5,pass\n", "c,a,cell_fall,1,1,0.104,0.1,4.0,4.0,pass\n"]
    write(tmp_path, UNSEEN + "".join(rows[index] for index in order), "unseen_slow.csv")
    worst = unseen_worst(tmp_path, "slow")[("c", "a")]
    print(f"order {order}: {worst}")
    assert worst.table == "cell_fall" and worst.value == pytest.approx(0.8) and worst.error_pct == 4.0


def test_unseen_report_without_reference_fails(tmp_path):
    write(tmp_path, "cell,arc,table,error_pct,error_ps\nc,a,cell_rise,1,1\n", "unseen_fast.csv")
    with pytest.raises(KitError, match="no column ngspice_ns"):
        unseen_worst(tmp_path, "fast")
