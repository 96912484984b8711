"""c2p capacitance by small-signal AC"""

from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np

from ..corners import PadCorner
from ..decks import DECKS
from ..kit import Kit
from ..netlist.flat import pad_devices
from ..spice.engine import Engine, Job, make_job

DECK = DECKS / "c2p_ac.sp"
SUPPLY_LEVELS = 8

# The level shifters latch above about 0.7 V of iovdd, and a latch that flips
# between two DC points moves charge that no small-signal run sees. At 0.5 V
# they hold no state, so c2p swings there, and iovdd is moved on its own at
# both ends of the swing.
LATCH_FREE_IOVDD = 0.5

# At 0.5 V the latch nodes are slow, so the runs are at 1 kHz, where they still
# follow c2p (at 1 MHz the swing reads 1.6 % low). Their gain peak on the swing
# is about 15 mV wide, so c2p steps by 6.25 mV.
FREQUENCY = 1e3
SWING_LEVELS = 193


@dataclass
class Leg:
    """One leg of the path, along which the source with the small signal steps through its levels."""
    signal: str
    levels: list[float]
    c2p: float | None = None
    iovdd: float | None = None

    def params(self, level: float) -> dict:
        if self.signal == "c2p":
            return {"level": level, "io": self.iovdd}
        return {"level": self.c2p, "io": level}


def path(corner: PadCorner) -> list[Leg]:
    """From c2p low to c2p high at the corner's iovdd, through the latch-free iovdd."""
    down = list(np.linspace(corner.iovdd, LATCH_FREE_IOVDD, SUPPLY_LEVELS))
    return [Leg("iovdd", down, c2p=0.0),
            Leg("c2p", list(np.linspace(0.0, corner.vdd, SWING_LEVELS)), iovdd=LATCH_FREE_IOVDD),
            Leg("iovdd", down[::-1], c2p=corner.vdd)]


def swing_capacitance(legs: list[Leg], capacitances: list[list[float]], swing: float) -> float:
    """Charge drawn by c2p along the path over the swing.

    Each leg adds the integral of its small-signal capacitance over the levels
    in path order, so a leg that steps down counts with its sign.
    """
    if len(legs) != len(capacitances):
        raise ValueError(f"{len(legs)} legs but {len(capacitances)} sets of capacitances")
    charge = 0.0
    for leg, values in zip(legs, capacitances):
        if len(values) != len(leg.levels) or len(values) < 2:
            raise ValueError(f"leg on {leg.signal} has {len(leg.levels)} levels and {len(values)} capacitances")
        charge += float(np.trapezoid(values, leg.levels))
    return charge / swing


def render(cell: str, ports: list[str], netlist: Path, corner: PadCorner, signal: str) -> str:
    if signal not in ("c2p", "iovdd"):
        raise ValueError(f"small signal on {signal}; it goes on c2p or iovdd")
    return Template(DECK.read_text()).substitute(
        cell=cell, corner=corner.name, mos=corner.mos, res=corner.res, dio=corner.dio,
        netlist=netlist.resolve(), temperature=f"{corner.temperature:g}", vdd=f"{corner.vdd:g}",
        iovdd=f"{corner.iovdd:g}", ports=" ".join(ports), frequency=f"{FREQUENCY:g}",
        c2p_ac=1 if signal == "c2p" else 0, iovdd_ac=1 if signal == "iovdd" else 0)


def leg_jobs(deck: str, cell: str, corner: PadCorner, leg: Leg) -> list[Job]:
    return [make_job(deck, f"c2p_ac {cell} {corner.name} {leg.signal}", leg.params(level),
                     f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", ("frequency", "vc2p#branch"),
                     "knage.extract.measure:small_signal_capacitance", source="vc2p#branch")
            for level in leg.levels]


def ac_capacitance(engine: Engine, kit: Kit, corner: PadCorner, cell: str, netlist: Path) -> float:
    """c2p capacitance over a full swing, in farads."""
    ports, _ = pad_devices(kit, cell)
    legs = path(corner)
    decks = {signal: render(cell, ports, netlist, corner, signal) for signal in ("c2p", "iovdd")}
    jobs = [leg_jobs(decks[leg.signal], cell, corner, leg) for leg in legs]
    results = iter(engine.run([job for group in jobs for job in group]))
    capacitances = [[next(results)["capacitance"] for _ in leg.levels] for leg in legs]
    return swing_capacitance(legs, capacitances, corner.vdd)
