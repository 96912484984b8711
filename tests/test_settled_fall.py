"""Falling c2p figures from a settled pad at the slow corner"""

import re
from pathlib import Path

import pytest

from knage.checks.gates import PointError
from knage.corners import corner
from knage.decks import noise_seconds, step_seconds
from knage.extract import c2p
from knage.extract.arcs import ARCS, CELL_ARCS
from knage.kit import find_kit, kit_header
from knage.liberty.header import read_pin_capacitance, read_timing
from knage.liberty.table import interpolate
from knage.netlist.flat import write_flat
from knage.spice.engine import Engine, make_job

PROJECT = Path(__file__).resolve().parents[1]
SAMPLE = PROJECT / "samples" / "lib" / "slow"

# Rise to fall of the settled pulse, over ten times the 13 ns fall time of the 4 mA pad into 10 pF at slow
HALF = 150e-9
TAIL = 40e-9


def settled_pulse_job(deck: str, cell: str, where, header, point: c2p.Point, external: float, step: float):
    """c2p rises at the edge start and falls HALF later, in place of the deck's single edge."""
    rise, fall = c2p.ramps(point, header.thresholds(), header.time_unit_seconds, header.slew_derate_from_library)
    start, vdd = c2p.EDGE_START, where.vdd
    pulse = (f"vc2p c2p 0 pwl(0 0 {start:.6g} 0 {start + rise:.6g} {vdd:g} {start + HALF:.6g} {vdd:g} "
             f"{start + HALF + fall:.6g} 0)")
    text, count = re.subn(r"^vc2p c2p 0 pwl\(.*\)$", pulse, deck, flags=re.MULTILINE)
    assert count == 1, "the c2p deck holds no c2p source line"
    end = start + HALF + TAIL
    return make_job(text, f"settled pulse {cell} {where.name}", {}, f"tran {step:.6g} {end:.6g} 0 {step:.6g}",
                    ("time", "v(c2p)", "v(pad)"), "knage.extract.measure:edges", input_node="v(c2p)",
                    output_node="v(pad)", input_supply=where.vdd, output_supply=where.iovdd,
                    thresholds=tuple(sorted(header.thresholds().items())), first_edge=start,
                    second_edge=start + HALF, end=end, alters={"cext": external * header.capacitance_unit_farads})


def settled_run(tmp_path, cell: str, slew_ns: float, load_pf: float, pin_pf: float):
    """The settled pulse and the characterisation's own runs of one point at the slow corner, in seconds, at the step
    of the cell's c2p arc."""
    kit = find_kit(name="ihp-sg13g2")
    slow = corner("slow")
    header = kit_header(kit, slow)
    arc = ARCS[CELL_ARCS[cell][0]]
    step = step_seconds(arc.step_class, slow)
    time_unit, cap_unit = header.time_unit_seconds, header.capacitance_unit_farads
    point = c2p.Point(slew_ns * 1e-9 / time_unit, load_pf * 1e-12 / cap_unit)
    external = c2p.Point(point.slew, point.load - pin_pf * 1e-12 / cap_unit)
    netlist = write_flat(kit, cell, tmp_path / "netlist")
    deck = arc.characteriser().deck(kit, slow, cell, netlist, header, step)
    jobs = [settled_pulse_job(deck, cell, slow, header, point, external.load, step)]
    jobs += c2p.header_jobs(deck, cell, slow, header, external, step)
    with Engine(kit, tmp_path / "build", workers=2) as engine:
        settled, *edges = engine.run(jobs, chunk=1)
    return settled, c2p.both_edges(edges)[0], header, point, arc.step_class


def test_written_slow_fall_holds_the_bound_against_a_settled_pad(tmp_path):
    """cell_fall and fall_transition of the written slow Liberty of sg13g2_IOPadInOut30mA at 0.025 ns and 1.1 pF,
    against a direct run whose fall comes 150 ns after its rise."""
    cell = "sg13g2_IOPadInOut30mA"
    library = SAMPLE / f"{cell}.lib"
    pin_pf = read_pin_capacitance(library, cell)["pad"]
    arc = read_timing(library, cell)[("c2p", "pad", "combinational")]
    print(f"case: {cell} slow at 0.025 ns, 1.1 pF; pad pin {pin_pf:g} pF; Liberty {library.relative_to(PROJECT)}")
    settled, _, header, point, _ = settled_run(tmp_path, cell, 0.025, 1.1, pin_pf)
    time_unit = header.time_unit_seconds
    failed = []
    for name in ("cell_fall", "fall_transition"):
        reference = settled[name] / time_unit
        if name.endswith("transition"):
            reference /= header.slew_derate_from_library
        error = PointError(cell, name, point.slew, point.load, interpolate(arc.tables[name], point.slew, point.load),
                           reference, time_unit)
        verdict = "pass" if error.passed else "FAIL"
        print(f"  {name}: Liberty {error.model:.5g}, settled run {error.reference:.5g} ns, "
              f"{100 * error.error / error.reference:+.2f} % ({error.error * time_unit * 1e12:+.1f} ps): {verdict}")
        if not error.passed:
            failed.append(name)
    assert not failed, f"past the bound: {', '.join(failed)}"


@pytest.mark.parametrize("cell, slew_ns, load_pf", [("sg13g2_IOPadInOut30mA", 0.02, 1.0),
                                                     ("sg13g2_IOPadOut4mA", 0.02, 10.0)])
def test_edge_runs_agree_with_a_settled_pulse_within_the_step_noise(tmp_path, cell, slew_ns, load_pf):
    """The characterisation's own runs of a point give what a pulse with 150 ns between its edges gives, within the
    step study's noise at the slow corner."""
    pin_pf = 0.0
    if "InOut" in cell:
        pin_pf = read_pin_capacitance(SAMPLE / f"{cell}.lib", cell)["pad"]
    settled, runs, _, _, step_class = settled_run(tmp_path, cell, slew_ns, load_pf, pin_pf)
    noise = noise_seconds(step_class, "slow")
    print(f"case: {cell} slow at {slew_ns:g} ns, {load_pf:g} pF, noise {noise * 1e12:.3f} ps")
    for name in c2p.TABLES:
        moved = runs[name] - settled[name]
        print(f"  {name}: edge runs {runs[name] * 1e9:.5f} ns, settled pulse {settled[name] * 1e9:.5f} ns, "
              f"{moved * 1e12:+.3f} ps")
        assert abs(moved) <= noise, name
