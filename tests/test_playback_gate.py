"""IBIS playback gate limits"""

import pytest

from knage.checks.playback import by_edge, share, verdict, worst
from knage.ibis.playback import Played
from knage.loads import BoardLoad


def played(delay_ps: float, played_delay_ps: float, slew_ps: float = 1000.0, played_slew_ps: float = 1000.0,
           edge: str = "rising", load: str = "c_small", column: str = "typ") -> Played:
    return Played("pad", "fresh", column, edge, BoardLoad(load, 0.0, 1e-12),
                  {"delay": delay_ps * 1e-12, "slew": slew_ps * 1e-12},
                  {"delay": played_delay_ps * 1e-12, "slew": played_slew_ps * 1e-12}, 2.0)


def test_five_percent_just_inside_and_past():
    print("5 % of 1000 ps: 49.9 ps passes, 50.1 ps fails, either sense")
    assert worst([played(1000.0, 1049.9)]).passed
    assert worst([played(1000.0, 950.1)]).passed
    assert not worst([played(1000.0, 1050.1)]).passed
    assert not worst([played(1000.0, 949.9)]).passed


def test_two_picoseconds_just_inside_and_past():
    print("2 ps floor under 40 ps: 1.99 ps passes, 2.01 ps fails")
    assert worst([played(20.0, 21.99)]).passed
    assert not worst([played(20.0, 22.01)]).passed
    assert not worst([played(20.0, 17.99)]).passed


def test_slew_alone_can_fail():
    print("delay exact, slew 6 % off")
    found = worst([played(1000.0, 1000.0, 1000.0, 1060.0)])
    assert not found.passed and found.figure == "slew"


def test_worst_is_picked_in_either_order():
    print("two loads with unequal errors, both orders")
    small, large = played(1000.0, 1020.0, load="a"), played(1000.0, 1030.0, load="b")
    for group in ([small, large], [large, small]):
        found = worst(group)
        assert found.played.load.name == "b"
        assert found.share == pytest.approx(share(large, "delay"))


def test_edges_are_judged_apart():
    print("a miss on the falling edge leaves the rising edge passing")
    verdicts = by_edge([played(1000.0, 1010.0), played(1000.0, 1100.0, edge="falling")])
    assert verdicts["pad", "rising"].passed
    assert not verdicts["pad", "falling"].passed
    assert verdicts["pad", "falling"].missed == 1


def test_empty_group_fails():
    print("no playback")
    with pytest.raises(ValueError, match="no playback"):
        worst([])


def test_listed_miss_passes_only_with_its_own_figure():
    print("a listed miss: its figure passes, another figure fails, a listed pass fails")
    missing = worst([played(1000.0, 1100.0)])
    row = f"misses playback: {missing.text()}"
    assert verdict(missing, row)[0] and verdict(missing, row)[2]
    assert not verdict(worst([played(1000.0, 1120.0)]), row)[0]
    assert not verdict(worst([played(1000.0, 1100.0), played(1000.0, 1060.0, load="c_large")]), row)[0]
    assert not verdict(worst([played(1000.0, 1010.0)]), row)[0]
    assert verdict(worst([played(1000.0, 1010.0)]), None)[0]
    assert not verdict(missing, None)[0]
