"""Receiver static states, pad held high and pad held low"""

import tomllib
from pathlib import Path

import pytest

from knage.ageing.devices import Pmos, pad_pmos
from knage.ageing.profile import read_profile
from knage.ageing.stage import age_pad
from knage.ageing.stress import static_states
from knage.corners import corner
from knage.kit import find_kit
from knage.netlist.flat import pad_devices
from knage.spice.engine import Engine

CASES = Path(__file__).parent / "cases" / "ageing"
HAND = {(figure["kind"], figure["supply"]): figure
        for figure in tomllib.loads((CASES / "hand_shifts.toml").read_text())["shift"]}
RECEIVING_PADS = ("sg13g2_IOPadInOut4mA", "sg13g2_IOPadInOut30mA", "sg13g2_IOPadIn")
RELATIVE = 1e-3

# A pMOS "gets none" when its shift stays below a microvolt, a thousandth of the hand figures' own 0.1 %
NONE_MV = 1e-3


@pytest.fixture(scope="module")
def kit():
    return find_kit(name="ihp-sg13g2")


@pytest.fixture(scope="module")
def engine(kit, tmp_path_factory):
    with Engine(kit, tmp_path_factory.mktemp("build"), workers=2) as running:
        yield running


def receiver(cell: str, devices: list[Pmos]) -> tuple[Pmos, Pmos]:
    """The input inverter's pMOS and the next stage's, found by their nets.

    The next stage drives p2c, and the input inverter drives the next stage's gate.
    """
    following = [device for device in devices if "p2c" in (device.drain, device.source)]
    assert len(following) == 1, f"{cell}: {len(following)} pMOS drive p2c"
    nearer = [device for device in devices if following[0].gate in (device.drain, device.source)]
    assert len(nearer) == 1, f"{cell}: {len(nearer)} pMOS drive {following[0].gate}"
    return nearer[0], following[0]


def held_mission(folder: Path, pad_high_duty: float):
    """The reference mission in simulated mode with the driver always off and no pin toggling."""
    text = (CASES / "reference.toml").read_text().replace('mode = "worst_case"', 'mode = "simulated"')
    text = text.replace("enable_duty = 1.0", "enable_duty = 0.0").replace("pad_high_duty = 0.5",
                                                                          f"pad_high_duty = {pad_high_duty!r}")
    path = folder / f"pad_high_duty_{pad_high_duty:g}.toml"
    path.write_text(text)
    profile = read_profile(path)
    pins = profile.pins_of(RECEIVING_PADS[0])
    assert (profile.mode, pins.toggle_rate, pins.pad_toggle_rate, pins.enable_duty, pins.pad_high_duty) == \
        ("simulated", 0.0, 0.0, 0.0, pad_high_duty)
    return profile


@pytest.mark.parametrize("cell", RECEIVING_PADS)
def test_receiver_found_from_the_netlist(kit, cell):
    ports, _ = pad_devices(kit, cell)
    first, second = receiver(cell, pad_pmos(kit, cell))
    print(f"{cell}: input inverter {first.name} ({first.kind} on {first.bulk}, gate {first.gate}), "
          f"next stage {second.name} ({second.kind} on {second.bulk}, gate {second.gate})")
    assert "p2c" in ports
    assert first.gate != second.gate
    assert (first.kind, first.bulk, second.kind, second.bulk) == ("hv", "vdd", "lv", "vdd")


@pytest.mark.parametrize("cell", RECEIVING_PADS)
@pytest.mark.parametrize("pad_high", [1.0, 0.0])
def test_pad_held_stresses_the_pmos_with_a_low_gate(kit, engine, tmp_path, cell, pad_high):
    """Pad high all mission: the next stage's pMOS sees a low gate and takes the lv-on-vdd figure, the input
    inverter's takes none. Pad low: the input inverter's pMOS takes the hv-on-vdd figure and the next stage's none.
    """
    profile = held_mission(tmp_path, pad_high)
    ports, _ = pad_devices(kit, cell)
    states = static_states(cell, ports, profile.pins_of(cell))
    print(f"{cell}, pad high duty {pad_high:g}: states {[(state.name, state.weight) for state in states]}")
    assert all(state.pad == int(pad_high) and state.c2p_en in (0, None) for state in states)

    ageing = age_pad(engine, kit, profile, cell, tmp_path / "build", [corner("typ_aged")])
    shifts = {shift.device.name: shift for shift in ageing.shifts}
    first, second = receiver(cell, pad_pmos(kit, cell))
    stressed, spared = (second, first) if pad_high else (first, second)
    hand = HAND[stressed.kind, stressed.supply]
    print(f"stressed {stressed.name}: {shifts[stressed.name].shift_mv:.6f} mV, hand {hand['shift_mv']} mV "
          f"({hand['kind']} on {hand['supply']}); spared {spared.name}: {shifts[spared.name].shift_mv:.3g} mV")
    assert shifts[stressed.name].edge_stress == shifts[spared.name].edge_stress == 0.0
    assert shifts[stressed.name].shift_mv == pytest.approx(hand["shift_mv"], rel=RELATIVE)
    assert shifts[spared.name].shift_mv < NONE_MV
