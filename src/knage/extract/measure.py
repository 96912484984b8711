"""Delay and slew from saved waveforms"""

import numpy as np

SETTLED_FRACTION = 0.01
# Movement of a run's output before its only input edge, against its supply
STILL_FRACTION = 1e-4


def crossing(time: np.ndarray, wave: np.ndarray, level: float, rising: bool, after: float, before: float) -> float:
    """First time in (after, before) where wave crosses level in the given sense, linearly interpolated."""
    if len(time) != len(wave) or len(time) < 2:
        raise ValueError("waveform has fewer than two points or mismatched lengths")
    window = (time[1:] > after) & (time[:-1] < before)
    if rising:
        hits = np.nonzero(window & (wave[:-1] < level) & (wave[1:] >= level))[0]
    else:
        hits = np.nonzero(window & (wave[:-1] > level) & (wave[1:] <= level))[0]
    if len(hits) == 0:
        sense = "rising" if rising else "falling"
        raise ValueError(f"no {sense} crossing of {level:.4g} V between {after:.4g} s and {before:.4g} s")
    index = hits[0]
    t0, t1, v0, v1 = time[index], time[index + 1], wave[index], wave[index + 1]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def value_at(time: np.ndarray, wave: np.ndarray, when: float) -> float:
    return float(np.interp(when, time, wave))


def edge_figures(time: np.ndarray, vin: np.ndarray, vout: np.ndarray, input_supply: float, output_supply: float,
                 thresholds: dict, start: float, stop: float, input_rising: bool, negative: bool) -> dict:
    """Delay and slew of the output edge that one input edge in (start, stop) makes, in seconds."""
    def level(supply, key):
        return supply * thresholds[key] / 100.0

    output_rising = input_rising != negative
    in_key = "input_rise" if input_rising else "input_fall"
    t_in = crossing(time, vin, level(input_supply, in_key), input_rising, start - 1e-15, stop)
    edge = "rise" if output_rising else "fall"
    t_out = crossing(time, vout, level(output_supply, f"output_{edge}"), output_rising, start, stop)
    low = crossing(time, vout, level(output_supply, f"slew_lower_{edge}"), output_rising, start, stop)
    high = crossing(time, vout, level(output_supply, f"slew_upper_{edge}"), output_rising, start, stop)
    return {f"cell_{edge}": t_out - t_in, f"{edge}_transition": abs(high - low)}


def check_settled(time: np.ndarray, wave: np.ndarray, node: str, supply: float, when: float, high: bool):
    final = value_at(time, wave, when)
    target = supply if high else 0.0
    if abs(final - target) > SETTLED_FRACTION * supply:
        raise ValueError(f"{node} at {final:.4g} V, not settled to {target:.4g} V by {when:.4g} s")


def edges(vectors: dict, input_node: str, output_node: str, input_supply: float, output_supply: float,
          thresholds: dict, first_edge: float, second_edge: float, end: float, negative: bool = False,
          input_source: str | None = None) -> dict:
    """Both edges of a pulse on the input: delay and slew of the output, in seconds.

    The input rises at first_edge and falls at second_edge. thresholds holds the
    Liberty percentages (input_rise, input_fall, output_rise, output_fall,
    slew_lower_rise, slew_upper_rise, slew_lower_fall, slew_upper_fall).
    """
    thresholds = dict(thresholds)
    time = vectors["time"]
    vin = vectors[input_node]
    vout = vectors[output_node]

    # output settled before each input edge
    out_first = not negative
    for when, high in ((second_edge, out_first), (end, not out_first)):
        check_settled(time, vout, output_node, output_supply, when, high)

    results = {}
    for start, stop, input_rising in ((first_edge, second_edge, True), (second_edge, end, False)):
        results.update(edge_figures(time, vin, vout, input_supply, output_supply, thresholds, start, stop,
                                    input_rising, negative))

    # input charge over swing
    if input_source:
        current = vectors[input_source]
        for start, stop, name in ((first_edge, second_edge, "rise_capacitance"),
                                  (second_edge, end, "fall_capacitance")):
            results[name] = abs(charge(time, current, start, stop)) / input_supply
    return results


def edge(vectors: dict, input_node: str, output_node: str, input_supply: float, output_supply: float,
         thresholds: dict, start: float, end: float, input_rising: bool, negative: bool = False,
         input_source: str | None = None) -> dict:
    """One input edge at start in a run from the operating point: delay and slew of the output, in seconds.

    The output must stand still until start, within STILL_FRACTION of output_supply,
    so that the edge leaves a settled pad, and must have settled at its new rail by
    end. The input charge over swing is rise_capacitance or fall_capacitance after
    the input edge.
    """
    thresholds = dict(thresholds)
    time = vectors["time"]
    vin = vectors[input_node]
    vout = vectors[output_node]

    # output still before the edge
    lead = time <= start
    if np.count_nonzero(lead) < 2:
        raise ValueError(f"fewer than two time points before the input edge at {start:.4g} s")
    moved = float(np.ptp(vout[lead]))
    if moved > STILL_FRACTION * output_supply:
        raise ValueError(f"{output_node} moves {moved * 1000:.4g} mV before the input edge at {start:.4g} s, "
                         f"more than {STILL_FRACTION * output_supply * 1000:.4g} mV; the run does not start settled")

    # output settled at both rails
    output_rising = input_rising != negative
    for when, high in ((start, not output_rising), (end, output_rising)):
        check_settled(time, vout, output_node, output_supply, when, high)

    results = edge_figures(time, vin, vout, input_supply, output_supply, thresholds, start, end, input_rising,
                           negative)

    # input charge over swing
    if input_source:
        name = "rise_capacitance" if input_rising else "fall_capacitance"
        results[name] = abs(charge(time, vectors[input_source], start, end)) / input_supply
    return results


def charge(time: np.ndarray, current: np.ndarray, start: float, stop: float) -> float:
    """Integral of current from start to stop, with both ends interpolated.

    A breakpoint at an edge can land one rounding step either side of it, so the
    window is cut at the exact times rather than chosen by comparison.
    """
    slack = 1e-9 * (time[-1] - time[0])
    if not time[0] - slack <= start < stop <= time[-1] + slack:
        raise ValueError(f"charge window {start:.4g} s to {stop:.4g} s lies outside the run "
                         f"({time[0]:.4g} s to {time[-1]:.4g} s)")
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
    return float(np.trapezoid(values, times))


def small_signal_capacitance(vectors: dict, source: str) -> dict:
    """Charge drawn through a voltage source per volt of the 1 V small signal of an AC run.

    The branch current of a source flows into its positive node, so a capacitive
    load gives a negative imaginary part.
    """
    frequency = vectors["frequency"]
    current = vectors[source]
    if len(frequency) != 1 or len(current) != 1:
        raise ValueError(f"AC run holds {len(frequency)} frequencies and {len(current)} values of {source}, not one")
    if not np.iscomplexobj(current):
        raise ValueError(f"{source} is real; an AC run gives complex currents")
    return {"capacitance": float(-current[0].imag / (2 * np.pi * frequency[0].real))}


def sweep_end(vectors: dict, names: tuple) -> dict:
    """Last value of each named vector of a sweep."""
    values = {}
    for name in names:
        wave = vectors[name]
        if len(wave) == 0:
            raise ValueError(f"vector {name} is empty")
        values[name] = float(wave[-1])
    return values


def edge_with_forward_bias(vectors: dict, cathodes: tuple = (), **edge_args) -> dict:
    """One edge, plus the largest forward bias of diodes whose anode is at ground."""
    results = edge(vectors, **edge_args)
    for node in cathodes:
        results[f"forward {node}"] = float(np.max(-vectors[node]))
    return results


def delivered_charge(time: np.ndarray, current: np.ndarray, start: float, stop: float, rising: bool) -> float:
    """Charge that a voltage source delivers over a rising edge, or takes back over a falling one.

    A source's branch current flows into its positive node from the circuit, so a
    source that charges its load draws a negative branch current.
    """
    value = charge(time, current, start, stop)
    return -value if rising else value


def ramp_capacitance(vectors: dict, node: str, source: str, swing: float, first_edge: float, second_edge: float,
                     end: float) -> dict:
    """Charge over swing of a pin that a source ramps up at first_edge and down at second_edge."""
    time, wave = vectors["time"], vectors[node]
    for when, target in ((second_edge, swing), (end, 0.0)):
        final = value_at(time, wave, when)
        if abs(final - target) > SETTLED_FRACTION * swing:
            raise ValueError(f"{node} at {final:.4g} V, not at {target:.4g} V by {when:.4g} s")
    return {"rise_capacitance": swing_charge(time, vectors[source], source, first_edge, second_edge, True, swing),
            "fall_capacitance": swing_charge(time, vectors[source], source, second_edge, end, False, swing)}


def swing_charge(time: np.ndarray, current: np.ndarray, source: str, start: float, stop: float, rising: bool,
                 swing: float) -> float:
    """Charge over swing that a source moves on one edge; anything but a positive figure is an error."""
    value = delivered_charge(time, current, start, stop, rising) / swing
    if not value > 0:
        edge = "rising" if rising else "falling"
        raise ValueError(f"{source} moves {value * swing:.4g} C on its {edge} edge, not a positive charge")
    return value


def three_state_start(time: np.ndarray, wave: np.ndarray, node: str, edge: float, low: bool, limit: float) -> float:
    """Pad level just before the c2p_en edge, which must lie below limit for a low start and above it for a high one."""
    start = value_at(time, wave, edge)
    if (start >= limit) if low else (start <= limit):
        side = "below" if low else "above"
        raise ValueError(f"{node} starts at {start:.4g} V, not {side} {limit:.4g} V, at the c2p_en edge {edge:.4g} s")
    return start


def enable_edges(vectors: dict, input_node: str, rise_node: str, fall_node: str, input_supply: float,
                 output_supply: float, thresholds: dict, edge: float, end: float, input_source: str,
                 copies: int) -> dict:
    """Z to 1 and Z to 0 on two copies of a pad that share one rising c2p_en, in seconds.

    The copy on rise_node starts low and the one on fall_node high. Delay runs from
    c2p_en crossing its input threshold to each pad crossing its output threshold, and
    slew between the slew thresholds of each pad edge.
    """
    thresholds = dict(thresholds)
    time, vin = vectors["time"], vectors[input_node]

    def level(supply, key):
        return supply * thresholds[key] / 100.0

    t_in = crossing(time, vin, level(input_supply, "input_rise"), True, edge - 1e-15, end)
    results = {}
    for node, edge_name, rising in ((rise_node, "rise", True), (fall_node, "fall", False)):
        wave = vectors[node]

        # Start short of the first level that the edge crosses
        first = (min if rising else max)(level(output_supply, f"output_{edge_name}"),
                                         level(output_supply, f"slew_{'lower' if rising else 'upper'}_{edge_name}"))
        three_state_start(time, wave, node, edge, rising, first)
        t_out = crossing(time, wave, level(output_supply, f"output_{edge_name}"), rising, edge, end)
        low = crossing(time, wave, level(output_supply, f"slew_lower_{edge_name}"), rising, edge, end)
        high = crossing(time, wave, level(output_supply, f"slew_upper_{edge_name}"), rising, edge, end)
        final, target = value_at(time, wave, end), output_supply if rising else 0.0
        if abs(final - target) > SETTLED_FRACTION * output_supply:
            raise ValueError(f"{node} at {final:.4g} V, not settled to {target:.4g} V by {end:.4g} s")
        results[f"cell_{edge_name}"] = t_out - t_in
        results[f"{edge_name}_transition"] = abs(high - low)
    results["rise_capacitance"] = swing_charge(time, vectors[input_source], input_source, edge, end, True,
                                               input_supply) / copies
    return results


def disable_edges(vectors: dict, input_node: str, rise_node: str, fall_node: str, input_supply: float,
                  output_supply: float, thresholds: dict, edge: float, end: float, share: float, input_source: str,
                  copies: int) -> dict:
    """0 to Z and 1 to Z on two copies of a pad that share one falling c2p_en, in seconds.

    The copy on rise_node is driven low against a pull to the high rail, the one on
    fall_node high against a pull to the low rail. Delay runs from c2p_en crossing its
    input threshold to each pad leaving its driven level by share of output_supply. A
    pad at Z has no slew of its own, so each transition repeats its delay.
    """
    thresholds = dict(thresholds)
    time, vin = vectors["time"], vectors[input_node]
    t_in = crossing(time, vin, input_supply * thresholds["input_fall"] / 100.0, False, edge - 1e-15, end)
    results = {}
    for node, edge_name, rising in ((rise_node, "rise", True), (fall_node, "fall", False)):
        wave = vectors[node]

        # Driven on its own side of the output threshold
        limit = output_supply * thresholds[f"output_{edge_name}"] / 100.0
        start = three_state_start(time, wave, node, edge, rising, limit)
        level = start + share * output_supply if rising else start - share * output_supply
        results[f"cell_{edge_name}"] = crossing(time, wave, level, rising, edge, end) - t_in
        results[f"{edge_name}_transition"] = results[f"cell_{edge_name}"]
    results["fall_capacitance"] = swing_charge(time, vectors[input_source], input_source, edge, end, False,
                                               input_supply) / copies
    return results
