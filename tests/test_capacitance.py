"""Small-signal capacitance of c2p"""

import math
from pathlib import Path

import numpy as np
import pytest

from knage import flow
from knage.checks.gates import methods_agree
from knage.corners import corner
from knage.decks import step_seconds
from knage.extract import c2p, c2p_enabled
from knage.extract.capacitance import (LATCH_FREE_IOVDD, PAD_HOLD, Leg, ac_capacitance, leg_jobs, path, pin_paths,
                                       render, swing_capacitance)
from knage.extract.measure import small_signal_capacitance
from knage.kit import find_kit, kit_header
from knage.netlist.flat import pad_devices
from knage.spice.engine import Engine, RunError, make_job
from knage.spice.shared import NgSpice

DECK = Path(__file__).parent / "cases" / "decks" / "small_signal.sp"
FREQUENCY = 1e5


def test_complex_vectors_are_read():
    spice = NgSpice()
    spice.load(DECK.read_text().splitlines())
    spice.command(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")

    # 1 kohm into 1 nF: 1 / (1 + j w R C)
    expected = 1 / (1 + 1j * 2 * math.pi * FREQUENCY * 1e3 * 1e-9)
    out = spice.vector("v(out)")
    print(f"v(out) {out[0]:.6f}, hand calculation {expected:.6f}")
    assert np.iscomplexobj(out) and out.shape == (1,)
    assert out[0] == pytest.approx(expected, rel=1e-6)
    assert spice.vector("frequency")[0].real == pytest.approx(FREQUENCY)

    # A transient plot stays real
    spice.command("tran 1n 10n")
    time = spice.vector("time")
    print(f"time has {len(time)} points of {time.dtype}")
    assert time.dtype == np.float64 and time[-1] == pytest.approx(10e-9, abs=1e-15)


@pytest.mark.parametrize("load", [1e-12, 2.5e-12])
def test_capacitance_of_a_capacitor(tmp_path, load):
    job = make_job(DECK.read_text(), "small signal", {"cload": load}, f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                   ("frequency", "vcap#branch"), "knage.extract.measure:small_signal_capacitance",
                   source="vcap#branch")
    with Engine(find_kit(), tmp_path, workers=1) as engine:
        measured = engine.run([job])[0]["capacitance"]
    print(f"capacitor {load * 1e12:g} pF, measured {measured * 1e12:.6f} pF")
    assert measured == pytest.approx(load, rel=1e-6, abs=0)


def test_real_or_swept_current_fails():
    with pytest.raises(ValueError, match="real"):
        small_signal_capacitance({"frequency": np.array([1e3 + 0j]), "vc2p#branch": np.array([1e-9])}, "vc2p#branch")
    with pytest.raises(ValueError, match="not one"):
        small_signal_capacitance({"frequency": np.array([1e3, 2e3]) + 0j, "vc2p#branch": np.ones(2) * 1j},
                                 "vc2p#branch")


def test_swing_capacitance_by_hand():
    # -1 fF/V to iovdd over 3.3 V down to 0.5 V adds 2.8 fF V, 30 fF over 1.2 V adds 36 fF V
    legs = [Leg("iovdd", [3.3, 0.5], level=0.0), Leg("c2p", [0.0, 0.6, 1.2], iovdd=0.5),
            Leg("iovdd", [0.5, 3.3], level=1.2)]
    values = [[-1e-15, -1e-15], [30e-15, 30e-15, 30e-15], [0.0, 0.0]]
    result = swing_capacitance(legs, values, 1.2)
    print(f"swing capacitance {result * 1e15:.4f} fF, hand calculation {38.8 / 1.2:.4f} fF")
    assert result == pytest.approx(38.8e-15 / 1.2, rel=1e-12, abs=0)

    with pytest.raises(ValueError, match="levels"):
        swing_capacitance(legs, [[-1e-15], values[1], values[2]], 1.2)
    with pytest.raises(ValueError, match="legs"):
        swing_capacitance(legs, values[:2], 1.2)


def test_path_runs_from_c2p_low_to_c2p_high():
    typ = corner("typ")
    legs = path(typ)
    print([(leg.signal, leg.levels[0], leg.levels[-1]) for leg in legs])
    assert [leg.signal for leg in legs] == ["iovdd", "c2p", "iovdd"]
    assert legs[0].levels[0] == typ.iovdd and legs[0].levels[-1] == LATCH_FREE_IOVDD
    assert legs[0].params(typ.iovdd) == {"level": 0.0, "io": typ.iovdd}
    assert legs[1].levels[0] == 0.0 and legs[1].levels[-1] == typ.vdd
    assert legs[1].params(0.6) == {"level": 0.6, "io": LATCH_FREE_IOVDD}
    assert legs[2].levels[0] == LATCH_FREE_IOVDD and legs[2].levels[-1] == typ.iovdd
    assert legs[2].params(typ.iovdd) == {"level": typ.vdd, "io": typ.iovdd}


TRI_PORTS = ["vss", "vdd", "iovss", "iovdd", "c2p", "c2p_en", "pad"]
OUT_PORTS = ["vss", "vdd", "iovss", "iovdd", "c2p", "pad"]


def test_paths_of_each_pin():
    typ = corner("typ")

    # c2p swings with the driver enabled, c2p_en once with each level of c2p, the pad at full iovdd
    [c2p] = pin_paths(TRI_PORTS, "c2p", typ)
    assert c2p.tied == {"c2p_en": "vdd"} and c2p.swing == typ.vdd
    assert pin_paths(OUT_PORTS, "c2p", typ)[0].tied == {}
    enables = pin_paths(TRI_PORTS, "c2p_en", typ)
    assert [route.tied for route in enables] == [{"c2p": "vss"}, {"c2p": "vdd"}]
    assert [leg.signal for leg in enables[0].legs] == ["iovdd", "c2p_en", "iovdd"]
    [pad] = pin_paths(TRI_PORTS, "pad", typ)
    assert pad.tied == {"c2p": "vss", "c2p_en": "vss"} and pad.swing == typ.iovdd
    assert pad.legs[0].levels[0] == 0.0 and pad.legs[0].levels[-1] == typ.iovdd
    assert pad.legs[0].params(1.0) == {"level": 1.0, "io": typ.iovdd}
    print("pad path", len(pad.legs[0].levels), "levels")

    with pytest.raises(ValueError, match="not a port"):
        pin_paths(OUT_PORTS, "c2p_en", typ)
    with pytest.raises(ValueError, match="no small-signal path"):
        pin_paths(TRI_PORTS, "vdd", typ)


def test_tied_pins_go_to_supply_nodes():
    typ = corner("typ")
    text = render("toy", TRI_PORTS, Path("toy.sp"), typ, "c2p_en", "c2p_en", {"c2p": "vss"})
    print(text)
    assert "xpad vss vdd iovss iovdd vss c2p_en pad toy" in text
    assert "vc2p_en c2p_en 0 dc {level} ac 1" in text
    assert "viovdd iovdd 0 dc {io} ac 0" in text
    with pytest.raises(ValueError, match="always drives its pad"):
        render("toy", OUT_PORTS, Path("toy.sp"), typ, "pad", "pad")


def test_pad_is_held_through_the_hold_resistor():
    typ = corner("typ")
    text = render("toy", TRI_PORTS, Path("toy.sp"), typ, "c2p", "c2p", {"c2p_en": "vdd"})
    print([line for line in text.splitlines() if line.startswith("rhold")])
    assert f"rhold pad 0 {PAD_HOLD:g}" in text
    assert "rhold" not in render("toy", OUT_PORTS, Path("toy.sp"), typ, "c2p")

    # A hold of no resistance, a negative one or none at all can't be rendered
    for hold in (0.0, -1e7, float("nan")):
        print(f"case: hold {hold}")
        with pytest.raises(ValueError, match="hold resistor"):
            render("toy", TRI_PORTS, Path("toy.sp"), typ, "c2p", "c2p", hold=hold)


INOUT = "sg13g2_IOPadInOut4mA"
TRI = "sg13g2_IOPadTriOut16mA"


@pytest.fixture(scope="module")
def slow_netlists(tmp_path_factory):
    return flow.netlists(find_kit(), corner("slow"), [INOUT, TRI], tmp_path_factory.mktemp("slow_netlists"))


@pytest.mark.parametrize("hold, converges", [(PAD_HOLD, True), (1e8, True), (3e8, False)])
def test_hold_just_past_its_limit(slow_netlists, tmp_path, hold, converges):
    # The leakiest point seen at slow: the 4 mA pad driven off at the corner's full iovdd
    slow, kit = corner("slow"), find_kit()
    ports, _ = pad_devices(kit, INOUT)
    [route, _] = pin_paths(ports, "c2p_en", slow)
    deck = render(INOUT, ports, slow_netlists[INOUT], slow, "iovdd", "c2p_en", route.tied, hold)
    jobs = leg_jobs(deck, INOUT, slow, Leg("iovdd", [slow.iovdd], level=0.0), "c2p_en")
    print(f"case: hold {hold / 1e6:g} Mohm on the off pad at iovdd {slow.iovdd:g} V, slow")
    with Engine(kit, tmp_path, workers=1) as engine:
        if converges:
            [result] = engine.run(jobs)
            print(f"  converged, c2p_en charge per volt of iovdd {result['capacitance']:.3g} F")
        else:
            with pytest.raises(RunError, match="gmin stepping failed") as caught:
                engine.run(jobs)
            print(f"  raised: {caught.value}")


def test_slow_c2p_path_against_charge(slow_netlists, tmp_path):
    slow, kit = corner("slow"), find_kit()
    header = kit_header(kit, slow)
    unit = header.capacitance_unit_farads
    step = step_seconds("three_state", slow)
    with Engine(kit, tmp_path, workers=2) as engine:
        print(f"running the c2p path of {TRI} at slow")
        small_signal = ac_capacitance(engine, kit, slow, TRI, slow_netlists[TRI]) / unit
        print("running the c2p arc at 0.17 input transition into 3 pF")
        deck = c2p_enabled.deck(kit, slow, TRI, slow_netlists[TRI], header, step)
        [row] = c2p.measure_points(engine, deck, TRI, slow, header, [c2p.Point(0.17, 3.0)], step)
    charge = (row["rise_capacitance"] + row["fall_capacitance"]) / 2
    percent, agreed = methods_agree(charge, small_signal)
    print(f"{TRI} c2p at slow: charge {charge * unit * 1e15:.3f} fF (rising {row['rise_capacitance'] * unit * 1e15:.3f},"
          f" falling {row['fall_capacitance'] * unit * 1e15:.3f}), small-signal {small_signal * unit * 1e15:.3f} fF, "
          f"{percent:.2f} %")
    assert agreed
