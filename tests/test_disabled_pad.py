"""Disabled pads follow a weak pull"""

from pathlib import Path
from string import Template

import pytest

from knage.kit import find_kit
from knage.netlist.flat import pad_devices, write_flat
from knage.spice.engine import Engine, make_job

DECK = Path(__file__).parent / "cases" / "decks" / "disabled_pull.sp"
CELLS = ("sg13g2_IOPadTriOut16mA", "sg13g2_IOPadInOut4mA", "sg13g2_IOPadInOut30mA")
IOVDD = 3.3

# The weakest pull that sign-off's logic check applies to these pads, 1.98e-5 S on sg13g2_IOPadInOut30mA
PULL_OHMS = 50.6e3


@pytest.mark.parametrize("cell", CELLS)
def test_disabled_pad_follows_a_pull(tmp_path, cell):
    """With c2p and c2p_en low, the pad settles within 1 % of the rail that a 50.6 kohm pull holds it to."""
    kit = find_kit(name="ihp-sg13g2")
    ports, _ = pad_devices(kit, cell)
    netlist = write_flat(kit, cell, tmp_path, transient=False)
    jobs = []
    for rail in (0.0, IOVDD):
        deck = Template(DECK.read_text()).substitute(cell=cell, netlist=netlist, ports=" ".join(ports),
                                                     rail=f"{rail:g}", ohms=f"{PULL_OHMS:g}")
        jobs.append(make_job(deck, f"disabled {cell} pulled to {rail:g} V", {}, "op", ("v(pad)",),
                             "knage.extract.measure:sweep_end", names=("v(pad)",)))
    with Engine(kit, tmp_path / "build", workers=2) as engine:
        results = engine.run(jobs, chunk=1)
    for rail, result in zip((0.0, IOVDD), results):
        print(f"{cell}: pulled to {rail:g} V, pad at {result['v(pad)']:.6f} V")
        assert abs(result["v(pad)"] - rail) < 0.01 * IOVDD
