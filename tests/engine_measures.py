"""Measure functions for the engine tests"""

from knage.extract.measure import crossing, value_at


def rise(vectors: dict, node: str, level: float, end: float) -> dict:
    time = vectors["time"]
    wave = vectors[node]
    return {"crossing": crossing(time, wave, level, True, 0.0, end), "final": value_at(time, wave, end)}
