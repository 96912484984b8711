"""CDL cross-check tests"""

from pathlib import Path

import pytest

from knage.kit import KitError, find_kit
from knage.netlist.cdl import (DIFFERENCES_FILE, MOS_KINDS, CdlError, CdlMismatch, check_files, check_pad,
                               compare_devices, compare_files, format_report, load_differences)
from knage.netlist.spice import Device, NetlistError

CASES = Path(__file__).parent / "cases" / "cdl"
TINY_SPICE = CASES / "tiny.sp"
TINY_CDL = CASES / "tiny.cdl"
PADS = ["sg13g2_IOPadOut4mA", "sg13g2_IOPadOut30mA", "sg13g2_IOPadTriOut16mA",
        "sg13g2_IOPadInOut4mA", "sg13g2_IOPadInOut30mA", "sg13g2_IOPadIn"]


@pytest.fixture
def kit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    return find_kit()


def mismatch_text(spice: Path, cdl: Path, known=()) -> str:
    with pytest.raises(CdlMismatch) as caught:
        check_files(spice, cdl, "tiny_pad", list(known))
    print(f"{spice.name} against {cdl.name} raised: {caught.value}")
    return str(caught.value)


# kit pads

@pytest.mark.parametrize("cell", PADS)
def test_kit_pad_matches_cdl(kit, cell):
    report = check_pad(kit, cell)
    known = ", ".join(row.kind for row in report.differences) or "none"
    print(f"{cell}: nMOS fingers {report.nmos_fingers[0]:g}/{report.nmos_fingers[1]:g}, "
          f"pMOS fingers {report.pmos_fingers[0]:g}/{report.pmos_fingers[1]:g} (SPICE/CDL), "
          f"known differences {known}")
    assert report.nmos_fingers[0] == report.nmos_fingers[1] > 0
    assert report.pmos_fingers[0] == report.pmos_fingers[1] > 0
    for row in report.rows:
        if row.kind in MOS_KINDS:
            assert row.status == "match", row
    assert {row.kind for row in report.differences} <= {"dantenna", "dpantenna"}
    assert "| Kind | SPICE count | CDL count |" in format_report(report)


def test_kit_differences_carry_reasons():
    known = load_differences(DIFFERENCES_FILE)
    print(f"{DIFFERENCES_FILE.name}: {len(known)} known differences")
    assert known
    assert all(entry.reason for entry in known)
    assert {entry.cell for entry in known} <= set(PADS)


def test_unknown_kit_name_fails():
    print("find_kit(name='nokit')")
    with pytest.raises(KitError, match="nokit"):
        find_kit(name="nokit")


# hand-written pair

def test_tiny_pair_matches():
    report = check_files(TINY_SPICE, TINY_CDL, "tiny_pad", [])
    print(format_report(report))
    assert report.differences == []
    assert report.row("sg13_hv_nmos").spice.count == report.row("sg13_hv_nmos").cdl.count == 3
    assert report.row("rppd").status == "match"
    assert report.row("ptap1").status == "not compared"
    assert report.row("ptap1").cdl.count == 2
    assert report.nmos_fingers == (4, 4)
    assert report.pmos_fingers == (1, 1)


def test_missing_finger_fails():
    text = mismatch_text(CASES / "tiny_missing_finger.sp", TINY_CDL)
    assert "tiny_pad sg13_hv_nmos differs" in text
    assert "SPICE (count 2, W 8.8 um, L 1.2 um) against CDL (count 3, W 13.2 um, L 1.8 um)" in text


def test_one_percent_width_fails():
    text = mismatch_text(CASES / "tiny_wide.sp", TINY_CDL)
    assert "tiny_pad sg13_hv_nmos differs" in text
    assert "W 13.244 um" in text


def test_unknown_kind_fails():
    text = mismatch_text(TINY_SPICE, CASES / "tiny_unknown.cdl")
    assert "tiny_pad tiny_esd unknown kind" in text


def test_listed_difference_passes():
    known = load_differences(CASES / "tiny_antenna_listed.toml")
    report = check_files(TINY_SPICE, CASES / "tiny_antenna.cdl", "tiny_pad", known)
    print(format_report(report))
    assert report.row("dantenna").status == "known difference"
    assert "| dantenna | 2 | 2 | 2.2912 um2 | 2.5924 um2 | known difference |" in format_report(report)


def test_unlisted_difference_fails():
    text = mismatch_text(TINY_SPICE, CASES / "tiny_antenna.cdl")
    assert "tiny_pad dantenna differs" in text


def test_changed_listed_difference_fails():
    known = load_differences(CASES / "tiny_antenna_changed.toml")
    text = mismatch_text(TINY_SPICE, CASES / "tiny_antenna.cdl", known)
    assert "tiny_pad dantenna differs" in text
    assert "listed as a kit difference" in text


# relative limit of 1e-9

def clamp(width_um: float) -> list[Device]:
    return [Device("mn0", ["pad", "gate", "iovss", "sub!"], "sg13_hv_nmos",
                   {"w": f"{width_um!r}u", "l": "0.6u", "ng": "1"})]


@pytest.mark.parametrize("offset, status", [(2e-9, "differs"), (0.5e-9, "match")])
@pytest.mark.parametrize("larger", ["spice", "cdl"])
def test_relative_limit(offset, status, larger):
    wide = clamp(4.4 * (1 + offset))
    narrow = clamp(4.4)
    spice, cdl = (wide, narrow) if larger == "spice" else (narrow, wide)
    report = compare_devices("limit", spice, Path("limit.sp"), cdl, Path("limit.cdl"), [])
    print(f"W offset {offset:g} on the {larger} side: {report.row('sg13_hv_nmos').status}")
    assert report.row("sg13_hv_nmos").status == status


# bad input

@pytest.mark.parametrize("name, field", [("tiny_garbled.cdl", "2 nodes"), ("tiny_bad_letter.cdl", "qn0"),
                                         ("tiny_bad_width.cdl", "w=4,75u"), ("tiny_no_width.cdl", "no w")])
def test_garbled_cdl_fails(name, field):
    with pytest.raises(NetlistError) as caught:
        compare_files(TINY_SPICE, CASES / name, "tiny_pad", [])
    print(f"{name}: {caught.value}")
    assert name in str(caught.value)
    assert field in str(caught.value).lower()


def test_missing_cdl_fails():
    path = CASES / "absent.cdl"
    with pytest.raises(NetlistError) as caught:
        compare_files(TINY_SPICE, path, "tiny_pad", [])
    print(f"absent.cdl: {caught.value}")
    assert str(path) in str(caught.value)


def test_cell_absent_from_cdl_fails():
    with pytest.raises(CdlError) as caught:
        compare_files(TINY_SPICE, TINY_CDL, "tiny_filler", [])
    print(f"tiny_filler: {caught.value}")
    assert "tiny_filler" in str(caught.value) and "tiny.cdl" in str(caught.value)


def test_difference_without_reason_fails():
    with pytest.raises(CdlError) as caught:
        load_differences(CASES / "tiny_no_reason.toml")
    print(f"tiny_no_reason.toml: {caught.value}")
    assert "tiny_no_reason.toml" in str(caught.value) and "reason" in str(caught.value)


def test_missing_difference_list_fails():
    path = CASES / "absent.toml"
    with pytest.raises(CdlError) as caught:
        load_differences(path)
    print(f"absent.toml: {caught.value}")
    assert str(path) in str(caught.value)
