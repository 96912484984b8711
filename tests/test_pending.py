"""Pending list rules"""

import pytest

from knage.checks.pending import PendingError, check_file, main

PROJECT_LIST = "signoff/pending"


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_project_list_holds_no_gate():
    print("checking", PROJECT_LIST)
    assert main([PROJECT_LIST]) == 0


@pytest.mark.parametrize("row", [
    "knage:arcs:sg13g2_IOPadOut4mA/typ/delay/c2p-pad/rise  slow",
    "knage:reference  median too high",
    "gate:unseen  worst 7 %",
    "knage:gate:kit_median  31 %",
])
def test_gate_rows_fail(tmp_path, row):
    print("row", row)
    with pytest.raises(PendingError, match="accuracy gate"):
        check_file(write(tmp_path, row + "\n"))


@pytest.mark.parametrize("row", [
    "part:unseen-points  worst 7 %",
    "case:kit-median  median error 31 % on cell_fall",
    "part:timed-paths  pad-out path misses by 12 %",
    "part:pad-ring  the whole path is 11.5 % slow",
    "part:signoff-arcs  cell_rise fails at 2 pF",
    "part:ibis  not built yet; the unseen point at 2 pF is 40 ps off",
    "case:kit-tables  reference check exceeds the bound",
    "knage:liberty  tool: unseen points worst 6 %",
])
def test_gate_under_another_name_fails(tmp_path, row):
    print("row", row)
    with pytest.raises(PendingError, match="accuracy gate") as caught:
        check_file(write(tmp_path, row + "\n"))
    print(f"  raised: {caught.value}")


@pytest.mark.parametrize("row", [
    "part:sta-paths  not built yet: pad-out, board and pad-in path timed in OpenSTA",
    "part:ibis  not built yet: playback on loads the fit never saw, unseen by the fit",
    "case:thick-oxide-shift  not built yet (ageing engine): in the engine, the hand-computed reference and the report",
    "part:corner-slow  not built yet: mos_ss, vdd 1.08 V, iovdd 3.0 V, 125 C",
])
def test_gate_subject_without_a_miss_passes(tmp_path, row):
    print("row", row)
    assert len(check_file(write(tmp_path, row + "\n"))) == 1


def test_left_out_cell_needs_its_error(tmp_path):
    good = "knage:liberty:sg13g2_IOPadOut30mA/typ/present  left out: unseen worst 6.2 % on cell_rise\n"
    assert len(check_file(write(tmp_path, good))) == 1
    with pytest.raises(PendingError, match="measured error"):
        check_file(write(tmp_path, "knage:liberty:sg13g2_IOPadOut30mA/typ/present  left out\n"))


def test_tool_rows_and_own_rows(tmp_path):
    text = "part:ibis  not built yet\nknage:liberty  tool: reads X wrongly\n"
    assert [row.key for row in check_file(write(tmp_path, text))] == ["part:ibis", "knage:liberty"]
    with pytest.raises(PendingError, match="tool:"):
        check_file(write(tmp_path, "knage:liberty  reads X wrongly\n"))


@pytest.mark.parametrize("text, message", [
    ("part:ibis\n", "no reason"),
    ("ibis  not built\n", "NAME:CHECK"),
    ("other:part  x\n", "unknown row kind"),
    ("part:ibis  a\npart:ibis  b\n", "twice"),
])
def test_garbled_rows_fail(tmp_path, text, message):
    with pytest.raises(PendingError, match=message):
        check_file(write(tmp_path, text))


def test_missing_list_fails(tmp_path):
    with pytest.raises(PendingError, match="can't read"):
        check_file(tmp_path / "absent")


def test_left_out_arc_rows(tmp_path):
    from knage.checks.pending import left_out_arcs

    good = ("arc:sg13g2_IOPadIn/typ/pad_p2c  left out: kit median of cell_rise 67.7 % against 25 %\n"
            "arc:sg13g2_IOPadIn/typ_aged/pad_p2c  left out: kit median of cell_rise 67.7 %\n")
    path = write(tmp_path, good)
    print(left_out_arcs(path, "typ"))
    assert list(left_out_arcs(path, "typ")) == [("sg13g2_IOPadIn", "pad_p2c")]
    assert list(left_out_arcs(path, "typ_aged")) == [("sg13g2_IOPadIn", "pad_p2c")]
    for text, message in (("arc:sg13g2_IOPadIn/typ/pad_p2c  left out\n", "measured error"),
                          ("arc:sg13g2_IOPadIn/pad_p2c  left out: 67 %\n", "CELL/CORNER/ARC")):
        with pytest.raises(PendingError, match=message):
            check_file(write(tmp_path, text))


def test_tool_rows_on_signoff_arcs_items(tmp_path):
    good = ("knage:arcs:sg13g2_IOPadInOut4mA/typ*/slew/*  tool: sign-off places the load index as an external "
            "capacitor on top of the pad pin's 128 fF; its slews read 5.9 to 10.6 % above the table\n")
    assert len(check_file(write(tmp_path, good))) == 1
    for text in ("knage:arcs:sg13g2_IOPadInOut4mA/typ/slew/*  its slews read 5.9 % above the table\n",
                 "knage:arcs:sg13g2_IOPadInOut4mA/typ/slew/*  tool: the unseen points miss by 6 %\n"):
        print("row", text.strip())
        with pytest.raises(PendingError, match="accuracy gate"):
            check_file(write(tmp_path, text))


def test_ibis_miss_rows(tmp_path):
    from knage.checks.pending import missed_ibis_edges

    good = ("ibis:sg13g2_IOPadOut30mA/falling  left out: misses playback, worst slew -6.12 % (-86.8 ps) at min aged "
            "into c_2p\n")
    path = write(tmp_path, good)
    print(missed_ibis_edges(path))
    assert list(missed_ibis_edges(path)) == [("sg13g2_IOPadOut30mA", "falling")]
    for text, message in (("ibis:sg13g2_IOPadOut30mA/falling  left out: misses playback\n", "measured error"),
                          ("ibis:sg13g2_IOPadOut30mA/falling  misses playback: 6.1 %\n", "left out"),
                          ("ibis:sg13g2_IOPadOut30mA  misses: 6 %\n", "CELL/EDGE"),
                          ("ibis:sg13g2_IOPadOut30mA/up  misses: 6 %\n", "CELL/EDGE")):
        with pytest.raises(PendingError, match=message):
            check_file(write(tmp_path, text))


def test_calculator_miss_rows(tmp_path):
    from knage.checks.pending import calculator_misses

    good = ("calc:sg13g2_IOPadOut30mA/rising  misses: worst delay -6.21 % (-80.9 ps) at max fresh into c_small; "
            "6 of 60 figures past 5 % or 2 ps\n"
            "calc-aged:sg13g2_IOPadOut30mA/falling  misses: worst shift +40.00 % (+4.1 ps) at typ aged into c_large; "
            "2 of 15 figures past 5 % or 2 ps\n")
    path = write(tmp_path, good)
    assert sorted(calculator_misses(path)) == [("calc", "sg13g2_IOPadOut30mA", "rising"),
                                               ("calc-aged", "sg13g2_IOPadOut30mA", "falling")]
    for text, message in (("calc:sg13g2_IOPadOut30mA/rising  misses the transistor pad\n", "measured error"),
                          ("calc-sta:sg13g2_IOPadOut30mA/rising  worst delay 6.1 %\n", "'misses'"),
                          ("calc:sg13g2_IOPadOut30mA  misses: 6 %\n", "CELL/EDGE"),
                          ("calc-other:sg13g2_IOPadOut30mA/rising  misses: 6 %\n", "unknown row kind")):
        print("row", text.strip())
        with pytest.raises(PendingError, match=message):
            check_file(write(tmp_path, text))
