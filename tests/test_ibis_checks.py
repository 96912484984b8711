"""IBIS checks on made-up models and runs"""

import copy

import numpy as np
import pytest

from knage.checks.fingers import bias_row, metered_netlist
from knage.checks.ibis import (AGED_PULLDOWN_PCT, END_POINT_PCT, RAMP_DT_PCT, RAMP_DV_PCT, TABLE_RELATIVE,
                               ramp_against_waveforms, swing_times, aged_drivers, columns_against_runs, end_points,
                               ordered)
from knage.ibis.model import COLUMNS, Waveform
from knage.ibis.solve import waveform_ends
from knage.ibis.tables import iv_tables

from test_ibis_tables import VCC, corner_runs, diode_current, diode_runs, resistor_model

SCALE = {"typ": 1.0, "min": 0.7, "max": 1.4}


def built_model():
    runs = corner_runs(SCALE)
    model = resistor_model({"typ": 25.0, "min": 40.0, "max": 20.0})
    model.tables = iv_tables(runs, 3.6)
    return model, runs


def test_order_in_both_orders():
    print("min < typ < max by magnitude")
    assert ordered({"min": -2.09e-3, "typ": -3.53e-3, "max": -5.53e-3})
    assert ordered({"min": 2.0e-3, "typ": 3.0e-3, "max": 4.0e-3})
    assert not ordered({"min": -5.53e-3, "typ": -3.53e-3, "max": -2.09e-3})
    assert not ordered({"min": 4.0e-3, "typ": 3.0e-3, "max": 2.0e-3})
    assert not ordered({"min": 3.0e-3, "typ": 3.0e-3, "max": 4.0e-3})


def test_columns_equal_their_runs():
    print("columns against their runs")
    model, runs = built_model()
    findings = columns_against_runs(model, runs)
    assert len(findings) == 12 and all(item.passed for item in findings)


def test_swapped_driver_tables_fail_both():
    print("pullup and pulldown swapped")
    model, runs = built_model()
    model.tables["pullup"], model.tables["pulldown"] = model.tables["pulldown"], model.tables["pullup"]
    failed = {item.subject for item in columns_against_runs(model, runs) if not item.passed}
    assert {f"pad {table} {column}" for table in ("pullup", "pulldown") for column in COLUMNS} <= failed


def test_swapped_min_and_max_fail():
    print("min and max swapped")
    model, runs = built_model()
    for table in model.tables.values():
        table.current["min"], table.current["max"] = table.current["max"], table.current["min"]
    failed = {item.subject for item in columns_against_runs(model, runs) if not item.passed}
    assert "pad pulldown min" in failed and "pad pullup max" in failed


def test_one_row_just_off_fails():
    print("one row past the table tolerance")
    model, runs = built_model()
    row = 40
    model.tables["pulldown"].current["typ"][row] *= 1 + 0.8 * TABLE_RELATIVE
    assert all(item.passed for item in columns_against_runs(model, runs))
    model.tables["pulldown"].current["typ"][row] *= 1 + 0.4 * TABLE_RELATIVE
    failed = [item for item in columns_against_runs(model, runs) if not item.passed]
    assert [item.subject for item in failed] == ["pad pulldown typ"]


def test_missing_run_point_fails():
    print("a table voltage off the runs")
    model, runs = built_model()
    runs["typ"]["sweeps"]["off"]["voltage"] = runs["typ"]["sweeps"]["off"]["voltage"][:-10]
    runs["typ"]["sweeps"]["off"]["current"] = runs["typ"]["sweeps"]["off"]["current"][:-10]
    with pytest.raises(ValueError, match="pad at typ clamp sweep: pin voltage .* is not a point"):
        columns_against_runs(model, runs)


def clamp_model():
    """A pad without driver: both clamps of made-up diodes, and its runs."""
    runs = diode_runs()
    model = resistor_model({"typ": 25.0, "min": 40.0, "max": 20.0})
    model.tables = iv_tables(runs, 3.6)
    return model, runs


def failed_subjects(model, runs) -> set[str]:
    findings = columns_against_runs(model, runs)
    for item in findings:
        if not item.passed:
            print(f"  {item.subject}: {item.text}")
    return {item.subject for item in findings if not item.passed}


def test_clamp_columns_pass_clean_and_fail_doubled_or_ground_referenced():
    print("clamp columns against their runs")
    model, runs = clamp_model()
    assert failed_subjects(model, runs) == set()

    print("case: GND Clamp doubled")
    doubled, _ = clamp_model()
    gnd = doubled.tables["gnd_clamp"]
    for column in COLUMNS:
        gnd.current[column] = [2 * value for value in gnd.current[column]]
    assert failed_subjects(doubled, runs) == {f"pad gnd_clamp {column}" for column in COLUMNS}

    print("case: POWER Clamp with the pin voltage as its table voltage")
    grounded, _ = clamp_model()
    voltage = np.asarray(grounded.tables["power_clamp"].voltage)
    for column, vcc in VCC.items():
        grounded.tables["power_clamp"].current[column] = list(diode_current(voltage, column)
                                                              - diode_current(np.minimum(voltage, vcc), column))
    assert failed_subjects(grounded, runs) == {f"pad power_clamp {column}" for column in COLUMNS}


def waveform_model(offset: float):
    """Resistor drivers with a waveform whose ends sit offset (a share of Vcc) off the I-V solution."""
    model = resistor_model({"typ": 25.0, "min": 40.0, "max": 20.0})
    waveform = Waveform("rising", 50.0, {column: 0.0 for column in COLUMNS}, [0.0, 1e-9], {})
    ends = waveform_ends(model, waveform)
    waveform.voltage = {column: [ends[column][0], ends[column][1] + offset * VCC[column]] for column in COLUMNS}
    model.waveforms = [waveform]
    return model


def test_end_points_just_inside_and_past_the_bound():
    print("waveform end points")
    assert all(item.passed for item in end_points(waveform_model(0.99 * END_POINT_PCT / 100)))
    assert not any(item.passed for item in end_points(waveform_model(1.01 * END_POINT_PCT / 100)))


def test_aged_pulldown_bound_and_weaker_pullup():
    print("aged against fresh drivers")
    fresh = resistor_model({"typ": 25.0, "min": 40.0, "max": 20.0})
    inside = resistor_model({column: ohms * (1 + 0.99 * AGED_PULLDOWN_PCT / 100)
                             for column, ohms in {"typ": 25.0, "min": 40.0, "max": 20.0}.items()})
    # The resistor model moves pullup with pulldown, so a weaker pullup comes with it
    assert all(item.passed for item in aged_drivers(fresh, inside))
    past = resistor_model({column: ohms * (1 + 1.02 * AGED_PULLDOWN_PCT / 100)
                           for column, ohms in {"typ": 25.0, "min": 40.0, "max": 20.0}.items()})
    failed = [item.subject for item in aged_drivers(fresh, past) if not item.passed]
    assert failed == [f"pad pulldown {column}" for column in COLUMNS]
    stronger = copy.deepcopy(fresh)
    for column in COLUMNS:
        stronger.tables["pullup"].current[column] = list(np.asarray(fresh.tables["pullup"].current[column]) * 1.01)
    failed = [item.subject for item in aged_drivers(fresh, stronger) if not item.passed]
    assert failed == [f"pad pullup {column}" for column in COLUMNS]


def test_metered_netlist_and_bias_row(tmp_path):
    print("meters on the driver fingers")
    netlist = tmp_path / "pad.dc.sp"
    netlist.write_text(".subckt pad vss iovss iovdd c2p pad\n"
                       "xp0 iovdd pgate pad iovdd sg13_hv_pmos w=1u l=1u\n"
                       "xp1 pad pgate iovdd iovdd sg13_hv_pmos w=1u l=1u\n"
                       "xn0 pad ngate iovss iovss sg13_hv_nmos w=1u l=1u\n"
                       "xd0 iovss pad dantenna l=1u w=1u\n"
                       ".ends pad\n")
    path, meters = metered_netlist(netlist, tmp_path / "out" / "pad.sp")
    assert meters == {"pullup": ["vmeter0", "vmeter1"], "pulldown": ["vmeter2"]}
    text = path.read_text()
    assert "xp0 iovdd pgate vmeter0_node iovdd" in text and "vmeter2 pad vmeter2_node 0" in text
    assert "xd0 iovss pad dantenna" in text
    model = resistor_model({"typ": 25.0, "min": 40.0, "max": 20.0})
    assert bias_row(model, "pullup") == pytest.approx(1.6, abs=0.06)
    (tmp_path / "bare.sp").write_text(".subckt pad pad\nxd0 iovss pad dantenna\n.ends\n")
    with pytest.raises(ValueError, match="no driver fingers"):
        metered_netlist(tmp_path / "bare.sp", tmp_path / "out" / "bare.sp")


def ramp_model(rise_dt_share: float, dv_share: float):
    """Resistor drivers with linear waveforms into their first fixtures, and a ramp off them by the given shares."""
    from knage.ibis.model import Ramp

    model = resistor_model({"typ": 25.0, "min": 40.0, "max": 20.0})
    figures = {}
    for edge, rail in (("rising", 0.0), ("falling", None)):
        v_fixture = {column: (rail if rail is not None else VCC[column]) for column in COLUMNS}
        waveform = Waveform(edge, 50.0, v_fixture, list(np.linspace(0, 4e-9, 401)), {})
        ends = waveform_ends(model, waveform)
        span = 1e-9 if edge == "rising" else 2e-9
        share = np.clip(np.asarray(waveform.time) / span, 0, 1)
        waveform.voltage = {column: list(ends[column][0] + share * (ends[column][1] - ends[column][0]))
                            for column in COLUMNS}
        model.waveforms.append(waveform)
        scale = rise_dt_share if edge == "rising" else 1.0
        figures[edge] = {column: (0.6 * abs(ends[column][1] - ends[column][0]) * dv_share, 0.6 * span * scale)
                         for column in COLUMNS}
    model.ramp = Ramp(figures["rising"], figures["falling"], 50.0)
    return model


def test_ramp_against_waveform_and_tables():
    print("ramp against its waveform and the I-V tables")
    assert all(item.passed for item in ramp_against_waveforms(ramp_model(1.0, 1.0)))
    assert all(item.passed for item in ramp_against_waveforms(ramp_model(1 + 0.99 * RAMP_DT_PCT / 100, 1.0)))
    failed = [item.subject for item in ramp_against_waveforms(ramp_model(1 + 1.01 * RAMP_DT_PCT / 100, 1.0))
              if not item.passed]
    assert failed == [f"pad rising {column}" for column in COLUMNS]
    assert not any(item.passed for item in ramp_against_waveforms(ramp_model(1.0, 1 + 1.01 * RAMP_DV_PCT / 100)))
    swapped = ramp_model(1.0, 1.0)
    swapped.ramp.rising, swapped.ramp.falling = swapped.ramp.falling, swapped.ramp.rising
    assert not any(item.passed for item in ramp_against_waveforms(swapped))


def test_swing_times_by_hand():
    print("delay and 20 to 80 % time of a linear edge")
    time = np.linspace(0, 3e-9, 301)
    wave = np.clip((time - 1e-9) / 1e-9, 0, 1) * 1.5 + 0.2
    middle, span = swing_times(time, wave)
    assert middle == pytest.approx(1.5e-9, rel=1e-6)
    assert span == pytest.approx(0.6e-9, rel=1e-6)
