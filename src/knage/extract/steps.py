"""Transient step study"""

from dataclasses import dataclass

from ..checks.limits import UNSEEN_PCT, UNSEEN_PS

# Each step is half the one before; the last is only the reference of its neighbour
LADDER_PS = (400.0, 200.0, 100.0, 50.0, 25.0, 12.5, 6.25)
SHARE_OF_BOUND = 0.1


@dataclass
class Movement:
    step_ps: float
    cell: str
    point: str
    table: str
    value: float
    moved: float
    allowed: float

    @property
    def within(self) -> bool:
        return self.moved < self.allowed


def allowed_movement(value_ns: float) -> float:
    """A tenth of the accuracy bound at this value, in ns."""
    return SHARE_OF_BOUND * max(UNSEEN_PCT / 100.0 * abs(value_ns), UNSEEN_PS / 1000.0)


def movements(results: dict, ladder=LADDER_PS) -> list[Movement]:
    """Movement of every figure when the step is halved.

    results maps (step_ps, cell, point) to a dict of figures in ns.
    """
    rows = []
    for coarse, fine in zip(ladder, ladder[1:]):
        for (step, cell, point), figures in results.items():
            if step != coarse:
                continue
            reference = results.get((fine, cell, point))
            if reference is None:
                raise KeyError(f"step study lacks {cell} {point} at {fine} ps")
            for table, value in figures.items():
                moved = abs(value - reference[table])
                rows.append(Movement(coarse, cell, point, table, reference[table], moved,
                                     allowed_movement(reference[table])))
    return rows


def choose_step(rows: list[Movement], ladder=LADDER_PS) -> float:
    """Largest step whose movement, and that of every finer step, stays within a tenth of the bound."""
    studied = ladder[:-1]
    chosen = None
    for step in reversed(studied):
        if all(row.within for row in rows if row.step_ps == step):
            chosen = step
        else:
            break
    if chosen is None:
        raise ValueError(f"no step of {', '.join(f'{s:g}' for s in studied)} ps moves the figures by less "
                         f"than a tenth of the bound; the ladder must go finer")
    return chosen
