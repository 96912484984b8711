"""Three-state arcs: enable, disable and c2p with the enable held"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from knage.checks.gates import methods_agree
from knage.corners import corner
from knage.decks import step_seconds
from knage.extract import c2p, c2p_enabled, disable, enable, three_state
from knage.extract.capacitance import ac_capacitance
from knage.extract.measure import disable_edges, enable_edges
from knage.extract.pad_capacitance import external_load
from knage.kit import KitError, find_kit, kit_header
from knage.netlist.flat import pad_devices
from knage.spice.engine import Engine, RunError
from knage.studies.steps import allowed_movement

CELL = "sg13g2_IOPadTriOut16mA"
TRI_PORTS = ["vss", "vdd", "iovss", "iovdd", "c2p", "c2p_en", "pad"]
INOUT_PORTS = ["vss", "vdd", "iovss", "iovdd", "p2c", "c2p", "c2p_en", "pad"]

# Every key differs from its partner of the other edge and kind, so that a swap moves a figure
THRESHOLDS = {"input_rise": 40, "input_fall": 60, "output_rise": 45, "output_fall": 55, "slew_lower_rise": 20,
              "slew_upper_rise": 80, "slew_lower_fall": 15, "slew_upper_fall": 85}


def waves(times, values, points=40001, end=20e-9):
    time = np.linspace(0, end, points)
    return time, np.interp(time, times, values)


# Enable and disable by hand

def enable_vectors(rise=([0, 2e-9, 4e-9, 20e-9], [0, 0, 3.3, 3.3]),
                   fall=([0, 1.5e-9, 2.5e-9, 20e-9], [3.3, 3.3, 0, 0])):
    # c2p_en rises from 1.0 ns to 1.1 ns, crossing 40 % at 1.04 ns; 0.12 pC drawn over the edge
    time, enable_wave = waves([0, 1e-9, 1.1e-9, 20e-9], [0, 0, 1.2, 1.2])
    _, current = waves([0, 1e-9, 1.05e-9, 1.1e-9, 20e-9], [0, 0, -2.4e-3, 0, 0])
    return {"time": time, "v(c2p_en)": enable_wave, "v(pad_rise)": waves(*rise)[1], "v(pad_fall)": waves(*fall)[1],
            "vc2p_en#branch": current}


def measure_enable(data):
    return enable_edges(data, "v(c2p_en)", "v(pad_rise)", "v(pad_fall)", 1.2, 3.3, THRESHOLDS, 1e-9, 20e-9,
                        "vc2p_en#branch", 2)


def test_enable_by_hand():
    result = measure_enable(enable_vectors())
    print({name: f"{value * 1e9:.4f} ns" for name, value in result.items() if "capacitance" not in name},
          f"c2p_en {result['rise_capacitance'] * 1e15:.2f} fF")

    # Z to 1 crosses 45 % at 2.9 ns, Z to 0 crosses 55 % at 1.95 ns
    assert result["cell_rise"] == pytest.approx(2.9e-9 - 1.04e-9, abs=1e-13)
    assert result["cell_fall"] == pytest.approx(1.95e-9 - 1.04e-9, abs=1e-13)

    # 20 to 80 % of a 2 ns rise, 85 to 15 % of a 1 ns fall
    assert result["rise_transition"] == pytest.approx(0.6 * 2e-9, abs=1e-13)
    assert result["fall_transition"] == pytest.approx(0.7 * 1e-9, abs=1e-13)

    # 0.12 pC over 1.2 V, shared by two copies
    assert result["rise_capacitance"] == pytest.approx(50e-15, rel=1e-6, abs=0)


def test_enable_pad_that_never_crosses_fails():
    data = enable_vectors(rise=([0, 2e-9, 20e-9], [0, 0, 1.2]))
    with pytest.raises(ValueError, match="no rising crossing of 1.485 V") as caught:
        measure_enable(data)
    print(f"  raised: {caught.value}")


@pytest.mark.parametrize("start, passed", [(0.6599, True), (0.6601, False)])
def test_enable_start_just_past_the_first_threshold(start, passed):
    # The Z to 1 copy must start below the first level it crosses, its 20 % slew threshold of 3.3 V
    data = enable_vectors(rise=([0, 2e-9, 4e-9, 20e-9], [start, start, 3.3, 3.3]))
    print(f"Z to 1 copy starting at {start} V")
    if passed:
        assert measure_enable(data)["cell_rise"] > 0
    else:
        with pytest.raises(ValueError, match="starts at 0.6601 V, not below 0.66 V"):
            measure_enable(data)


@pytest.mark.parametrize("start, passed", [(1.4849, True), (1.4851, False)])
def test_disable_start_just_past_the_output_threshold(start, passed):
    # The 0 to Z copy must be driven below the 45 % threshold of its rising edge, 1.485 V
    data = disable_vectors(rise=([0, 2e-9, 12e-9, 20e-9], [start, start, 3.3, 3.3]))
    print(f"0 to Z copy driven at {start} V")
    if passed:
        assert measure_disable(data)["cell_rise"] > 0
    else:
        with pytest.raises(ValueError, match="starts at 1.485 V, not below 1.485 V"):
            measure_disable(data)


def test_enable_pad_on_the_wrong_rail_fails():
    # Both copies swapped: the Z to 1 copy starts high
    data = enable_vectors(rise=([0, 1.5e-9, 2.5e-9, 20e-9], [3.3, 3.3, 0, 0]),
                          fall=([0, 2e-9, 4e-9, 20e-9], [0, 0, 3.3, 3.3]))
    with pytest.raises(ValueError, match="v\\(pad_rise\\) starts at 3.3 V, not below") as caught:
        measure_enable(data)
    print(f"  raised: {caught.value}")


def disable_vectors(rise=([0, 2e-9, 12e-9, 20e-9], [0.3, 0.3, 3.3, 3.3]),
                    fall=([0, 3e-9, 8e-9, 20e-9], [3.0, 3.0, 0.0, 0.0])):
    # c2p_en falls from 1.0 ns to 1.2 ns, crossing 60 % at 1.08 ns; 0.18 pC given back over the edge
    time, enable_wave = waves([0, 1e-9, 1.2e-9, 20e-9], [1.2, 1.2, 0, 0])
    _, current = waves([0, 1e-9, 1.1e-9, 1.2e-9, 20e-9], [0, 0, 1.8e-3, 0, 0])
    return {"time": time, "v(c2p_en)": enable_wave, "v(pad_rise)": waves(*rise)[1], "v(pad_fall)": waves(*fall)[1],
            "vc2p_en#branch": current}


def measure_disable(data, share=0.05):
    return disable_edges(data, "v(c2p_en)", "v(pad_rise)", "v(pad_fall)", 1.2, 3.3, THRESHOLDS, 1e-9, 20e-9,
                         share, "vc2p_en#branch", 2)


def test_disable_by_hand():
    result = measure_disable(disable_vectors())
    print({name: f"{value * 1e9:.4f} ns" for name, value in result.items() if "capacitance" not in name},
          f"c2p_en {result['fall_capacitance'] * 1e15:.2f} fF")

    # 0 to Z leaves its driven 0.3 V by 0.165 V at 2.55 ns; 1 to Z leaves 3.0 V at 3.275 ns
    assert result["cell_rise"] == pytest.approx(2.55e-9 - 1.08e-9, abs=1e-13)
    assert result["cell_fall"] == pytest.approx(3.275e-9 - 1.08e-9, abs=1e-13)
    assert result["rise_transition"] == result["cell_rise"]
    assert result["fall_transition"] == result["cell_fall"]

    # 0.18 pC over 1.2 V, shared by two copies
    assert result["fall_capacitance"] == pytest.approx(75e-15, rel=1e-6, abs=0)


def test_disable_share_counts_from_the_driven_level():
    # A tenth of the swing moves both crossings by 0.165 V over each slope
    wider = measure_disable(disable_vectors(), share=0.1)
    print(f"share 0.1: {wider['cell_rise'] * 1e9:.4f} ns, {wider['cell_fall'] * 1e9:.4f} ns")
    assert wider["cell_rise"] == pytest.approx(2.55e-9 + 0.165 / 0.3 * 1e-9 - 1.08e-9, abs=1e-13)
    assert wider["cell_fall"] == pytest.approx(3.275e-9 + 0.165 / 0.6 * 1e-9 - 1.08e-9, abs=1e-13)


def test_disable_pad_that_stays_driven_fails():
    data = disable_vectors(fall=([0, 20e-9], [3.0, 3.0]))
    with pytest.raises(ValueError, match="no falling crossing of 2.835 V") as caught:
        measure_disable(data)
    print(f"  raised: {caught.value}")


def test_current_of_the_wrong_sign_fails_the_capacitance():
    for data, measure in ((disable_vectors(), measure_disable), (enable_vectors(), measure_enable)):
        data["vc2p_en#branch"] = -data["vc2p_en#branch"]
        with pytest.raises(ValueError, match="not a positive charge") as caught:
            measure(data)
        print(f"  raised: {caught.value}")


# Decks and loads

def test_copies_share_supplies_and_c2p_en():
    print(three_state.copy_line("rise", INOUT_PORTS, "toy", "c2p_high"))
    assert three_state.copy_line("rise", INOUT_PORTS, "toy", "c2p_high") == \
        "xrise vss vdd iovss iovdd p2c_rise c2p_high c2p_en pad_rise toy"
    assert three_state.copy_line("fall", TRI_PORTS, "toy", "c2p_low") == \
        "xfall vss vdd iovss iovdd c2p_low c2p_en pad_fall toy"
    with pytest.raises(ValueError, match="no c2p_en"):
        three_state.copy_line("rise", ["vss", "vdd", "iovss", "iovdd", "c2p", "pad"], "toy", "c2p_high")
    with pytest.raises(ValueError, match="port test has no place"):
        three_state.copy_line("rise", TRI_PORTS + ["test"], "toy", "c2p_high")


def test_each_edge_gets_the_c2p_level_of_its_far_or_near_rail():
    # Enable drives each pad to the rail it ends on; disable holds it on the rail it starts on
    assert (three_state.ENABLE.c2p_rise, three_state.ENABLE.c2p_fall) == ("c2p_high", "c2p_low")
    assert (three_state.DISABLE.c2p_rise, three_state.DISABLE.c2p_fall) == ("c2p_low", "c2p_high")
    assert three_state.enable_pulse(three_state.ENABLE, 1e-10, 1.2) == pytest.approx((0.0, 0.0, 1e-9, 0.0, 1.1e-9, 1.2))
    assert three_state.enable_pulse(three_state.DISABLE, 1e-10, 1.2) == pytest.approx((0.0, 1.2, 1e-9, 1.2, 1.1e-9, 0.0))


@pytest.mark.parametrize("load, pad, external", [(2.0, 0.16, 1.84), (0.16, 0.16, 0.0)])
def test_external_load_is_the_index_less_the_pad(load, pad, external):
    assert external_load(CELL, load, {"pad": pad}) == pytest.approx(external, abs=1e-12)


def test_external_load_just_past_its_bounds():
    with pytest.raises(KitError, match="load index 0.1599 is below the pad pin capacitance 0.16"):
        external_load(CELL, 0.1599, {"pad": 0.16})
    for pins in (None, {}, {"c2p": 0.03}):
        with pytest.raises(KitError, match="no pad pin capacitance measured"):
            external_load(CELL, 2.0, pins)


class Recorder:
    """Stands in for the run engine, keeping the jobs and returning fixed figures."""

    def __init__(self, figures):
        self.figures, self.jobs = figures, []

    def run(self, jobs):
        self.jobs += jobs
        return [dict(self.figures) for _ in jobs]


@pytest.fixture(scope="module")
def kit():
    return find_kit()


@pytest.fixture(scope="module")
def header(kit):
    return kit_header(kit, corner("typ"))


def test_every_deck_capacitor_is_the_index_less_the_pad(header):
    typ, pins = corner("typ"), {"pad": 0.25}
    unit = header.capacitance_unit_farads
    figures = {"cell_rise": 1e-9, "cell_fall": 2e-9, "rise_transition": 3e-9, "fall_transition": 4e-9,
               "rise_capacitance": 3e-14, "fall_capacitance": 3.1e-14}

    # c2p with the enable held, through the c2p runs
    recorder = Recorder(figures)
    c2p_enabled.measure_points(recorder, "* deck", CELL, typ, header, [c2p.Point(0.1, 2.0)], 50e-12, pins)
    alters = dict(recorder.jobs[0].alters)
    print(f"c2p arc: cext {alters['cext'] * 1e12:.4f} pF for a 2 pF index")
    assert alters["cext"] == pytest.approx(1.75 * unit, rel=1e-12)

    # both copies of the enable and disable runs
    for module in (enable, disable):
        recorder = Recorder(figures)
        rows = module.measure_points(recorder, "* deck", CELL, typ, header, [c2p.Point(0.1, 2.0)], 50e-12, pins)
        alters = dict(recorder.jobs[0].alters)
        print(f"{module.__name__}: crise {alters['crise'] * 1e12:.4f} pF, cfall {alters['cfall'] * 1e12:.4f} pF, "
              f"row {rows[0]}")
        assert alters["crise"] == alters["cfall"] == pytest.approx(1.75 * unit, rel=1e-12)
        assert rows[0]["cell_rise"] == pytest.approx(1e-9 / header.time_unit_seconds)
        assert rows[0]["fall_transition"] == pytest.approx(4e-9 / header.time_unit_seconds)


# Real pad

POINT = c2p.Point(0.17, 3.0)


@pytest.fixture(scope="module")
def netlist(kit, tmp_path_factory):
    from knage import flow
    return flow.netlists(kit, corner("typ"), [CELL], tmp_path_factory.mktemp("three_state"))[CELL]


@pytest.fixture(scope="module")
def pad_pins(kit, netlist, tmp_path_factory, header):
    from knage.extract.pad_capacitance import pad_pins as measure
    with Engine(kit, tmp_path_factory.mktemp("pad_pins"), workers=2) as engine:
        return measure(engine, kit, corner("typ"), CELL, netlist, header.capacitance_unit_farads)


def plain_run(kit, deck: str, folder: Path) -> list[str]:
    """Batch run of ngspice on a deck in a folder with the kit's .spiceinit; returns its output."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.spiceinit, folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, PDK_ROOT=str(kit.root), PDK=kit.name, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True,
                          text=True, timeout=300)
    lines = (done.stdout + done.stderr).splitlines()
    assert done.returncode == 0, "\n".join(lines[-20:])
    return lines


def printed(lines: list[str], name: str) -> float:
    found = [match for line in lines if (match := re.match(rf"\s*{name}\s*=\s*(\S+)", line))]
    assert len(found) == 1, f"plain run printed {len(found)} {name} lines"
    return float(found[0].group(1))


def point_deck(kind, kit, netlist, header, pins, step):
    """The deck rendered at the point itself, where the engine alters a deck rendered at another."""
    typ = corner("typ")
    ports, _ = pad_devices(kit, CELL)
    thresholds = header.thresholds()
    ramp = three_state.enable_ramp(kind, POINT.slew, thresholds, header.time_unit_seconds,
                                   header.slew_derate_from_library)
    load = external_load(CELL, POINT.load, pins) * header.capacitance_unit_farads
    return three_state.render(kind, CELL, ports, netlist, typ, thresholds, ramp, load, step)


def test_c2p_with_the_enable_held_against_a_plain_run(kit, netlist, header, pad_pins, tmp_path):
    typ, step = corner("typ"), step_seconds("three_state", "typ")
    print(f"case: {CELL} c2p to pad with c2p_en high at {POINT}, through the engine")
    with Engine(kit, tmp_path / "build", workers=2) as engine:
        deck = c2p_enabled.deck(kit, typ, CELL, netlist, header, step, pad_pins)
        [row] = c2p_enabled.measure_points(engine, deck, CELL, typ, header, [POINT], step, pad_pins)

    ports, _ = pad_devices(kit, CELL)
    external = c2p.Point(POINT.slew, external_load(CELL, POINT.load, pad_pins))
    time_unit = header.time_unit_seconds
    for rising in (True, False):
        print(f"case: the {'rising' if rising else 'falling'} deck rendered at the point, in a plain batch run")
        text = c2p.render(c2p_enabled.DECK, CELL, ports, netlist, typ, header.thresholds(), external, step,
                          header.time_unit_seconds, header.capacitance_unit_farads,
                          derate=header.slew_derate_from_library, rising=rising)
        assert "vc2p_en c2p_en 0 1.2" in text
        lines = plain_run(kit, text, tmp_path / f"plain_{rising}")
        for name in c2p.TABLES:
            if ("rise" in name) != rising:
                continue
            plain = printed(lines, name) / time_unit
            print(f"  {name}: engine {row[name]:.5f}, plain {plain:.5f}")
            assert row[name] == pytest.approx(plain, rel=0.01, abs=2e-12 / time_unit)
    assert abs(row["cell_rise"] - row["cell_fall"]) > 0.05 * row["cell_fall"]


def test_enable_against_a_plain_run(kit, netlist, header, pad_pins, tmp_path):
    typ, step = corner("typ"), step_seconds("three_state", "typ")
    print(f"case: {CELL} enable at {POINT}, pad {pad_pins['pad']:.4f} pF, through the engine")
    with Engine(kit, tmp_path / "build", workers=2) as engine:
        deck = enable.deck(kit, typ, CELL, netlist, header, step, pad_pins)
        [row] = enable.measure_points(engine, deck, CELL, typ, header, [POINT], step, pad_pins)

    print("case: the deck rendered at the point, in a plain batch run")
    lines = plain_run(kit, point_deck(three_state.ENABLE, kit, netlist, header, pad_pins, step), tmp_path / "plain")
    time_unit = header.time_unit_seconds
    for name in c2p.TABLES:
        plain = printed(lines, name) / time_unit
        print(f"  {name}: engine {row[name]:.5f}, plain {plain:.5f}")
        assert row[name] == pytest.approx(plain, rel=0.01, abs=2e-12 / time_unit)

    # Z to 1 and Z to 0 differ clearly, so a swapped copy would fail
    assert abs(row["cell_rise"] - row["cell_fall"]) > 0.05 * row["cell_fall"]


def test_disable_against_a_plain_run(kit, netlist, header, pad_pins, tmp_path):
    typ, step = corner("typ"), step_seconds("three_state", "typ")
    print(f"case: {CELL} disable at {POINT} through the engine")
    with Engine(kit, tmp_path / "build", workers=2) as engine:
        deck = disable.deck(kit, typ, CELL, netlist, header, step, pad_pins)
        [row] = disable.measure_points(engine, deck, CELL, typ, header, [POINT], step, pad_pins)

    # The first plain run gives the driven levels, which the second one's own .meas lines start from
    print("case: the deck rendered at the point, in two plain batch runs")
    text = point_deck(three_state.DISABLE, kit, netlist, header, pad_pins, step)
    lines = plain_run(kit, text, tmp_path / "first")
    departure = three_state.DEPARTURE_SHARE * typ.iovdd
    rise_target = printed(lines, "start_rise") + departure
    fall_target = printed(lines, "start_fall") - departure
    print(f"  driven levels {printed(lines, 'start_rise'):.4f} V and {printed(lines, 'start_fall'):.4f} V")
    extra = (f".meas tran rise_left when v(pad_rise)={rise_target:.6g} rise=1\n"
             f".meas tran fall_left when v(pad_fall)={fall_target:.6g} fall=1\n.end")
    lines = plain_run(kit, text.replace(".end", extra), tmp_path / "second")
    time_unit = header.time_unit_seconds
    plain = {"cell_rise": (printed(lines, "rise_left") - printed(lines, "input_fall")) / time_unit,
             "cell_fall": (printed(lines, "fall_left") - printed(lines, "input_fall")) / time_unit}
    for name, value in plain.items():
        print(f"  {name}: engine {row[name]:.5f}, plain {value:.5f}")
        assert row[name] == pytest.approx(value, rel=0.01, abs=2e-12 / time_unit)
    assert abs(row["cell_rise"] - row["cell_fall"]) > 0.05 * row["cell_rise"]


@pytest.mark.parametrize("module, kind", [(enable, three_state.ENABLE), (disable, three_state.DISABLE)])
def test_pad_that_never_crosses_names_the_arc_and_point(kit, netlist, header, pad_pins, tmp_path, monkeypatch,
                                                        module, kind):
    typ, step = corner("typ"), step_seconds("three_state", "typ")

    # A run that ends 0.3 ns after c2p_en has moved is over before any pad can cross
    monkeypatch.setattr(three_state, "stop_time",
                        lambda kind, cell, ramp, load: three_state.EDGE_START + ramp + 0.3e-9)
    print(f"case: {kind.timing_type} with a run too short to cross")
    with Engine(kit, tmp_path, workers=1) as engine:
        deck = module.deck(kit, typ, CELL, netlist, header, step, pad_pins)
        with pytest.raises(RunError) as caught:
            module.measure_points(engine, deck, CELL, typ, header, [POINT], step, pad_pins)
    message = str(caught.value)
    print(f"  raised: {message}")
    assert f"{kind.timing_type} {CELL} typ at input transition 0.17, load 3" in message
    assert re.search(r"no (rising|falling) crossing", message)


def test_c2p_en_capacitance_against_small_signal(kit, netlist, header, pad_pins, tmp_path):
    typ, step = corner("typ"), step_seconds("three_state", "typ")
    unit = header.capacitance_unit_farads
    with Engine(kit, tmp_path, workers=2) as engine:
        rises = enable.measure_points(engine, enable.deck(kit, typ, CELL, netlist, header, step, pad_pins), CELL,
                                      typ, header, [POINT], step, pad_pins)
        falls = disable.measure_points(engine, disable.deck(kit, typ, CELL, netlist, header, step, pad_pins), CELL,
                                       typ, header, [POINT], step, pad_pins)
        small_signal = ac_capacitance(engine, kit, typ, CELL, netlist, "c2p_en") / unit
    charge = (rises[0]["rise_capacitance"] + falls[0]["fall_capacitance"]) / 2
    percent, agreed = methods_agree(charge, small_signal)
    print(f"c2p_en: charge {charge * unit * 1e15:.3f} fF (rising {rises[0]['rise_capacitance'] * unit * 1e15:.3f}, "
          f"falling {falls[0]['fall_capacitance'] * unit * 1e15:.3f}), small-signal {small_signal * unit * 1e15:.3f} "
          f"fF, {percent:.2f} %")
    assert agreed
    for factor in (2.0, 1.3, 1 / 1.3, 0.5):
        assert not methods_agree(charge * factor, small_signal)[1]


@pytest.mark.parametrize("module", [c2p_enabled, enable, disable])
def test_chosen_step_still_holds(kit, netlist, header, pad_pins, tmp_path, module):
    """Guard on the committed step of the three-state arcs: halving it moves no figure by a tenth of the bound."""
    typ, step = corner("typ"), step_seconds("three_state", "typ")
    time_unit = header.time_unit_seconds

    # The fastest input into the lightest load is where the study's figures moved most
    points = [c2p.Point(0.02, 1.0)]
    results = {}
    with Engine(kit, tmp_path, workers=2) as engine:
        for trial in (step, step / 2):
            deck = module.deck(kit, typ, CELL, netlist, header, trial, pad_pins)
            results[trial] = module.measure_points(engine, deck, CELL, typ, header, points, trial, pad_pins)
    for index, point in enumerate(points):
        for name in c2p.TABLES:
            coarse, fine = results[step][index][name] * time_unit, results[step / 2][index][name] * time_unit
            moved, allowed = abs(coarse - fine), allowed_movement(fine)
            print(f"  {module.__name__} {point} {name}: {fine * 1e12:.1f} ps, moved {moved * 1e12:.2f} ps, "
                  f"allowed {allowed * 1e12:.2f} ps")
            assert moved < allowed
