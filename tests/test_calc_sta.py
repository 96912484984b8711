"""OpenSTA delay calculation of the pad arcs"""

import math
import re
from pathlib import Path

import pytest

from knage.calc import CalcError
from knage.calc.sta import dcalc, parse_dcalc, parse_run
from knage.liberty.header import read_pin_capacitance, read_timing
from knage.loads import BoardLoad

ROOT = Path(__file__).resolve().parents[1]
LIBRARIES = ROOT / "samples" / "lib" / "typ"
CELL = "sg13g2_IOPadOut30mA"
LIBRARY = LIBRARIES / f"{CELL}.lib"
CAPTURED = ROOT / "tests" / "cases" / "calc" / "dcalc_out30ma_typ_3p3.txt"
EDGES = {"rising": "rise", "falling": "fall"}

# Figures of the captured report, in ns
CAPTURED_FIGURES = {"rising": {"delay": 1.789151, "slew": 0.778625}, "falling": {"delay": 1.558207, "slew": 1.063548}}


def in_ns(figures: dict) -> dict:
    return {edge: {name: value * 1e9 for name, value in values.items()} for edge, values in figures.items()}


def show(label: str, figures: dict) -> None:
    print(f"{label}: " + ", ".join(f"{edge} delay {values['delay']:.6f} ns slew {values['slew']:.6f} ns"
                                   for edge, values in in_ns(figures).items()))


# Parser

def test_parser_reads_captured_report():
    print(f"case: parse {CAPTURED.name}")
    figures = in_ns(parse_dcalc(CAPTURED.read_text(), LIBRARY, CELL))
    print(figures)
    for edge, values in CAPTURED_FIGURES.items():
        for name, value in values.items():
            assert figures[edge][name] == pytest.approx(value, rel=1e-12), (edge, name)


def drop_falling_slew(text: str) -> str:
    head, falling = text.split("c2p v -> pad v")
    return head + "c2p v -> pad v" + re.sub(r"^Slew = .*\n", "", falling, flags=re.MULTILINE)


@pytest.mark.parametrize("change, message", [
    (drop_falling_slew, "has no falling slew"),
    (lambda text: text.replace("Delay = 1.789151", "Delay = 1.78x151"),
     r"line 15 .* can't be parsed: 'Delay = 1.78x151'"),
    (lambda text: "", "has no rising c2p to pad arc"),
    (lambda text: text.replace("c2p v -> pad v", "c2p ^ -> pad v"), r"reports arc 'c2p \^ -> pad v'"),
    (lambda text: text.replace("Cell: sg13g2_IOPadOut30mA", "Cell: sg13g2_IOPadOut4mA"), "not sg13g2_IOPadOut30mA"),
], ids=["no falling slew", "garbled number", "empty", "swapped edge", "other cell"])
def test_parser_refuses_broken_report(change, message):
    print(f"case: broken report expecting {message!r}")
    with pytest.raises(CalcError, match=f"{re.escape(str(LIBRARY))}, cell {CELL}: .*{message}"):
        parse_dcalc(change(CAPTURED.read_text()), LIBRARY, CELL)


def test_run_parser_refuses_warnings_and_missing_requests():
    print("case: a run's output with a warning, a missing request, no end")
    report = CAPTURED.read_text()
    good = f"dcalc request 1\n{report}dcalc request 2\n{report}dcalc done\n"
    assert len(parse_run(good, LIBRARY, [CELL, CELL])) == 2
    with pytest.raises(CalcError, match="line 4 of the OpenSTA output is 'Warning: pad.spef line 20, pin u_pad:pad"):
        parse_run(good.replace("Arc sense", "Warning: pad.spef line 20, pin u_pad:pad not found.\nArc sense", 1),
                  LIBRARY, [CELL, CELL])
    with pytest.raises(CalcError, match=r"reports requests \[1, 2\], not 1 to 3"):
        parse_run(good, LIBRARY, [CELL, CELL, CELL])
    with pytest.raises(CalcError, match="stops before 'dcalc done'"):
        parse_run(good.replace("dcalc done\n", ""), LIBRARY, [CELL, CELL])


# OpenSTA runs

def table_value(table, transition: float, load: float) -> float:
    """Linear between the two load columns around load, on the row at transition."""
    row = table.index_1.index(transition)
    high = next(index for index, value in enumerate(table.index_2) if value > load)
    low_load, high_load = table.index_2[high - 1], table.index_2[high]
    low_value, high_value = table.values[row, high - 1], table.values[row, high]
    return float(low_value + (load - low_load) / (high_load - low_load) * (high_value - low_value))


def test_delay_is_the_table_interpolation(tmp_path):
    transition, load = 0.02, 3.3
    print(f"case: {CELL} typ at {transition} ns and {load} pF against its tables")
    [figures] = dcalc([(LIBRARY, CELL, transition * 1e-9, BoardLoad("plain", 0.0, load * 1e-12))], tmp_path)
    show("OpenSTA", figures)

    # The pad pin states no capacitance, so the board load is the table index
    assert "pad" not in read_pin_capacitance(LIBRARY, CELL)
    arc = read_timing(LIBRARY, CELL)[("c2p", "pad", "combinational")]
    assert arc.tables["cell_rise"].index_2[:2] == [2.0, 6.0]
    found = in_ns(figures)
    for edge, table_edge in EDGES.items():
        delay = table_value(arc.tables[f"cell_{table_edge}"], transition, load)
        slew = table_value(arc.tables[f"{table_edge}_transition"], transition, load)
        print(f"{edge}: tables delay {delay:.6f} ns slew {slew:.6f} ns")
        assert found[edge]["delay"] == pytest.approx(delay, abs=1e-5), edge
        assert found[edge]["slew"] == pytest.approx(slew, abs=1e-5), edge
    assert abs(found["rising"]["delay"] - found["falling"]["delay"]) > 0.1


def test_set_load_and_spef_agree(tmp_path):
    load = BoardLoad("plain", 0.0, 10e-12)
    print(f"case: {CELL} with {load.describe()} by set_load and by a one-node SPEF")
    request = (LIBRARY, CELL, 0.02e-9, load)
    [by_load] = dcalc([request], tmp_path / "set_load")
    [by_spef] = dcalc([request], tmp_path / "spef", spef_for_c_loads=True)
    show("set_load", by_load)
    show("SPEF", by_spef)
    assert not list((tmp_path / "set_load").rglob("*.spef"))
    assert len(list((tmp_path / "spef").rglob("*.spef"))) == 1
    for edge in EDGES:
        for name in ("delay", "slew"):
            assert by_spef[edge][name] == pytest.approx(by_load[edge][name], abs=1e-4 * 1e-9), (edge, name)


def test_rc_load_reports_both_edges(tmp_path):
    load = BoardLoad("trace", 25.0, 10e-12)
    print(f"case: {CELL} with {load.kind} ({load.describe()})")
    [figures] = dcalc([(LIBRARY, CELL, 0.02e-9, load)], tmp_path)
    show("OpenSTA", figures)

    # Show OpenSTA's reduction of the net beside the figures
    [log] = tmp_path.rglob("dcalc.log")
    for line in log.read_text().splitlines():
        if line.startswith(("Pi model", "Driver waveform slew")):
            print(f"  {line}")
    for edge in EDGES:
        assert all(math.isfinite(value) and value > 0 for value in figures[edge].values()), edge


def test_pads_with_and_without_enable(tmp_path):
    print("case: sg13g2_IOPadInOut30mA (with c2p_en) and sg13g2_IOPadOut4mA in one call")
    inout = LIBRARIES / "sg13g2_IOPadInOut30mA.lib"
    output = LIBRARIES / "sg13g2_IOPadOut4mA.lib"
    requests = [(inout, "sg13g2_IOPadInOut30mA", 0.1e-9, BoardLoad("plain", 0.0, 4e-12)),
                (output, "sg13g2_IOPadOut4mA", 0.1e-9, BoardLoad("plain", 0.0, 4e-12)),
                (inout, "sg13g2_IOPadInOut30mA", 0.1e-9, BoardLoad("ladder", 50.0, 4e-12, 4))]
    results = dcalc(requests, tmp_path)
    for (_, cell, _, load), figures in zip(requests, results):
        show(f"{cell} {load.describe()}", figures)

    # One run per Liberty file, the enable a port and the pad an inout port on the I/O pad
    logs = sorted(path.parent.name for path in tmp_path.rglob("dcalc.log"))
    assert logs == ["1_sg13g2_IOPadInOut30mA", "2_sg13g2_IOPadOut4mA"]
    netlist = (tmp_path / logs[0] / "dcalc.v").read_text()
    assert "input c2p_en_1;" in netlist and "inout pad_1;" in netlist and "output p2c_2;" in netlist
    assert "c2p_en" not in (tmp_path / logs[1] / "dcalc.v").read_text()
    assert results[0]["rising"]["delay"] != results[2]["rising"]["delay"]


def without_rise_transition(text: str) -> str:
    start = text.index("rise_transition (")
    end = text.index("}\n", start) + 2
    return text[:start] + text[end:]


def test_failures_name_the_liberty_and_cell(tmp_path, monkeypatch):
    load = BoardLoad("plain", 0.0, 4e-12)
    where = f"{re.escape(str(LIBRARY))}, cell {CELL}"

    print("case: a receiving pad, which has no c2p")
    receiver = LIBRARIES / "sg13g2_IOPadIn.lib"
    with pytest.raises(CalcError, match=f"{re.escape(str(receiver))}, cell sg13g2_IOPadIn: no c2p pin"):
        dcalc([(receiver, "sg13g2_IOPadIn", 0.02e-9, load)], tmp_path / "receiver")

    print("case: a transition given in ns")
    with pytest.raises(CalcError, match=f"{where}, request 1: input transition is 0.02, not a time in seconds"):
        dcalc([(LIBRARY, CELL, 0.02, load)], tmp_path / "ns")

    print("case: a Liberty file that OpenSTA warns about")
    broken = tmp_path / "nokit.lib"
    broken.write_text(without_rise_transition(LIBRARY.read_text()))
    message = f"{re.escape(str(broken))}, cell {CELL}: line 1 of the OpenSTA log .* 'Warning.*missing rise_transition"
    with pytest.raises(CalcError, match=message):
        dcalc([(broken, CELL, 0.02e-9, load)], tmp_path / "warning")

    print("case: sta not on PATH")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CalcError, match=f"{where}: OpenSTA \\(sta\\) is not on PATH"):
        dcalc([(LIBRARY, CELL, 0.02e-9, load)], tmp_path / "nosta")
