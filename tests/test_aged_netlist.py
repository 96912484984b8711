"""Aged netlists and their gate-source count"""

import math
import re
from pathlib import Path
from string import Template

import numpy as np
import pytest

from knage.kit import find_kit
from knage.netlist.aged import GateSourceMismatch, check_aged_pad, check_gate_sources, read_written, write_aged
from knage.netlist.cdl import cell_devices, read_cdl
from knage.netlist.flat import PMOS_KINDS, ShiftError, pad_devices, write_flat
from knage.netlist.spice import NetlistError
from knage.spice.engine import Engine, make_job

CASES = Path(__file__).parent / "cases"
TINY = CASES / "aged"
TINY_CDL = TINY / "tiny_driver.cdl"
OPERATING_POINT = CASES / "decks" / "aged_op.sp"
PADS = ["sg13g2_IOPadOut4mA", "sg13g2_IOPadOut30mA", "sg13g2_IOPadTriOut16mA",
        "sg13g2_IOPadInOut4mA", "sg13g2_IOPadInOut30mA", "sg13g2_IOPadIn"]
SEED = 11


@pytest.fixture(scope="module")
def kit():
    return find_kit(name="ihp-sg13g2")


def made_up_shifts(kit, cell: str, seed: int = SEED) -> dict[str, float]:
    """Shifts from 0 to 80 mV, one per pMOS, from a fixed seed."""
    _, devices = pad_devices(kit, cell)
    generator = np.random.default_rng(seed)
    return {device.name: float(generator.uniform(0.0, 0.08)) for device in devices if device.model in PMOS_KINDS}


def mismatch(path: Path, cell: str = "tiny_driver", cdl: Path = TINY_CDL) -> str:
    with pytest.raises(GateSourceMismatch) as caught:
        check_gate_sources(path, cell, cdl)
    print(f"{path.name} raised: {caught.value}")
    return str(caught.value)


# writer on the kit pads

@pytest.mark.parametrize("cell", PADS)
def test_one_gate_source_per_cdl_finger(kit, cell, tmp_path):
    shifts = made_up_shifts(kit, cell)
    cdl_pmos = [device for device in cell_devices(read_cdl(kit.io_cdl), kit.io_cdl, cell) if device.model in PMOS_KINDS]
    for transient in (True, False):
        path = write_aged(kit, cell, shifts, tmp_path, transient=transient)
        report = check_aged_pad(kit, path, cell)
        print(f"{path.name}: gate sources {report.sources}, CDL fingers {report.fingers} "
              f"on {len(cdl_pmos)} CDL pMOS, nMOS sources {report.nmos_sources}")
        assert path.parent.name == "typ_aged"
        assert path.name == (f"{cell}.sp" if transient else f"{cell}.dc.sp")
        assert sum(report.sources.values()) == len(shifts)
        assert report.sources == {kind: int(count) for kind, count in report.fingers.items() if count}
        assert report.nmos_sources == 0
    if cell == "sg13g2_IOPadOut30mA":
        assert len(shifts) == 38
        assert len(cdl_pmos) == 9


def test_fresh_netlist_fails_the_count(kit, tmp_path):
    path = write_flat(kit, "sg13g2_IOPadOut4mA", tmp_path)
    with pytest.raises(GateSourceMismatch) as caught:
        check_aged_pad(kit, path, "sg13g2_IOPadOut4mA")
    text = str(caught.value)
    print(text)
    assert text.count("no gate source") == 12
    assert "sg13_hv_pmos: 0 pMOS with one gate source, the CDL has 10 fingers" in text


def test_aged_lines_follow_the_fresh_lines(kit, tmp_path):
    cell = "sg13g2_IOPadOut30mA"
    shifts = made_up_shifts(kit, cell)
    for transient in (True, False):
        fresh = write_flat(kit, cell, tmp_path / "typ", transient=transient).read_text().splitlines()
        aged = write_aged(kit, cell, shifts, tmp_path, transient=transient).read_text().splitlines()

        # undo the gate sources by hand
        sources = {}
        undone = []
        for line in aged:
            if line.startswith("vnbti."):
                name, inner, net, dc, value = line.split()
                assert (name, inner, dc) == ("vnbti." + inner.removesuffix(".nbti_gate"), inner, "dc")
                sources[inner] = (net, float(value))
                continue
            if line.startswith("* aged:"):
                continue
            words = line.split(" ")
            if len(words) > 2 and words[2] in sources:
                words[2] = sources[words[2]][0]
            undone.append(" ".join(words))
        print(f"{cell} {'transient' if transient else 'dc'}: {len(sources)} sources, "
              f"{len(undone)} lines against {len(fresh)} fresh lines")
        assert undone == fresh
        assert {inner.removesuffix(".nbti_gate"): value for inner, (_, value) in sources.items()} == \
            pytest.approx(shifts, abs=1e-12)
        assert ("dantenna_notransit" in "\n".join(aged)) == transient


def test_gate_sits_above_its_net_in_ngspice(kit, tmp_path):
    cell = "sg13g2_IOPadOut4mA"
    shifts = made_up_shifts(kit, cell)
    device = "xgatelu.xpgate_levelup.xp_lvld_n_inv"
    netlist = write_aged(kit, cell, shifts, tmp_path, transient=False)
    net = next(line.split()[2] for line in netlist.read_text().splitlines() if line.startswith(f"vnbti.{device} "))
    deck = Template(OPERATING_POINT.read_text()).substitute(cell=cell, netlist=netlist)
    save = (f"v(xpad.{device}.nbti_gate)", f"v(xpad.{net})")
    with Engine(kit, tmp_path / "build", workers=1) as engine:
        result = engine.run([make_job(deck, f"aged op {cell}", {}, "op", save, "knage.extract.measure:sweep_end",
                                      names=save)])[0]
    raised = result[save[0]] - result[save[1]]
    print(f"{device}: gate {result[save[0]]:.6f} V, net {net} {result[save[1]]:.6f} V, "
          f"difference {raised * 1000:.4f} mV against {shifts[device] * 1000:.4f} mV")
    assert raised == pytest.approx(shifts[device], abs=1e-9)


# shift mapping errors

@pytest.mark.parametrize("change, message", [
    (lambda shifts: shifts.pop("xgatelu.xpgate_levelup.xp_lvld"),
     "xgatelu.xpgate_levelup.xp_lvld (sg13_hv_pmos) has no shift"),
    (lambda shifts: shifts.update({"xgatelu.xnothing": 0.01}), "xgatelu.xnothing is not a device of the cell"),
    (lambda shifts: shifts.update({"xnclamp.xclamp_g0": 0.01}), "xnclamp.xclamp_g0 is a sg13_hv_nmos"),
    (lambda shifts: shifts.update({"xpclamp.xclamp_g0_r0": -0.001}), "xpclamp.xclamp_g0_r0 has the negative shift"),
    (lambda shifts: shifts.update({"xpclamp.xclamp_g0_r0": math.nan}), "xpclamp.xclamp_g0_r0 has the shift nan"),
    (lambda shifts: shifts.update({"xpclamp.xclamp_g0_r0": math.inf}), "xpclamp.xclamp_g0_r0 has the shift inf"),
    (lambda shifts: shifts.update({"xpclamp.xclamp_g0_r0": "0.02"}), "xpclamp.xclamp_g0_r0 has the shift '0.02'"),
    (lambda shifts: shifts.update({"xpclamp.xclamp_g0_r0": True}), "xpclamp.xclamp_g0_r0 has the shift True"),
])
def test_bad_shift_mapping_fails(kit, tmp_path, change, message):
    cell = "sg13g2_IOPadOut4mA"
    shifts = made_up_shifts(kit, cell)
    change(shifts)
    with pytest.raises(ShiftError) as caught:
        write_aged(kit, cell, shifts, tmp_path)
    print(caught.value)
    assert str(caught.value).startswith(f"{cell}: ")
    assert message in str(caught.value)
    assert not (tmp_path / "typ_aged" / f"{cell}.sp").exists()


def test_zero_shift_is_written(kit, tmp_path):
    cell = "sg13g2_IOPadIn"
    shifts = {name: 0.0 for name in made_up_shifts(kit, cell)}
    path = write_aged(kit, cell, shifts, tmp_path)
    lines = [line for line in path.read_text().splitlines() if line.startswith("vnbti.")]
    print("\n".join(lines))
    assert len(lines) == 2
    assert all(line.endswith(" dc 0") for line in lines)


def test_numpy_shifts_are_written(kit, tmp_path):
    cell = "sg13g2_IOPadIn"
    shifts = {name: np.float32(0.025) for name in made_up_shifts(kit, cell)}
    path = write_aged(kit, cell, shifts, tmp_path)
    values = [float(line.split()[-1]) for line in path.read_text().splitlines() if line.startswith("vnbti.")]
    print(f"{path.name}: {values}")
    assert values == pytest.approx([0.025, 0.025], abs=1e-9)
    check_aged_pad(kit, path, cell)


# count on hand-written netlists

def test_tiny_aged_netlist_passes():
    report = check_gate_sources(TINY / "tiny_aged.sp", "tiny_driver", TINY_CDL)
    print(f"tiny_driver: sources {report.sources}, CDL fingers {report.fingers}")
    assert report.sources == {"sg13_lv_pmos": 1, "sg13_hv_pmos": 3}
    assert report.fingers == {"sg13_lv_pmos": 1.0, "sg13_hv_pmos": 3.0}


def test_missing_source_fails():
    text = mismatch(TINY / "tiny_aged_missing.sp")
    assert "xdrv.xp1 (sg13_hv_pmos, line 8): no gate source" in text
    assert "sg13_hv_pmos: 2 pMOS with one gate source, the CDL has 3 fingers" in text


def test_sources_in_series_fail():
    text = mismatch(TINY / "tiny_aged_series.sp")
    assert "xdrv.xp2 (sg13_hv_pmos, line 12): 2 gate sources in series (vnbti.xdrv.xp2, vnbti.xdrv.xp2.extra)" in text
    assert "sg13_hv_pmos: 2 pMOS with one gate source" in text


def test_repeated_source_fails():
    text = mismatch(TINY / "tiny_aged_repeated.sp")
    assert "xdrv.xp2 (sg13_hv_pmos, line 12): node xdrv.xp2.nbti_gate carries 2 sources in parallel" in text
    assert "sg13_hv_pmos: 2 pMOS with one gate source" in text


def test_source_on_nmos_fails():
    text = mismatch(TINY / "tiny_aged_nmos.sp")
    assert "xdrv.xn0 (sg13_hv_nmos, line 13): gate source on an nMOS (vnbti.xdrv.xn0)" in text
    assert "pMOS with one gate source" not in text


def test_kind_one_short_fails():
    text = mismatch(TINY / "tiny_aged_short.sp")
    assert text.splitlines()[1:] == ["sg13_hv_pmos: 2 pMOS with one gate source, the CDL has 3 fingers"]


def test_kind_one_over_fails(tmp_path):
    extra = tmp_path / "tiny_aged_over.sp"
    text = (TINY / "tiny_aged.sp").read_text().replace(".ends tiny_driver", (
        "vnbti.xdrv.xp3 xdrv.xp3.nbti_gate ngate dc 0.03\n"
        "xdrv.xp3 iovdd xdrv.xp3.nbti_gate pad iovdd sg13_hv_pmos l=0.5um w=7.0um\n.ends tiny_driver"))
    extra.write_text(text)
    assert mismatch(extra).splitlines()[1:] == ["sg13_hv_pmos: 4 pMOS with one gate source, the CDL has 3 fingers"]


def test_stray_source_fails(tmp_path):
    stray = tmp_path / "tiny_aged_stray.sp"
    stray.write_text((TINY / "tiny_aged.sp").read_text().replace(
        ".ends tiny_driver", "vnbti.xdrv.xp9 pad iovdd dc 0.03\n.ends tiny_driver"))
    text = mismatch(stray)
    assert "vnbti.xdrv.xp9 (line 15): source in series with no MOS gate" in text


def test_misnamed_source_fails(tmp_path):
    misnamed = tmp_path / "tiny_aged_misnamed.sp"
    misnamed.write_text((TINY / "tiny_aged.sp").read_text().replace("vnbti.xdrv.xp0 ", "vnbti.xdrv.xp1x "))
    text = mismatch(misnamed)
    assert "xdrv.xp0 (sg13_hv_pmos, line 7): gate source named vnbti.xdrv.xp1x, expected vnbti.xdrv.xp0" in text


def test_missing_source_on_a_kit_pad_fails(kit, tmp_path):
    cell = "sg13g2_IOPadOut30mA"
    path = write_aged(kit, cell, made_up_shifts(kit, cell), tmp_path)
    lines = path.read_text().splitlines()
    dropped = next(index for index, line in enumerate(lines) if line.startswith("vnbti.xpclamp."))
    device = lines[dropped].split()[0].removeprefix("vnbti.")
    net = lines[dropped].split()[2]
    lines[dropped + 1] = lines[dropped + 1].replace(f" {device}.nbti_gate ", f" {net} ")
    del lines[dropped]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(GateSourceMismatch) as caught:
        check_aged_pad(kit, path, cell)
    print(caught.value)
    assert f"{device} (sg13_hv_pmos, line {dropped + 1}): no gate source" in str(caught.value)
    assert "sg13_hv_pmos: 35 pMOS with one gate source, the CDL has 36 fingers" in str(caught.value)


# unreadable inputs

def test_garbled_source_line_fails():
    with pytest.raises(NetlistError) as caught:
        check_gate_sources(TINY / "tiny_aged_garbled.sp", "tiny_driver", TINY_CDL)
    print(caught.value)
    expected = r"tiny_aged_garbled\.sp:6: vnbti\.xdrv\.xp0: can't read the voltage source line"
    assert re.search(expected, str(caught.value))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="absent.sp: can't read netlist"):
        check_gate_sources(tmp_path / "absent.sp", "tiny_driver", TINY_CDL)


def test_missing_cell_fails():
    with pytest.raises(NetlistError, match=r"tiny_aged\.sp: 0 subcircuits named tiny_other"):
        read_written(TINY / "tiny_aged.sp", "tiny_other")


def test_cell_missing_from_cdl_fails(tmp_path):
    lonely = tmp_path / "tiny_lonely.sp"
    lonely.write_text((TINY / "tiny_aged.sp").read_text().replace("tiny_driver", "tiny_lonely"))
    with pytest.raises(NetlistError, match=r"tiny_driver\.cdl: cell tiny_lonely not found"):
        check_gate_sources(lonely, "tiny_lonely", TINY_CDL)
