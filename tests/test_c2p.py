"""Input ramps and unit conversion of the c2p to pad arcs"""

import dataclasses
import re
from pathlib import Path

import numpy as np
import pytest

from knage.corners import corner
from knage.extract import c2p
from knage.extract.measure import crossing
from knage.liberty.header import read_header

SMALL = Path(__file__).parent / "cases" / "liberty" / "small_pad.lib"
CELL = "sg13g2_IOPadOut4mA"
PORTS = ["vss", "vdd", "iovss", "iovdd", "c2p", "pad"]


@pytest.fixture
def header():
    """1 ps and 1 fF units, slew thresholds 20 to 80 % rising and 70 to 30 % falling, derate 0.5."""
    return read_header(SMALL)


def with_derate(header, derate):
    return dataclasses.replace(header, slew_derate_from_library=derate)


def test_ramp_of_each_edge(header):
    thresholds = header.thresholds()
    print("slew thresholds", {key: value for key, value in thresholds.items() if key.startswith("slew")})

    # 1 ns between 20 and 80 % is a 1/0.6 ns ramp, between 30 and 70 % a 1/0.4 ns ramp
    assert c2p.ramp_time(1e-9, thresholds, "rise") == pytest.approx(1e-9 / 0.6, rel=1e-9, abs=0)
    assert c2p.ramp_time(1e-9, thresholds, "fall") == pytest.approx(1e-9 / 0.4, rel=1e-9, abs=0)


@pytest.mark.parametrize("derate, rise, fall", [(1.0, 500e-12, 750e-12), (0.5, 250e-12, 375e-12)])
def test_ramps_in_edge_order_with_the_derate(header, derate, rise, fall):
    # 300 ps in library units is 300 * derate ps between the slew thresholds
    ramps = c2p.ramps(c2p.Point(300.0, 2000.0), header.thresholds(), header.time_unit_seconds, derate)
    print(f"derate {derate}: ramps {ramps[0] * 1e12:.1f} ps rising, {ramps[1] * 1e12:.1f} ps falling")
    assert ramps == pytest.approx((rise, fall), rel=1e-9, abs=0)


def rendered_input(text: str) -> tuple[np.ndarray, np.ndarray, dict]:
    """Breakpoints of the c2p source of a rendered deck, with its parameters put in."""
    params = {name: float(value) for name, value in re.findall(r"(\w+)=(\S+)", re.search(
        r"^\.param (.*)$", text, re.MULTILINE).group(1))}
    pwl = re.search(r"^vc2p c2p 0 pwl\((.*)\)$", text, re.MULTILINE).group(1)
    # Each breakpoint is a number or a sum of parameters in braces
    tokens = re.findall(r"\{[^}]*\}|\S+", pwl)
    values = [sum(params[term] if term in params else float(term) for term in token.strip("{}").split("+"))
              for token in tokens]
    return np.array(values[0::2]), np.array(values[1::2]), params


@pytest.mark.parametrize("derate", [1.0, 0.5])
def test_rendered_input_crosses_the_slew_thresholds_of_each_edge(header, derate):
    typ = corner("typ")
    header = with_derate(header, derate)
    thresholds = header.thresholds()
    slew = 300.0
    level = lambda key: typ.vdd * thresholds[key] / 100.0
    for rising in (True, False):
        text = c2p.render(c2p.DECK, CELL, PORTS, Path("pad.sp"), typ, thresholds, c2p.Point(slew, 2000.0), 50e-12,
                          header.time_unit_seconds, header.capacitance_unit_farads, derate=derate, rising=rising)
        time, volts, params = rendered_input(text)
        print(f"{'rising' if rising else 'falling'} c2p breakpoints",
              [f"{t * 1e12:.1f} ps {v:g} V" for t, v in zip(time, volts)])
        assert params["cext"] == pytest.approx(2e-12, rel=1e-9, abs=0)

        # One edge from the first rail, spanning 300 * derate ps between its own slew thresholds
        edge = "rise" if rising else "fall"
        assert volts[0] == (0.0 if rising else typ.vdd) and volts[-1] == (typ.vdd if rising else 0.0)
        first = crossing(time, volts, level(f"slew_{'lower' if rising else 'upper'}_{edge}"), rising, 0.0, time[-1])
        last = crossing(time, volts, level(f"slew_{'upper' if rising else 'lower'}_{edge}"), rising, 0.0, time[-1])
        print(f"  slew thresholds at {first * 1e12:.2f} and {last * 1e12:.2f} ps")
        assert c2p.EDGE_START < first < last
        assert last - first == pytest.approx(slew * derate * 1e-12, rel=1e-5, abs=0)

        # The job alters the same breakpoints
        job = c2p.edge_job(text, CELL, typ, thresholds, c2p.Point(slew, 2000.0), 50e-12,
                           header.time_unit_seconds, header.capacitance_unit_farads, derate=derate, rising=rising)
        pulse = dict(job.alters)["@vc2p[pwl]"]
        assert pulse == pytest.approx(tuple(value for pair in zip(time, volts) for value in pair), rel=1e-5)


class Measured:
    """Stands in for the run engine with fixed figures in seconds and farads."""

    figures = {"cell_rise": 1.0e-9, "cell_fall": 2.0e-9, "rise_transition": 0.6e-9, "fall_transition": 0.8e-9,
               "rise_capacitance": 40e-15, "fall_capacitance": 42e-15}

    def run(self, jobs):
        # Each run gives only the figures of its own edge
        results = []
        for job in jobs:
            edge = "rise" if dict(job.measure_args)["input_rising"] else "fall"
            results.append({name: value for name, value in self.figures.items() if edge in name})
        return results


@pytest.mark.parametrize("derate, rise, fall", [(1.0, 600.0, 800.0), (0.5, 1200.0, 1600.0)])
def test_written_slew_is_the_measured_slew_over_the_derate(header, derate, rise, fall):
    row = c2p.measure_points(Measured(), "* deck", CELL, corner("typ"), with_derate(header, derate),
                             [c2p.Point(300.0, 2000.0)], 50e-12)[0]
    print(f"derate {derate}: {row}")
    assert row["cell_rise"] == pytest.approx(1000.0) and row["cell_fall"] == pytest.approx(2000.0)
    assert row["rise_transition"] == pytest.approx(rise) and row["fall_transition"] == pytest.approx(fall)
    assert row["rise_capacitance"] == pytest.approx(40.0) and row["fall_capacitance"] == pytest.approx(42.0)


def test_edge_runs_pair_up_by_point():
    runs = [{"cell_rise": 1.0}, {"cell_fall": 2.0}, {"cell_rise": 3.0}, {"cell_fall": 4.0}]
    merged = c2p.both_edges(runs)
    print(f"two points: {merged}")
    assert merged == [{"cell_rise": 1.0, "cell_fall": 2.0}, {"cell_rise": 3.0, "cell_fall": 4.0}]
    with pytest.raises(ValueError, match="a rising and a falling run"):
        c2p.both_edges(runs[:3])
