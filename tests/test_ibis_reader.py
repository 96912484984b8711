"""IBIS reader and comparison tests"""

from pathlib import Path

import numpy as np
import pytest

from knage.ibis import IbisError
from knage.ibis.compare import compare_files, pyibis_differences
from knage.ibis.model import COLUMNS, IbisFile, IVTable, Model, Pin, Ramp, Waveform
from knage.ibis.reader import read
from knage.ibis.writer import render

VCC = {"typ": 3.3, "min": 3.0, "max": 3.6}
STRENGTH = {"typ": 1.0, "min": 0.71, "max": 1.37}
TAU = {"typ": 0.41e-9, "min": 0.63e-9, "max": 0.29e-9}
DIODE = 0.0217

# The writer keeps seven significant digits, which the default tolerance of the comparison covers
WRITTEN = 2e-6


def table(voltages, current) -> IVTable:
    voltages = np.asarray(voltages)
    return IVTable(list(voltages), {column: list(current(voltages, column)) for column in COLUMNS})


def waveform(edge: str, r_fixture: float, v_fixture: dict, c_fixture: float = 0.0) -> Waveform:
    time = np.linspace(0.0, 4.7e-9, 160)
    voltage = {}
    for column in COLUMNS:
        settled = 1.0 - np.exp(-time / TAU[column])
        level = VCC[column] * (0.93 + 0.01 * STRENGTH[column])
        voltage[column] = list(level * settled if edge == "rising" else VCC[column] - level * settled)
    return Waveform(edge=edge, r_fixture=r_fixture, v_fixture=v_fixture, time=list(time), voltage=voltage,
                    c_fixture=c_fixture)


def diode(voltages, column):
    return -DIODE * STRENGTH[column] * np.exp(-voltages / 0.9) * (voltages < 0) - 3.1e-9 * STRENGTH[column]


def power_diode(voltages, column):
    """The diode to Vcc as POWER Clamp holds it: zero up to Vcc, where GND Clamp carries the current."""
    return 1.3 * diode(voltages, column) * (voltages < 0)


def driver() -> Model:
    grid = np.linspace(-3.3, 6.6, 34)
    tables = {"pulldown": table(grid, lambda v, c: 0.0471 * STRENGTH[c] * np.tanh(v / 1.13)),
              "pullup": table(grid, lambda v, c: -0.0389 * STRENGTH[c] * np.tanh(v / 1.29)),
              "gnd_clamp": table(grid, diode), "power_clamp": table(grid, power_diode)}
    waves = [waveform("rising", 50.0, {column: 0.0 for column in COLUMNS}, 1.7e-12),
             waveform("falling", 50.0, dict(VCC))]
    figures = {edge: {column: (0.6 * VCC[column] * 0.93, 1.386 * TAU[column] * (1.01 if edge == "rising" else 0.97))
                      for column in COLUMNS} for edge in ("rising", "falling")}
    return Model(name="pad_out", model_type="3-state", c_comp={"typ": 2.1371e-12, "min": 1.90243e-12,
                                                                "max": 2.4418731e-12},
                 voltage_range=dict(VCC), temperature_range={"typ": 25.0, "min": 125.0, "max": -40.0},
                 tables=tables, ramp=Ramp(figures["rising"], figures["falling"], 50.0), waveforms=waves,
                 description="driver, as the PDK's netlist")


def receiver() -> Model:
    grid = np.linspace(-3.3, 6.6, 34)
    return Model(name="pad_in", model_type="Input", c_comp={"typ": 1.31e-12, "min": 1.17e-12, "max": 1.52e-12},
                 voltage_range=dict(VCC), temperature_range={"typ": 25.0, "min": 125.0, "max": -40.0},
                 tables={"gnd_clamp": table(grid, diode), "power_clamp": table(grid, power_diode)},
                 vinl={"typ": 1.1362, "min": 1.0417, "max": 1.2209},
                 vinh={"typ": 1.7431, "min": 1.6123, "max": 1.8817}, description="receiver only")


def sample() -> IbisFile:
    pins = [Pin("pad", "pad", "pad_state"), Pin("iovdd", "iovdd", "POWER"), Pin("iovss", "iovss", "GND")]
    return IbisFile(file_name="pad_test.ibs", component="pad_test", manufacturer="IHP, test data", selector="pad_state",
                    pins=pins, models=[driver(), receiver()], notes=["Test data for the reader.", "", "Second note."],
                    source="test_ibis_reader")


def written(folder: Path, ibis: IbisFile) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / ibis.file_name
    path.write_text(render(ibis))
    return path


def edited(folder: Path, lines: list[str]) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / sample().file_name
    path.write_text("\n".join(lines) + "\n")
    return path


def first_row(lines: list[str], keyword: str) -> int:
    """Index of the first row of a keyword's table, just below its column heading."""
    start = lines.index(keyword)
    return next(index for index in range(start + 1, len(lines)) if lines[index].startswith("| ")) + 1


def starting(lines: list[str], prefix: str) -> int:
    return next(index for index, line in enumerate(lines) if line.startswith(prefix))


def read_error(path: Path) -> str:
    with pytest.raises(IbisError) as caught:
        read(path)
    print(f"  raised: {caught.value}")
    assert str(path) in str(caught.value)
    return str(caught.value)


def show(differences: list[str]):
    print(f"  {len(differences)} differences")
    for line in differences[:4]:
        print(f"    {line}")


@pytest.fixture
def ibis_path(tmp_path) -> Path:
    return written(tmp_path / "good", sample())


# Clean file

def test_round_trip_has_no_differences(ibis_path):
    print(f"case: {ibis_path.name} read back against the data it was written from")
    differences = compare_files(sample(), read(ibis_path), relative=WRITTEN)
    show(differences)
    assert not differences


def test_pyibisami_reads_the_same_data(ibis_path):
    print(f"case: {ibis_path.name} read by pyibisami")
    differences = pyibis_differences(ibis_path, sample(), relative=WRITTEN)
    show(differences)
    assert not differences


# Wrong data

def test_swapped_pullup_and_pulldown_are_reported(ibis_path):
    print("case: expected data with [Pullup] and [Pulldown] swapped")
    expected = sample()
    tables = expected.models[0].tables
    tables["pullup"], tables["pulldown"] = tables["pulldown"], tables["pullup"]
    differences = compare_files(expected, read(ibis_path), relative=WRITTEN)
    show(differences)
    assert any("[Pullup] column typ row" in line for line in differences)
    assert any("[Pulldown] column max row" in line for line in differences)


def test_swapped_min_and_max_are_reported(ibis_path):
    print("case: expected data with the min and max columns of [GND Clamp] swapped")
    expected = sample()
    current = expected.models[1].tables["gnd_clamp"].current
    current["min"], current["max"] = current["max"], current["min"]
    differences = compare_files(expected, read(ibis_path), relative=WRITTEN)
    show(differences)
    assert any("[Model] pad_in: [GND Clamp] column min row 1:" in line for line in differences)
    assert any("[GND Clamp] column max" in line for line in differences)
    assert not any("column typ" in line for line in differences)


def test_waveform_time_in_ps_is_reported(tmp_path):
    print("case: [Falling Waveform] written with its times scaled by 1e-3")
    scaled = sample()
    falling = scaled.models[0].waveforms[1]
    falling.time = [when * 1e-3 for when in falling.time]
    differences = compare_files(sample(), read(written(tmp_path, scaled)), relative=WRITTEN)
    show(differences)
    assert differences
    assert all("[Model] pad_out: waveform 2 [Falling Waveform] time row" in line for line in differences)


# Broken files

def test_truncated_file_names_end(ibis_path, tmp_path):
    print("case: the file cut off before [End]")
    lines = ibis_path.read_text().splitlines()
    text = read_error(edited(tmp_path / "cut", lines[:-1]))
    assert f"line {len(lines)}: [End]" in text


def test_garbled_number_names_line(ibis_path, tmp_path):
    print("case: a [Pulldown] row with a garbled current")
    lines = ibis_path.read_text().splitlines()
    row = first_row(lines, "[Pulldown]") + 5
    fields = lines[row].split()
    lines[row] = "  ".join(fields[:2] + [fields[2] + "x7"] + fields[3:])
    text = read_error(edited(tmp_path / "garbled", lines))
    assert f"line {row + 1}: [Pulldown]" in text and "not a number" in text


def test_missing_column_names_line(ibis_path, tmp_path):
    print("case: a [Rising Waveform] row without its max column")
    lines = ibis_path.read_text().splitlines()
    row = first_row(lines, "[Rising Waveform]") + 7
    lines[row] = "  ".join(lines[row].split()[:3])
    text = read_error(edited(tmp_path / "short", lines))
    assert f"line {row + 1}: [Rising Waveform]" in text and "3 columns, not 4" in text


def test_unknown_keyword_is_refused(ibis_path, tmp_path):
    print("case: a [Copyright] keyword the reader does not know")
    lines = ibis_path.read_text().splitlines()
    at = lines.index("[Component]      pad_test")
    lines.insert(at, "[Copyright]      IHP")
    text = read_error(edited(tmp_path / "unknown", lines))
    assert f"line {at + 1}: [Copyright]" in text


def test_iv_table_of_101_rows_is_refused(ibis_path, tmp_path):
    print("case: a [GND Clamp] of 101 rows written by hand")
    lines = ibis_path.read_text().splitlines()
    start = first_row(lines, "[GND Clamp]")
    end = lines.index("|", start)
    rows = [f"{volts:>13.6g}  {-1e-3 * n:>13.6g}  {-0.9e-3 * n:>13.6g}  {-1.1e-3 * n:>13.6g}"
            for n, volts in enumerate(np.linspace(-3.3, 3.3, 101))]
    lines[start:end] = rows
    text = read_error(edited(tmp_path / "long", lines))
    assert f"line {start + 101}: [GND Clamp]" in text and "101 rows" in text


@pytest.mark.parametrize("case, keyword, old, new", [
    ("NA in a row", "[Pullup]", None, "NA"),
    ("a voltage that does not rise", "[Pullup]", None, "9.9"),
    ("text after [End]", "[End]", "[End]", "[End]\nleft over"),
    ("no [Pin]", "[Pin]", "[Pin]", "| pins taken out"),
])
def test_other_breaks_are_refused(ibis_path, tmp_path, case, keyword, old, new):
    print(f"case: {case}")
    lines = ibis_path.read_text().splitlines()
    if old is None:
        row = first_row(lines, keyword) + 3
        lines[row] = "  ".join([new] + lines[row].split()[1:])
    else:
        lines[starting(lines, old)] = new
    text = read_error(edited(tmp_path / "broken", lines))
    assert keyword in text


def test_scaled_numbers_are_read(ibis_path, tmp_path):
    print("case: C_comp written with pF")
    lines = ibis_path.read_text().splitlines()
    lines[starting(lines, "C_comp")] = "C_comp 2.1371pF 1.90243p 2.44187pF"
    found = read(edited(tmp_path / "scaled", lines))
    print(f"  C_comp {found.models[0].c_comp}")
    assert found.models[0].c_comp == pytest.approx({"typ": 2.1371e-12, "min": 1.90243e-12, "max": 2.44187e-12})


def test_pyibisami_failure_is_reported(tmp_path):
    print("case: an Output model without [Ramp], which the reader takes and pyibisami refuses")
    broken = sample()
    broken.models[0].model_type, broken.models[0].ramp = "Output", None
    path = written(tmp_path, broken)
    assert not compare_files(broken, read(path), relative=WRITTEN)
    differences = pyibis_differences(path, broken, relative=WRITTEN)
    show(differences)
    assert differences and all(str(path) in line for line in differences)


def test_pyibisami_warning_is_reported(tmp_path):
    print("case: a 3-state model without [Ramp], which pyibisami loads with a logged warning")
    quiet = sample()
    quiet.models[0].ramp = None
    differences = pyibis_differences(written(tmp_path, quiet), quiet, relative=WRITTEN)
    show(differences)
    assert any("logged" in line and "[Ramp]" in line for line in differences)
