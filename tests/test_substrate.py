"""Substrate tie of the flat netlists"""

import os
import re
import shutil
import subprocess
from pathlib import Path
from string import Template

import pytest

from knage.kit import find_kit
from knage.netlist.flat import pad_devices, write_flat
from knage.spice.engine import Engine, RunError, make_job

CELL = "sg13g2_IOPadInOut4mA"
DECK = Path(__file__).parent / "cases" / "decks" / "substrate_dc.sp"
SWEEP = "dc vpad 0 3.3 0.3"

# Pull-up current at 3.3 V of the tied netlist, from the last run of this test. The
# band is narrow enough that zero or twice the current misses it.
PULLUP_CURRENT = -1.45e-9
BAND = 0.2


def untied_netlist(kit, folder: Path) -> Path:
    """The kit's pad flattened as it is, with sub! left floating."""
    ports, devices = pad_devices(kit, CELL)
    lines = [f".subckt {CELL}_untied {' '.join(ports)}"]
    for device in devices:
        params = " ".join(f"{key}={value}" for key, value in device.params.items())
        lines.append(f"{device.name} {' '.join(device.nodes)} {device.model} {params}")
    lines.append(".ends")
    path = folder / f"{CELL}_untied.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def pullup_deck(netlist: Path, subckt: str) -> str:
    return Template(DECK.read_text()).substitute(cell=CELL, netlist=netlist, subckt=subckt)


def pullup_job(netlist: Path, subckt: str):
    return make_job(pullup_deck(netlist, subckt), f"substrate {subckt}", {}, SWEEP, ("v(pad)", "vpad#branch"),
                    "knage.extract.measure:sweep_end", names=("vpad#branch",))


def batch_current(kit, netlist: Path, folder: Path) -> float:
    """Pad current at 3.3 V from a plain ngspice -b run of the same deck."""
    body = pullup_deck(netlist, CELL).rstrip().removesuffix(".end")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.spiceinit, folder / ".spiceinit")
    (folder / "deck.sp").write_text(body + f".{SWEEP}\n.meas dc current find i(vpad) at=3.3\n.end\n")
    environment = dict(os.environ, PDK_ROOT=str(kit.root), PDK=kit.name, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True,
                          text=True, timeout=300)
    found = re.search(r"^current\s*=\s*(\S+)", done.stdout, re.MULTILINE)
    assert done.returncode == 0 and found, f"ngspice -b in {folder} gave no current:\n{done.stdout}{done.stderr}"
    return float(found.group(1))


def test_floating_substrate_fails_and_tie_holds(tmp_path):
    kit = find_kit(name="ihp-sg13g2")
    with Engine(kit, tmp_path / "build", workers=1) as engine:
        print("untied pull-up sweep of", CELL)
        with pytest.raises(RunError, match="singular matrix"):
            engine.run([pullup_job(untied_netlist(kit, tmp_path), f"{CELL}_untied")])

        print("tied pull-up sweep of", CELL)
        tied = write_flat(kit, CELL, tmp_path, transient=False)
        current = engine.run([pullup_job(tied, CELL)])[0]["vpad#branch"]
    batch = batch_current(kit, tied, tmp_path / "batch")
    print(f"pad current at 3.3 V: engine {current * 1e9:.4f} nA, ngspice -b {batch * 1e9:.4f} nA, "
          f"last measured {PULLUP_CURRENT * 1e9:.2f} nA")
    assert current == pytest.approx(batch, rel=0.01)
    assert current == pytest.approx(PULLUP_CURRENT, rel=BAND)

    # Zero and twice the current both miss the band
    assert 0.0 != pytest.approx(PULLUP_CURRENT, rel=BAND)
    assert 2 * current != pytest.approx(PULLUP_CURRENT, rel=BAND)
