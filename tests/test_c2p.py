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
    text = c2p.render(c2p.DECK, CELL, PORTS, Path("pad.sp"), typ, thresholds, c2p.Point(slew, 2000.0), 50e-12,
                      header.time_unit_seconds, header.capacitance_unit_farads, derate=derate)
    time, volts, params = rendered_input(text)
    print("c2p breakpoints", [f"{t * 1e12:.1f} ps {v:g} V" for t, v in zip(time, volts)])
    assert params["cext"] == pytest.approx(2e-12, rel=1e-9, abs=0)

    # Rising edge first, then falling, each spanning 300 * derate ps between its own slew thresholds
    level = lambda key: typ.vdd * thresholds[key] / 100.0
    low = crossing(time, volts, level("slew_lower_rise"), True, 0.0, time[-1])
    high = crossing(time, volts, level("slew_upper_rise"), True, 0.0, time[-1])
    upper = crossing(time, volts, level("slew_upper_fall"), False, 0.0, time[-1])
    lower = crossing(time, volts, level("slew_lower_fall"), False, 0.0, time[-1])
    print(f"rising {low * 1e12:.2f} to {high * 1e12:.2f} ps, falling {upper * 1e12:.2f} to {lower * 1e12:.2f} ps")
    assert low < high < upper < lower
    assert high - low == pytest.approx(slew * derate * 1e-12, rel=1e-5, abs=0)
    assert lower - upper == pytest.approx(slew * derate * 1e-12, rel=1e-5, abs=0)


class Measured:
    """Stands in for the run engine with fixed figures in seconds and farads."""

    figures = {"cell_rise": 1.0e-9, "cell_fall": 2.0e-9, "rise_transition": 0.6e-9, "fall_transition": 0.8e-9,
               "rise_capacitance": 40e-15, "fall_capacitance": 42e-15}

    def run(self, jobs):
        return [dict(self.figures) for _ in jobs]


@pytest.mark.parametrize("derate, rise, fall", [(1.0, 600.0, 800.0), (0.5, 1200.0, 1600.0)])
def test_written_slew_is_the_measured_slew_over_the_derate(header, derate, rise, fall):
    row = c2p.measure_points(Measured(), "* deck", CELL, corner("typ"), with_derate(header, derate),
                             [c2p.Point(300.0, 2000.0)], 50e-12)[0]
    print(f"derate {derate}: {row}")
    assert row["cell_rise"] == pytest.approx(1000.0) and row["cell_fall"] == pytest.approx(2000.0)
    assert row["rise_transition"] == pytest.approx(rise) and row["fall_transition"] == pytest.approx(fall)
    assert row["rise_capacitance"] == pytest.approx(40.0) and row["fall_capacitance"] == pytest.approx(42.0)
