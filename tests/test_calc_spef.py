"""SPEF of a board net"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from knage.calc import CalcError
from knage.calc.spef import spef_text, write_spef
from knage.loads import BoardLoad

ROOT = Path(__file__).resolve().parents[1]
CELL = "sg13g2_IOPadOut30mA"
LIBRARY = ROOT / "samples" / "lib" / "typ" / f"{CELL}.lib"
NETLIST = f"module top (c2p, pad);\n  input c2p;\n  output pad;\n\n  {CELL} u_pad (.c2p(c2p), .pad(pad));\nendmodule\n"

# Loads and their node count
LOADS = [(BoardLoad("plain", 0.0, 10e-12), 1), (BoardLoad("trace", 25.0, 10e-12), 1),
         (BoardLoad("ladder", 50.0, 10e-12, 5), 5)]


def net_figures(text: str) -> dict:
    """Total capacitance, capacitors and resistors of the one D_NET in a SPEF."""
    [total] = re.findall(r"^\*D_NET pad (\S+)$", text, re.MULTILINE)
    sections = re.search(r"^\*CAP\n(.*?)\n\n\*RES\n(.*?)\n\*END$", text, re.MULTILINE | re.DOTALL)
    assert sections, text
    capacitors = {node: float(value) for _, node, value in (line.split() for line in sections.group(1).splitlines())}
    resistors = [(near, far, float(value)) for _, near, far, value in
                 (line.split() for line in sections.group(2).splitlines())]
    return {"total": float(total), "capacitors": capacitors, "resistors": resistors}


@pytest.mark.parametrize("load, nodes", LOADS, ids=[load.name for load, _ in LOADS])
def test_text_of_each_load(load, nodes):
    text = spef_text(load, "top", "pad", "u_pad:pad", "pad", cell=CELL)
    figures = net_figures(text)
    print(f"case: {load.kind} ({load.describe()}): total {figures['total']} pF, "
          f"nodes {list(figures['capacitors'])}, resistors {figures['resistors']}")

    # Check the header
    for line in ('*PROGRAM "knage calc"', "*T_UNIT 1 NS", "*C_UNIT 1 PF", "*R_UNIT 1 OHM", "*I u_pad:pad O *D " + CELL,
                 "*P pad O"):
        assert line in text.splitlines(), line

    # Check the ladder from the pad pin to the port
    assert figures["total"] == pytest.approx(10.0, rel=1e-9)
    assert sum(figures["capacitors"].values()) == pytest.approx(10.0, rel=1e-9)
    assert len(figures["capacitors"]) == nodes
    assert list(figures["capacitors"]) == [f"pad:{index}" for index in range(1, nodes)] + ["pad"]
    assert sum(value for _, _, value in figures["resistors"]) == pytest.approx(load.resistance, rel=1e-9, abs=0)

    # Check each section carries its share, R/n and C/n
    assert all(value == pytest.approx(10.0 / nodes, rel=1e-9) for value in figures["capacitors"].values())
    if load.resistance:
        assert all(value == pytest.approx(load.resistance / load.sections, rel=1e-9)
                   for _, _, value in figures["resistors"])
    chain = [figures["resistors"][0][0]] + [far for _, far, _ in figures["resistors"]]
    assert chain[0] == "u_pad:pad" and chain[-1] == "pad" and len(set(chain)) == len(chain)


@pytest.mark.parametrize("load, message", [
    (BoardLoad("nosections", 25.0, 10e-12, 0), "sections is 0"),
    (BoardLoad("negative", -25.0, 10e-12), "resistance is -25 ohm, below zero"),
    (BoardLoad("negative", 0.0, -1e-12), "capacitance is -1e-12 F"),
    (BoardLoad("noresistance", 0.0, 10e-12, 3), "a ladder of 3 sections has no resistance"),
])
def test_garbled_load_is_refused(load, message):
    print(f"case: {load} expecting {message!r}")
    with pytest.raises(CalcError, match=f"load {load.name}: {message}"):
        spef_text(load, "top", "pad", "u_pad:pad", "pad")


def test_garbled_names_and_path_are_refused(tmp_path):
    print("case: driver without a pin, a port with a divider, a folder that is missing")
    load = LOADS[1][0]
    with pytest.raises(CalcError, match="driver is 'u_pad', not instance:pin"):
        spef_text(load, "top", "pad", "u_pad", "pad")
    with pytest.raises(CalcError, match="port is 'top/pad', not a plain name"):
        spef_text(load, "top", "pad", "u_pad:pad", "top/pad")
    path = tmp_path / "nokit" / "pad.spef"
    with pytest.raises(CalcError, match=f"{re.escape(str(path))}: can't write the SPEF"):
        write_spef(path, load, "top", "pad", "u_pad:pad", "pad")


@pytest.mark.parametrize("load, nodes", LOADS, ids=[load.name for load, _ in LOADS])
def test_opensta_reads_each_load(tmp_path, load, nodes):
    print(f"case: OpenSTA reads the SPEF of {load.kind} ({load.describe()})")
    write_spef(tmp_path / "pad.spef", load, "top", "pad", "u_pad:pad", "pad", cell=CELL)
    (tmp_path / "top.v").write_text(NETLIST)
    (tmp_path / "read.tcl").write_text(
        f"read_liberty {LIBRARY}\nread_verilog top.v\nlink_design top\nread_spef pad.spef\n"
        "report_parasitic_annotation -report_unannotated\nreport_net -digits 4 pad\n")

    # Read it
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"
    done = subprocess.run([sta, "-no_init", "-no_splash", "-exit", "read.tcl"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=120)
    output = done.stdout + done.stderr
    print(output)
    assert done.returncode == 0, output
    assert "Warning" not in output and "Error" not in output, output

    # Check the net is whole and carries the board capacitance
    assert "Found 0 partially unannotated drivers." in output
    assert "u_pad/pad" not in output.split("Net pad")[0]
    assert re.search(r"^ Wire capacitance: 10\.0000$", output, re.MULTILINE), output
