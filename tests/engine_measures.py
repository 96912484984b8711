"""Measure functions for the engine tests"""

import numpy as np

from knage.extract.measure import crossing, value_at


def rise(vectors: dict, node: str, level: float, end: float) -> dict:
    time = vectors["time"]
    wave = vectors[node]
    return {"crossing": crossing(time, wave, level, True, 0.0, end), "final": value_at(time, wave, end)}


def edge_and_memory(vectors: dict, **edge_args) -> dict:
    """A pad edge, plus the worker's peak resident memory so far."""
    import resource

    from knage.extract.measure import edge

    results = edge(vectors, **edge_args)
    results["peak_kib"] = float(resource.getrusage(resource.RUSAGE_SELF).ru_maxrss)
    return results


def transfer_trip(vectors: dict, input_node: str, output_node: str, level: float) -> dict:
    """Input of a DC sweep, either way, where the output crosses level, and how often it crosses."""
    sweep = vectors[input_node]
    wave = vectors[output_node]

    # Run a downward sweep on the negated input, so that crossing() sees a rising axis
    sign = 1.0 if sweep[-1] > sweep[0] else -1.0
    axis = sign * sweep
    rising = wave[-1] > wave[0]
    found = sign * crossing(axis, wave, level, rising, axis[0] - 1.0, axis[-1] + 1.0)
    sides = np.sign(wave - level)
    return {"trip": found, "crossings": float(np.count_nonzero(sides[1:] != sides[:-1]))}
