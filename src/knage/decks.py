"""Deck templates and their step study"""

import json
from pathlib import Path

from .kit import KitError

PROJECT = Path(__file__).resolve().parents[2]
DECKS = PROJECT / "decks"
STEPS = DECKS / "steps.json"
SAMPLES = PROJECT / "samples"


def step_figure(arc_class: str, key: str) -> float:
    try:
        steps = json.loads(STEPS.read_text())
    except (OSError, ValueError) as error:
        raise KitError(f"{STEPS}: can't read the step study result ({error})") from None
    if arc_class not in steps or key not in steps[arc_class]:
        raise KitError(f"{STEPS}: no {key} for arc class {arc_class}; run the step study")
    return float(steps[arc_class][key])


def step_seconds(arc_class: str) -> float:
    """Maximum transient step of an arc class, from the committed step study."""
    return step_figure(arc_class, "step_ps") * 1e-12


def noise_seconds(arc_class: str) -> float:
    """Numerical noise of a delay or slew at the chosen step: its movement when the step is halved."""
    return step_figure(arc_class, "noise_ps") * 1e-12
