"""Antenna diode transform"""

import pytest

from knage.corners import corner
from knage.decks import step_seconds
from knage.extract import c2p
from knage.kit import find_kit, kit_grid, kit_header
from knage.studies import antenna
from knage.studies.steps import allowed_movement
from knage.netlist.flat import ANTENNA, pad_devices, write_flat
from knage.spice.engine import Engine, RunError

CELL = "sg13g2_IOPadOut4mA"


def test_copy_moves_figures_by_less_than_a_tenth_of_the_bound(tmp_path):
    kit = find_kit(name="ihp-sg13g2")
    typ = corner("typ")
    header = kit_header(kit, typ)
    step = step_seconds("c2p_pad", "typ")
    _, devices = pad_devices(kit, CELL)
    antennas = frozenset(device.name for device in devices if device.model == ANTENNA)
    netlists = {
        "copy": write_flat(kit, CELL, tmp_path / "copy"),
        "partial": write_flat(kit, CELL, tmp_path / "partial", kit_antennas=antennas - {antenna.STALLING}),
        "kit": write_flat(kit, CELL, tmp_path / "kit", kit_antennas=antennas),
    }
    index_1, index_2 = kit_grid(kit, typ, CELL)
    point = c2p.Point(index_1[0], index_2[-1])
    figures = {}
    with Engine(kit, tmp_path, workers=2) as engine:
        for name, netlist in netlists.items():
            deck = c2p.deck(kit, typ, CELL, netlist, header, step)
            if name == "kit":
                # The falling run on the kit model ran past 5 minutes in a probe; the rising run stalls in seconds
                print("kit model on every antenna: expecting the rising run to stall")
                with pytest.raises(RunError, match="(?i)timestep too small"):
                    engine.run(c2p.header_jobs(deck, CELL, typ, header, point, step)[:1])
            else:
                figures[name] = c2p.measure_points(engine, deck, CELL, typ, header, [point], step)[0]
    seconds = header.time_unit_seconds
    for table in c2p.TABLES:
        moved = abs(figures["copy"][table] - figures["partial"][table]) * seconds
        print(f"{table}: copy moves it by {moved * 1e12:.3f} ps")
        assert moved < allowed_movement(figures["partial"][table] * seconds)


def test_report_rows():
    moved = {table: 0.25 for table in c2p.TABLES}
    report = antenna.render_report([(CELL, 0.02, 1.0, moved, 0.123)], [(CELL, "kit", "timestep too small")], "typ")
    print(report)
    assert f"| {CELL} | 0.02 | 1 | +0.25 | +0.25 | +0.25 | +0.25 | 0.123 |" in report
    assert "The largest movement is 0.25 ps" in report


@pytest.mark.parametrize("rising, falling", [(0.1, 0.3), (0.3, 0.1)])
def test_forward_bias_is_the_larger_of_both_edge_runs(rising, falling):
    key = f"forward {antenna.GATE_NODE}"
    runs = [{"cell_rise": 1.0, "rise_transition": 2.0, key: rising},
            {"cell_fall": 3.0, "fall_transition": 4.0, key: falling}]
    merged = antenna.forward_of_both(runs)
    print(f"forward bias {rising} V rising, {falling} V falling: {merged}")
    assert merged == [{"cell_rise": 1.0, "rise_transition": 2.0, "cell_fall": 3.0, "fall_transition": 4.0, key: 0.3}]
