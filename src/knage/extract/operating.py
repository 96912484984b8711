"""Operating points of a pad's static states"""

from pathlib import Path
from string import Template

from ..decks import DECKS
from ..spice.engine import Engine, make_job

DECK = DECKS / "static_state.sp"
SUPPLY_PORTS = ("vss", "vdd", "iovss", "iovdd")


def node_vector(node: str, ports: list[str]) -> str:
    """Vector name of a flat-netlist node as seen from the deck, through instance xpad."""
    return f"v({node})" if node in ports or node.endswith("!") else f"v(xpad.{node})"


def render(cell: str, ports: list[str], netlist: Path, state: str, held: dict[str, float], vdd: float,
           iovdd: float, temperature: float) -> str:
    unknown = sorted(set(held) - set(ports))
    if unknown:
        raise ValueError(f"{cell}: state {state} holds {', '.join(unknown)}, which are not ports of the cell")
    supplies = sorted(set(held) & set(SUPPLY_PORTS))
    if supplies:
        raise ValueError(f"{cell}: state {state} holds supply ports {', '.join(supplies)}")
    lines = [f"vhold_{port} {port} 0 {volts:.6g}" for port, volts in sorted(held.items())]
    return Template(DECK.read_text()).substitute(
        cell=cell, state=state, netlist=netlist.resolve(), temperature=f"{temperature:g}", vdd=f"{vdd:g}",
        iovdd=f"{iovdd:g}", held="\n".join(lines), ports=" ".join(ports))


def operating_points(engine: Engine, cell: str, ports: list[str], netlist: Path, states: dict[str, dict],
                     nodes, vdd: float, iovdd: float, temperature: float) -> dict[str, dict[str, float]]:
    """Voltage of every named node in every static state.

    states maps a state name to the pins it holds and their voltages; pins left out
    are driven by the pad or float.
    """
    nodes = sorted(set(nodes))
    vectors = tuple(node_vector(node, ports) for node in nodes)
    jobs = []
    for name, held in states.items():
        deck = render(cell, ports, netlist, name, held, vdd, iovdd, temperature)
        jobs.append(make_job(deck, f"static state {name} of {cell}", {}, "op", vectors,
                             "knage.extract.measure:sweep_end", names=vectors))
    results = engine.run(jobs, chunk=1)
    return {name: {node: result[vector] for node, vector in zip(nodes, vectors)}
            for name, result in zip(states, results)}
