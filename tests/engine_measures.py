"""Measure functions for the engine tests"""

from knage.extract.measure import crossing, value_at


def rise(vectors: dict, node: str, level: float, end: float) -> dict:
    time = vectors["time"]
    wave = vectors[node]
    return {"crossing": crossing(time, wave, level, True, 0.0, end), "final": value_at(time, wave, end)}


def edges_and_memory(vectors: dict, **edge_args) -> dict:
    """Pad edges, plus the worker's peak resident memory so far."""
    import resource

    from knage.extract.measure import edges

    results = edges(vectors, **edge_args)
    results["peak_kib"] = float(resource.getrusage(resource.RUSAGE_SELF).ru_maxrss)
    return results
