"""Aged-shift step study choice"""

import math

import pytest

from knage.kit import KitError
from knage.studies.shift_step import choose, shift_movements

LADDER = (50.0, 25.0, 12.5, 6.25, 3.125)
PS = 1e-12


def delays(moves: dict, fresh_ps: float = 1000.0) -> dict:
    """Delays of two pads at every step; halving a step moves each pad's shift by moves[cell][step] ps."""
    found = {}
    for cell, cell_moves in moves.items():
        for step in LADDER:
            shift = 30.0 + sum(cell_moves.get(coarse, 0.0) for coarse in LADDER if coarse <= step)
            found[(step, cell, "rising, c_1p", "fresh")] = fresh_ps * PS
            found[(step, cell, "rising, c_1p", "aged")] = (fresh_ps + shift) * PS
    return found


def chosen(moves: dict) -> float:
    rows, _ = shift_movements(delays(moves), LADDER)
    return choose(rows, LADDER)


def test_just_past_and_just_under_the_bound():
    print("shift movement of 0.2001 ps and 0.1999 ps at 25 ps")
    assert chosen({"pad": {50.0: 1.0, 25.0: 0.2001, 12.5: 0.05, 6.25: 0.02}}) == 12.5
    assert chosen({"pad": {50.0: 1.0, 25.0: 0.1999, 12.5: 0.05, 6.25: 0.02}}) == 25.0


def test_the_worst_pad_sets_the_step_in_either_order():
    print("unequal movements on two pads, both orders")
    steady = {50.0: 0.1, 25.0: 0.05, 12.5: 0.02, 6.25: 0.01}
    drifting = {50.0: 0.5, 25.0: 0.3, 12.5: 0.1, 6.25: 0.01}
    assert chosen({"a": steady, "b": drifting}) == 12.5
    assert chosen({"a": drifting, "b": steady}) == 12.5


def test_a_coarse_pass_over_a_fine_failure_is_not_chosen():
    print("50 ps holds by chance over 25 ps")
    assert chosen({"pad": {50.0: 0.0, 25.0: 0.3, 12.5: 0.1, 6.25: 0.01}}) == 12.5


def test_no_step_holds():
    print("every step moves the shift by 0.5 ps")
    with pytest.raises(ValueError, match="ladder must go finer"):
        chosen({"pad": {step: 0.5 for step in LADDER}})


def test_fresh_delay_movement_is_kept_apart():
    print("fresh delay moves, shift steady")
    found = delays({"pad": {}})
    for key in found:
        if key[0] == 50.0:
            found[key] += 3 * PS
    shifts, fresh = shift_movements(found, LADDER)
    assert max(row.moved for row in shifts) == pytest.approx(0.0, abs=1e-18)
    assert max(row.moved for row in fresh) == pytest.approx(3 * PS, rel=1e-6)
    assert choose(shifts, LADDER) == 50.0


@pytest.mark.parametrize("garble", [None, math.nan, -1e-12, "1.2e-9"])
def test_missing_or_garbled_delay(garble):
    print(f"aged delay at 12.5 ps replaced by {garble!r}")
    found = delays({"pad": {50.0: 0.1}})
    key = (12.5, "pad", "rising, c_1p", "aged")
    if garble is None:
        del found[key]
    else:
        found[key] = garble
    with pytest.raises(KitError, match="12.5 ps"):
        shift_movements(found, LADDER)


def test_missing_step_of_movements():
    print("movements without the 25 ps step")
    rows, _ = shift_movements(delays({"pad": {50.0: 0.1}}), LADDER)
    with pytest.raises(ValueError, match="not one set of points"):
        choose([row for row in rows if row.step_ps != 25.0], LADDER)
