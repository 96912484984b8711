"""Fixture study choice"""

import pytest

from knage.studies.fixtures import Score, choose, choose_pad


def score(share: float, aged_ps: float, resistance: float = 50.0, edge: str = "rising",
          c_comp: str = "off") -> Score:
    return Score("pad", edge, c_comp, resistance, share, f"share {share}", aged_ps, [])


def test_smallest_worst_in_either_order():
    print("two pairs within the bound, both orders")
    small, large = score(0.5, 1.0, 100.0), score(0.8, 1.0, 200.0)
    assert choose([small, large]) is small
    assert choose([large, small]) is small


def test_pair_within_the_aged_shift_comes_first_only_within_the_bound():
    print("aged shift 2.1 ps against 1.9 ps, within and past the bound")
    steady, drifting = score(0.9, 1.9, 100.0), score(0.4, 2.1, 200.0)
    assert choose([drifting, steady]) is steady
    assert choose([steady, drifting]) is steady
    missing_steady, missing_drifting = score(1.3, 1.0, 100.0), score(1.2, 5.0, 200.0)
    assert choose([missing_steady, missing_drifting]) is missing_drifting
    assert choose([missing_drifting, missing_steady]) is missing_drifting


def test_a_pair_within_the_bound_beats_any_miss():
    print("just inside against just past the bound")
    inside, past = score(1.0, 9.0, 100.0), score(1.001, 0.0, 200.0)
    assert choose([past, inside]) is inside


def test_pad_choice_keeps_its_own_c_comp():
    print("a driven C_comp that scores better is not chosen for a pad whose file holds the driver-off one")
    scores = [score(0.9, 1.0, 100.0, edge, "off") for edge in ("rising", "falling")]
    scores += [score(0.2, 1.0, 200.0, edge, "driven") for edge in ("rising", "falling")]
    chosen = choose_pad(scores, "off")
    assert {item.c_comp for item in chosen.values()} == {"off"}


def test_nothing_to_choose_fails():
    print("no candidate")
    with pytest.raises(ValueError, match="no candidate"):
        choose([])
