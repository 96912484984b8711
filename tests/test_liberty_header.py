"""Liberty reader tests"""

import os
import re
from pathlib import Path

import numpy as np
import pytest

from knage.kit import KIT_NAME, find_kit
from knage.liberty import header as reader
from knage.liberty.header import LibertyError, read_cell, read_header, read_pin_capacitance, read_timing
from knage.liberty.model import Table, unit_scale

CASES = Path(__file__).parent / "cases" / "liberty"
SMALL = CASES / "small_pad.lib"
KIT_TYP_STEM = "sg13g2_io_typ_1p2V_3p3V_25C"
NUMBER_FIELDS = reader.THRESHOLD_FIELDS + reader.NOMINAL_FIELDS


@pytest.fixture(scope="module")
def kit_typ() -> Path:
    path = find_kit(name=KIT_NAME).io_liberty(KIT_TYP_STEM)
    assert path.is_file(), f"kit Liberty {path} is missing"
    return path


# Units

@pytest.mark.parametrize("text, base, expected", [
    ("1ns", "s", 1e-9), ("1ps", "s", 1e-12), ("100ps", "s", 1e-10), ("1kohm", "ohm", 1e3),
    ("1ohm", "ohm", 1.0), ("1uA", "A", 1e-6), ("1mA", "A", 1e-3), ("1pW", "W", 1e-12), ("1nW", "W", 1e-9),
    ("1V", "V", 1.0), ("1mV", "V", 1e-3), ("1pf", "f", 1e-12), ("1ff", "f", 1e-15),
])
def test_unit_scale(text, base, expected):
    print(f"case: unit {text}")
    assert unit_scale(text, base) == pytest.approx(expected, rel=1e-12, abs=0)


@pytest.mark.parametrize("text, base", [
    ("ns", "s"), ("1xs", "s"), ("1nA", "s"), ("1 fortnight", "s"), ("1Mohm", "ohm"), ("", "V"), ("-1ns", "s"),
])
def test_unit_scale_refuses(text, base):
    print(f"case: unit {text!r} refused")
    with pytest.raises(ValueError):
        unit_scale(text, base)


# Header of the test library

def test_small_header():
    print("case: header of the test library")
    header = read_header(SMALL)
    assert header.library == "small_pad"
    assert header.delay_model == "table_lookup"
    assert header.time_unit == "1ps"
    assert header.time_unit_seconds == pytest.approx(1e-12, rel=1e-12, abs=0)
    assert header.capacitive_load_unit == (1.0, "ff")
    assert header.capacitance_unit_farads == pytest.approx(1e-15, rel=1e-12, abs=0)
    assert header.voltage_unit == "1V"
    assert header.current_unit == "1mA"
    assert header.pulling_resistance_unit == "1ohm"
    assert header.leakage_power_unit == "1nW"
    assert header.input_threshold_pct_rise == 45
    assert header.input_threshold_pct_fall == 55
    assert header.output_threshold_pct_rise == 40
    assert header.output_threshold_pct_fall == 60
    assert header.slew_lower_threshold_pct_rise == 20
    assert header.slew_lower_threshold_pct_fall == 30
    assert header.slew_upper_threshold_pct_rise == 80
    assert header.slew_upper_threshold_pct_fall == 70
    assert header.slew_derate_from_library == 0.5
    assert (header.nom_process, header.nom_temperature, header.nom_voltage) == (1, 27, 1.25)
    assert header.voltage_maps == {"vdd": 1.25, "iovdd": 3.1, "iovss": 0, "vss": 0}
    assert list(header.voltage_maps) == ["vdd", "iovdd", "iovss", "vss"]
    assert header.input_voltages == {
        "pad": {"vih": 2.1, "vil": 0.8, "vimax": 3.4, "vimin": -0.3},
        "core": {"vih": 0.9, "vil": 0.35, "vimax": 1.35, "vimin": -0.1},
    }
    assert header.output_voltages == {
        "pad": {"voh": 2.7, "vol": 0.4, "vomax": 3.2, "vomin": -0.2},
        "core": {"voh": 1.1, "vol": 0.15, "vomax": 1.3, "vomin": -0.05},
    }
    assert header.source == str(SMALL)


# Bad input files

@pytest.mark.parametrize("name, field", [
    ("garbled.lib", "not a parsable Liberty file"),
    ("missing_field.lib", "output_threshold_pct_fall"),
    ("bad_unit.lib", "time_unit"),
    ("no_such_file.lib", "can't read the file"),
])
def test_bad_file(name, field):
    print(f"case: {name} refused")
    with pytest.raises(LibertyError, match=re.escape(field)) as caught:
        read_header(CASES / name)
    assert name in str(caught.value)


def test_thresholds_keep_each_edge_and_kind():
    # Every threshold of the test library differs from its partner of the other edge or kind
    thresholds = read_header(SMALL).thresholds()
    print("thresholds", thresholds)
    assert thresholds == {"input_rise": 45, "input_fall": 55, "output_rise": 40, "output_fall": 60,
                          "slew_lower_rise": 20, "slew_upper_rise": 80, "slew_lower_fall": 30, "slew_upper_fall": 70}


def test_garbled_table():
    print("case: garbled table row refused")
    path = CASES / "bad_table.lib"
    with pytest.raises(LibertyError, match="rise_transition values") as caught:
        read_timing(path, "toy_out")
    assert path.name in str(caught.value)


def _drop_lines(tmp_path, pattern: str) -> Path:
    text = SMALL.read_text()
    kept = [line for line in text.splitlines() if not re.match(pattern, line)]
    assert len(kept) < len(text.splitlines()), f"pattern {pattern} removed nothing"
    path = tmp_path / "dropped.lib"
    path.write_text("\n".join(kept) + "\n")
    return path


@pytest.mark.parametrize("field", list(reader.UNIT_FIELDS) + list(NUMBER_FIELDS)
                         + ["delay_model", "capacitive_load_unit", "voltage_map"])
def test_missing_header_field(tmp_path, field):
    print(f"case: header without {field}")
    path = _drop_lines(tmp_path, rf"\s*{field}\s*[:(]")
    with pytest.raises(LibertyError, match=rf"{re.escape(str(path))}: .*{field}"):
        read_header(path)


@pytest.mark.parametrize("key", reader.INPUT_VOLTAGE_KEYS + reader.OUTPUT_VOLTAGE_KEYS)
def test_missing_voltage_group_key(tmp_path, key):
    print(f"case: voltage group without {key}")
    path = _drop_lines(tmp_path, rf"\s*{key}\s*:")
    with pytest.raises(LibertyError, match=rf"{re.escape(str(path))}: .*_voltage \(pad\) lacks {key}"):
        read_header(path)


@pytest.mark.parametrize("kind", ["input_voltage", "output_voltage"])
def test_missing_voltage_groups(tmp_path, kind):
    print(f"case: header without {kind} groups")
    text = re.sub(rf"\n  {kind} \(\w+\) {{.*?\n  }}", "", SMALL.read_text(), flags=re.DOTALL)
    path = tmp_path / "no_groups.lib"
    path.write_text(text)
    with pytest.raises(LibertyError, match=f"lacks {kind}"):
        read_header(path)


@pytest.mark.parametrize("old, new, field", [
    ("nom_voltage : 1.25;", 'nom_voltage : "high";', "nom_voltage"),
    ("capacitive_load_unit (1,ff);", "capacitive_load_unit (1,lightyear);", "capacitive_load_unit"),
    ('leakage_power_unit : "1nW";', 'leakage_power_unit : "1pJ";', "leakage_power_unit"),
    ("voltage_map (vss, 0);", "voltage_map (vdd, 0.9);", "two voltage_map entries for vdd"),
])
def test_bad_header_value(tmp_path, old, new, field):
    print(f"case: bad value for {field}")
    text = SMALL.read_text()
    assert old in text
    path = tmp_path / "bad_value.lib"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(LibertyError, match=rf"{re.escape(str(path))}: .*{field}"):
        read_header(path)


# Timing tables of the test library

def test_table_index_own_and_template():
    print("case: tables use their own index, else the template index")
    arcs = read_timing(SMALL, "toy_out")
    assert list(arcs) == [("c2p", "pad", "combinational")]
    arc = arcs["c2p", "pad", "combinational"]
    assert arc.timing_sense == "positive_unate"
    assert list(arc.tables) == ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
    assert arc.tables["cell_rise"] == Table([20, 80], [150, 300, 600], [[11, 12, 14], [15, 17, 20]])
    assert arc.tables["cell_fall"] == Table([10, 100], [100, 200, 400], [[31, 32, 34], [35, 37, 40]])
    assert arc.tables["fall_transition"].values[1, 2] == 50
    assert isinstance(arc.tables["rise_transition"].values, np.ndarray)


def test_template_with_load_first():
    print("case: template with the load as variable_1 is transposed")
    arc = read_timing(SMALL, "toy_swapped")["c2p", "pad", "combinational"]
    assert arc.tables["cell_rise"] == Table([10, 100], [100, 200, 400], [[1, 3, 5], [2, 4, 6]])


def test_three_state_keys():
    print("case: arcs keyed by related pin, pin and timing type")
    arcs = read_timing(SMALL, "toy_tri")
    assert set(arcs) == {("c2p", "pad", "combinational"), ("c2p_en", "pad", "three_state_enable")}
    assert arcs["c2p_en", "pad", "three_state_enable"].tables["cell_rise"].values[1, 0] == 10


def test_pin_capacitance():
    print("case: pin capacitance")
    assert read_pin_capacitance(SMALL, "toy_out") == {"c2p": 12.5}
    assert read_pin_capacitance(SMALL, "toy_swapped") == {"c2p": 7}
    assert read_pin_capacitance(SMALL, "toy_tri") == {}


def test_read_cell():
    print("case: whole cell")
    cell = read_cell(SMALL, "toy_out")
    assert cell.area == 900
    assert cell.pg_pins == {"iovdd": ("primary_power", "iovdd"), "iovss": ("primary_ground", "iovss")}
    pad, c2p = cell.pins
    assert (pad.name, pad.direction, pad.is_pad, pad.function, pad.drive_current) == ("pad", "output", True, "c2p", 8)
    assert (pad.output_voltage, pad.related_power_pin, pad.related_ground_pin) == ("pad", "iovdd", "iovss")
    assert pad.max_capacitance == 1500 and pad.capacitance is None
    assert pad.timing == list(read_timing(SMALL, "toy_out").values())
    assert (c2p.name, c2p.direction, c2p.is_pad) == ("c2p", "input", False)
    assert (c2p.input_voltage, c2p.capacitance) == ("core", 12.5)


@pytest.mark.parametrize("function", [read_timing, read_pin_capacitance, read_cell])
def test_missing_cell(function):
    print(f"case: {function.__name__} of a missing cell")
    with pytest.raises(LibertyError, match=rf"{re.escape(str(SMALL))}: cell toy_none not found"):
        function(SMALL, "toy_none")


@pytest.mark.parametrize("cell, replacements, message", [
    ("toy_out", [("cell_fall (delay_2x3)", "cell_fall (delay_9x9)")], "delay_9x9"),
    ("toy_out", [('index_2 ("150, 300, 600")', 'index_2 ("150, 600, 300")')], "not strictly increasing"),
    ("toy_out", [('index_2 ("150, 300, 600")', 'index_2 ("150, 300")')], "shape"),
    ("toy_tri", [('related_pin : "c2p_en"', 'related_pin : "c2p"'),
                 ("timing_type : three_state_enable", "timing_type : combinational")],
     "two combinational arcs from c2p to pad"),
    ("toy_swapped", [("variable_2 : input_net_transition", "variable_2 : input_noise_width")], "input_noise_width"),
    ("toy_out", [("cell_fall (delay_2x3)", "cell_rise (delay_2x3)")], "two cell_rise tables"),
])
def test_bad_table(tmp_path, cell, replacements, message):
    print(f"case: bad table in {cell} refused ({message})")
    text = SMALL.read_text()
    for old, new in replacements:
        assert old in text
        text = text.replace(old, new, 1)
    path = tmp_path / "bad.lib"
    path.write_text(text)
    with pytest.raises(LibertyError, match=re.escape(message)) as caught:
        read_timing(path, cell)
    assert str(path) in str(caught.value)


# Cache

def test_cache_follows_file_changes(tmp_path):
    print("case: a rewritten file is read again")
    path = tmp_path / "changing.lib"
    path.write_text(SMALL.read_text())
    assert read_header(path).nom_temperature == 27
    before = reader._parse_cached.cache_info().hits
    assert read_header(path).nom_temperature == 27
    assert reader._parse_cached.cache_info().hits == before + 1

    # Keep the size but move the modification time, as a quick rewrite would
    path.write_text(SMALL.read_text().replace("nom_temperature : 27;", "nom_temperature : 85;"))
    status = path.stat()
    os.utime(path, ns=(status.st_atime_ns, status.st_mtime_ns + 1_000_000_000))
    assert read_header(path).nom_temperature == 85


# Kit typ library

def _kit_attribute(text: str, field: str) -> str:
    match = re.search(rf"^\s*{field}\s*:\s*\"?([^\";]+?)\"?\s*;", text, re.MULTILINE)
    assert match, f"{field} not found in the kit text"
    return match.group(1)


def test_kit_header_matches_text(kit_typ):
    print(f"case: header of {kit_typ.name} against a plain text scan")
    header = read_header(kit_typ)
    text = kit_typ.read_text()
    assert header.library == KIT_TYP_STEM
    for field in reader.UNIT_FIELDS:
        assert getattr(header, field) == _kit_attribute(text, field)
    for field in NUMBER_FIELDS:
        assert getattr(header, field) == float(_kit_attribute(text, field))
    number, unit = re.search(r"capacitive_load_unit\s*\(\s*([\d.]+)\s*,\s*(\w+)\s*\)", text).groups()
    assert header.capacitive_load_unit == (float(number), unit)
    assert header.voltage_maps == {name: float(volts) for name, volts
                                   in re.findall(r"voltage_map\s*\(\s*(\w+)\s*,\s*([\d.]+)\s*\)", text)}
    for kind, groups in (("input_voltage", header.input_voltages), ("output_voltage", header.output_voltages)):
        blocks = re.findall(rf"^  {kind} \((\w+)\) {{(.*?)}}", text, re.MULTILINE | re.DOTALL)
        assert blocks
        assert groups == {name: {key: float(value) for key, value in re.findall(r"(\w+)\s*:\s*([-\d.]+)", body)}
                          for name, body in blocks}
    assert header.time_unit_seconds == unit_scale(header.time_unit, "s")


def _cell_text(text: str, cell: str) -> str:
    start = text.index(f"cell ({cell})")
    end = text.find("\n cell (", start + 1)
    return text[start:end]


def test_kit_tables_carry_own_index(kit_typ):
    print("case: kit tables take their own load index over the template")
    text = kit_typ.read_text()
    template = re.search(r"lu_table_template \((\w+)\) {.*?index_2 \(\"([^\"]+)\"\)", text, re.DOTALL)
    template_loads = [float(value) for value in template.group(2).split(",")]
    loads = {}
    for cell in ("sg13g2_IOPadOut4mA", "sg13g2_IOPadOut30mA"):
        arcs = read_timing(kit_typ, cell)
        arc = arcs["c2p", "pad", "combinational"]
        assert set(arc.tables) == {"cell_rise", "rise_transition", "cell_fall", "fall_transition"}
        cell_loads = re.findall(r"index_2 \(\"([^\"]+)\"\)", _cell_text(text, cell))
        for table in arc.tables.values():
            assert table.values.shape == (len(table.index_1), len(table.index_2))
            assert table.index_2 == [float(value) for value in cell_loads[0].split(",")]
        loads[cell] = arc.tables["cell_rise"].index_2
        print(f"  {cell}: load index {loads[cell]}, template {template.group(1)} {template_loads}")
    assert loads["sg13g2_IOPadOut30mA"] != loads["sg13g2_IOPadOut4mA"]
    assert loads["sg13g2_IOPadOut30mA"] != template_loads


def test_kit_three_state_arcs(kit_typ):
    print("case: kit three-state pad arcs")
    arcs = read_timing(kit_typ, "sg13g2_IOPadTriOut16mA")
    assert set(arcs) == {("c2p", "pad", "combinational"), ("c2p_en", "pad", "three_state_enable"),
                         ("c2p_en", "pad", "three_state_disable")}
    capacitances = read_pin_capacitance(kit_typ, "sg13g2_IOPadTriOut16mA")
    assert {"pad", "c2p", "c2p_en"} <= set(capacitances)


def test_kit_missing_cell(kit_typ):
    print("case: kit cell that does not exist")
    with pytest.raises(LibertyError, match=rf"{re.escape(str(kit_typ))}: cell sg13g2_IOPadNone not found"):
        read_timing(kit_typ, "sg13g2_IOPadNone")
