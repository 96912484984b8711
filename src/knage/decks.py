"""Deck templates and their step study"""

import json
from pathlib import Path

from .kit import KitError

PROJECT = Path(__file__).resolve().parents[2]
DECKS = PROJECT / "decks"
STEPS = DECKS / "steps.json"
SAMPLES = PROJECT / "samples"


# Arc classes whose step is chosen at each fresh corner; edge_stress runs at the mission
CORNER_CLASSES = ("c2p_pad", "three_state", "pad_p2c", "aged_shift")


def corner_name(corner) -> str:
    """Fresh corner whose step an arc class takes: an aged corner shares its fresh corner's."""
    return getattr(corner, "fresh", corner)


def step_figure(arc_class: str, key: str, corner=None) -> float:
    try:
        steps = json.loads(STEPS.read_text())
    except (OSError, ValueError) as error:
        raise KitError(f"{STEPS}: can't read the step study result ({error})") from None
    figures = steps.get(arc_class)
    if arc_class in CORNER_CLASSES:
        if corner is None:
            raise KitError(f"the step of arc class {arc_class} is chosen per corner; name the corner")
        figures = (figures or {}).get(corner_name(corner))
        where = f"arc class {arc_class} at corner {corner_name(corner)}"
    else:
        where = f"arc class {arc_class}"
    if not isinstance(figures, dict) or key not in figures:
        raise KitError(f"{STEPS}: no {key} for {where}; run the step study")
    return float(figures[key])


def step_seconds(arc_class: str, corner=None) -> float:
    """Maximum transient step of an arc class at a corner, from the committed step study."""
    return step_figure(arc_class, "step_ps", corner) * 1e-12


def noise_seconds(arc_class: str, corner=None) -> float:
    """Numerical noise of a delay or slew at the chosen step: its movement when the step is halved."""
    return step_figure(arc_class, "noise_ps", corner) * 1e-12
