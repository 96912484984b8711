"""I-V sweeps and V-t waveforms from saved vectors"""

import numpy as np

from ..extract.measure import crossing


def sweep(vectors: dict, node: str, source: str, extra: tuple = ()) -> dict:
    """Pin voltage and the current into the pin at every point of a DC sweep.

    The branch current of the forcing source flows into its positive node, so the
    current into the pin is its negative.
    """
    voltage, branch = np.real(vectors[node]), np.real(vectors[source])
    if len(voltage) != len(branch) or len(voltage) < 2:
        raise ValueError(f"sweep holds {len(voltage)} voltages and {len(branch)} currents")
    figures = {"voltage": voltage, "current": -branch}
    for name in extra:
        wave = np.real(vectors[name])
        if len(wave) != len(voltage):
            raise ValueError(f"{name} holds {len(wave)} points, the sweep {len(voltage)}")
        figures[name] = wave
    return figures


def operating_point(vectors: dict, node: str, source: str) -> dict:
    """Pin voltage and the current into the pin of one operating point."""
    voltage, branch = np.real(vectors[node]), np.real(vectors[source])
    if len(voltage) != 1 or len(branch) != 1:
        raise ValueError(f"operating point holds {len(voltage)} voltages and {len(branch)} currents, not one")
    return {"voltage": float(voltage[0]), "current": float(-branch[0])}


def waveform(vectors: dict, input_node: str, output_node: str, threshold: float, rising: bool) -> dict:
    """The output from the input's threshold crossing on, with time 0 at that crossing."""
    time, vin, vout = (np.real(vectors[name]) for name in ("time", input_node, output_node))
    if len(vout) != len(time):
        raise ValueError(f"{output_node} holds {len(vout)} points, time {len(time)}")
    start = crossing(time, vin, threshold, rising, time[0] - 1.0, time[-1])
    later = time > start
    times = np.concatenate(([0.0], time[later] - start))
    values = np.concatenate(([np.interp(start, time, vout)], vout[later]))
    return {"time": times, "voltage": values, "before": float(vout[0])}


def finger_currents(vectors: dict, pullup: tuple, pulldown: tuple) -> dict:
    """Summed current from the pad into each driver's fingers, through their meters."""
    figures = {}
    for name, meters in (("pullup", pullup), ("pulldown", pulldown)):
        values = [np.real(vectors[meter]) for meter in meters]
        if any(len(value) != 1 for value in values):
            raise ValueError(f"{name} meters hold more than one point")
        figures[name] = float(sum(value[0] for value in values))
    return figures


def edge_times(vectors: dict, input_node: str, output_node: str, threshold: float, rising: bool) -> dict:
    """Delay to the middle of the output's own swing and its 20 to 80 % time, from the raw run."""
    time, vin, vout = (np.real(vectors[name]) for name in ("time", input_node, output_node))
    start = crossing(time, vin, threshold, rising, time[0], time[-1])
    first, last = float(vout[0]), float(vout[-1])
    up = last > first

    def at(share):
        return crossing(time, vout, first + share * (last - first), up, start, time[-1])

    return {"delay": at(0.5) - start, "ramp": at(0.8) - at(0.2)}


def edge_figures(vectors: dict, output_node: str, levels: tuple, rising: bool, start: float | None = None,
                 input_node: str | None = None, input_level: float | None = None) -> dict:
    """Delay from the input's threshold crossing (or from start) to the output threshold, and the slew."""
    time, output = np.real(vectors["time"]), np.real(vectors[output_node])
    if input_node is not None:
        start = crossing(time, np.real(vectors[input_node]), input_level, rising, time[0], time[-1])
    if start is None:
        raise ValueError("no input node and no start time")
    middle, lower, upper = levels
    crossed = crossing(time, output, middle, rising, start, time[-1])
    first, second = (lower, upper) if rising else (upper, lower)
    early = crossing(time, output, first, rising, start, time[-1])
    late = crossing(time, output, second, rising, early, time[-1])
    return {"delay": crossed - start, "slew": late - early}
