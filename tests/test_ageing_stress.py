"""pMOS list, static states and stress modes"""

import pytest

from knage.ageing import AgeingError, law
from knage.ageing.devices import Pmos, pad_pmos, pmos_devices
from knage.ageing.profile import PinProfile, Profile
from knage.ageing.stress import (ON_THRESHOLD_V, EdgeExcess, StaticState, edge_runs, on_fraction, pad_shifts,
                                 static_states, stress_voltage)
from knage.kit import find_kit
from knage.netlist.spice import Device

KIT = "ihp-sg13g2"
OUTPUT = ("sg13g2_IOPadOut4mA", ["vss", "vdd", "iovss", "iovdd", "c2p", "pad"])
THREE_STATE = ("sg13g2_IOPadTriOut16mA", ["vss", "vdd", "iovss", "iovdd", "c2p", "c2p_en", "pad"])
IN_OUT = ("sg13g2_IOPadInOut4mA", ["vss", "vdd", "iovss", "iovdd", "p2c", "c2p", "c2p_en", "pad"])
INPUT = ("sg13g2_IOPadIn", ["vss", "vdd", "iovss", "iovdd", "p2c", "pad"])
RATIOS = {"lv": 1.0, "hv": 6.945 / 1.9704}

HV_DRIVER = Pmos("xdriver", "hv", "pad", "pgate", "iovdd", "iovdd", "iovdd")
LV_INVERTER = Pmos("xinverter", "lv", "out", "c2p", "vdd", "vdd", "vdd")


def pins(toggle_rate=0.0, high=0.5, enable=1.0, pad_high=0.5, pad_toggle_rate=0.0):
    return PinProfile(toggle_rate, high, enable, pad_high, pad_toggle_rate=pad_toggle_rate)


def profile(mode="duty_cycle", toggle_rate=0.0):
    return Profile(path="test profile", years=10, temperature_c=85, activation_energy_mev=1122,
                   supplies={"vdd": 1.2, "iovdd": 3.3}, mode=mode, pins={"default": pins(toggle_rate)},
                   extrapolation=None)


def stress_points(first, second, first_weight=0.3, device=None):
    """Two static states in which the device sees stress voltages first and second."""
    device = device or HV_DRIVER
    supply = {"vdd": 1.2, "iovdd": 3.3}[device.supply]

    def voltages(stress, drain):
        return {device.drain: drain, device.source: supply, device.gate: supply - stress}

    return {StaticState("first", first_weight, 1, None, None): voltages(first, supply),
            StaticState("second", 1 - first_weight, 0, None, None): voltages(second, 0.0)}


def shift_of(mode, points, device=HV_DRIVER, toggle_rate=0.0):
    return pad_shifts("sg13g2_IOPadOut4mA", [device], profile(mode, toggle_rate), RATIOS, points)[0]


# pMOS list
@pytest.fixture(scope="module")
def kit():
    return find_kit(name=KIT)


def test_pad_pmos_of_kit_pads(kit):
    for cell, expected in [("sg13g2_IOPadOut4mA", {("hv", "iovdd"): 10, ("lv", "vdd"): 2}),
                           ("sg13g2_IOPadIn", {("hv", "vdd"): 1, ("lv", "vdd"): 1})]:
        devices = pad_pmos(kit, cell)
        counted = {}
        for device in devices:
            counted[device.kind, device.supply] = counted.get((device.kind, device.supply), 0) + 1
        print(cell, counted)
        assert counted == expected
        assert all(device.bulk == device.supply for device in devices)


def test_nmos_never_aged():
    devices = [Device("xn", ["out", "c2p", "vss", "vss"], "sg13_lv_nmos", {}),
               Device("xnh", ["pad", "ngate", "iovss", "iovss"], "sg13_hv_nmos", {}),
               Device("xp", ["out", "c2p", "vdd", "vdd"], "sg13_lv_pmos", {}),
               Device("xr", ["a", "b"], "rppd", {})]
    assert [device.name for device in pmos_devices("test", devices)] == ["xp"]


@pytest.mark.parametrize("device, message", [
    (Device("xp", ["out", "c2p", "vdd", "iovss"], "sg13_lv_pmos", {}), "pMOS xp has its bulk on iovss"),
    (Device("xp", ["out", "c2p", "vdd", "nwell"], "sg13_hv_pmos", {}), "pMOS xp has its bulk on nwell"),
    (Device("xp", ["out", "c2p", "vdd"], "sg13_hv_pmos", {}), "pMOS xp has 3 nodes"),
    (Device("xq", ["out", "c2p", "vdd", "vdd"], "sg13_mv_pmos", {}), "device xq has MOS model sg13_mv_pmos"),
])
def test_unusable_pmos_fails(device, message):
    with pytest.raises(AgeingError, match=f"test: {message}"):
        pmos_devices("test", [device])


# Static states
def weights(states):
    return {state.name: state.weight for state in states}


@pytest.mark.parametrize("cell", [THREE_STATE, IN_OUT])
def test_three_state_and_io_states(cell):
    states = static_states(*cell, pins(high=0.6, enable=0.3, pad_high=0.2))
    print(weights(states))
    assert weights(states) == pytest.approx({
        "c2p high": 0.3 * 0.6, "c2p low": 0.3 * 0.4,
        "driver off, c2p high, pad high": 0.7 * 0.6 * 0.2, "driver off, c2p high, pad low": 0.7 * 0.6 * 0.8,
        "driver off, c2p low, pad high": 0.7 * 0.4 * 0.2, "driver off, c2p low, pad low": 0.7 * 0.4 * 0.8})
    assert sum(state.weight for state in states) == pytest.approx(1.0, abs=1e-12)
    sources = {state.name: (state.c2p, state.c2p_en, state.pad) for state in states}
    assert sources["c2p high"] == (1, 1, None)
    assert sources["c2p low"] == (0, 1, None)
    assert sources["driver off, c2p low, pad high"] == (0, 0, 1)
    assert sources["driver off, c2p high, pad low"] == (1, 0, 0)


def test_output_states_ignore_enable_duty():
    states = static_states(*OUTPUT, pins(high=0.7, enable=0.2, pad_high=0.9))
    print(weights(states))
    assert weights(states) == pytest.approx({"c2p high": 0.7, "c2p low": 0.3})
    assert [(state.c2p, state.c2p_en, state.pad) for state in states] == [(1, None, None), (0, None, None)]


def test_input_states():
    states = static_states(*INPUT, pins(high=0.7, enable=0.2, pad_high=0.9))
    print(weights(states))
    assert weights(states) == pytest.approx({"pad high": 0.9, "pad low": 0.1})
    assert [(state.c2p, state.c2p_en, state.pad) for state in states] == [(None, None, 1), (None, None, 0)]


@pytest.mark.parametrize("high, enable, pad_high", [(1, 1, 0.5), (0, 0, 1), (0.5, 0, 0), (1, 0.5, 1)])
def test_zero_weight_states_dropped(high, enable, pad_high):
    for cell in (OUTPUT, THREE_STATE, INPUT):
        states = static_states(*cell, pins(high=high, enable=enable, pad_high=pad_high))
        print(cell[0], weights(states))
        assert all(state.weight > 0 for state in states)
        assert sum(state.weight for state in states) == pytest.approx(1.0, abs=1e-12)


# Edge runs
def run_table(runs):
    return {run.name: (run.input, run.weight, dict(run.held), run.loaded) for run in runs}


def test_three_state_and_io_edge_runs():
    """c2p toggles in every state at its own rate; the board toggles the pad only while the driver is off."""
    for cell in (THREE_STATE, IN_OUT):
        runs = edge_runs(*cell, pins(toggle_rate=4e6, high=0.6, enable=0.3, pad_high=0.2, pad_toggle_rate=1e6))
        table = run_table(runs)
        print(cell[0], table)
        expected = {"c2p edges, driver on": ("c2p", 0.3, {"c2p_en": 1}, True),
                    "c2p edges, driver off, pad high": ("c2p", 0.7 * 0.2, {"c2p_en": 0, "pad": 1}, False),
                    "c2p edges, driver off, pad low": ("c2p", 0.7 * 0.8, {"c2p_en": 0, "pad": 0}, False),
                    "pad edges, driver off, c2p high": ("pad", 0.7 * 0.6, {"c2p": 1, "c2p_en": 0}, False),
                    "pad edges, driver off, c2p low": ("pad", 0.7 * 0.4, {"c2p": 0, "c2p_en": 0}, False)}
        assert list(table) == list(expected)
        for name, (pin, weight, held, loaded) in expected.items():
            assert table[name] == (pin, pytest.approx(weight, abs=1e-12), held, loaded)
        assert sum(run.weight for run in runs if run.input == "c2p") == pytest.approx(1.0, abs=1e-12)
        assert sum(run.weight for run in runs if run.input == "pad") == pytest.approx(0.7, abs=1e-12)


def test_output_and_input_edge_runs():
    both = pins(toggle_rate=4e6, enable=0.3, pad_toggle_rate=1e6)
    print(run_table(edge_runs(*OUTPUT, both)), run_table(edge_runs(*INPUT, both)))
    assert run_table(edge_runs(*OUTPUT, both)) == {"c2p edges": ("c2p", 1.0, {}, True)}
    assert run_table(edge_runs(*INPUT, both)) == {"pad edges": ("pad", 1.0, {}, False)}

    # An Output pad's pad is never received, and an input pad has no c2p
    assert edge_runs(*OUTPUT, pins(toggle_rate=0.0, pad_toggle_rate=1e6)) == []
    assert edge_runs(*INPUT, pins(toggle_rate=4e6, pad_toggle_rate=0.0)) == []


@pytest.mark.parametrize("toggle_rate, pad_toggle_rate, expected", [
    (0.0, 0.0, set()),
    (1e6, 0.0, {"c2p edges, driver on", "c2p edges, driver off, pad high", "c2p edges, driver off, pad low"}),
    (0.0, 1e6, {"pad edges, driver off, c2p high", "pad edges, driver off, c2p low"}),
])
def test_static_pins_run_no_edges(toggle_rate, pad_toggle_rate, expected):
    runs = edge_runs(*IN_OUT, pins(toggle_rate=toggle_rate, enable=0.5, pad_toggle_rate=pad_toggle_rate))
    print(toggle_rate, pad_toggle_rate, [run.name for run in runs])
    assert {run.name for run in runs} == expected


@pytest.mark.parametrize("high, enable, pad_high, left_out", [
    (0.5, 1.0, 0.5, {"c2p edges, driver off, pad high", "c2p edges, driver off, pad low",
                     "pad edges, driver off, c2p high", "pad edges, driver off, c2p low"}),
    (0.5, 0.0, 0.5, {"c2p edges, driver on"}),
    (0.5, 0.5, 1.0, {"c2p edges, driver off, pad low"}),
    (0.0, 0.5, 0.0, {"c2p edges, driver off, pad high", "pad edges, driver off, c2p high"}),
])
def test_zero_weight_edge_runs_dropped(high, enable, pad_high, left_out):
    runs = edge_runs(*THREE_STATE, pins(toggle_rate=1e6, high=high, enable=enable, pad_high=pad_high,
                                        pad_toggle_rate=1e6))
    every = {"c2p edges, driver on", "c2p edges, driver off, pad high", "c2p edges, driver off, pad low",
             "pad edges, driver off, c2p high", "pad edges, driver off, c2p low"}
    print(run_table(runs))
    assert {run.name for run in runs} == every - left_out
    assert all(run.weight > 0 for run in runs)


# Pair excess of every run, in V^(m/n) s, split unevenly between the edges
PAIRS = {"c2p edges": 1e-7, "c2p edges, driver on": 1e-7, "c2p edges, driver off, pad high": 3e-7, "c2p edges, driver off, pad low": 5e-7,
         "pad edges, driver off, c2p high": 2e-6, "pad edges, driver off, c2p low": 4e-6}


def weighted_edges(device, runs):
    return [EdgeExcess({device.name: 0.6 * PAIRS[run.name]}, {device.name: 0.4 * PAIRS[run.name]}, run)
            for run in runs]


def full_bias_points(cell, profile_pins, device):
    return {state: {device.drain: 0.0, device.source: 1.2, device.gate: 0.0}
            for state in static_states(*cell, profile_pins)}


def test_weighted_runs_by_hand():
    """Each run adds half its input's toggle rate times its weight times its pair excess.

    c2p: 4e6 / 2 x (0.3 x 1e-7 + 0.7 x 0.2 x 3e-7 + 0.7 x 0.8 x 5e-7) = 2e6 x 3.52e-7 = 0.704
    pad: 1e6 / 2 x (0.7 x 0.6 x 2e-6 + 0.7 x 0.4 x 4e-6) = 5e5 x 1.96e-6 = 0.98
    With the pad's high duty swapped the c2p part would be 2e6 x 2.68e-7 = 0.536, and
    with the two rates swapped 0.176 + 3.92 = 4.096.
    """
    profile_pins = pins(toggle_rate=4e6, high=0.6, enable=0.3, pad_high=0.2, pad_toggle_rate=1e6)
    test_profile = Profile("test profile", 10, 85, 1122, {"vdd": 1.2, "iovdd": 3.3}, "simulated",
                           {"default": profile_pins}, None)
    runs = edge_runs(*THREE_STATE, profile_pins)
    points = full_bias_points(THREE_STATE, profile_pins, LV_INVERTER)
    for order in (runs, runs[::-1]):
        shift = pad_shifts(THREE_STATE[0], [LV_INVERTER], test_profile, RATIOS, points, "simulated",
                           weighted_edges(LV_INVERTER, order))[0]
        print(f"edge part {shift.edge_stress:.6f} (hand 1.684), stress {shift.stress:.6f}")
        assert shift.edge_stress == pytest.approx(1.684, rel=1e-9)
        assert shift.stress == pytest.approx(1.2 ** (law.M / law.N) + 1.684, rel=1e-12)
        for wrong in (0.536 + 0.98, 0.176 + 3.92, 2 * 1.684, 1.684 / 2):
            assert shift.edge_stress != pytest.approx(wrong, rel=1e-3)


def test_output_run_keeps_the_single_pair_rule():
    """The Output pad's one run weighs 1, so its edge part is half the toggle rate times the pair, as before."""
    profile_pins = pins(toggle_rate=4e6)
    test_profile = Profile("test profile", 10, 85, 1122, {"vdd": 1.2, "iovdd": 3.3}, "simulated",
                           {"default": profile_pins}, None)
    points = full_bias_points(OUTPUT, profile_pins, LV_INVERTER)
    edges = EdgeExcess({LV_INVERTER.name: 0.6e-7}, {LV_INVERTER.name: 0.4e-7})
    single = pad_shifts(OUTPUT[0], [LV_INVERTER], test_profile, RATIOS, points, "simulated", edges)[0]
    listed = pad_shifts(OUTPUT[0], [LV_INVERTER], test_profile, RATIOS, points, "simulated",
                        weighted_edges(LV_INVERTER, edge_runs(*OUTPUT, profile_pins)))[0]
    print(f"single {single.edge_stress!r}, listed {listed.edge_stress!r}, hand {2e6 * 1e-7!r}")
    assert single.edge_stress == listed.edge_stress == pytest.approx(0.2, rel=1e-12)


def test_pad_toggling_without_edges_fails():
    profile_pins = pins(toggle_rate=0.0, enable=0.0, pad_toggle_rate=1e6)
    test_profile = Profile("test profile", 10, 85, 1122, {"vdd": 1.2, "iovdd": 3.3}, "simulated",
                           {"default": profile_pins}, None)
    points = full_bias_points(IN_OUT, profile_pins, LV_INVERTER)
    with pytest.raises(AgeingError, match="sg13g2_IOPadInOut4mA: simulated stress at a pad toggle rate of 1e[+]06 "
                                          "per s needs the edge part, and no edge run was given"):
        pad_shifts(IN_OUT[0], [LV_INVERTER], test_profile, RATIOS, points, "simulated")
    assert pad_shifts(IN_OUT[0], [LV_INVERTER], test_profile, RATIOS, points, "simulated", [])


def test_cell_without_c2p_or_p2c_fails():
    ports = ["vss", "vdd", "iovss", "iovdd", "pad", "padres"]
    with pytest.raises(AgeingError, match="sg13g2_IOPadAnalog: ports .* hold neither c2p nor p2c"):
        static_states("sg13g2_IOPadAnalog", ports, pins())
    with pytest.raises(AgeingError, match="sg13g2_IOPadAnalog: ports .* hold neither c2p nor p2c"):
        edge_runs("sg13g2_IOPadAnalog", ports, pins(toggle_rate=1e6, pad_toggle_rate=1e6))


# Stress voltage
@pytest.mark.parametrize("drain, source, gate, expected", [
    (3.3, 0.0, 0.0, 3.3), (0.0, 3.3, 0.0, 3.3), (3.3, 1.0, 0.5, 2.8), (1.0, 3.3, 0.5, 2.8),
    (3.3, 3.3, 3.3, 0.0), (1.0, 0.0, 3.3, 0.0),
])
def test_stress_voltage_takes_higher_diffusion(drain, source, gate, expected):
    voltages = {"pad": drain, "iovdd": source, "pgate": gate}
    print(voltages, stress_voltage(HV_DRIVER, voltages))
    assert stress_voltage(HV_DRIVER, voltages) == pytest.approx(expected)


def test_missing_node_fails():
    with pytest.raises(AgeingError, match="pMOS xdriver: no voltage for node pgate"):
        stress_voltage(HV_DRIVER, {"pad": 0.0, "iovdd": 3.3})


@pytest.mark.parametrize("first, fraction", [
    (0.0, 0.0), (ON_THRESHOLD_V - 1e-3, 0.0), (ON_THRESHOLD_V + 1e-3, 0.3), (3.3, 0.3),
])
def test_on_threshold(first, fraction):
    points = stress_points(first, 0.0)
    print(f"stress {first} V in the first state: on {on_fraction(HV_DRIVER, points)}")
    assert on_fraction(HV_DRIVER, points) == pytest.approx(fraction)


# Modes
def test_duty_cycle_scales_time():
    worst = shift_of("worst_case", None)
    duty = shift_of("duty_cycle", stress_points(3.3, 0.0, first_weight=0.5))
    print(f"worst {worst.shift_mv:.4f} mV, duty cycle at half on {duty.shift_mv:.4f} mV")
    assert duty.on_fraction == pytest.approx(0.5)
    assert duty.shift_mv == pytest.approx(worst.shift_mv * 0.5 ** law.N, rel=1e-12)


def test_simulated_at_full_bias_equals_worst_case():
    worst = shift_of("worst_case", None)
    simulated = shift_of("simulated", stress_points(3.3, 3.3))
    print(f"worst {worst.shift_mv:.6f} mV, simulated {simulated.shift_mv:.6f} mV")
    assert simulated.shift_mv == pytest.approx(worst.shift_mv, rel=1e-12)
    assert simulated.mission_vsg == pytest.approx(3.3, rel=1e-12)


def test_simulated_static_stress_by_hand():
    points = stress_points(3.3, 1.0, first_weight=0.25)
    ratio = RATIOS["hv"]
    stress = 0.25 * (3.3 / ratio) ** (law.M / law.N) + 0.75 * (1.0 / ratio) ** (law.M / law.N)
    expected = 1000 * ratio * law.A * (law.effective_time(10, 85, 1122) * stress) ** law.N
    result = shift_of("simulated", points)
    print(f"simulated {result.shift_mv:.6f} mV, by the formula {expected:.6f} mV")
    assert result.shift_mv == pytest.approx(expected, rel=1e-9)
    assert result.raw_mv == pytest.approx(expected / ratio, rel=1e-9)


@pytest.mark.parametrize("first, second", [(1.0, 0.3), (0.3, 1.0), (0.75, 0.0), (0.0, 0.75), (0.27, 0.12),
                                           (0.12, 0.27)])
@pytest.mark.parametrize("device", [HV_DRIVER, LV_INVERTER])
def test_worst_case_is_largest(first, second, device):
    supply = {"vdd": 1.2, "iovdd": 3.3}[device.supply]
    points = stress_points(first * supply, second * supply, device=device)
    results = {mode: shift_of(mode, points, device) for mode in ("worst_case", "duty_cycle", "simulated")}
    print(device.name, first, second, {mode: round(result.shift_mv, 4) for mode, result in results.items()})
    assert results["worst_case"].shift_mv >= results["duty_cycle"].shift_mv
    assert results["worst_case"].shift_mv >= results["simulated"].shift_mv
    assert results["worst_case"].shift_mv > results["simulated"].shift_mv or first == second == 1.0


def test_simulated_toggling_pin_without_edge_run_fails():
    points = stress_points(3.3, 0.0)
    assert shift_of("simulated", points, toggle_rate=0.0).shift_mv > 0
    with pytest.raises(AgeingError, match="sg13g2_IOPadOut4mA: simulated stress at a toggle rate of 1 per s "
                                          "needs the edge part, and no edge run was given"):
        shift_of("simulated", points, toggle_rate=1.0)


def test_states_must_weigh_one():
    points = stress_points(3.3, 0.0)
    first = next(iter(points))
    with pytest.raises(AgeingError, match="static states weigh 0.3 in all, not 1"):
        shift_of("duty_cycle", {first: points[first]})
    with pytest.raises(AgeingError, match="no static operating points given"):
        shift_of("simulated", None)


def test_unknown_mode_fails():
    with pytest.raises(AgeingError, match="mode 'typical' is not one of"):
        pad_shifts("sg13g2_IOPadOut4mA", [HV_DRIVER], profile(), RATIOS, None, mode="typical")
