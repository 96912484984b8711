"""Pin capacitance by small-signal AC"""

from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np

from ..corners import PadCorner
from ..decks import DECKS
from ..kit import Kit
from ..netlist.flat import pad_devices
from ..spice.engine import Engine, Job, make_job
from .pad_capacitance import has_pad_capacitance

DRIVEN_DECK = DECKS / "c2p_ac.sp"
DECK = DECKS / "pin_ac.sp"
SUPPLY_LEVELS = 8

# The level shifters latch above about 0.7 V of iovdd, and a latch that flips
# between two DC points moves charge that no small-signal run sees. At 0.5 V
# they hold no state, so c2p or c2p_en swings there, and iovdd is moved on its
# own at both ends of the swing.
LATCH_FREE_IOVDD = 0.5

# At 0.5 V the latch nodes are slow, so the runs are at 1 kHz, where they still
# follow c2p (at 1 MHz the swing reads 1.6 % low). Their gain peak on the swing
# is about 15 mV wide, so c2p steps by 6.25 mV.
FREQUENCY = 1e3
SWING_LEVELS = 193

# The pad swings at the corner's own iovdd, because with the driver off nothing
# that it reaches can latch. The receiver's gain peak near its threshold is
# sampled every 10 mV.
PAD_LEVELS = 331

# At slow (ss, 125 C) the clamps leak up to 0.9 nA into an undriven pad, and from
# about 300 Mohm up the operating point there fails, so the pad is held through
# 10 Mohm: within 9 mV of iovss, while the 4 mA driver at 0.5 V and -40 C still
# lifts it to 0.36 V. The resistor draws only real current.
PAD_HOLD = 10e6


@dataclass
class Leg:
    """One leg of the path, along which the source with the small signal steps through its levels.

    signal is the swept pin or iovdd; level is the pin's own level while iovdd moves,
    and iovdd the supply while the pin moves.
    """
    signal: str
    levels: list[float]
    level: float | None = None
    iovdd: float | None = None

    def params(self, level: float) -> dict:
        if self.signal == "iovdd":
            return {"level": self.level, "io": level}
        return {"level": level, "io": self.iovdd}


@dataclass
class Route:
    """A path of legs for one pin, with the other driver inputs tied to a supply."""
    pin: str
    tied: dict[str, str]
    legs: list[Leg]
    swing: float


def path(corner: PadCorner, pin: str = "c2p") -> list[Leg]:
    """From the pin low to the pin high at the corner's iovdd, through the latch-free iovdd."""
    down = list(np.linspace(corner.iovdd, LATCH_FREE_IOVDD, SUPPLY_LEVELS))
    return [Leg("iovdd", down, level=0.0),
            Leg(pin, list(np.linspace(0.0, corner.vdd, SWING_LEVELS)), iovdd=LATCH_FREE_IOVDD),
            Leg("iovdd", down[::-1], level=corner.vdd)]


def pin_paths(ports: list[str], pin: str, corner: PadCorner) -> list[Route]:
    """Paths whose charge over swing, averaged, is the pin's capacitance.

    c2p swings with the driver enabled. c2p_en swings once with c2p low and once
    with c2p high, as the two copies of the three-state decks hold it. The pad swings
    with the driver off.
    """
    if pin not in ports:
        raise ValueError(f"pin {pin} is not a port of the pad ({' '.join(ports)})")
    if pin == "c2p":
        tied = {"c2p_en": "vdd"} if "c2p_en" in ports else {}
        return [Route(pin, tied, path(corner, pin), corner.vdd)]
    if pin == "c2p_en":
        return [Route(pin, {"c2p": supply}, path(corner, pin), corner.vdd) for supply in ("vss", "vdd")]
    if pin == "pad":
        tied = {port: "vss" for port in ("c2p", "c2p_en") if port in ports}
        legs = [Leg(pin, list(np.linspace(0.0, corner.iovdd, PAD_LEVELS)), iovdd=corner.iovdd)]
        return [Route(pin, tied, legs, corner.iovdd)]
    raise ValueError(f"no small-signal path for pin {pin}")


def swing_capacitance(legs: list[Leg], capacitances: list[list[float]], swing: float) -> float:
    """Charge drawn by the pin along the path over the swing.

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


def render(cell: str, ports: list[str], netlist: Path, corner: PadCorner, signal: str, pin: str = "c2p",
           tied: dict[str, str] | None = None, hold: float = PAD_HOLD) -> str:
    """Deck with the small signal on the pin or on iovdd; tied pins go straight to a supply node.

    A pad that always drives has a deck of its own, which holds nothing on the pad;
    any other pad is held to iovss through hold ohms.
    """
    if signal not in (pin, "iovdd"):
        raise ValueError(f"small signal on {signal}; it goes on {pin} or iovdd")
    if not hold > 0:
        raise ValueError(f"pad hold resistor of {hold} ohm; it must be above zero")
    template = DECK if has_pad_capacitance(ports) else DRIVEN_DECK
    if template is DRIVEN_DECK and (pin != "c2p" or tied):
        raise ValueError(f"{cell} always drives its pad, so only c2p swings, with nothing tied")
    tied = tied or {}
    nodes = [tied.get(port, port) for port in ports]
    return Template(template.read_text()).substitute(
        cell=cell, corner=corner.name, mos=corner.mos, res=corner.res, dio=corner.dio,
        netlist=netlist.resolve(), temperature=f"{corner.temperature:g}", vdd=f"{corner.vdd:g}",
        iovdd=f"{corner.iovdd:g}", ports=" ".join(nodes), frequency=f"{FREQUENCY:g}", pin=pin,
        hold=f"{hold:g}", pin_ac=1 if signal == pin else 0, c2p_ac=1 if signal == pin else 0,
        iovdd_ac=1 if signal == "iovdd" else 0)


def leg_jobs(deck: str, cell: str, corner: PadCorner, leg: Leg, pin: str = "c2p") -> list[Job]:
    source = f"v{pin}#branch"
    return [make_job(deck, f"{pin}_ac {cell} {corner.name} {leg.signal}", leg.params(level),
                     f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", ("frequency", source),
                     "knage.extract.measure:small_signal_capacitance", source=source)
            for level in leg.levels]


def ac_capacitance(engine: Engine, kit: Kit, corner: PadCorner, cell: str, netlist: Path, pin: str = "c2p") -> float:
    """A pin's capacitance over a full swing, in farads."""
    ports, _ = pad_devices(kit, cell)
    paths = pin_paths(ports, pin, corner)
    jobs = []
    for route in paths:
        decks = {signal: render(cell, ports, netlist, corner, signal, pin, route.tied) for signal in (pin, "iovdd")}
        jobs.append([leg_jobs(decks[leg.signal], cell, corner, leg, pin) for leg in route.legs])
    results = iter(engine.run([job for route in jobs for leg in route for job in leg]))
    figures = []
    for route in paths:
        capacitances = [[next(results)["capacitance"] for _ in leg.levels] for leg in route.legs]
        figures.append(swing_capacitance(route.legs, capacitances, route.swing))
    return float(np.mean(figures))
