"""Ageing of the three-state, I/O and input pads"""

from pathlib import Path

import pytest

from knage.ageing import law
from knage.ageing.devices import pad_pmos
from knage.ageing.edges import SETTLE_V, full_bias_slope, pad_edges, run_edges
from knage.ageing.oxide import thickness_ratios
from knage.ageing.profile import read_profile
from knage.ageing.stage import age_pad, state_points
from knage.ageing.stress import edge_runs, pad_shifts, static_states, stress_voltage
from knage.corners import corner
from knage.decks import step_seconds
from knage.extract.threshold import SHIFT_BOUND_MV
from knage.kit import find_kit
from knage.netlist.aged import check_aged_pad
from knage.netlist.flat import pad_devices
from knage.spice.engine import Engine

DEFAULT_PROFILE = Path("profiles/default.toml")
STUDY_PROFILE = Path("profiles/edge_step_study.toml")
NEW_PADS = ("sg13g2_IOPadTriOut16mA", "sg13g2_IOPadInOut4mA", "sg13g2_IOPadInOut30mA", "sg13g2_IOPadIn")
KIND_PADS = {"three-state": "sg13g2_IOPadTriOut16mA", "I/O": "sg13g2_IOPadInOut4mA", "input": "sg13g2_IOPadIn"}
K = law.M / law.N

# Every pin toggles with half duty and the driver is on half of the time, so every edge run is made
BUSY = {"toggle_rate": 5e7, "high_duty": 0.5, "enable_duty": 0.5, "pad_high_duty": 0.5, "pad_toggle_rate": 5e7}
STATIC = {"toggle_rate": 0.0, "high_duty": 0.3, "enable_duty": 0.4, "pad_high_duty": 0.7, "pad_toggle_rate": 0.0}


@pytest.fixture(scope="module")
def kit():
    return find_kit(name="ihp-sg13g2")


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    return tmp_path_factory.mktemp("build")


@pytest.fixture(scope="module")
def engine(kit, build):
    with Engine(kit, build, workers=2) as running:
        yield running


def mission(folder: Path, name: str, pins: dict):
    """The default profile's mission with its own default pin table."""
    text = DEFAULT_PROFILE.read_text().split("[pins.default]")[0]
    text += "[pins.default]\n" + "".join(f"{key} = {value!r}\n" for key, value in pins.items())
    path = folder / f"{name}.toml"
    path.write_text(text)
    print(f"profile {name}: {pins}")
    return read_profile(path)


@pytest.fixture(scope="module")
def busy(tmp_path_factory):
    return mission(tmp_path_factory.mktemp("profiles"), "busy", BUSY)


# Static states on the kit's netlists
@pytest.mark.parametrize("cell", NEW_PADS)
def test_every_static_state_converges(kit, engine, build, tmp_path, cell):
    """Every state of the pad, with the driver on half of the time, has a DC point within the rails."""
    profile = mission(tmp_path, "every_state", {**STATIC, "enable_duty": 0.5})
    ports, _ = pad_devices(kit, cell)
    devices = pad_pmos(kit, cell)
    states = static_states(cell, ports, profile.pins_of(cell))
    assert len(states) == (2 if cell == "sg13g2_IOPadIn" else 6)
    points = state_points(engine, kit, cell, profile, states, devices, build)
    iovdd = profile.supplies["iovdd"]
    for state, voltages in points.items():
        low, high = min(voltages.values()), max(voltages.values())
        print(f"{cell} {state.name}: {len(voltages)} nodes from {low:.4f} to {high:.4f} V")
        assert -0.05 <= low and high <= iovdd + 0.05

        # Check that the pad sits where the state puts it
        if "pad" in voltages:
            expected = iovdd * (state.pad if state.pad is not None else state.c2p)
            print(f"  pad {voltages['pad']:.4f} V, expected {expected:g} V")
            assert voltages["pad"] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("cell", NEW_PADS)
def test_default_profile_ages_the_pad(kit, engine, build, cell):
    """The default profile ages every pMOS once, with one gate source per CDL finger in each aged netlist."""
    profile = read_profile(DEFAULT_PROFILE)
    ports, _ = pad_devices(kit, cell)
    runs = edge_runs(cell, ports, profile.pins_of(cell))
    print(f"{cell}: edge runs {[run.name for run in runs]}")
    assert [run.name for run in runs] == ([] if cell == "sg13g2_IOPadIn" else ["c2p edges, driver on"])
    ageing = age_pad(engine, kit, profile, cell, build, [corner("typ_aged")])
    assert ageing.mode == "simulated"
    assert all(not isinstance(figures, str) for figures in ageing.modes.values()), ageing.modes
    pmos = pad_pmos(kit, cell)
    assert [shift.device.name for shift in ageing.shifts] == [device.name for device in pmos]
    for transient in (False, True):
        path = ageing.netlists["typ_aged"].with_name(f"{cell}.sp" if transient else f"{cell}.dc.sp")
        report = check_aged_pad(kit, path, cell)
        print(f"{path.name}: gate sources {report.sources}, CDL fingers {report.fingers}, "
              f"nMOS sources {report.nmos_sources}")
        assert sum(report.sources.values()) == len(pmos)
        assert report.nmos_sources == 0


# Edge runs against the static states
def matching_state(states, run, level):
    """The static state that a run's input sits in at the given level, with the run's own held pins."""
    wanted = {"c2p": None, "c2p_en": None, "pad": None, **dict(run.held), run.input: level}
    found = [state for state in states if (state.c2p, state.c2p_en, state.pad) ==
             (wanted["c2p"], wanted["c2p_en"], wanted["pad"])]
    assert len(found) == 1, (run.name, level, [state.name for state in states])
    return found[0]


@pytest.mark.parametrize("cell", NEW_PADS)
def test_settled_runs_agree_with_operating_points(kit, engine, build, busy, cell):
    """Each run's settled ends are the DC points of its two static states, in stress, within the settle rule."""
    ports, _ = pad_devices(kit, cell)
    devices = pad_pmos(kit, cell)
    ratios = thickness_ratios(kit)
    states = static_states(cell, ports, busy.pins_of(cell))
    points = state_points(engine, kit, cell, busy, states, devices, build)
    runs = edge_runs(cell, ports, busy.pins_of(cell))
    assert len(runs) == (1 if cell == "sg13g2_IOPadIn" else 5)
    results = run_edges(engine, kit, cell, busy, devices, ratios, build, runs)
    for run, result in zip(runs, results):
        worst = 0.0
        for key, level in (("low", 0), ("high", 1)):
            state = matching_state(states, run, level)
            for device in devices:
                ratio = ratios[device.kind]
                operating = (stress_voltage(device, points[state]) / ratio) ** K
                slope = full_bias_slope(busy.supplies[device.supply], ratio)
                moved = abs(result[f"{key} {device.name}"] - operating) / slope
                worst = max(worst, moved)
                assert moved <= SETTLE_V, (run.name, key, device.name)
        print(f"{cell} {run.name}: largest difference from the DC points {worst * 1e6:.3f} uV of full-bias Vsg")


# Modes
@pytest.mark.parametrize("cell", NEW_PADS)
@pytest.mark.parametrize("profile_name", ["default", "busy"])
def test_no_shift_above_worst_case(kit, engine, build, busy, cell, profile_name):
    """At the default profile and with every pin at 5e7 toggles per s, worst case is the largest at every pMOS."""
    profile = read_profile(DEFAULT_PROFILE) if profile_name == "default" else busy
    ageing = age_pad(engine, kit, profile, cell, build, [corner("typ_aged")])
    modes = ageing.modes
    assert all(not isinstance(figures, str) for figures in modes.values()), modes
    for worst, duty, simulated in zip(modes["worst_case"], modes["duty_cycle"], modes["simulated"]):
        name = worst.device.name
        assert name == duty.device.name == simulated.device.name
        share = simulated.edge_stress / simulated.stress if simulated.stress else 0.0
        print(f"{cell} {name}: worst {worst.shift_mv:.3f}, duty {duty.shift_mv:.3f}, simulated "
              f"{simulated.shift_mv:.3f} mV, edge share {share:+.2%}")
        assert worst.shift_mv >= simulated.shift_mv
        assert worst.shift_mv >= duty.shift_mv
    if profile_name == "busy" or cell != "sg13g2_IOPadIn":
        assert any(shift.edge_stress != 0.0 for shift in modes["simulated"])
    else:
        assert all(shift.edge_stress == 0.0 for shift in modes["simulated"])


@pytest.mark.parametrize("cell", NEW_PADS)
def test_static_pins_give_the_static_part_exactly(kit, engine, build, tmp_path, cell):
    """With c2p and the pad at a toggle rate of 0, simulated stress is the weighted sum of the DC points."""
    profile = mission(tmp_path, "static", STATIC)
    ageing = age_pad(engine, kit, profile, cell, build, [corner("typ_aged")])
    ratios = thickness_ratios(kit)
    ports, _ = pad_devices(kit, cell)
    points = state_points(engine, kit, cell, profile, static_states(cell, ports, profile.pins_of(cell)),
                          pad_pmos(kit, cell), build)
    for shift in ageing.modes["simulated"]:
        ratio = ratios[shift.device.kind]
        static = sum(state.weight * law.stress_term(stress_voltage(shift.device, voltages), ratio)
                     for state, voltages in points.items())
        assert shift.stress == static
        assert shift.edge_stress == 0.0
    print(f"{cell}: {len(ageing.shifts)} pMOS, simulated stress equals the static part at every one")


# Step of the edge runs
@pytest.mark.parametrize("kind, profile_name", [("three-state", "default"), ("three-state", "study"),
                                                ("I/O", "default"), ("I/O", "study"), ("input", "study")])
def test_chosen_step_still_holds(kit, engine, build, tmp_path, kind, profile_name):
    """Halving the edge_stress step moves no shift by a tenth of the shift-in-mV bound.

    The study profile holds the highest toggle rate that the ageing stage accepts,
    on c2p and on the pad, with the driver on half of the time, so that every run of
    the pad is made.
    """
    cell = KIND_PADS[kind]
    profile = read_profile(DEFAULT_PROFILE if profile_name == "default" else STUDY_PROFILE)
    ports, _ = pad_devices(kit, cell)
    devices = pad_pmos(kit, cell)
    ratios = thickness_ratios(kit)
    points = state_points(engine, kit, cell, profile, static_states(cell, ports, profile.pins_of(cell)), devices,
                          build)
    step = step_seconds("edge_stress")
    shifts = {}
    for each in (step, step / 2):
        edges = pad_edges(engine, kit, cell, profile, devices, ratios, build, each)
        assert len(edges) == len(edge_runs(cell, ports, profile.pins_of(cell))) > 0
        shifts[each] = pad_shifts(cell, devices, profile, ratios, points, "simulated", edges)
    moved, name = max((abs(coarse.shift_mv - fine.shift_mv), coarse.device.name)
                      for coarse, fine in zip(shifts[step], shifts[step / 2]))
    print(f"{kind} pad {cell}, {profile_name} profile: {step * 1e12:g} ps, largest shift movement at half the step "
          f"{moved * 1000:.1f} uV at {name}, allowed {SHIFT_BOUND_MV / 10 * 1000:g} uV")
    assert moved < SHIFT_BOUND_MV / 10
