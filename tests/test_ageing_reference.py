"""Worst-case shifts against the hand-computed reference"""

import tomllib
from pathlib import Path

import pytest

from knage.ageing import law
from knage.ageing.devices import pad_pmos
from knage.ageing.oxide import thickness_ratios
from knage.ageing.profile import read_profile
from knage.ageing.stress import pad_shifts
from knage.kit import find_kit

KIT = "ihp-sg13g2"
CASES = Path("tests/cases/ageing")
RELATIVE = 1e-3
HAND = tomllib.loads((CASES / "hand_shifts.toml").read_text())


@pytest.fixture(scope="module")
def kit():
    return find_kit(name=KIT)


@pytest.fixture(scope="module")
def profile():
    return read_profile(CASES / "reference.toml")


def test_reference_profile_is_not_the_default(profile):
    default = read_profile("profiles/default.toml")
    print(f"reference {profile.years} years, default {default.years} years")
    assert profile.mode == "worst_case"
    assert profile.temperature_c != 125
    assert profile.years != default.years


def test_effective_time(profile):
    factor = law.arrhenius_factor(profile.temperature_c, profile.activation_energy_mev)
    effective = law.effective_time(profile.years, profile.temperature_c, profile.activation_energy_mev)
    print(f"Arrhenius factor {factor:.8g} (hand {HAND['arrhenius_factor']}), "
          f"t_eff {effective:.8g} s (hand {HAND['effective_time_s']})")
    assert factor == pytest.approx(HAND["arrhenius_factor"], rel=RELATIVE)
    assert effective == pytest.approx(HAND["effective_time_s"], rel=RELATIVE)


@pytest.mark.parametrize("figure", HAND["shift"], ids=lambda figure: f"{figure['kind']}-on-{figure['supply']}")
def test_hand_reference(kit, profile, figure):
    cell = figure["cell"]
    devices = pad_pmos(kit, cell)
    shifts = {shift.device.name: shift for shift in pad_shifts(cell, devices, profile, thickness_ratios(kit))}

    # Check the named device first
    named = shifts[figure["device"]]
    print(f"{cell} {figure['device']}: {named.device.kind} on {named.device.supply}, "
          f"raw {named.raw_mv:.6f} mV (hand {figure['raw_mv']}), shift {named.shift_mv:.6f} mV "
          f"(hand {figure['shift_mv']})")
    assert (named.device.kind, named.device.supply) == (figure["kind"], figure["supply"])
    assert named.raw_mv == pytest.approx(figure["raw_mv"], rel=RELATIVE)
    assert named.shift_mv == pytest.approx(figure["shift_mv"], rel=RELATIVE)

    # Every pMOS of the same kind and supply gets the same worst-case figure
    alike = [shift for shift in shifts.values()
             if (shift.device.kind, shift.device.supply) == (figure["kind"], figure["supply"])]
    print(f"{len(alike)} pMOS of this kind and supply in {cell}")
    assert all(shift.shift_mv == pytest.approx(figure["shift_mv"], rel=RELATIVE) for shift in alike)


def test_default_profile_near_design_review_figures(kit):
    # Allow half the last quoted digit of the third design-review round's figures
    quoted = {("hv", "iovdd"): (74.3, 0.05), ("lv", "vdd"): (81.7, 0.05), ("hv", "vdd"): (0.30, 0.005)}
    default = read_profile("profiles/default.toml")
    ratios = thickness_ratios(kit)
    for cell in ("sg13g2_IOPadOut4mA", "sg13g2_IOPadIn"):
        for shift in pad_shifts(cell, pad_pmos(kit, cell), default, ratios, mode="worst_case"):
            expected, tolerance = quoted[shift.device.kind, shift.device.supply]
            print(f"{cell} {shift.device.name}: {shift.shift_mv:.4f} mV, quoted {expected} mV")
            assert abs(shift.shift_mv - expected) <= tolerance
