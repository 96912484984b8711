"""Shift law, oxide thickness and knage shift"""

import math
import tomllib
from pathlib import Path

import pytest

from knage import cli
from knage.ageing import AgeingError, law
from knage.ageing.oxide import oxide_thickness, thickness_ratios
from knage.kit import Kit, KitError, find_kit

KIT = "ihp-sg13g2"
HAND = Path("tests/cases/ageing/hand_shifts.toml")
RELATIVE = 1e-3


@pytest.fixture(scope="module")
def kit():
    return find_kit(name=KIT)


@pytest.fixture(scope="module")
def hand():
    return tomllib.loads(HAND.read_text())


def close(value, expected, label):
    print(f"{label}: knage {value:.8g}, hand {expected:.8g}")
    assert value == pytest.approx(expected, rel=RELATIVE)


@pytest.mark.parametrize("energy_mev", [10, 1122, 3000])
def test_arrhenius_factor_is_one_at_125_c(energy_mev):
    factor = law.arrhenius_factor(125, energy_mev)
    print(f"{energy_mev} meV at 125 C: {factor!r}")
    assert factor == 1.0


def test_arrhenius_factor_at_85_c(hand):
    close(law.arrhenius_factor(85, 1122), hand["arrhenius_factor"], "Arrhenius factor at 85 C")
    close(law.effective_time(10, 85, 1122), hand["effective_time_s"], "t_eff of 10 years at 85 C")


def test_energy_is_taken_in_mev(hand):
    # Reading 1122 as eV would put 3652 in the exponent and leave no effective time
    effective = law.effective_time(10, 85, 1122)
    misread = math.exp(-1122 / law.BOLTZMANN_EV * (1 / 358.15 - 1 / 398.15))
    print(f"t_eff {effective:.6g} s, factor if read as eV {misread:.3g}")
    assert effective > 1e6
    assert misread < 1e-300
    close(effective, hand["effective_time_s"], "t_eff")


def test_hotter_mission_ages_more():
    times = [law.effective_time(1, temperature, 1122) for temperature in (-40, 25, 85, 125, 150)]
    print("t_eff of one year at -40, 25, 85, 125 and 150 C:", [f"{time:.4g}" for time in times])
    assert times == sorted(times) and len(set(times)) == len(times)


def test_absolute_zero_fails():
    with pytest.raises(AgeingError, match="absolute zero"):
        law.arrhenius_factor(-273.15, 1122)


def test_constant_stress_matches_eq_1(hand):
    ratio = 6.945 / 1.9704
    effective = hand["effective_time_s"]
    for vsg in (0.5, 1.2, 3.3, 3.6):
        stress = law.stress_term(vsg, ratio)
        closed_form = ratio * law.A * effective ** law.N * (vsg / ratio) ** law.M
        close(law.threshold_shift(effective, stress, ratio), closed_form, f"hv at {vsg} V")


@pytest.mark.parametrize("vsg", [-0.5, 0.0])
def test_no_stress_no_shift(vsg):
    assert law.threshold_shift(1e7, law.stress_term(vsg, 1.0), 1.0) == 0.0


def test_kit_oxide_thickness(kit):
    lv, hv = oxide_thickness(kit, "lv"), oxide_thickness(kit, "hv")
    print(f"toxo lv {lv * 1e9:.6g} nm, hv {hv * 1e9:.6g} nm")
    assert lv == pytest.approx(1.9704e-9, rel=1e-9)
    assert hv == pytest.approx(6.945e-9, rel=1e-9)
    assert thickness_ratios(kit) == {"lv": 1.0, "hv": pytest.approx(6.945 / 1.9704, rel=1e-9)}


def test_unknown_kind_fails(kit):
    with pytest.raises(KitError, match="no pMOS kind 'mv'"):
        oxide_thickness(kit, "mv")


# Small copies of the kit's parameter and corner files
PARAMETERS = """.model sg13g2_lv_pmos_psp psp103va type = -1
+ level = 103.60 toxo = {toxo} epsroxo = 3.9
.model sg13g2_lv_pmos_psp_rf pspnqs103va type = -1
+ toxo = '9.9e-09*sg13g2_lv_pmos_toxo'
"""
CORNER = """.LIB mos_ss
  .param sg13g2_lv_pmos_toxo   = 1.0400
.ENDL mos_ss
.LIB mos_tt
  .param sg13g2_lv_pmos_toxo   = {multiplier}
.ENDL mos_tt
"""


def small_kit(tmp_path, toxo="'1.9704e-09*sg13g2_lv_pmos_toxo'", multiplier="1.0000", corner=CORNER):
    models = tmp_path / KIT / "libs.tech/ngspice/models"
    models.mkdir(parents=True, exist_ok=True)
    (models / "sg13g2_moslv_parm.lib").write_text(PARAMETERS.format(toxo=toxo))
    (models / "cornerMOSlv.lib").write_text(corner.format(multiplier=multiplier))
    return Kit(tmp_path, KIT)


@pytest.mark.parametrize("toxo, multiplier, expected", [
    ("'1.9704e-09*sg13g2_lv_pmos_toxo'", "1.0000", 1.9704e-9),
    ("'1.9704e-09*sg13g2_lv_pmos_toxo'", "1.5", 1.5 * 1.9704e-9),
    ("2.5e-09", "1.0000", 2.5e-9),
])
def test_toxo_of_typical_corner(tmp_path, toxo, multiplier, expected):
    thickness = oxide_thickness(small_kit(tmp_path, toxo, multiplier), "lv")
    print(f"toxo {toxo} at mos_tt multiplier {multiplier}: {thickness!r}")
    assert thickness == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("toxo, multiplier, corner, message", [
    ("'1.9704e-09*sg13g2_lv_pmos_toxo'", "1.0000", CORNER.replace("mos_tt", "mos_ff"),
     r"cornerMOSlv\.lib: no \.LIB mos_tt section"),
    ("'1.9704e-09*other_toxo'", "1.0000", CORNER, r"cornerMOSlv\.lib: \.LIB mos_tt sets no other_toxo"),
    ("'1.9704e-09*sg13g2_lv_pmos_toxo'", "one", CORNER,
     r"cornerMOSlv\.lib: sg13g2_lv_pmos_toxo in \.LIB mos_tt is 'one', not a number"),
    ("'1.9704e-09+sg13g2_lv_pmos_toxo'", "1.0000", CORNER,
     r"sg13g2_moslv_parm\.lib: toxo of \.model sg13g2_lv_pmos_psp is '1\.9704e-09\+sg13g2_lv_pmos_toxo'"),
])
def test_garbled_kit_values_fail(tmp_path, toxo, multiplier, corner, message):
    with pytest.raises(KitError, match=message):
        oxide_thickness(small_kit(tmp_path, toxo, multiplier, corner), "lv")


def test_missing_toxo_fails(tmp_path):
    kit = small_kit(tmp_path)
    path = kit.models_dir / "sg13g2_moslv_parm.lib"
    path.write_text(path.read_text().replace("toxo = '1.9704e-09*sg13g2_lv_pmos_toxo'", "tox = 2e-9"))
    with pytest.raises(KitError, match=r"sg13g2_moslv_parm\.lib: \.model sg13g2_lv_pmos_psp has no toxo"):
        oxide_thickness(kit, "lv")


def test_missing_model_and_file_fail(tmp_path):
    kit = small_kit(tmp_path)
    with pytest.raises(KitError, match=r"sg13g2_moshv_parm\.lib: can't read"):
        oxide_thickness(kit, "hv")
    path = kit.models_dir / "sg13g2_moslv_parm.lib"
    path.write_text(path.read_text().replace("sg13g2_lv_pmos_psp ", "sg13g2_lv_nmos_psp "))
    with pytest.raises(KitError, match=r"sg13g2_moslv_parm\.lib: no \.model sg13g2_lv_pmos_psp"):
        oxide_thickness(kit, "lv")


def shift_lines(capsys, *arguments) -> dict[str, str]:
    assert cli.main(["shift", *arguments]) == 0
    output = capsys.readouterr().out
    print(output)
    return {line[:20].strip(): line[20:] for line in output.splitlines() if not line.startswith("knage")}


@pytest.mark.parametrize("case", [0, 1, 2])
def test_shift_command_matches_hand_figures(capsys, hand, case):
    figure = hand["shift"][case]
    vsg = {"vdd": "1.2", "iovdd": "3.3"}[figure["supply"]]
    lines = shift_lines(capsys, "--kind", figure["kind"], "--vsg", vsg, "--temperature", "85", "--years", "10")
    close(float(lines["t_eff"].split()[0]), hand["effective_time_s"], "t_eff")
    close(float(lines["raw shift"].split()[0]), figure["raw_mv"], f"{figure['kind']} on {figure['supply']} raw mV")
    close(float(lines["shift"].split()[0]), figure["shift_mv"], f"{figure['kind']} on {figure['supply']} mV")
    assert "flag" not in lines


def test_shift_command_flags_extrapolation(capsys):
    lines = shift_lines(capsys, "--kind", "lv", "--vsg", "1.2", "--temperature", "150", "--years", "1")
    assert lines["flag"] == "model extrapolation: 150 C lies outside -40 to 125 C"


@pytest.mark.parametrize("option, value, message", [
    ("--temperature", "-273.15", "--temperature is -273.15 C, at or below absolute zero"),
    ("--years", "-1", "--years is -1.0, below 0"),
    ("--activation-energy-mev", "3000.001", "--activation-energy-mev is 3000.001, not within 10 to 3000"),
    ("--vsg", "nan", "--vsg is nan, not a finite number"),
])
def test_shift_command_refuses_bad_stress(capsys, option, value, message):
    arguments = {"--kind": "hv", "--vsg": "3.3", "--temperature": "85", "--years": "15"}
    arguments[option] = value
    flat = [word for pair in arguments.items() for word in pair]
    print("knage shift", *flat)
    assert cli.main(["shift", *flat]) == 2
    assert message in capsys.readouterr().err
