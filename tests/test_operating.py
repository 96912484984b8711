"""Operating points of static states"""

import pytest

from knage.extract.operating import node_vector, operating_points, render
from knage.kit import find_kit
from knage.netlist.flat import pad_devices, write_flat
from knage.spice.engine import Engine

CELL = "sg13g2_IOPadOut4mA"
VDD, IOVDD = 1.2, 3.3


def test_held_pins_must_be_signal_ports(tmp_path):
    ports = ["vss", "vdd", "iovss", "iovdd", "c2p", "pad"]
    for held, message in (({"p2c": 0.0}, "not ports"), ({"iovdd": 3.3}, "supply ports")):
        print(f"case: state holding {held}")
        with pytest.raises(ValueError, match=message):
            render(CELL, ports, tmp_path / "x.sp", "bad", held, VDD, IOVDD, 25.0)


def test_node_names_through_the_instance():
    ports = ["vss", "vdd", "iovss", "iovdd", "c2p", "pad"]
    assert node_vector("pad", ports) == "v(pad)"
    assert node_vector("xgatelu.xngate_levelup.lvld_n", ports) == "v(xpad.xgatelu.xngate_levelup.lvld_n)"


def test_driver_states_of_an_output_pad(tmp_path):
    """c2p high pulls the pad to iovdd with the driver gate low; c2p low does the opposite."""
    kit = find_kit(name="ihp-sg13g2")
    ports, devices = pad_devices(kit, CELL)
    netlist = write_flat(kit, CELL, tmp_path, transient=False)
    drivers = [device for device in devices if device.model == "sg13_hv_pmos" and "pad" in device.nodes[::2]]
    assert len(drivers) == 4, [device.name for device in drivers]
    nodes = {node for device in drivers for node in device.nodes}
    with Engine(kit, tmp_path / "build", workers=2) as engine:
        points = operating_points(engine, CELL, ports, netlist, {"high": {"c2p": VDD}, "low": {"c2p": 0.0}},
                                  nodes, VDD, IOVDD, 85.0)
    for state, pad, gate in (("high", IOVDD, 0.0), ("low", 0.0, IOVDD)):
        volts = points[state]
        print(f"state {state}: pad {volts['pad']:.4f} V, driver gate {volts['pgate']:.4f} V")
        assert volts["pad"] == pytest.approx(pad, abs=0.01)
        assert volts["pgate"] == pytest.approx(gate, abs=0.01)
        for device in drivers:
            drain, gate_volts, source, _ = (volts[node] for node in device.nodes)
            stress = max(0.0, max(drain, source) - gate_volts)
            assert stress == pytest.approx(IOVDD - gate, abs=0.01), device.name
