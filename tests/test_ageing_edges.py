"""Edge part of simulated stress"""

import csv
import json
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from knage.ageing import AgeingError, law
from knage.ageing.devices import Pmos, pad_pmos
from knage.ageing.edges import (FIRST_EDGE, SETTLE_SHARE, SETTLE_V, edge_job, excess, full_bias_slope, pad_edges,
                                pin_volts, run_edges, stress_wave, window)
from knage.ageing.oxide import thickness_ratios
from knage.ageing.profile import Profile, PinProfile, read_profile
from knage.ageing.stage import SPECIFIED_PADS, age_pad, state_points, write_report
from knage.ageing.stress import (DeviceShift, EdgeExcess, EdgeRun, StaticState, edge_runs, pad_shifts, static_states,
                                 stress_voltage)
from knage.corners import corner
from knage.decks import step_seconds
from knage.extract.threshold import SHIFT_BOUND_MV
from knage.kit import KitError, find_kit, kit_header
from knage.netlist.flat import pad_devices
from knage.spice.engine import Engine, RunError
from knage.studies.steps import (EDGE_STRESS, Movement, allowed_shift_movement, choose_step, edge_movements,
                                 record_step, render_edge_report)

CASES = Path(__file__).parent / "cases"
RAMP_DECK = CASES / "decks" / "edge_ramp.sp"
PAD_RAMP_DECK = CASES / "decks" / "pad_edge_ramp.sp"
HAND = tomllib.loads((CASES / "ageing" / "edge_ramp.toml").read_text())
PAD_HAND = tomllib.loads((CASES / "ageing" / "pad_edge_ramp.toml").read_text())
DEFAULT_PROFILE = Path("profiles/default.toml")
OUTPUT_PADS = ("sg13g2_IOPadOut4mA", "sg13g2_IOPadOut30mA")
RATIOS = {"lv": 1.0, "hv": 6.945 / 1.9704}
SUPPLIES = {"vdd": 1.2, "iovdd": 3.3}
K = law.M / law.N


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


def profile_with(tmp_path, **pins) -> Profile:
    """The default profile with some default pin fields changed."""
    text = DEFAULT_PROFILE.read_text()
    for key, value in pins.items():
        lines = [line for line in text.splitlines() if line.startswith(f"{key} = ")]
        assert len(lines) == 1, key
        text = text.replace(lines[0], f"{key} = {value!r}")
    path = tmp_path / "profile.toml"
    path.write_text(text)
    print(f"profile {path} with {pins}")
    return read_profile(path)


# Hand calculation on a known ramp
def ramp_devices():
    return [Pmos(HAND["lv"]["device"], "lv", "drain", "gate_lv", "vdd", "vdd", "vdd"),
            Pmos(HAND["hv"]["device"], "hv", "drain", "gate_hv", "iovdd", "iovdd", "iovdd")]


def ramp_job(devices, ratios, step_ps=HAND["step_ps"]):
    nodes = {"c2p"} | {node for device in devices for node in (device.drain, device.gate, device.source)}
    half = (HAND["second_edge_ns"] - HAND["first_edge_ns"]) * 1e-9
    return edge_job(RAMP_DECK.read_text(), "edge ramp", devices, {node: f"v({node})" for node in nodes}, ratios,
                    SUPPLIES, (0.6, 0.6), half, HAND["end_ns"] * 1e-9, step_ps * 1e-12)


def test_excess_of_a_known_ramp_by_hand(kit, engine):
    """Each edge's excess equals the hand figure; a factor of 2 or the whole window counted again can't."""
    assert FIRST_EDGE == HAND["first_edge_ns"] * 1e-9
    ratios = thickness_ratios(kit)
    print(f"hv oxide ratio from the kit {ratios['hv']:.6g}, the hand figures take 3.52467")
    assert ratios["hv"] == pytest.approx(3.52467, rel=1e-5)
    result = engine.run([ramp_job(ramp_devices(), ratios)])[0]
    relative = HAND["relative"]
    for kind in ("lv", "hv"):
        hand = HAND[kind]
        name = hand["device"]
        print(f"{kind}: settled stress {result[f'high {name}']:.6g} (hand {hand['s_on']}), "
              f"rise {result[f'rise {name}']:.6g} (hand {hand['rise']}), "
              f"fall {result[f'fall {name}']:.6g} (hand {hand['fall']})")
        assert result[f"high {name}"] == pytest.approx(hand["s_on"], rel=relative, abs=0)
        assert result[f"low {name}"] == 0.0
        for edge in ("rise", "fall"):
            assert result[f"{edge} {name}"] == pytest.approx(hand[edge], rel=relative, abs=0)

        # Tell the excess from its faults
        whole_rise = hand["s_on"] * (0.6 / (K + 1) + 7.9) * 1e-9
        for wrong in (2 * hand["rise"], hand["rise"] / 2, whole_rise, hand["rise"] + whole_rise, hand["fall"]):
            assert result[f"rise {name}"] != pytest.approx(wrong, rel=relative, abs=0)


def pad_ramp_devices():
    return [Pmos(PAD_HAND["hv"]["device"], "hv", "drain", "padres", "vdd", "vdd", "vdd"),
            Pmos(PAD_HAND["lv"]["device"], "lv", "drain", "padres_n", "vdd", "vdd", "vdd")]


def test_excess_of_a_known_pad_ramp_by_hand(kit, engine):
    """A pair of pad edges, crossing at half of iovdd, on the receiver's two pMOS kinds on vdd."""
    profile = read_profile(DEFAULT_PROFILE)
    thresholds = kit_header(kit, corner("typ")).thresholds()
    high = pin_volts("pad", 1, profile)
    levels = (high * thresholds["input_rise"] / 100.0, high * thresholds["input_fall"] / 100.0)
    print(f"pad levels {levels} V, the hand figures take {PAD_HAND['level_v']} V")
    assert levels == pytest.approx((PAD_HAND["level_v"], PAD_HAND["level_v"]), rel=1e-12)

    # Run the pair on the hand deck
    devices = pad_ramp_devices()
    nodes = {"pad"} | {node for device in devices for node in (device.drain, device.gate, device.source)}
    half = (PAD_HAND["second_edge_ns"] - PAD_HAND["first_edge_ns"]) * 1e-9
    job = edge_job(PAD_RAMP_DECK.read_text(), "pad edge ramp", devices, {node: f"v({node})" for node in nodes},
                   thickness_ratios(kit), profile.supplies, levels, half, PAD_HAND["end_ns"] * 1e-9,
                   PAD_HAND["step_ps"] * 1e-12, "pad")
    result = engine.run([job])[0]

    # Compare each edge with the hand figures
    relative = PAD_HAND["relative"]
    for kind in ("hv", "lv"):
        hand = PAD_HAND[kind]
        name = hand["device"]
        print(f"{kind}: settled stress low {result[f'low {name}']:.6g}, high {result[f'high {name}']:.6g} "
              f"(hand s_on {hand['s_on']}); rise {result[f'rise {name}']:.6g} (hand {hand['rise']}), "
              f"fall {result[f'fall {name}']:.6g} (hand {hand['fall']})")
        on, off = ("low", "high") if kind == "hv" else ("high", "low")
        assert result[f"{on} {name}"] == pytest.approx(hand["s_on"], rel=relative, abs=0)
        assert result[f"{off} {name}"] == 0.0
        for edge in ("rise", "fall"):
            assert result[f"{edge} {name}"] == pytest.approx(hand[edge], rel=relative, abs=0)
            for wrong in (2 * hand[edge], hand[edge] / 2):
                assert result[f"{edge} {name}"] != pytest.approx(wrong, rel=relative, abs=0)

    # Tell the excess from the whole window and from the core threshold
    hv = PAD_HAND["hv"]
    for wrong in (hv["whole_rise"], hv["rise"] + hv["whole_rise"], hv["rise_at_core_level"]):
        assert result[f"rise {hv['device']}"] != pytest.approx(wrong, rel=relative, abs=0)


def test_pair_times_half_the_toggle_rate_by_hand():
    """S_eq = sum of w_i s_i + (f / 2) (rise + fall excess), at 5e7 toggles per s."""
    device = ramp_devices()[0]
    profile = Profile("test profile", 15, 85, 1122, {"vdd": 1.2, "iovdd": 3.3}, "simulated",
                      {"default": PinProfile(5e7, 0.5, 1.0, 0.5)}, None)
    edges = EdgeExcess({device.name: HAND["lv"]["rise"]}, {device.name: HAND["lv"]["fall"]})
    shift = pad_shifts("sg13g2_IOPadOut4mA", [device], profile, RATIOS, ramp_points(device), edges=edges)[0]

    # 0.5 x 252.250 + 2.5e7 x (-2.22195e-7 + 5.28652e-8) = 126.125 - 4.23325 = 121.892
    static = 0.5 * 1.2 ** K
    expected = static + 2.5e7 * (HAND["lv"]["rise"] + HAND["lv"]["fall"])
    print(f"stress {shift.stress:.6f}, by hand {expected:.6f}; edge part {shift.edge_stress:.6f}")
    assert shift.stress == pytest.approx(121.892, rel=1e-5)
    assert shift.stress == pytest.approx(expected, rel=1e-12)
    assert shift.edge_stress == pytest.approx(-4.23325, rel=1e-5)
    effective = law.effective_time(15, 85, 1122)
    assert shift.shift_mv == pytest.approx(1000 * law.A * (effective * expected) ** law.N, rel=1e-12)


def test_missing_node_vector_fails_the_run(kit, engine):
    devices = [Pmos("xlv", "lv", "drain", "gate_nowhere", "vdd", "vdd", "vdd")]
    with pytest.raises(RunError, match="gate_nowhere"):
        engine.run([ramp_job(devices, thickness_ratios(kit))])


# Measurement on made-up waveforms
TIME = np.linspace(0.0, 21e-9, 2101)
INPUT = np.interp(TIME, [0, 1e-9, 1.4e-9, 11e-9, 11.2e-9, 21e-9], [0, 0, 1.2, 1.2, 0, 0])
GATE = np.interp(TIME, [0, 1.5e-9, 2.1e-9, 11.3e-9, 11.6e-9, 21e-9], [1.2, 1.2, 0, 0, 1.2, 1.2])
MADE_UP = (("xa", "v(da)", "v(ga)", "v(sa)", 1.0, 1.2), ("xb", "v(db)", "v(gb)", "v(sb)", 1.0, 1.2),
           ("xc", "v(dc)", "v(gc)", "v(sc)", 1.0, 1.2))


def made_up(drifts=None, start=8e-9) -> dict:
    """Three lv pMOS on 1.2 V, xc on while the others are off; drifts moves a node by the given volts from start on."""
    vectors = {"time": TIME, "v(c2p)": INPUT}
    for name, drain, gate, source, _, _ in MADE_UP:
        vectors.update({drain: np.zeros_like(TIME), gate: 1.2 - GATE if name == "xc" else GATE.copy(),
                        source: np.full_like(TIME, 1.2)})
    for name, volts in (drifts or {}).items():
        vectors[name] = vectors[name] + np.interp(TIME, [0, start, start + 1e-9, 21e-9], [0, 0, volts, volts])
    return vectors


def measure(vectors, settle_v=SETTLE_V):
    return excess(vectors, "v(c2p)", 0.6, 0.6, 1e-9, 11e-9, 21e-9, MADE_UP, settle_v)


def test_full_bias_slope_by_hand():
    """d/dV (V / r)^k at full bias is k s_on / V: lv 30.3333 x 252.250 / 1.2, hv 30.3333 x 0.135628 / 3.3."""
    lv, hv = full_bias_slope(1.2, 1.0), full_bias_slope(3.3, RATIOS["hv"])
    print(f"slope lv {lv:.6g}, hv {hv:.6g} per V")
    assert lv == pytest.approx(30.3333 * 252.250 / 1.2, rel=1e-5)
    assert hv == pytest.approx(30.3333 * 0.135628 / 3.3, rel=1e-5)


@pytest.mark.parametrize("share, passes", [(0.99, True), (1.01, False)])
def test_settle_check_just_inside_and_outside(share, passes):
    drift = share * SETTLE_V
    print(f"case: the gate of xa drifts up {drift * 1000:.4f} mV in the last {SETTLE_SHARE:.0%} of the rise window, "
          f"limit the stress of {SETTLE_V * 1000:g} mV at full bias")
    if passes:
        assert measure(made_up({"v(ga)": drift}))["rise xa"] < 0
    else:
        with pytest.raises(ValueError, match=r"not settled within the stress of 0\.1 mV at full gate bias: xa moves "
                                             r"0\.101 mV between 7\.5 and 10 ns; the edge window is too short"):
            measure(made_up({"v(ga)": drift}))


def moves(text: str) -> list[tuple[str, float]]:
    """Device and movement in mV of every entry of a settle failure, in the order given."""
    return [(name, float(moved)) for name, moved in re.findall(r"(\w+) moves ([0-9.e+-]+) mV", text)]


@pytest.mark.parametrize("larger, smaller", [("v(sa)", "v(sb)"), ("v(sb)", "v(sa)")])
def test_settle_check_names_the_largest_move_first(larger, smaller):
    vectors = made_up({larger: 3 * SETTLE_V, smaller: 2 * SETTLE_V})
    with pytest.raises(ValueError) as caught:
        measure(vectors)
    print(caught.value)
    found = moves(str(caught.value))
    assert [name for name, _ in found] == [f"x{larger[-2]}", f"x{smaller[-2]}"]
    assert [moved for _, moved in found] == pytest.approx([0.3, 0.2], rel=0.01)


def test_settle_check_covers_the_state_before_the_first_edge():
    vectors = made_up()
    vectors["v(sc)"] = vectors["v(sc)"] + np.interp(TIME, [0, 0.5e-9, 21e-9], [0, 0.001, 0.001])
    with pytest.raises(ValueError, match=r"xc moves .* mV between 0 and 1 ns") as caught:
        measure(vectors)
    print(caught.value)
    assert moves(str(caught.value)) == [("xc", pytest.approx(1.0, rel=0.02))]


def test_node_that_carries_no_stress_may_drift():
    """A low drain under its source, or the gate of an off pMOS, moves no stress, as the NOR's inner node does."""
    quiet = measure(made_up())
    vectors = made_up()
    vectors["v(da)"] = vectors["v(da)"] + np.interp(TIME, [0, 8e-9, 9e-9, 21e-9], [0, 0, 0.01, 0.01])
    vectors["v(gb)"] = vectors["v(gb)"] + np.interp(TIME, [0, 18.5e-9, 19.5e-9, 21e-9], [0, 0, 0.01, 0.01])
    for node, start, stop in (("v(da)", 7.5e-9, 10e-9), ("v(gb)", 18.25e-9, 21e-9)):
        inside = (TIME >= start) & (TIME <= stop)
        print(f"{node} moves {np.ptp(vectors[node][inside]) * 1000:.3g} mV within its stretch")
        assert np.ptp(vectors[node][inside]) > 10 * SETTLE_V
    assert measure(vectors) == quiet


def test_stress_wave_takes_the_higher_diffusion_in_both_orders():
    vectors = {"high": np.array([3.3, 3.3]), "low": np.array([1.0, 3.0]), "gate": np.array([0.0, 3.3])}
    ratio = RATIOS["hv"]
    one = stress_wave(vectors, "high", "gate", "low", ratio)
    other = stress_wave(vectors, "low", "gate", "high", ratio)
    print(f"drain high {one}, source high {other}")
    assert np.array_equal(one, other)
    assert one[0] == pytest.approx(law.stress_term(3.3, ratio), rel=1e-12)
    assert one[1] == 0.0


def test_missing_vector_fails():
    vectors = made_up()
    del vectors["v(gb)"]
    with pytest.raises(ValueError, match=r"the run saved no vector v\(gb\)"):
        measure(vectors)


def test_window_without_a_threshold_crossing_fails():
    vectors = made_up()
    vectors["v(c2p)"] = np.zeros_like(TIME)
    with pytest.raises(ValueError, match=r"no rising crossing of 0\.6 V between 0 s and 1e-08 s"):
        measure(vectors)


def test_made_up_excess_matches_the_ramp_arithmetic():
    """The made-up xa and xb are the hand deck's lv device, so the same arithmetic holds within the trapezoid error."""
    result = measure(made_up())
    print(f"rise {result['rise xa']:.6g} (hand {HAND['lv']['rise']}), fall {result['fall xa']:.6g} "
          f"(hand {HAND['lv']['fall']})")
    assert result["rise xa"] == pytest.approx(HAND["lv"]["rise"], rel=0.01)
    assert result["fall xa"] == pytest.approx(HAND["lv"]["fall"], rel=0.01)
    assert result["rise xa"] == result["rise xb"]


def test_window_by_hand():
    # 10 ns + 6 x 0.25 ns + 20 ns x 5 pF / 4 mA = 36.5 ns; stop 1 + 73 = 74 ns, whole, plus 1 ns
    half, stop = window("sg13g2_IOPadOut4mA", 0.25e-9, 5e-12)
    print(f"half {half * 1e9:.4f} ns, stop {stop * 1e9:.4f} ns")
    assert half == pytest.approx(36.5e-9, rel=1e-12)
    assert stop == pytest.approx(75e-9, rel=1e-12)
    assert window("sg13g2_IOPadOut30mA", 0.25e-9, 5e-12)[0] < half


def test_window_without_load_by_hand():
    # 10 ns + 6 x 0.25 ns = 11.5 ns; stop 1 + 23 = 24 ns, whole, plus 1 ns
    half, stop = window("sg13g2_IOPadIn", 0.25e-9, 0.0)
    print(f"half {half * 1e9:.4f} ns, stop {stop * 1e9:.4f} ns")
    assert half == pytest.approx(11.5e-9, rel=1e-12)
    assert stop == pytest.approx(25e-9, rel=1e-12)
    with pytest.raises(ValueError, match="sg13g2_IOPadIn: no drive strength in the cell name"):
        window("sg13g2_IOPadIn", 0.25e-9, 5e-12)


# Simulated stress from the pair
def ramp_points(device, weight_high=0.5):
    return {StaticState("c2p high", weight_high, 1, None, None): {"drain": 0.0, "vdd": 1.2, "gate_lv": 0.0},
            StaticState("c2p low", 1 - weight_high, 0, None, None): {"drain": 0.0, "vdd": 1.2, "gate_lv": 1.2}}


def test_static_pin_equals_the_static_part_exactly():
    device = ramp_devices()[0]
    points = ramp_points(device, 0.3)
    profile = Profile("test profile", 15, 85, 1122, {"vdd": 1.2, "iovdd": 3.3}, "simulated",
                      {"default": PinProfile(0.0, 0.3, 1.0, 0.5)}, None)
    edges = EdgeExcess({device.name: 1e-6}, {device.name: 1e-6})
    with_edges = pad_shifts("sg13g2_IOPadOut4mA", [device], profile, RATIOS, points, edges=edges)[0]
    without = pad_shifts("sg13g2_IOPadOut4mA", [device], profile, RATIOS, points)[0]
    static = sum(state.weight * law.stress_term(stress_voltage(device, voltages), 1.0)
                 for state, voltages in points.items())
    print(f"toggle rate 0: {with_edges.stress!r} with an edge run, {without.stress!r} without, {static!r} by hand")
    assert with_edges.stress == without.stress == static
    assert with_edges.shift_mv == without.shift_mv
    assert with_edges.edge_stress == 0.0


def test_toggling_pin_without_edges_fails():
    device = ramp_devices()[0]
    profile = Profile("test profile", 15, 85, 1122, {"vdd": 1.2, "iovdd": 3.3}, "simulated",
                      {"default": PinProfile(1.0, 0.5, 1.0, 0.5)}, None)
    with pytest.raises(AgeingError, match="sg13g2_IOPadOut4mA: simulated stress at a toggle rate of 1 per s needs "
                                          "the edge part, and no edge run was given"):
        pad_shifts("sg13g2_IOPadOut4mA", [device], profile, RATIOS, ramp_points(device))
    assert pad_shifts("sg13g2_IOPadOut4mA", [device], profile, RATIOS, ramp_points(device), "duty_cycle")


def test_edge_run_missing_a_device_fails():
    device = ramp_devices()[0]
    profile = Profile("test profile", 15, 85, 1122, {"vdd": 1.2, "iovdd": 3.3}, "simulated",
                      {"default": PinProfile(1e7, 0.5, 1.0, 0.5)}, None)
    edges = EdgeExcess({"xother": 0.0}, {"xother": 0.0})
    with pytest.raises(AgeingError, match="sg13g2_IOPadOut4mA: the edge run of c2p edges gives no excess for "
                                          "pMOS xlv"):
        pad_shifts("sg13g2_IOPadOut4mA", [device], profile, RATIOS, ramp_points(device), edges=edges)


@pytest.mark.parametrize("excess_each, passes", [(-2.52e-6, True), (-2.53e-6, False)])
def test_edge_part_below_the_static_part_fails(excess_each, passes):
    """At 1e8 per s a pair excess of -126.125 / 5e7 = -2.5225e-6 uses up the static part of 0.5 x 252.25."""
    device = ramp_devices()[0]
    profile = Profile("test profile", 15, 85, 1122, {"vdd": 1.2, "iovdd": 3.3}, "simulated",
                      {"default": PinProfile(1e8, 0.5, 1.0, 0.5)}, None)
    edges = EdgeExcess({device.name: excess_each}, {device.name: 0.0})
    print(f"case: pair excess {excess_each} at 1e8 per s against a static part of {0.5 * 1.2 ** K:.6g}")
    if passes:
        assert pad_shifts("sg13g2_IOPadOut4mA", [device], profile, RATIOS, ramp_points(device), edges=edges)
    else:
        with pytest.raises(AgeingError, match="pMOS xlv: the edge part .* takes the stress below zero"):
            pad_shifts("sg13g2_IOPadOut4mA", [device], profile, RATIOS, ramp_points(device), edges=edges)


@pytest.mark.parametrize("held, foreign", [((("c2p_en", 0),), "c2p_en"), ((("p2c", 1), ("c2p_en", 1)), "c2p_en, p2c")])
def test_edge_run_on_a_pin_the_cell_lacks_fails(kit, tmp_path, held, foreign):
    cell = OUTPUT_PADS[0]
    run = EdgeRun("c2p edges, made up", "c2p", 1.0, held)
    with pytest.raises(AgeingError, match=f"{cell}: the edge runs drive or hold {foreign}, which are not ports"):
        run_edges(None, kit, cell, read_profile(DEFAULT_PROFILE), pad_pmos(kit, cell), RATIOS, tmp_path, [run])


@pytest.mark.parametrize("cell", SPECIFIED_PADS)
def test_static_pins_run_no_edges(kit, tmp_path, cell):
    """With no pin toggling, no pad runs an edge, so simulated stress is the static part alone."""
    profile = profile_with(tmp_path, toggle_rate=0.0)
    assert profile.pins_of(cell).pad_toggle_rate == 0.0
    assert pad_edges(None, kit, cell, profile, pad_pmos(kit, cell), RATIOS, tmp_path) == []


# Output pads
@pytest.fixture(scope="module")
def pads(kit, engine, build):
    """Devices, static operating points and the edge run of both Output pads at the default profile."""
    profile = read_profile(DEFAULT_PROFILE)
    ratios = thickness_ratios(kit)
    found = {}
    for cell in OUTPUT_PADS:
        ports, _ = pad_devices(kit, cell)
        devices = pad_pmos(kit, cell)
        states = static_states(cell, ports, profile.pins_of(cell))
        points = state_points(engine, kit, cell, profile, states, devices, build)
        runs = edge_runs(cell, ports, profile.pins_of(cell))
        assert [run.name for run in runs] == ["c2p edges"]
        result = run_edges(engine, kit, cell, profile, devices, ratios, build, runs)[0]
        found[cell] = (devices, points, result)
    return found


@pytest.mark.parametrize("cell", OUTPUT_PADS)
def test_settled_states_agree_with_operating_points(kit, pads, cell):
    """The transient's settled states, which the step model uses, match the DC operating points within 0.1 mV."""
    devices, points, result = pads[cell]
    ratios = thickness_ratios(kit)
    by_state = {state.name: voltages for state, voltages in points.items()}
    worst = 0.0
    for device in devices:
        ratio = ratios[device.kind]
        for key, state in (("low", "c2p low"), ("high", "c2p high")):
            transient = ratio * result[f"{key} {device.name}"] ** (1 / K)
            operating = stress_voltage(device, by_state[state])
            worst = max(worst, abs(transient - operating))
            assert transient == pytest.approx(operating, abs=SETTLE_V), (device.name, key)
    print(f"{cell}: largest difference of Vsg between the settled transient and the DC point {worst * 1e6:.3f} uV")


@pytest.mark.parametrize("cell", OUTPUT_PADS)
@pytest.mark.parametrize("toggle_rate", [0.0, 1e7, 5e7])
def test_no_shift_above_worst_case(kit, engine, build, pads, tmp_path, cell, toggle_rate):
    """At the default profile and at 5e7 toggles per s and half duty, worst case is the largest at every pMOS.

    At a toggle rate of 0 simulated stress is exactly the static part, whatever the edge run gives.
    """
    profile = profile_with(tmp_path, toggle_rate=toggle_rate, high_duty=0.5)
    ageing = age_pad(engine, kit, profile, cell, build, [corner("typ_aged")])
    assert ageing.mode == "simulated"
    modes = ageing.modes
    assert all(not isinstance(figures, str) for figures in modes.values()), modes
    for worst, duty, simulated in zip(modes["worst_case"], modes["duty_cycle"], modes["simulated"]):
        name = worst.device.name
        assert name == duty.device.name == simulated.device.name
        print(f"{cell} {name}: worst {worst.shift_mv:.3f}, duty {duty.shift_mv:.3f}, simulated "
              f"{simulated.shift_mv:.3f} mV, edge share {simulated.edge_stress / simulated.stress:+.2%}")
        assert worst.shift_mv >= simulated.shift_mv
        assert worst.shift_mv >= duty.shift_mv
    if toggle_rate > 0:
        assert any(shift.edge_stress != 0.0 for shift in modes["simulated"])
        return

    # Hold the static pin to its static part exactly
    devices, points, result = pads[cell]
    ratios = thickness_ratios(kit)
    edges = EdgeExcess({device.name: result[f"rise {device.name}"] for device in devices},
                       {device.name: result[f"fall {device.name}"] for device in devices})
    given = pad_shifts(cell, devices, profile, ratios, points, "simulated", edges)
    for shift, with_edges in zip(modes["simulated"], given):
        static = sum(state.weight * law.stress_term(stress_voltage(shift.device, voltages), ratios[shift.device.kind])
                     for state, voltages in points.items())
        assert shift.stress == with_edges.stress == static
        assert shift.edge_stress == with_edges.edge_stress == 0.0


def test_every_mode_in_the_ageing_report(kit, engine, build):
    cell = OUTPUT_PADS[0]
    ageing = age_pad(engine, kit, read_profile(DEFAULT_PROFILE), cell, build, [corner("typ_aged")])
    path = write_report(ageing, build / "reports")
    text = path.read_text()
    print(text)
    assert "mode not given" not in text
    rows = list(csv.DictReader(line for line in text.splitlines() if not line.startswith("#")))
    assert len(rows) == len(ageing.shifts)
    for row in rows:
        assert row["mode"] == "simulated"
        assert float(row["shift_mv"]) == pytest.approx(float(row["simulated_mv"]), rel=1e-5)
        assert float(row["worst_case_mv"]) >= float(row["simulated_mv"])


@pytest.mark.parametrize("cell", OUTPUT_PADS)
@pytest.mark.parametrize("profile_path", [DEFAULT_PROFILE, Path("profiles/edge_step_study.toml")])
def test_chosen_step_still_holds(kit, engine, build, pads, cell, profile_path):
    """Guard on the committed step: halving it moves no shift by a tenth of the shift-in-mV bound, up to the
    highest toggle rate that the ageing stage accepts."""
    profile = read_profile(profile_path)
    ratios = thickness_ratios(kit)
    devices, points, _ = pads[cell]
    step = step_seconds(EDGE_STRESS)
    shifts = {}
    for each in (step, step / 2):
        edges = pad_edges(engine, kit, cell, profile, devices, ratios, build, each)
        shifts[each] = pad_shifts(cell, devices, profile, ratios, points, "simulated", edges)
    moved = max(abs(coarse.shift_mv - fine.shift_mv) for coarse, fine in zip(shifts[step], shifts[step / 2]))
    print(f"{cell}: {step * 1e12:g} ps, largest shift movement at half the step {moved * 1000:.3f} uV, "
          f"allowed {SHIFT_BOUND_MV / 10 * 1000:g} uV")
    assert moved < SHIFT_BOUND_MV / 10


# Step study of the edge run
def test_steps_file_keeps_both_arc_classes_in_either_order(tmp_path):
    path = tmp_path / "steps.json"
    for order in (("c2p_pad", EDGE_STRESS), (EDGE_STRESS, "c2p_pad")):
        path.unlink(missing_ok=True)
        record_step(order[0], {"step_ps": 50.0}, path)
        record_step(order[1], {"step_ps": 25.0}, path)
        steps = json.loads(path.read_text())
        print(order, steps)
        assert steps[order[0]] == {"step_ps": 50.0} and steps[order[1]] == {"step_ps": 25.0}
        assert steps["generator"].startswith("knage steps")


@pytest.mark.parametrize("text", ["{\"c2p_pad\": ", "[50]"])
def test_garbled_steps_file_fails(tmp_path, text):
    path = tmp_path / "steps.json"
    path.write_text(text)
    with pytest.raises(KitError, match="steps.json"):
        record_step(EDGE_STRESS, {"step_ps": 25.0}, path)
    assert path.read_text() == text


def test_allowed_shift_movement_is_a_tenth_of_the_bound():
    assert allowed_shift_movement(65.0) == pytest.approx(0.05)
    assert allowed_shift_movement(0.0) == pytest.approx(0.05)


LADDER = (40.0, 20.0, 10.0, 5.0)


def shift_results(moves: dict[float, float], cells=("padA",)) -> dict:
    """Shifts at each step; halving a step moves the shift by moves[step] mV."""
    return {(step, cell, "xp"): {"shift_mv": 65.0 + sum(moves.get(coarse, 0.0) for coarse in LADDER
                                                         if coarse <= step)}
            for step in LADDER for cell in cells}


@pytest.mark.parametrize("moved, chosen", [(0.0499, 20.0), (0.0501, 10.0)])
def test_edge_step_just_inside_and_past_the_limit(moved, chosen):
    rows = edge_movements(shift_results({40.0: 1.0, 20.0: moved, 10.0: 0.0}), {}, LADDER)
    print(f"movement {moved} mV at 20 ps: chosen {choose_step(rows, LADDER)} ps")
    assert choose_step(rows, LADDER) == chosen


@pytest.mark.parametrize("failed, chosen", [(20.0, 10.0), (10.0, None)])
def test_failed_run_is_never_within(failed, chosen):
    """A run that fails spoils its own step and the coarser one that it is the reference of."""
    results = {key: value for key, value in shift_results({}).items() if key[0] != failed}
    rows = edge_movements(results, {(failed, "padA"): "not settled"}, LADDER)
    print(f"run at {failed:g} ps failed:", [(row.step_ps, row.table, row.within) for row in rows])
    assert sorted(row.step_ps for row in rows if not row.within) == [failed, failed * 2]
    if chosen is None:
        with pytest.raises(ValueError, match="finer"):
            choose_step(rows, LADDER)
    else:
        assert choose_step(rows, LADDER) == chosen


def report_shift(name: str, static: float, edge: float, shift_mv: float) -> DeviceShift:
    device = Pmos(name, "hv", "pad", "pgate", "iovdd", "iovdd", "iovdd")
    return DeviceShift(device, "simulated", 0.5, static + edge, 3.2, shift_mv / 3.5, shift_mv, edge)


@pytest.mark.parametrize("order", [1, -1])
def test_report_names_the_worst_movement_and_spread_in_both_orders(order):
    rows = [Movement(step, cell, device, "shift_mv", 65.0, moved, 0.05)
            for step, cell, device, moved in ((40.0, "padA", "xp", 0.2), (20.0, "padA", "xp", 0.03),
                                              (20.0, "padB", "xq", 0.04), (10.0, "padA", "xp", 0.001))][::order]
    shifts = [report_shift("xf0", 0.068, -0.001, 65.4), report_shift("xf1", 0.068, -0.002, 65.2)][::order]
    profile = read_profile(DEFAULT_PROFILE)
    text = render_edge_report(rows, 20.0, ["padA"], profile, {"padA": shifts}, LADDER)
    print(text)
    assert "| 20 | 0.0400 | padB xq | 0.80 | yes |" in text
    assert "| 40 | 0.2000 | padA xp | 4.00 | no |" in text
    assert f"| padA | xf{0 if order == 1 else 1} | 2 | hv | 0.068 | -0.002 to -0.001 | -3.03% to -1.49% | " \
           "65.200 to 65.400 |" in text


@pytest.mark.parametrize("field", ["toggle_rate", "pad_toggle_rate"])
def test_rate_beyond_the_study_is_refused(tmp_path, field):
    """A profile faster than the edge step study's profile fails, naming the field; the study's own rate passes."""
    from knage.ageing.edges import check_rates
    from knage.decks import step_figure

    fastest = step_figure(EDGE_STRESS, "max_toggle_rate")
    text = DEFAULT_PROFILE.read_text()
    for rate, refused in ((fastest, False), (fastest * 1.001, True)):
        path = tmp_path / f"rate_{rate:g}.toml"
        path.write_text(re.sub(rf"^{field} = .*$", f"{field} = {rate!r}", text, flags=re.MULTILINE))
        profile = read_profile(path)
        print(f"{field} {rate:g} per s against {fastest:g}: {'refused' if refused else 'accepted'}")
        if refused:
            with pytest.raises(AgeingError, match=field):
                check_rates(profile, "sg13g2_IOPadIn", fastest)
        else:
            check_rates(profile, "sg13g2_IOPadIn", fastest)
