"""Delay and slew measurement"""

import numpy as np
import pytest

from knage.extract.measure import STILL_FRACTION, charge, crossing, edge, edges

# Every key differs from its partner of the other edge and kind, so that a swap moves a figure
THRESHOLDS = {"input_rise": 40, "input_fall": 60, "output_rise": 45, "output_fall": 55, "slew_lower_rise": 20,
              "slew_upper_rise": 80, "slew_lower_fall": 15, "slew_upper_fall": 85}

# c2p rises from 1.0 ns to 1.1 ns and falls from 11.0 ns to 11.2 ns, so it crosses
# 40 % rising at 1.04 ns and 60 % falling at 11.08 ns
INPUT_RISE_AT = 1.04e-9
INPUT_FALL_AT = 11.08e-9


def pulse(points, times, values):
    time = np.linspace(0, 20e-9, points)
    return time, np.interp(time, times, values)


def vectors(out_times, out_values):
    time, vin = pulse(20001, [0, 1e-9, 1.1e-9, 11e-9, 11.2e-9, 20e-9], [0, 0, 1.2, 1.2, 0, 0])
    _, vout = pulse(20001, out_times, out_values)

    # Triangles of current drawn on each input edge: 0.12 pC rising and 0.18 pC falling
    _, current = pulse(20001, [0, 1e-9, 1.05e-9, 1.1e-9, 11e-9, 11.1e-9, 11.2e-9, 20e-9],
                       [0, 0, -2.4e-3, 0, 0, 1.8e-3, 0, 0])
    return {"time": time, "v(c2p)": vin, "v(pad)": vout, "vc2p#branch": current}


def measure(data, **changes):
    args = dict(input_node="v(c2p)", output_node="v(pad)", input_supply=1.2, output_supply=3.3,
                thresholds=THRESHOLDS, first_edge=1e-9, second_edge=11e-9, end=20e-9)
    args.update(changes)
    return edges(data, **args)


def test_hand_calculation():
    # Output rises from 1.5 ns to 3.5 ns and falls from 12 ns to 13 ns
    data = vectors([0, 1.5e-9, 3.5e-9, 12e-9, 13e-9, 20e-9], [0, 0, 3.3, 3.3, 0, 0])
    result = measure(data, input_source="vc2p#branch")
    print({name: f"{value * 1e15:.2f} fF" if name.endswith("capacitance") else f"{value * 1e9:.4f} ns"
           for name, value in result.items()})

    # 45 % rising at 2.4 ns, 55 % falling at 12.45 ns
    assert result["cell_rise"] == pytest.approx(2.4e-9 - INPUT_RISE_AT, abs=1e-13)
    assert result["cell_fall"] == pytest.approx(12.45e-9 - INPUT_FALL_AT, abs=1e-13)

    # 20 to 80 % of a 2 ns rise, 85 to 15 % of a 1 ns fall
    assert result["rise_transition"] == pytest.approx(0.6 * 2e-9, abs=1e-13)
    assert result["fall_transition"] == pytest.approx(0.7 * 1e-9, abs=1e-13)

    # 0.12 pC and 0.18 pC over a 1.2 V swing
    assert result["rise_capacitance"] == pytest.approx(100e-15, rel=1e-6, abs=0)
    assert result["fall_capacitance"] == pytest.approx(150e-15, rel=1e-6, abs=0)


def test_inverting_sense():
    # Output falls from 1.5 ns to 3.5 ns and rises from 12 ns to 13 ns
    data = vectors([0, 1.5e-9, 3.5e-9, 12e-9, 13e-9, 20e-9], [3.3, 3.3, 0, 0, 3.3, 3.3])
    result = measure(data, negative=True)
    print({name: f"{value * 1e9:.4f} ns" for name, value in result.items()})
    assert result["cell_fall"] == pytest.approx(2.4e-9 - INPUT_RISE_AT, abs=1e-13)
    assert result["cell_rise"] == pytest.approx(12.45e-9 - INPUT_FALL_AT, abs=1e-13)
    assert result["fall_transition"] == pytest.approx(0.7 * 2e-9, abs=1e-13)
    assert result["rise_transition"] == pytest.approx(0.6 * 1e-9, abs=1e-13)


def test_unsettled_output_fails():
    data = vectors([0, 1.5e-9, 30e-9], [0, 0, 3.3])
    with pytest.raises(ValueError, match="not settled"):
        measure(data)


def test_missing_crossing_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError, match="no rising crossing"):
        crossing(time, np.zeros(11), 0.5, True, 0, 1e-9)
    with pytest.raises(ValueError, match="fewer than two"):
        crossing(time[:1], np.zeros(1), 0.5, True, 0, 1e-9)


def test_first_crossing_in_window_is_taken():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    wave = np.array([0.0, 1.0, 0.0, 1.0, 0.0, 1.0])
    assert crossing(time, wave, 0.5, True, 0.0, 5.0) == pytest.approx(0.5)
    assert crossing(time, wave, 0.5, True, 1.5, 5.0) == pytest.approx(2.5)
    assert crossing(time, wave, 0.5, False, 0.0, 5.0) == pytest.approx(1.5)


def test_charge_window_cut_at_exact_times():
    # 1 A from 1 s to 3 s; the window 1.5 s to 2.5 s holds 1 C whatever the sample times
    time = np.array([0.0, 1.0, 1.0 + 1e-12, 2.0, 3.0, 3.0 + 1e-12, 4.0])
    current = np.array([0.0, 0.0, 1.0, 1.0, 1.0, 0.0, 0.0])
    for start, stop, expected in ((1.5, 2.5, 1.0), (1.0 + 1e-12, 3.0, 2.0), (0.0, 4.0, 2.0)):
        print(f"charge from {start} s to {stop} s")
        assert charge(time, current, start, stop) == pytest.approx(expected, rel=1e-9)

    # A breakpoint one rounding step before the window start keeps its first segment
    time = np.array([0.0, 0.9999999999999999, 1.5, 3.0])
    current = np.array([0.0, 0.0, 1.0, 1.0])
    print("charge from a window start that the breakpoint misses by one rounding step")
    assert charge(time, current, 1.0, 3.0) == pytest.approx(0.25 + 1.5, rel=1e-9)


def test_charge_window_outside_the_run_fails():
    time = np.linspace(0.0, 1.0, 11)
    with pytest.raises(ValueError, match="outside"):
        charge(time, np.ones(11), 0.5, 1.5)


# One edge from the operating point

def single(rising: bool, lead_move: float = 0.0, final: float | None = None):
    """c2p steps at 1.0 ns over 0.1 ns; the pad swings over 1 ns from 2.0 ns, after lead_move volts of drift."""
    first, last = (0.0, 3.3) if rising else (3.3, 0.0)
    time = np.linspace(0, 10e-9, 10001)
    vin = np.interp(time, [0, 1e-9, 1.1e-9, 10e-9], [1.2 - 1.2 * rising] * 2 + [1.2 * rising] * 2)
    vout = np.interp(time, [0, 1e-9, 2e-9, 3e-9, 10e-9],
                     [first + lead_move, first, first, last, last if final is None else final])
    current = np.interp(time, [0, 1e-9, 1.05e-9, 1.1e-9, 10e-9], [0, 0, -2.4e-3 if rising else 1.8e-3, 0, 0])
    return {"time": time, "v(c2p)": vin, "v(pad)": vout, "vc2p#branch": current}


def measure_edge(data, rising, **changes):
    args = dict(input_node="v(c2p)", output_node="v(pad)", input_supply=1.2, output_supply=3.3,
                thresholds=THRESHOLDS, start=1e-9, end=10e-9, input_rising=rising, input_source="vc2p#branch")
    args.update(changes)
    return edge(data, **args)


@pytest.mark.parametrize("rising", [True, False])
def test_single_edge_hand_calculation(rising):
    # Rising: c2p crosses 40 % at 1.04 ns, the pad 45 % at 2.45 ns, 20 % and 80 % at 2.2 and 2.8 ns, 0.12 pC.
    # Falling: c2p crosses 60 % at 1.04 ns, the pad 55 % at 2.45 ns, 85 % and 15 % at 2.15 and 2.85 ns, 0.045 pC.
    figures = measure_edge(single(rising), rising)
    print(f"{'rising' if rising else 'falling'}: {figures}")
    if rising:
        assert set(figures) == {"cell_rise", "rise_transition", "rise_capacitance"}
        assert figures["cell_rise"] == pytest.approx(1.41e-9, rel=1e-6)
        assert figures["rise_transition"] == pytest.approx(0.6e-9, rel=1e-6)
        assert figures["rise_capacitance"] == pytest.approx(0.12e-12 / 1.2, rel=1e-6)
    else:
        assert set(figures) == {"cell_fall", "fall_transition", "fall_capacitance"}
        assert figures["cell_fall"] == pytest.approx(1.41e-9, rel=1e-6)
        assert figures["fall_transition"] == pytest.approx(0.7e-9, rel=1e-6)
        assert figures["fall_capacitance"] == pytest.approx(0.045e-12 / 1.2, rel=1e-6)


@pytest.mark.parametrize("rising", [True, False])
def test_single_edge_output_moving_before_the_edge_fails_just_past_the_limit(rising):
    limit = STILL_FRACTION * 3.3
    sign = -1.0 if rising else 1.0
    print(f"limit {limit * 1000:.3f} mV: drifts of 0.99 and 1.01 times it before the edge")
    measure_edge(single(rising, sign * 0.99 * limit), rising)
    with pytest.raises(ValueError, match="before the input edge"):
        measure_edge(single(rising, sign * 1.01 * limit), rising)


@pytest.mark.parametrize("rising", [True, False])
def test_single_edge_not_settled_at_the_end_fails(rising):
    short = 3.3 * (0.985 if rising else 0.015)
    print(f"pad ends at {short:.4g} V")
    with pytest.raises(ValueError, match="not settled"):
        measure_edge(single(rising, final=short), rising)


def test_single_edge_run_without_points_before_the_edge_fails():
    data = single(True)
    data = {name: wave[1001:] for name, wave in data.items()}
    print(f"run starts at {data['time'][0] * 1e9:.3f} ns")
    with pytest.raises(ValueError, match="fewer than two time points"):
        measure_edge(data, True)


def test_single_edge_of_the_wrong_sense_fails():
    with pytest.raises(ValueError):
        measure_edge(single(False), True)
