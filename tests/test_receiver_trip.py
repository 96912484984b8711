"""Receiver trip of the receiving pads at typ"""

import os
from pathlib import Path

import numpy as np
import pytest

from knage import flow
from knage.corners import corner
from knage.decks import step_seconds
from knage.extract import p2c
from knage.extract.arcs import PAD_P2C
from knage.extract.c2p import Point, ramps
from knage.kit import find_kit, kit_grid, kit_header
from knage.spice.engine import Engine, make_job

TESTS = Path(__file__).parent
RECEIVING_PADS = ("sg13g2_IOPadIn", "sg13g2_IOPadInOut4mA", "sg13g2_IOPadInOut30mA")
SWEEP_STEP = 1e-3

# Measured 0.5886 V either way on each pad; 20 sweep steps to either side allow for a model update
DC_TRIP_BAND = (0.57, 0.61)
HYSTERESIS_BOUND = 2 * SWEEP_STEP

# Pad voltage when p2c switches, measured on 24 and 240 fF at 3.276 and 3.300 V (0.12 ns), 1.055 and 1.180 V
# (3.5 ns), 0.852 and 0.895 V (14 ns) on each pad. Each band leaves 50 mV each side, 65 ps of p2c on the
# 3.5 ns ramp, except at 0.12 ns, whose top is iovdd itself.
RAMP_BANDS = {0.12: (3.2, 3.3), 3.5: (1.0, 1.25), 14.0: (0.8, 0.95)}


@pytest.fixture(scope="module")
def typ():
    return corner("typ")


@pytest.fixture(scope="module")
def setup(tmp_path_factory, typ):
    """The kit, its header, and the pad to p2c deck of each receiving pad on its checked netlist."""
    kit = find_kit(name="ihp-sg13g2")
    header = kit_header(kit, typ)
    build = tmp_path_factory.mktemp("build")
    netlists = flow.netlists(kit, typ, RECEIVING_PADS, build)
    step = step_seconds("pad_p2c", typ)
    decks = {cell: p2c.deck(kit, typ, cell, netlists[cell], header, step) for cell in RECEIVING_PADS}
    return kit, header, build, decks, step


@pytest.fixture(scope="module")
def engine(setup):
    kit, _, build, _, _ = setup

    # Let the spawned worker import engine_measures
    with pytest.MonkeyPatch.context() as patch:
        paths = [str(TESTS)] + [path for path in os.environ.get("PYTHONPATH", "").split(os.pathsep) if path]
        patch.setenv("PYTHONPATH", os.pathsep.join(paths))
        with Engine(kit, build, workers=2) as running:
            yield running


@pytest.fixture(scope="module")
def trips(setup, engine, typ):
    """Pad voltage at which p2c crosses vdd/2 on each pad, sweeping the pad up and then down."""
    _, _, _, decks, _ = setup
    sweeps = {"up": (0.0, typ.iovdd, SWEEP_STEP), "down": (typ.iovdd, 0.0, -SWEEP_STEP)}
    keys, jobs = [], []
    for cell in RECEIVING_PADS:
        for name, (start, stop, step) in sweeps.items():
            keys.append((cell, name))
            jobs.append(make_job(decks[cell], f"dc trip {cell} typ {name}", {}, f"dc vpad {start:g} {stop:g} {step:g}",
                                 ("v(pad)", "v(p2c)"), "engine_measures:transfer_trip", input_node="v(pad)",
                                 output_node="v(p2c)", level=typ.vdd / 2))
    print(f"sweeping the pad of {len(RECEIVING_PADS)} pads at typ both ways in {SWEEP_STEP * 1e3:g} mV steps",
          flush=True)
    return dict(zip(keys, engine.run(jobs)))


@pytest.mark.parametrize("cell", RECEIVING_PADS)
def test_dc_trip_of_the_receiver(trips, typ, cell):
    for name in ("up", "down"):
        found = trips[(cell, name)]
        print(f"{cell} typ, pad swept {name}: p2c crosses {typ.vdd / 2:g} V at pad {found['trip']:.4f} V, "
              f"{found['crossings']:g} crossing")
    hysteresis = trips[(cell, "up")]["trip"] - trips[(cell, "down")]["trip"]
    print(f"hysteresis {hysteresis * 1e3:.3f} mV")

    low, high = DC_TRIP_BAND
    for name in ("up", "down"):
        assert trips[(cell, name)]["crossings"] == 1
        assert low <= trips[(cell, name)]["trip"] <= high
    assert abs(hysteresis) <= HYSTERESIS_BOUND


def pad_at_switch(point: Point, cell_rise: float, header, typ) -> float:
    """Pad voltage on its rising ramp at the instant p2c crosses its output threshold."""
    thresholds = header.thresholds()
    rise, fall = ramps(point, thresholds, header.time_unit_seconds, header.slew_derate_from_library)
    half, _ = p2c.window(max(rise, fall))
    pulse = p2c.pad_pulse(rise, fall, half, typ.iovdd)
    times, volts = np.array(pulse[0::2]), np.array(pulse[1::2])

    # Step from the pad's input threshold by the measured delay
    level = typ.iovdd * thresholds["input_rise"] / 100.0
    crossed = np.interp(level, volts[1:3], times[1:3])
    return float(np.interp(crossed + cell_rise * header.time_unit_seconds, times, volts))


# The ramp runs take a minute a pad, and the three pads share the receiver, so CI runs the input pad
@pytest.mark.parametrize("cell", ["sg13g2_IOPadIn"])
def test_pad_voltage_when_p2c_switches_under_a_ramp(setup, engine, trips, typ, cell):
    kit, header, _, decks, step = setup
    slews, loads = kit_grid(kit, typ, cell, PAD_P2C.key)
    points = [Point(slew, load) for slew in RAMP_BANDS for load in (loads[0], loads[-1])]
    print(f"kit grid {slews[0]:g} to {slews[-1]:g} ns; running {len(points)} points of pad_p2c", flush=True)
    rows = p2c.measure_points(engine, decks[cell], cell, typ, header, points, step)

    highest_trip = max(trips[(cell, name)]["trip"] for name in ("up", "down"))
    for point, row in zip(points, rows):
        volts = pad_at_switch(point, row["cell_rise"], header, typ)
        print(f"{cell} typ, {point.slew:g} ns into {point.load * 1e3:g} fF: cell_rise {row['cell_rise']:.4f} ns, "
              f"pad at {volts:.3f} V when p2c crosses", flush=True)
        low, high = RAMP_BANDS[point.slew]
        assert low <= volts <= high + 1e-9
        assert volts > highest_trip
