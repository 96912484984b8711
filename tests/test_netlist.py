"""Flat pad netlists"""

import re

import pytest

from knage.kit import KitError, find_kit
from knage.netlist.flat import ANTENNA_COPY, antenna_copy, pad_devices, render, write_flat
from knage.netlist.spice import NetlistError, read_subckts, si_value

KIT = "ihp-sg13g2"


@pytest.fixture(scope="module")
def kit():
    return find_kit(name=KIT)


def test_wrong_kit_name_fails():
    with pytest.raises(KitError, match="nokit"):
        find_kit(name="nokit")


def test_missing_kit_files_fail(tmp_path):
    with pytest.raises(KitError, match="lacks"):
        find_kit(root=tmp_path, name=KIT)


def test_hierarchical_names_and_ports(kit):
    ports, devices = pad_devices(kit, "sg13g2_IOPadOut4mA")
    print(f"{len(devices)} devices, ports {ports}")
    assert ports == ["vss", "vdd", "iovss", "iovdd", "c2p", "pad"]
    names = {device.name for device in devices}
    assert "xgatelu.xpgate_levelup.xp_lvld_n_inv" in names
    assert len(names) == len(devices)


def test_substrate_tied_to_iovss(kit, tmp_path):
    path = write_flat(kit, "sg13g2_IOPadIn", tmp_path)
    text = path.read_text()
    assert "sub!" not in text.split(".subckt sg13g2_IOPadIn", 1)[1]
    resistor = next(line for line in text.splitlines() if line.startswith("xleveldown.xsecondprot.xr "))
    print(resistor)
    assert resistor.split()[3] == "iovss"


def test_antenna_copy_drops_only_transit_time(kit):
    lines = antenna_copy(kit)
    kit_text = (kit.models_dir / "diodes.lib").read_text()
    for name in ("darea", "dperim", "dcorner"):
        copy = next(line for line in lines if line.startswith(f".model {name}_notransit"))
        original = re.search(rf"^\.MODEL {name} D \((.*)\)", kit_text, re.MULTILINE).group(1)
        pairs = r"(\w+)\s*=\s*([^\s)]+)"
        wanted = [item for item in re.findall(pairs, original) if item[0].lower() != "tt"]
        assert re.findall(pairs, copy) == wanted
        assert not re.search(r"\btt\s*=", copy)


def test_transient_and_dc_flavours(kit):
    ports, devices = pad_devices(kit, "sg13g2_IOPadOut4mA")
    transient = render("sg13g2_IOPadOut4mA", ports, devices, kit, transient=True)
    direct = render("sg13g2_IOPadOut4mA", ports, devices, kit, transient=False)
    copies = [line for line in transient.splitlines() if line.startswith("x") and f" {ANTENNA_COPY} " in line]
    originals = [line for line in direct.splitlines() if line.startswith("x") and " dantenna " in line]
    print(f"{len(copies)} antenna instances copied")
    assert ANTENNA_COPY not in direct
    assert len(copies) == len(originals) == 3


def test_unknown_cell_fails(kit):
    with pytest.raises(NetlistError, match="not found"):
        pad_devices(kit, "sg13g2_IOPadNothing")


@pytest.mark.parametrize("text, message", [
    (".subckt a x\nm1 x\n.ends\n", "can't read"),
    (".subckt a x\nx1 x b\n", "no .ends"),
    ("+ w=1\n", "continuation"),
    ("x1 a b c\n", "outside"),
])
def test_garbled_netlists_fail(tmp_path, text, message):
    path = tmp_path / "bad.sp"
    path.write_text(text)
    with pytest.raises(NetlistError, match=message):
        read_subckts(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="can't read"):
        read_subckts(tmp_path / "absent.sp")


@pytest.mark.parametrize("text, value", [("0.45um", 0.45e-6), ("300.0n", 300e-9), ("2", 2.0), ("1meg", 1e6)])
def test_si_values(text, value):
    assert si_value(text) == pytest.approx(value)


@pytest.mark.parametrize("line", ["MP0 o vdd sg13_lv_pmos", "DD0 a dantenna"])
def test_device_with_too_few_nodes_fails(tmp_path, line):
    path = tmp_path / "short.cdl"
    path.write_text(f".SUBCKT a o vdd\n{line}\n.ENDS\n")
    with pytest.raises(NetlistError, match="can't read instance"):
        read_subckts(path, cdl=True)
