"""IBIS writer limits"""

import copy

import pytest

from knage.ibis import IbisError
from knage.ibis.model import Pin
from knage.ibis.writer import MAX_IV_ROWS, MAX_WAVEFORM_ROWS, file_name, render

from test_ibis_reader import sample


def test_file_name_is_lower_case():
    print("file name")
    assert file_name("sg13g2_IOPadOut30mA") == "sg13g2_iopadout30ma.ibs"
    ibis = sample()
    ibis.file_name = "Pad_Test.ibs"
    with pytest.raises(IbisError, match="lower case"):
        render(ibis)


def test_free_text_with_a_bar_or_a_leading_bracket_fails():
    print("free text")
    for notes in (["a | b"], ["[Model] in a note"]):
        ibis = sample()
        ibis.notes = notes
        with pytest.raises(IbisError, match="bar or starts with a bracket"):
            render(ibis)


def test_pin_naming_no_model_fails():
    print("pin model")
    ibis = sample()
    ibis.pins.append(Pin("x", "x", "nothing"))
    with pytest.raises(IbisError, match="no model or selector"):
        render(ibis)
    ibis = sample()
    ibis.pins.append(Pin("padsix", "padsix", "POWER"))
    with pytest.raises(IbisError, match="longer than 5"):
        render(ibis)


def test_row_limits_just_past_each():
    print("row limits")
    ibis = sample()
    table = ibis.models[0].tables["pulldown"]
    extra = copy.deepcopy(table)
    extra.voltage = [float(index) for index in range(MAX_IV_ROWS + 1)]
    extra.current = {column: [0.0] * (MAX_IV_ROWS + 1) for column in extra.current}
    ibis.models[0].tables["pulldown"] = extra
    with pytest.raises(IbisError, match="holds 2 to 100"):
        render(ibis)
    ibis = sample()
    wave = ibis.models[0].waveforms[0]
    wave.time = [index * 1e-12 for index in range(MAX_WAVEFORM_ROWS + 1)]
    wave.voltage = {column: [0.0] * (MAX_WAVEFORM_ROWS + 1) for column in wave.voltage}
    with pytest.raises(IbisError, match="holds 2 to 1000"):
        render(ibis)
    wave.time, wave.voltage = wave.time[:MAX_WAVEFORM_ROWS], {column: values[:MAX_WAVEFORM_ROWS]
                                                             for column, values in wave.voltage.items()}
    assert "[End]" in render(ibis)


def test_long_line_fails():
    print("line length")
    ibis = sample()
    ibis.models[0].description = "x" * 120
    with pytest.raises(IbisError, match="above 120"):
        render(ibis)


def test_mission_outside_the_model_range_is_flagged(tmp_path):
    print("mission temperature flag in the notes")
    from knage.ageing.profile import read_profile
    from knage.ageing.stage import SPECIFIED_PADS
    from knage.flow import DEFAULT_PROFILE
    from knage.ibis.stage import notes

    fixtures = [{"edge": edge, "r_fixture": 50.0, "rail": rail} for edge in ("rising", "falling")
                for rail in ("gnd", "vcc")]
    runs = {"fresh": {"typ": {"input_transition": 2e-11, "fixtures": fixtures}}}
    hot = tmp_path / "hot.toml"
    hot.write_text(DEFAULT_PROFILE.read_text().replace("temperature_c = 85", "temperature_c = 150"))
    for path, flagged in ((DEFAULT_PROFILE, False), (hot, True)):
        profile = read_profile(path, cells=SPECIFIED_PADS)
        text = " ".join(notes("sg13g2_IOPadOut30mA", "Output", "driven", runs, profile, path))
        assert ("Flag: the mission temperature is a model extrapolation: 150 C" in text) == flagged
