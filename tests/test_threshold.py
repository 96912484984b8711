"""Constant-current threshold shift of aged pMOS"""

import re
import time
from pathlib import Path
from string import Template

import numpy as np
import pytest

from knage.corners import corner
from knage.extract.threshold import (CURRENT_DENSITY, DRAIN_VOLTS, SHIFT_BOUND_MV, ShiftRow, ThresholdError,
                                     check_shifts, compare_shifts, crossing, format_report, measure_shifts,
                                     measure_thresholds, threshold_job)
from knage.kit import find_kit
from knage.netlist.aged import write_aged
from knage.netlist.flat import PMOS_KINDS, pad_devices, write_flat
from knage.netlist.spice import NetlistError
from knage.spice.engine import Engine, RunError, make_job

OUTPUT_PADS = ["sg13g2_IOPadOut4mA", "sg13g2_IOPadOut30mA"]
CELL = "sg13g2_IOPadOut4mA"
KNOWN = "xgatelu.xpgate_levelup.xp_i_inv"
SINGLE = Path(__file__).parent / "cases" / "decks" / "pmos_op.sp"
SEED = 5


@pytest.fixture(scope="module")
def kit():
    return find_kit(name="ihp-sg13g2")


@pytest.fixture(scope="module")
def engine(kit, tmp_path_factory):
    with Engine(kit, tmp_path_factory.mktemp("build"), workers=2) as running:
        yield running


@pytest.fixture(scope="module")
def typ():
    return corner("typ")


def made_up_shifts(kit, cell: str, seed: int = SEED) -> dict[str, float]:
    _, devices = pad_devices(kit, cell)
    generator = np.random.default_rng(seed)
    return {device.name: float(generator.uniform(0.0, 0.1)) for device in devices if device.model in PMOS_KINDS}


@pytest.fixture(scope="module")
def out4(kit, tmp_path_factory):
    """Fresh and aged sg13g2_IOPadOut4mA, with 50 mV on one lv pMOS and none on the others."""
    folder = tmp_path_factory.mktemp("out4")
    shifts = {name: 0.0 for name in made_up_shifts(kit, CELL)}
    shifts[KNOWN] = 0.05
    return write_flat(kit, CELL, folder / "typ"), write_aged(kit, CELL, shifts, folder), shifts


def edited(path: Path, folder: Path, change) -> Path:
    copy = folder / path.parent.name / path.name
    copy.parent.mkdir(parents=True, exist_ok=True)
    copy.write_text(change(path.read_text()))
    return copy


def rewrite_source(text: str, device: str, change) -> str:
    """Apply change to the words of the gate source line of device."""
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line.startswith(f"vnbti.{device} ")]
    assert len(found) == 1, device
    lines[found[0]] = " ".join(change(lines[found[0]].split()))
    return "\n".join(lines) + "\n"


def swap_nodes(words: list[str]) -> list[str]:
    return [words[0], words[2], words[1]] + words[3:]


def failure(engine, fresh, aged, shifts, typ) -> str:
    with pytest.raises(ThresholdError) as caught:
        check_shifts(engine, fresh, aged, CELL, shifts, typ)
    print(caught.value)
    return str(caught.value)


# measured shifts

def test_known_shift_on_one_device(engine, out4, typ):
    fresh, aged, shifts = out4
    report = check_shifts(engine, fresh, aged, CELL, shifts, typ)
    print(format_report(report))
    rows = {item.row.device: item.row for item in report.rows}
    print(f"{KNOWN}: fresh {rows[KNOWN].fresh:.5f} V, aged {rows[KNOWN].aged:.5f} V, "
          f"shift {rows[KNOWN].shift_mv:.4f} mV against 50 mV")
    assert abs(rows[KNOWN].shift_mv - 50.0) <= 0.5
    assert rows[KNOWN].fresh < 0 and rows[KNOWN].aged < rows[KNOWN].fresh
    for name, row in rows.items():
        if name != KNOWN:
            assert abs(row.shift_mv) <= 0.5


def test_fresh_threshold_against_an_operating_point(kit, engine, out4, typ):
    fresh, _, _ = out4
    vth = measure_thresholds(engine, [fresh], CELL, typ)[0][KNOWN]

    # hand figures: 70 nA per W/L of a 4.75 um by 0.13 um lv pMOS
    target = 70e-9 * 4.75 / 0.13
    deck = Template(SINGLE.read_text()).substitute(vsg=f"{-vth:.9f}", vds=f"{DRAIN_VOLTS:g}", vdd=f"{typ.vdd:g}")
    current = engine.run([make_job(deck, "pmos op", {}, "op", ("vdrain#branch",), "knage.extract.measure:sweep_end",
                                   names=("vdrain#branch",))])[0]["vdrain#branch"]
    print(f"{KNOWN}: Vth {vth:.5f} V, drain current there {current * 1e6:.5f} uA against {target * 1e6:.5f} uA")
    assert CURRENT_DENSITY == 70e-9
    assert current == pytest.approx(target, rel=1e-3)


@pytest.mark.parametrize("cell", OUTPUT_PADS)
def test_output_pad_shifts_within_bound(kit, engine, typ, cell, tmp_path):
    shifts = made_up_shifts(kit, cell)
    fresh = write_flat(kit, cell, tmp_path / "typ")
    aged = write_aged(kit, cell, shifts, tmp_path)
    started = time.perf_counter()
    report = check_shifts(engine, fresh, aged, cell, shifts, typ)
    worst = report.worst
    print(f"{cell}: {len(report.rows)} pMOS in {time.perf_counter() - started:.1f} s, worst error "
          f"{worst.error_mv:+.4f} mV on {worst.row.device} "
          f"({worst.row.shift_mv:.4f} mV against {worst.given_mv:.4f} mV)")
    assert len(report.rows) == len(shifts)
    assert abs(worst.error_mv) <= SHIFT_BOUND_MV


def test_halved_sweep_step_moves_no_threshold(engine, out4, typ):
    fresh, aged, _ = out4
    coarse = measure_thresholds(engine, [fresh, aged], CELL, typ, step=1e-3)
    fine = measure_thresholds(engine, [fresh, aged], CELL, typ, step=0.5e-3)
    moved = max(abs(first[name] - second[name]) * 1000 for first, second in zip(coarse, fine) for name in first)
    print(f"largest Vth move from 1 mV to 0.5 mV steps: {moved * 1000:.3f} uV")
    assert moved < 0.01


# faults in the aged netlist

def test_swapped_polarity_fails(engine, out4, typ, tmp_path):
    fresh, aged, shifts = out4
    swapped = edited(aged, tmp_path, lambda text: rewrite_source(text, KNOWN, swap_nodes))
    text = failure(engine, fresh, swapped, shifts, typ)
    assert f"{KNOWN}: measured -50.0" in text
    assert text.count("beyond 0.5 mV") == 1


def test_shift_on_the_wrong_device_fails(engine, out4, typ, tmp_path):
    fresh, aged, shifts = out4
    other = "xgatelu.xngate_levelup.xp_i_inv"
    moved = edited(aged, tmp_path, lambda text: rewrite_source(
        rewrite_source(text, KNOWN, lambda words: words[:-1] + ["0"]), other, lambda words: words[:-1] + ["0.05"]))
    text = failure(engine, fresh, moved, shifts, typ)
    assert f"{KNOWN}: measured 0.0" in text and "against 50.000 mV given" in text
    assert f"{other}: measured 50.0" in text and "against 0.000 mV given" in text


def test_factor_error_fails(engine, out4, typ, tmp_path):
    fresh, aged, shifts = out4
    doubled = edited(aged, tmp_path, lambda text: text.replace(" dc 0.05\n", " dc 0.1\n"))
    text = failure(engine, fresh, doubled, shifts, typ)
    assert f"{KNOWN}: measured 100.0" in text


def test_device_missing_from_aged_netlist_fails(engine, out4, typ, tmp_path):
    fresh, aged, shifts = out4
    dropped = edited(aged, tmp_path, lambda text: "\n".join(
        line for line in text.splitlines() if not line.startswith(("vnbti.xpclamp.xclamp_g1_r1 ",
                                                                     "xpclamp.xclamp_g1_r1 "))) + "\n")
    text = failure(engine, fresh, dropped, shifts, typ)
    assert "xpclamp.xclamp_g1_r1 is in" in text and "but not in" in text


def test_device_missing_from_mapping_fails(engine, out4, typ):
    fresh, aged, shifts = out4
    fewer = {name: value for name, value in shifts.items() if name != KNOWN}
    text = failure(engine, fresh, aged, fewer, typ)
    assert f"{KNOWN}: measured 50.0" in text and "no shift is given" in text


def test_unknown_device_in_mapping_fails(engine, out4, typ):
    fresh, aged, shifts = out4
    text = failure(engine, fresh, aged, dict(shifts, **{"xgatelu.xnothing": 0.01}), typ)
    assert "xgatelu.xnothing: a shift is given but the netlist has no such pMOS" in text


# bound and worst

def rows_of(*shifts_mv: float) -> list[ShiftRow]:
    return [ShiftRow(f"xp{index}", "sg13_hv_pmos", -0.6, -0.6 - shift / 1000.0)
            for index, shift in enumerate(shifts_mv)]


@pytest.mark.parametrize("error_mv, passes", [(0.499, True), (-0.499, True), (0.501, False), (-0.501, False)])
def test_bound_just_inside_and_past(error_mv, passes):
    rows = rows_of(40.0)
    given = {"xp0": (rows[0].shift_mv - error_mv) / 1000.0}
    print(f"measured {rows[0].shift_mv:.4f} mV, given {given['xp0'] * 1000:.4f} mV, error {error_mv:+.3f} mV")
    if passes:
        report = compare_shifts("tiny", Path("tiny.sp"), rows, given)
        assert report.worst.error_mv == pytest.approx(error_mv, abs=1e-9)
    else:
        expected = re.escape(f"xp0: measured 40.000 mV against {given['xp0'] * 1000:.3f} mV given, "
                             f"error {error_mv:+.3f} mV beyond 0.5 mV")
        with pytest.raises(ThresholdError, match=expected):
            compare_shifts("tiny", Path("tiny.sp"), rows, given)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_error_is_picked_in_either_order(order):
    rows = rows_of(20.0, 30.0)
    errors = {"xp0": 0.1, "xp1": -0.3}
    given = {row.device: (row.shift_mv - errors[row.device]) / 1000.0 for row in rows}
    report = compare_shifts("tiny", Path("tiny.sp"), [rows[index] for index in order], given)
    print(f"order {order}: worst {report.worst.row.device} at {report.worst.error_mv:+.3f} mV")
    assert report.worst.row.device == "xp1"
    assert report.worst.error_mv == pytest.approx(-0.3, abs=1e-9)


# unreadable inputs and failed sweeps

def test_crossing_by_hand():
    sweep = np.array([0.0, 0.1, 0.2])
    current = np.array([1e-9, 1e-8, 1e-7])
    print(f"crossing of 3.16e-8 A: {crossing(sweep, current, 10 ** -7.5):.6f} V")
    assert crossing(sweep, current, 10 ** -7.5) == pytest.approx(0.15, abs=1e-12)


@pytest.mark.parametrize("current, message", [
    (np.array([2e-7, 3e-7, 4e-7]), "at or above the target"),
    (np.array([1e-9, 2e-9, 3e-9]), "reaches only 3e-09 A"),
])
def test_crossing_out_of_sweep_fails(current, message):
    with pytest.raises(ValueError, match=message):
        crossing(np.array([0.0, 0.1, 0.2]), current, 1e-7)


def test_short_sweep_fails_naming_the_device(engine, out4, typ):
    fresh, _, _ = out4
    with pytest.raises(RunError) as caught:
        engine.run([threshold_job(fresh, CELL, typ, stop=0.3)])
    print(caught.value)
    assert "vth_cc sg13g2_IOPadOut4mA" in str(caught.value)
    assert "xpclamp.xclamp_g0_r0: reaches only" in str(caught.value)


def test_missing_netlist_fails(engine, out4, typ, tmp_path):
    fresh, _, shifts = out4
    with pytest.raises(NetlistError, match="absent.sp: can't read netlist"):
        check_shifts(engine, fresh, tmp_path / "absent.sp", CELL, shifts, typ)


def test_garbled_gate_source_fails(engine, out4, typ, tmp_path):
    fresh, aged, shifts = out4
    garbled = edited(aged, tmp_path, lambda text: text.replace(" dc 0.05\n", " dc fifty\n"))
    with pytest.raises(NetlistError) as caught:
        check_shifts(engine, fresh, garbled, CELL, shifts, typ)
    print(caught.value)
    assert f"{garbled}:" in str(caught.value) and f"vnbti.{KNOWN}: can't read the dc value 'fifty'" in str(caught.value)


def test_bulk_off_the_supplies_fails(engine, out4, typ, tmp_path):
    fresh, _, _ = out4
    moved = edited(fresh, tmp_path, lambda text: text.replace(
        "xpclamp.xclamp_g0_r0 iovdd pgate pad iovdd ", "xpclamp.xclamp_g0_r0 iovdd pgate pad pad "))
    with pytest.raises(ThresholdError, match="xpclamp.xclamp_g0_r0 has its bulk on pad, not on vdd or iovdd"):
        measure_thresholds(engine, [moved], CELL, typ)


def test_resized_device_fails(engine, out4, typ, tmp_path):
    fresh, aged, shifts = out4
    wider = edited(aged, tmp_path, lambda text: text.replace(
        "xpclamp.xclamp_g0_r0.nbti_gate pad iovdd sg13_hv_pmos l=0.6um w=6.66um",
        "xpclamp.xclamp_g0_r0.nbti_gate pad iovdd sg13_hv_pmos l=0.6um w=13.32um"))
    with pytest.raises(ThresholdError, match="xpclamp.xclamp_g0_r0 differs"):
        measure_shifts(engine, fresh, wider, CELL, typ)
