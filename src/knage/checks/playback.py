"""IBIS playback gate"""

from dataclasses import dataclass

from ..ibis.playback import FIGURES, Played
from .limits import UNSEEN_PCT, UNSEEN_PS


def allowed(played: Played, figure: str) -> float:
    """The bound of one figure in seconds: 5 % of the transistor's figure or 2 ps, whichever is larger."""
    return max(UNSEEN_PCT / 100.0 * abs(played.reference[figure]), UNSEEN_PS * 1e-12)


def share(played: Played, figure: str) -> float:
    """How much of its bound a figure uses; above 1 it misses."""
    return abs(played.difference(figure)) / allowed(played, figure)


@dataclass
class Worst:
    """The figure that uses most of its bound in a group of playbacks."""
    played: Played
    figure: str
    share: float
    count: int
    missed: int

    @property
    def passed(self) -> bool:
        return self.missed == 0

    @property
    def figure_text(self) -> str:
        """The worst figure as a pending row names it."""
        played = self.played
        return (f"worst {self.figure} {played.error_pct(self.figure):+.2f} % "
                f"({played.difference(self.figure) * 1e12:+.1f} ps) at {played.column} {played.state} into "
                f"{played.load.name}")

    def text(self) -> str:
        return f"{self.figure_text}; {self.missed} of {self.count} figures past 5 % or 2 ps"


def worst(group: list[Played], figures=FIGURES) -> Worst:
    """The figure nearest its bound, the first of equals; an empty group is an error."""
    if not group:
        raise ValueError("no playback to judge")
    best = None
    missed = 0
    for played in group:
        for figure in figures:
            used = share(played, figure)
            missed += used > 1.0
            if best is None or used > best[2]:
                best = (played, figure, used)
    return Worst(*best, count=len(group) * len(figures), missed=missed)


def verdict(worst_found: Worst, listed: str | None) -> tuple[bool, str, bool]:
    """A pad and edge passes within the bound, or as a listed miss whose row gives this very figure and count of
    misses; a listed edge that passes, or whose figures moved, fails so that its row is mended."""
    if listed is None:
        return worst_found.passed, worst_found.text(), False
    if worst_found.passed:
        return False, f"{worst_found.text()}, but signoff/pending lists it as a miss; remove the row", False
    if worst_found.text() not in listed:
        return False, f"{worst_found.text()}, and its signoff/pending row gives another figure", False
    return True, f"{worst_found.text()}; stands in signoff/pending with this figure", True


def by_edge(played: list[Played]) -> dict[tuple[str, str], Worst]:
    """The worst figure of each pad and edge, over columns, states and loads."""
    groups: dict[tuple[str, str], list[Played]] = {}
    for item in played:
        groups.setdefault((item.cell, item.edge), []).append(item)
    return {key: worst(group) for key, group in groups.items()}

