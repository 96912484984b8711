"""OpenSTA slew at a three-state pad"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from knage.liberty.header import read_pin_capacitance, read_timing
from knage.liberty.table import interpolate

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tcl" / "three_state_slew.tcl"
LIBRARIES = ROOT / "samples" / "lib" / "typ"
NETLISTS = ROOT / "tests" / "cases" / "sta"
CELLS = ("sg13g2_IOPadInOut30mA", "sg13g2_IOPadInOut4mA", "sg13g2_IOPadTriOut16mA")
ARC_TYPES = {"combinational", "three_state_enable", "three_state_disable"}

# Inputs and load as set in tcl/three_state_slew.tcl
TRANSITION = 0.5
LOAD = 1.0

SLEW_LINE = re.compile(r"^pad slew, enable arcs (timed|disabled): rise (\S+) fall (\S+)$", re.MULTILINE)
TROUBLE = re.compile(r"\b(warning|error)\b", re.IGNORECASE)


def check_log(output: str) -> None:
    found = TROUBLE.search(output)
    assert found is None, f"OpenSTA log holds {found.group(0)!r}:\n{output}"


def run_sta(cwd: Path, script: Path = SCRIPT, **environment: str) -> str:
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"
    done = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], cwd=cwd, capture_output=True,
                          text=True, timeout=120, env={**os.environ, **environment})
    output = done.stdout + done.stderr
    assert done.returncode == 0, f"sta exited with {done.returncode}:\n{output}"
    check_log(output)
    return output


def pad_slews(output: str) -> dict[str, dict[str, float]]:
    """Worst rise and fall slews at the pad, keyed timed and disabled."""
    slews = {}
    for arcs, rise, fall in SLEW_LINE.findall(output):
        if arcs in slews:
            raise ValueError(f"two pad slew lines with the enable arcs {arcs}")
        try:
            slews[arcs] = {"rise": float(rise), "fall": float(fall)}
        except ValueError:
            raise ValueError(f"pad slew line with the enable arcs {arcs} has rise {rise!r} fall {fall!r}") from None
    for arcs in ("timed", "disabled"):
        if arcs not in slews:
            raise ValueError(f"no pad slew line with the enable arcs {arcs} in the OpenSTA output")
    return slews


def table_slews(path: Path, cell: str) -> dict[tuple[str, str], float]:
    """Slew of every arc into the pad for each edge, from the Liberty tables."""
    load = LOAD + read_pin_capacitance(path, cell)["pad"]
    arcs = {key: arc for key, arc in read_timing(path, cell).items() if key[1] == "pad"}
    assert {timing_type for _, _, timing_type in arcs} == ARC_TYPES, f"{cell}: arcs into the pad are {list(arcs)}"
    print(f"{cell}: total load {load:.6f} pF at {TRANSITION} ns")
    return {(timing_type, edge): interpolate(arc.tables[f"{edge}_transition"], TRANSITION, load)
            for (_, _, timing_type), arc in arcs.items() for edge in ("rise", "fall")}


@pytest.mark.parametrize("cell", CELLS)
def test_pad_slew_both_ways(tmp_path, cell):
    library = LIBRARIES / f"{cell}.lib"
    print(f"case: {cell} in OpenSTA with the enable arcs timed and disabled")

    # Run the project's script on the written library
    output = run_sta(tmp_path, KNAGE_LIBERTY=str(library), KNAGE_NETLIST=str(NETLISTS / f"{cell}.v"))
    slews = pad_slews(output)
    expected = table_slews(library, cell)

    for edge in ("rise", "fall"):
        arcs = {timing_type: value for (timing_type, table_edge), value in expected.items() if table_edge == edge}
        worst = max(arcs, key=arcs.get)
        print(f"{cell} {edge}: tables " + ", ".join(f"{name} {value:.6f}" for name, value in arcs.items()))
        print(f"{cell} {edge}: OpenSTA timed {slews['timed'][edge]:.6f} (worst arc {worst}), "
              f"disabled {slews['disabled'][edge]:.6f}")

        # Check the worst of all arcs reaches the pad while the enable arcs are timed
        assert slews["timed"][edge] == pytest.approx(arcs[worst], rel=1e-5, abs=1e-6), (cell, edge)

        # Check only the c2p arc's own slew reaches it once they are disabled
        assert slews["disabled"][edge] == pytest.approx(arcs["combinational"], rel=0.01), (cell, edge)


def test_parser_refuses_garbled_output():
    print("case: pad slew parser on garbled OpenSTA output")
    good = ("pad slew, enable arcs timed: rise 1.364076 fall 2.188302\n"
            "pad slew, enable arcs disabled: rise 0.452806 fall 0.898030\n")
    assert pad_slews(good)["disabled"] == {"rise": 0.452806, "fall": 0.89803}

    # Refuse a missing, unreadable or repeated line
    with pytest.raises(ValueError, match="no pad slew line with the enable arcs disabled"):
        pad_slews(good.splitlines()[0] + "\nNo paths found.\n")
    with pytest.raises(ValueError, match="has rise '1.36x'"):
        pad_slews(good.replace("1.364076", "1.36x"))
    with pytest.raises(ValueError, match="two pad slew lines"):
        pad_slews(good + good)
    with pytest.raises(ValueError, match="no pad slew line"):
        pad_slews("")


def test_log_check_refuses_warnings_and_errors():
    print("case: OpenSTA log with a warning or an error")
    check_log("pad slew, enable arcs timed: rise 1.364076 fall 2.188302\n")
    for line in ("Warning: sg13g2_IOPadInOut30mA.lib line 229, timing group missing rise_transition.",
                 "Error: cannot read file nokit.lib."):
        with pytest.raises(AssertionError, match="OpenSTA log holds"):
            check_log(line)


def test_missing_sta_fails(tmp_path, monkeypatch):
    print("case: sta not on PATH")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(AssertionError, match="not on PATH"):
        run_sta(tmp_path)


@pytest.mark.parametrize("environment, message", [
    ({}, "KNAGE_LIBERTY is not set"),
    ({"KNAGE_LIBERTY": "nokit.lib"}, "KNAGE_NETLIST is not set"),
    ({"KNAGE_LIBERTY": "nokit.lib", "KNAGE_NETLIST": "nokit.v"}, "cannot read file nokit.lib"),
])
def test_script_refuses_missing_input(tmp_path, monkeypatch, environment, message):
    print(f"case: script run expecting {message!r}")
    for name in ("KNAGE_LIBERTY", "KNAGE_NETLIST", "KNAGE_TOP", "KNAGE_INSTANCE"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(AssertionError, match=message):
        run_sta(tmp_path, **environment)


@pytest.mark.parametrize("instance, message", [("ub", "pad instance ub not found"),
                                               ("ua", "pad instance ua has no c2p_en pin")])
def test_disable_proc_refuses_wrong_instance(tmp_path, instance, message):
    print(f"case: disable_pad_enable_arcs on {instance} expecting {message!r}")
    cell = "sg13g2_IOPadOut30mA" if instance == "ua" else CELLS[0]
    netlist = tmp_path / "top.v"
    netlist.write_text(f"module top (c2p, pad);\n  input c2p;\n  output pad;\n\n"
                       f"  {cell} ua (.c2p(c2p), .pad(pad));\nendmodule\n")
    script = tmp_path / "disable.tcl"
    script.write_text(f"source {ROOT / 'tcl' / 'pads.tcl'}\nread_liberty {LIBRARIES / f'{cell}.lib'}\n"
                      f"read_verilog {netlist}\nlink_design top\ndisable_pad_enable_arcs {instance}\n")
    with pytest.raises(AssertionError, match=message):
        run_sta(tmp_path, script)
