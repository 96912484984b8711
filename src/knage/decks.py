"""Deck templates and their step study"""

import json
from pathlib import Path

from .kit import KitError

PROJECT = Path(__file__).resolve().parents[2]
DECKS = PROJECT / "decks"
STEPS = DECKS / "steps.json"
SAMPLES = PROJECT / "samples"


def step_seconds(arc_class: str) -> float:
    """Maximum transient step of an arc class, from the committed step study."""
    try:
        steps = json.loads(STEPS.read_text())
    except (OSError, ValueError) as error:
        raise KitError(f"{STEPS}: can't read the step study result ({error})") from None
    if arc_class not in steps or "step_ps" not in steps[arc_class]:
        raise KitError(f"{STEPS}: no step_ps for arc class {arc_class}")
    return float(steps[arc_class]["step_ps"]) * 1e-12
