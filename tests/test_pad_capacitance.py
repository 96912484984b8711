"""Pad pin capacitance with the driver off"""

import numpy as np
import pytest

from knage import flow
from knage.checks.gates import methods_agree
from knage.corners import corner
from knage.extract.capacitance import ac_capacitance
from knage.extract.measure import ramp_capacitance
from knage.extract.pad_capacitance import (edges, has_pad_capacitance, held_pins, pad_job, pad_pins, render)
from knage.kit import find_kit
from knage.netlist.flat import pad_devices
from knage.spice.engine import Engine

TOY_PORTS = ["vss", "vdd", "iovss", "iovdd", "c2p", "c2p_en", "pad"]

# 100 fF to iovss and 50 fF to iovdd on the pad, and 20 fF between the driver inputs
TOY = """* toy three-state pad, capacitors only
.subckt toy_pad vss vdd iovss iovdd c2p c2p_en pad
c1 pad iovss 100f
c2 pad iovdd 50f
c3 c2p c2p_en 20f
.ends toy_pad
"""


@pytest.fixture(scope="module")
def kit():
    return find_kit()


@pytest.mark.parametrize("cell, expected", [
    ("sg13g2_IOPadOut4mA", False), ("sg13g2_IOPadOut30mA", False), ("sg13g2_IOPadTriOut16mA", True),
    ("sg13g2_IOPadInOut4mA", True), ("sg13g2_IOPadInOut30mA", True), ("sg13g2_IOPadIn", True)])
def test_pads_whose_pin_loads_the_net(kit, cell, expected):
    ports, _ = pad_devices(kit, cell)
    print(cell, ports, held_pins(ports))
    assert has_pad_capacitance(ports) is expected


def test_driver_inputs_are_held_low_and_p2c_left_free():
    assert held_pins(["vss", "vdd", "iovss", "iovdd", "p2c", "c2p", "c2p_en", "pad"]) == {"c2p": 0.0, "c2p_en": 0.0}
    assert held_pins(["vss", "vdd", "iovss", "iovdd", "p2c", "pad"]) == {}


def vectors(current_times, current_values, pad_end=0.0):
    """Pad ramp and source current sampled every picosecond, so that every breakpoint is a sample."""
    start, top, back, bottom = edges()
    end = bottom + 3e-9
    time = np.linspace(0, end, round(end / 1e-12) + 1)
    pad = np.interp(time, [0, start, top, back, bottom, end], [0, 0, 3.3, 3.3, pad_end, pad_end])
    return {"time": time, "v(pad)": pad, "vpad#branch": np.interp(time, current_times, current_values)}, end


def measure(data, end):
    start, _, back, _ = edges()
    return ramp_capacitance(data, "v(pad)", "vpad#branch", 3.3, start, back, end)


def triangles(rise_peak, fall_peak):
    """A triangle of current over each 2 ns ramp, peaking at its middle."""
    start, top, back, bottom = edges()
    return ([0, start, (start + top) / 2, top, back, (back + bottom) / 2, bottom, 20e-9],
            [0, 0, rise_peak, 0, 0, fall_peak, 0, 0])


def test_ramp_capacitance_by_hand():
    # -0.4 mA at its peak over the 2 ns rise is 0.4 pC, +0.2 mA over the fall 0.2 pC
    data, end = vectors(*triangles(-0.4e-3, 0.2e-3))
    result = measure(data, end)
    print({name: f"{value * 1e15:.3f} fF" for name, value in result.items()})
    assert result["rise_capacitance"] == pytest.approx(0.4e-12 / 3.3, rel=1e-9, abs=0)
    assert result["fall_capacitance"] == pytest.approx(0.2e-12 / 3.3, rel=1e-9, abs=0)


def test_ramp_capacitance_refuses_a_reversed_current():
    data, end = vectors(*triangles(0.4e-3, -0.2e-3))
    with pytest.raises(ValueError, match="rising edge, not a positive charge") as caught:
        measure(data, end)
    print(f"  raised: {caught.value}")


def test_ramp_that_does_not_return_fails():
    data, end = vectors(*triangles(-0.4e-3, 0.2e-3), pad_end=1.0)
    with pytest.raises(ValueError, match="not at 0 V") as caught:
        measure(data, end)
    print(f"  raised: {caught.value}")


def test_capacitors_through_the_engine(kit, tmp_path):
    """Charge over swing of a pad made of capacitors is their sum, 150 fF, by hand."""
    netlist = tmp_path / "toy_pad.sp"
    netlist.write_text(TOY)
    typ = corner("typ")
    text = render("toy_pad", TOY_PORTS, netlist, typ)
    print(text)
    assert "vc2p c2p 0 0\nvc2p_en c2p_en 0 0" in text
    with Engine(kit, tmp_path / "build", workers=1) as engine:
        [result] = engine.run([pad_job("toy_pad", TOY_PORTS, netlist, typ)])
    print({name: f"{value * 1e15:.4f} fF" for name, value in result.items() if not name.startswith("_")})
    assert result["rise_capacitance"] == pytest.approx(150e-15, rel=1e-4, abs=0)
    assert result["fall_capacitance"] == pytest.approx(150e-15, rel=1e-4, abs=0)


@pytest.mark.parametrize("cell", ["sg13g2_IOPadInOut4mA", "sg13g2_IOPadIn"])
def test_pad_capacitance_against_small_signal(kit, tmp_path, cell):
    """The charge over a full swing against small-signal runs over the pad's bias range, integrated."""
    typ = corner("typ")
    netlist = flow.netlists(kit, typ, [cell], tmp_path)[cell]
    with Engine(kit, tmp_path, workers=2) as engine:
        pins = pad_pins(engine, kit, typ, cell, netlist, 1e-12)
        small_signal = ac_capacitance(engine, kit, typ, cell, netlist, "pad") / 1e-12
    percent, agreed = methods_agree(pins["pad"], small_signal)
    print(f"{cell} pad: charge {pins['pad'] * 1e3:.3f} fF (rising {pins['pad_rise'] * 1e3:.3f}, falling "
          f"{pins['pad_fall'] * 1e3:.3f}), small-signal {small_signal * 1e3:.3f} fF, {percent:.3f} %")
    assert agreed
    for factor in (1.3, 1 / 1.3):
        print(f"  charge times {factor:.3f}: {methods_agree(pins['pad'] * factor, small_signal)[0]:.1f} %")
        assert not methods_agree(pins["pad"] * factor, small_signal)[1]


def test_output_pad_has_no_pad_capacitance(kit, tmp_path):
    typ = corner("typ")
    cell = "sg13g2_IOPadOut4mA"

    class NoRuns:
        def run(self, jobs):
            raise AssertionError("an Output pad's pin needs no run")

    assert pad_pins(NoRuns(), kit, typ, cell, tmp_path / "unused.sp", 1e-12) == {}
