"""Pad to p2c arcs and their input-transition index"""

import dataclasses
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from knage import flow
from knage.corners import corner
from knage.decks import step_seconds
from knage.extract import p2c
from knage.extract.arcs import PAD_P2C
from knage.extract.c2p import Point
from knage.extract.measure import crossing
from knage.extract.tables import characterise
from knage.kit import KitError, find_kit, kit_grid, kit_header
from knage.liberty.header import read_header
from knage.liberty.model import Corner, LibertyError, PadCell, Pin, Table, TimingArc
from knage.liberty.writer import write_library
from knage.netlist.flat import pad_devices
from knage.spice.engine import Engine

CASES = Path(__file__).parent / "cases" / "liberty"
SMALL = CASES / "small_pad.lib"
IN_PORTS = ["vss", "vdd", "iovss", "iovdd", "p2c", "pad"]
INOUT_PORTS = ["vss", "vdd", "iovss", "iovdd", "p2c", "c2p", "c2p_en", "pad"]
PG_PINS = {"iovdd": ("primary_power", "iovdd"), "iovss": ("primary_ground", "iovss"),
           "vdd": ("primary_power", "vdd"), "vss": ("primary_ground", "vss")}


@pytest.fixture
def header():
    """1 ps and 1 fF units, input thresholds 45 and 55 %, output 40 and 60 %, slews 20 to 80 % and 70 to 30 %."""
    return read_header(SMALL)


@pytest.fixture(scope="module")
def kit():
    return find_kit(name="ihp-sg13g2")


# Deck

def pad_source(text: str) -> tuple[np.ndarray, np.ndarray, dict]:
    """Breakpoints of the pad source of a rendered deck, with its parameters put in."""
    params = {name: float(value) for name, value in re.findall(r"(\w+)=(\S+)", re.search(
        r"^\.param (.*)$", text, re.MULTILINE).group(1))}
    pwl = re.search(r"^vpad pad 0 pwl\((.*)\)$", text, re.MULTILINE).group(1)
    tokens = re.findall(r"\{[^}]*\}|\S+", pwl)
    values = [sum(params[term] if term in params else float(term) for term in token.strip("{}").split("+"))
              for token in tokens]
    return np.array(values[0::2]), np.array(values[1::2]), params


@pytest.mark.parametrize("derate", [1.0, 0.5])
def test_pad_ramp_spans_the_input_transition_at_iovdd(header, derate):
    typ = corner("typ")
    header = dataclasses.replace(header, slew_derate_from_library=derate)
    thresholds = header.thresholds()
    slew = 400.0
    text = p2c.render(p2c.DECK, "sg13g2_IOPadIn", IN_PORTS, Path("pad.sp"), typ, thresholds, Point(slew, 150.0),
                      5e-12, header.time_unit_seconds, header.capacitance_unit_farads, derate=derate)
    time, volts, params = pad_source(text)
    print("pad breakpoints", [f"{t * 1e12:.1f} ps {v:g} V" for t, v in zip(time, volts)])
    assert params["cload"] == pytest.approx(150e-15, rel=1e-9, abs=0)
    assert volts.max() == pytest.approx(typ.iovdd, rel=1e-12, abs=0)

    # Rising first, then falling, each spanning slew times derate between its own slew thresholds of iovdd
    level = lambda key: typ.iovdd * thresholds[key] / 100.0
    low = crossing(time, volts, level("slew_lower_rise"), True, 0.0, time[-1])
    high = crossing(time, volts, level("slew_upper_rise"), True, 0.0, time[-1])
    upper = crossing(time, volts, level("slew_upper_fall"), False, 0.0, time[-1])
    lower = crossing(time, volts, level("slew_lower_fall"), False, 0.0, time[-1])
    print(f"rising {low * 1e12:.2f} to {high * 1e12:.2f} ps, falling {upper * 1e12:.2f} to {lower * 1e12:.2f} ps")
    assert low < high < upper < lower
    assert high - low == pytest.approx(slew * derate * 1e-12, rel=1e-5, abs=0)
    assert lower - upper == pytest.approx(slew * derate * 1e-12, rel=1e-5, abs=0)


def test_measured_levels_are_the_pad_at_iovdd_and_p2c_at_vdd(header):
    typ = corner("typ")
    text = p2c.render(p2c.DECK, "sg13g2_IOPadIn", IN_PORTS, Path("pad.sp"), typ, header.thresholds(),
                      Point(400.0, 150.0), 5e-12, header.time_unit_seconds, header.capacitance_unit_farads,
                      derate=0.5)
    measures = {match[0]: match[1:] for match in re.findall(
        r"^\.meas tran (\w+) trig (\S+) val=(\S+) (rise|fall)=1 targ (\S+) val=(\S+) (rise|fall)=1$", text,
        re.MULTILINE)}
    for name, found in measures.items():
        print(name, found)

    # 45 and 55 % of 3.3 V on the pad; 40, 60 and the slew thresholds of 1.2 V on p2c
    assert measures["cell_rise"] == ("v(pad)", "1.485", "rise", "v(p2c)", "0.48", "rise")
    assert measures["cell_fall"] == ("v(pad)", "1.815", "fall", "v(p2c)", "0.72", "fall")
    assert measures["rise_transition"] == ("v(p2c)", "0.24", "rise", "v(p2c)", "0.96", "rise")
    assert measures["fall_transition"] == ("v(p2c)", "0.84", "fall", "v(p2c)", "0.36", "fall")


@pytest.mark.parametrize("ports, held", [(IN_PORTS, []), (INOUT_PORTS, ["vc2p c2p 0 0", "vc2p_en c2p_en 0 0"])])
def test_driver_held_off_on_the_io_pads(header, ports, held):
    text = p2c.render(p2c.DECK, "cell", ports, Path("pad.sp"), corner("typ"), header.thresholds(),
                      Point(400.0, 150.0), 5e-12, header.time_unit_seconds, header.capacitance_unit_farads,
                      derate=1.0)
    sources = re.findall(r"^v(?:c2p|c2p_en) .*$", text, re.MULTILINE)
    print(f"{len(ports)} ports: {sources}")
    assert sources == held
    assert f"xpad {' '.join(ports)} cell" in text


def test_window_leaves_the_settle_time_after_each_ramp():
    ramp = 17.5e-9
    half, stop = p2c.window(ramp)
    print(f"half {half * 1e9:.3f} ns, stop {stop * 1e9:.3f} ns")
    assert half == pytest.approx(ramp + p2c.SETTLE, rel=1e-12, abs=0)
    assert stop >= p2c.EDGE_START + 2 * half + ramp
    assert stop / 1e-9 == pytest.approx(round(stop / 1e-9), abs=1e-9)


class Measured:
    """Stands in for the run engine with fixed figures in seconds."""

    figures = {"cell_rise": -0.8e-9, "cell_fall": 2.2e-9, "rise_transition": 0.12e-9, "fall_transition": 0.13e-9}

    def run(self, jobs):
        return [dict(self.figures) for _ in jobs]


@pytest.mark.parametrize("derate, rise, fall", [(1.0, 120.0, 130.0), (0.5, 240.0, 260.0)])
def test_written_slew_is_the_measured_slew_over_the_derate(header, derate, rise, fall):
    row = p2c.measure_points(Measured(), "* deck", "sg13g2_IOPadIn", corner("typ"),
                             dataclasses.replace(header, slew_derate_from_library=derate),
                             [Point(400.0, 150.0)], 5e-12)[0]
    print(f"derate {derate}: {row}")
    assert set(row) == set(p2c.TABLES)
    assert row["cell_rise"] == pytest.approx(-800.0) and row["cell_fall"] == pytest.approx(2200.0)
    assert row["rise_transition"] == pytest.approx(rise) and row["fall_transition"] == pytest.approx(fall)
    assert p2c.pin_capacitances([row]) == {}


# Engine against a batch run

def batch_measures(kit, text: str, folder: Path) -> dict[str, float]:
    """The .meas results of a plain ngspice -b run of a deck, in seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.spiceinit, folder / ".spiceinit")
    (folder / "deck.sp").write_text(text)
    environment = dict(os.environ, PDK_ROOT=str(kit.root), PDK=kit.name, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True,
                          text=True, timeout=600)
    found = {}
    for name in p2c.TABLES:
        match = re.search(rf"^{name}\s*=\s*(\S+)", done.stdout, re.MULTILINE)
        assert done.returncode == 0 and match, f"ngspice -b in {folder} gave no {name}:\n{done.stdout}{done.stderr}"
        found[name] = float(match.group(1))
    return found


@pytest.mark.parametrize("cell", ["sg13g2_IOPadIn", "sg13g2_IOPadInOut4mA"])
def test_engine_against_a_batch_run(kit, tmp_path, cell):
    typ = corner("typ")
    header = kit_header(kit, typ)
    step = step_seconds("pad_p2c", "typ")
    netlist = flow.netlists(kit, typ, [cell], tmp_path)[cell]
    point = Point(3.5, 0.024)
    with Engine(kit, tmp_path / "build", workers=1) as engine:
        deck = p2c.deck(kit, typ, cell, netlist, header, step)
        row = p2c.measure_points(engine, deck, cell, typ, header, [point], step)[0]
    ports, _ = pad_devices(kit, cell)
    text = p2c.render(p2c.DECK, cell, ports, netlist, typ, header.thresholds(), point, step,
                      header.time_unit_seconds, header.capacitance_unit_farads,
                      derate=header.slew_derate_from_library)
    batch = batch_measures(kit, text, tmp_path / "batch")

    # Compare within 1 ps, which a swap of the two transitions (12 ps apart) or a factor of 2 exceeds
    for name in p2c.TABLES:
        engine_ps = row[name] * header.time_unit_seconds * 1e12
        batch_ps = batch[name] * 1e12
        print(f"{cell} {name}: engine {engine_ps:.2f} ps, ngspice -b {batch_ps:.2f} ps")
        assert engine_ps == pytest.approx(batch_ps, abs=1.0)

    # A slow rising pad passes the receiver's trip point well before its own 50 % point
    assert row["cell_rise"] < 0 < row["cell_fall"]


# Index reaching the slowest driving pad

def driving_cell(name: str, rise_ns: float, fall_ns: float, unit: float, direction="output", is_pad=True) -> PadCell:
    """A made-up pad whose largest rise and fall transitions are the given ones, in a library unit of time."""
    transitions, loads = [0.1 / unit * 1e-9, 1.0 / unit * 1e-9], [1.0, 10.0]
    tables = {
        "cell_rise": Table(transitions, loads, [[1.0, 2.0], [1.5, 2.5]]),
        "cell_fall": Table(transitions, loads, [[1.1, 2.1], [1.6, 2.6]]),
        "rise_transition": Table(transitions, loads, np.array([[0.3, 0.9], [0.31, 1.0]]) * rise_ns * 1e-9 / unit),
        "fall_transition": Table(transitions, loads, np.array([[0.2, 0.8], [0.21, 1.0]]) * fall_ns * 1e-9 / unit),
    }
    pad = Pin("pad", direction, is_pad=is_pad, function="c2p" if direction != "input" else None,
              related_power_pin="iovdd", related_ground_pin="iovss",
              timing=[TimingArc("c2p", "positive_unate", "combinational", tables)])
    c2p = Pin("c2p", "input", capacitance=0.01, related_power_pin="vdd", related_ground_pin="vss")
    return PadCell(name, 900.0, dict(PG_PINS), [c2p, pad])


def write_driver(folder: Path, cell: PadCell, header) -> Path:
    library_corner = Corner("typ", "mos_tt", 1.2, 3.3, 25.0, "small_pad")
    return write_library(folder / f"{cell.name}.lib", header, library_corner, [cell], f"{cell.name}_typ",
                         "knage p2c index test")


@pytest.fixture
def headers(kit, header):
    """The kit's header in ns and the small one in ps."""
    return {"ns": kit_header(kit, corner("typ")), "ps": header}


@pytest.mark.parametrize("slow_first", [True, False])
def test_slowest_slew_in_the_first_or_the_last_file(tmp_path, headers, slow_first):
    slow, fast = (12.0, 5.0) if slow_first else (5.0, 12.0)
    write_driver(tmp_path, driving_cell("a_first", slow, 0.5 * slow, 1e-9), headers["ns"])
    write_driver(tmp_path, driving_cell("z_last", fast, 0.5 * fast, 1e-12), headers["ps"])
    slowest, where = p2c.slowest_pad_slew(tmp_path)
    print(f"slow first {slow_first}: {slowest * 1e9:.4f} ns at {where}")
    assert slowest == pytest.approx(12e-9, rel=1e-6, abs=0)
    assert where.startswith("a_first" if slow_first else "z_last")


@pytest.mark.parametrize("rise, fall, table", [(9.0, 7.0, "rise_transition"), (7.0, 9.0, "fall_transition")])
def test_slowest_slew_of_either_edge(tmp_path, headers, rise, fall, table):
    write_driver(tmp_path, driving_cell("drive", rise, fall, 1e-9), headers["ns"])
    slowest, where = p2c.slowest_pad_slew(tmp_path)
    print(f"rise {rise} ns, fall {fall} ns: {slowest * 1e9:.4f} ns at {where}")
    assert slowest == pytest.approx(9e-9, rel=1e-6, abs=0)
    assert table in where


def test_receiving_pins_do_not_count(tmp_path, headers):
    write_driver(tmp_path, driving_cell("drive", 4.0, 3.0, 1e-9), headers["ns"])
    write_driver(tmp_path, driving_cell("core_side", 20.0, 20.0, 1e-9, is_pad=False), headers["ns"])
    write_driver(tmp_path, driving_cell("receive", 30.0, 30.0, 1e-9, direction="input"), headers["ns"])
    slowest, where = p2c.slowest_pad_slew(tmp_path)
    print(f"{slowest * 1e9:.4f} ns at {where}")
    assert slowest == pytest.approx(4e-9, rel=1e-6, abs=0)


def test_no_driving_pad_fails(tmp_path, headers):
    with pytest.raises(KitError, match=f"{tmp_path}: no Liberty"):
        p2c.slowest_pad_slew(tmp_path)
    write_driver(tmp_path, driving_cell("receive", 30.0, 30.0, 1e-9, direction="input"), headers["ns"])
    with pytest.raises(KitError, match="no pad output with timing in receive.lib"):
        p2c.slowest_pad_slew(tmp_path)


def test_garbled_library_fails(tmp_path, headers):
    write_driver(tmp_path, driving_cell("drive", 4.0, 3.0, 1e-9), headers["ns"])
    shutil.copy(CASES / "garbled.lib", tmp_path / "garbled.lib")
    with pytest.raises(LibertyError, match="garbled.lib"):
        p2c.slowest_pad_slew(tmp_path)


def test_library_named_apart_from_its_cell_fails(tmp_path, headers):
    path = write_driver(tmp_path, driving_cell("drive", 4.0, 3.0, 1e-9), headers["ns"])
    path.rename(tmp_path / "other.lib")
    with pytest.raises(LibertyError, match="other.lib: cell other not found"):
        p2c.slowest_pad_slew(tmp_path)


KIT_INDEX = [0.12, 0.24, 0.48, 0.6, 1.2, 2.4, 3.5]


@pytest.mark.parametrize("slowest, added", [
    (3.5, []), (3.5001, [7.0]), (7.0, [7.0]), (7.0001, [7.0, 14.0]), (14.0, [7.0, 14.0]),
    (14.0001, [7.0, 14.0, 28.0])])
def test_index_extension_just_past_each_point(slowest, added):
    extended = p2c.extended_index(KIT_INDEX, slowest)
    print(f"slowest {slowest} ns: {extended}")
    assert extended == KIT_INDEX + added


def test_index_refined_in_thirds_from_its_start():
    refined = p2c.refined_index([0.12, 0.48, 0.6, 1.2, 2.4])
    print(f"refined {refined}")
    assert refined == pytest.approx([0.12, 0.48, 0.6, 0.8, 1.0, 1.2, 1.6, 2.0, 2.4])

    # An interval just below the start stays whole, one at it splits
    assert p2c.refined_index([0.3, 0.5999], start=0.6) == [0.3, 0.5999]
    assert p2c.refined_index([0.6, 0.9], start=0.6) == pytest.approx([0.6, 0.7, 0.8, 0.9])
    assert p2c.refined_index([1.0, 2.0], parts=1) == [1.0, 2.0]
    for index, parts in (([1.0, 1.0], 3), ([2.0, 1.0], 3), ([1.0, 2.0], 0)):
        with pytest.raises(ValueError):
            p2c.refined_index(index, parts=parts)


def test_grid_reaches_the_written_libraries(kit, tmp_path, headers):
    typ = corner("typ")
    write_driver(tmp_path, driving_cell("drive", 20.0, 3.0, 1e-12), headers["ps"])
    index_1, index_2 = p2c.grid(kit, typ, "sg13g2_IOPadIn", PAD_P2C.key, libraries=tmp_path)
    kit_1, kit_2 = kit_grid(kit, typ, "sg13g2_IOPadIn", PAD_P2C.key)
    print(f"kit {kit_1}, extended {index_1}")
    assert index_1 == p2c.refined_index(kit_1) + [7.0, 14.0, 28.0]
    assert set(kit_1) <= set(index_1)
    assert index_2 == kit_2


def test_committed_grid_reaches_the_committed_output_pads(kit):
    typ = corner("typ")
    slowest, where = p2c.slowest_pad_slew(p2c.SAMPLES / "lib" / "typ")
    index_1, _ = p2c.grid(kit, typ, "sg13g2_IOPadIn", PAD_P2C.key)
    print(f"slowest {slowest * 1e9:.3f} ns at {where}; index {index_1}")
    assert index_1[-1] * 1e-9 >= slowest > index_1[-2] * 1e-9


class Figures:
    """Stands in for the run engine; each figure is the pad's rising ramp or the p2c load, in seconds or farads."""

    def run(self, jobs):
        rows = []
        for job in jobs:
            alters = dict(job.alters)

            # The pad capacitance run of the input pad, 0.2 pF rising and 0.3 pF falling
            if "@vpad[pwl]" not in alters:
                rows.append({"rise_capacitance": 0.2e-12, "fall_capacitance": 0.3e-12})
                continue
            ramp = alters["@vpad[pwl]"][4] - alters["@vpad[pwl]"][2]
            rows.append({"cell_rise": ramp, "cell_fall": alters["cload"], "rise_transition": ramp,
                         "fall_transition": alters["cload"]})
        return rows


def test_measured_tables_take_the_extended_index(kit, tmp_path):
    typ = corner("typ")
    header = kit_header(kit, typ)
    data = characterise(Figures(), kit, typ, "sg13g2_IOPadIn", tmp_path / "pad.sp", header)
    arc = data["arcs"]["pad_p2c"]
    expected, loads = p2c.grid(kit, typ, "sg13g2_IOPadIn", PAD_P2C.key)
    print(f"index_1 {arc['index_1']}, step {arc['step_ps']} ps, pins {data['pins']}")
    assert arc["index_1"] == expected and arc["index_2"] == loads
    assert len(expected) > len(kit_grid(kit, typ, "sg13g2_IOPadIn", PAD_P2C.key)[0])
    assert data["pins"] == pytest.approx({"pad": 0.25, "pad_rise": 0.2, "pad_fall": 0.3})

    # Rows follow the slews, columns the loads
    ramps = np.array(arc["tables"]["cell_rise"]) * header.time_unit_seconds
    loads_farads = np.array(arc["tables"]["cell_fall"]) * header.time_unit_seconds
    print(f"ramps {ramps[:, 0]}, loads {loads_farads[0]}")
    assert np.all(np.diff(ramps[:, 0]) > 0) and np.allclose(ramps, ramps[:, :1])
    assert np.allclose(loads_farads, np.array(loads) * header.capacitance_unit_farads)
