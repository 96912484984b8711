"""Substrate tie of the flat netlists"""

from pathlib import Path
from string import Template

import pytest

from knage.kit import find_kit
from knage.netlist.flat import pad_devices, write_flat
from knage.spice.engine import Engine, RunError, make_job

CELL = "sg13g2_IOPadInOut4mA"
DECK = Path(__file__).parent / "cases" / "decks" / "substrate_dc.sp"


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


def pullup_job(netlist: Path, subckt: str):
    deck = Template(DECK.read_text()).substitute(cell=CELL, netlist=netlist, subckt=subckt)
    return make_job(deck, f"substrate {subckt}", {}, "dc vpad 0 3.3 0.3", ("v(pad)", "vpad#branch"),
                    "knage.extract.measure:sweep_end", names=("vpad#branch",))


def test_floating_substrate_fails_and_tie_holds(tmp_path):
    kit = find_kit(name="ihp-sg13g2")
    with Engine(kit, tmp_path / "build", workers=1) as engine:
        print("untied pull-up sweep of", CELL)
        with pytest.raises(RunError, match="singular matrix"):
            engine.run([pullup_job(untied_netlist(kit, tmp_path), f"{CELL}_untied")])

        print("tied pull-up sweep of", CELL)
        tied = write_flat(kit, CELL, tmp_path, transient=False)
        current = engine.run([pullup_job(tied, CELL)])[0]["vpad#branch"]
        print(f"pad current at 3.3 V: {current * 1e9:.2f} nA")
        assert abs(current) < 10e-9
