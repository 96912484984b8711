"""Pad pin capacitance with the driver off"""

from pathlib import Path
from string import Template

from ..corners import PadCorner
from ..decks import DECKS
from ..kit import Kit, KitError
from ..netlist.flat import pad_devices
from ..spice.engine import Engine, Job, make_job

DECK = DECKS / "pad_capacitance.sp"
DRIVER_INPUTS = ("c2p", "c2p_en")

# The pad ramps up and back down, each edge over 2 ns with 3 ns of rest. The mean of
# both ramps moves by under 0.01 % on every pad when the ramps are ten times slower or
# the step is halved, so leakage, the receiver's own speed and the step play no part.
EDGE_START = 1e-9
RAMP = 2e-9
REST = 3e-9
STEP = 10e-12


def has_pad_capacitance(ports: list[str]) -> bool:
    """A pad whose driver can be off (c2p_en) or that has none (no c2p) loads the net with its pin."""
    return "c2p_en" in ports or "c2p" not in ports


def held_pins(ports: list[str]) -> dict[str, float]:
    """Driver inputs held low, which turns the driver off; p2c is left to the receiver."""
    return {port: 0.0 for port in DRIVER_INPUTS if port in ports}


def source_lines(held: dict[str, float]) -> str:
    return "\n".join(f"v{port} {port} 0 {volts:.6g}" for port, volts in sorted(held.items()))


def edges() -> tuple[float, float, float, float]:
    """Start of the rise, top, start of the fall and bottom of the pad ramp, in seconds."""
    top = EDGE_START + RAMP
    back = top + REST
    return EDGE_START, top, back, back + RAMP


def render(cell: str, ports: list[str], netlist: Path, corner: PadCorner) -> str:
    start, top, back, bottom = edges()
    return Template(DECK.read_text()).substitute(
        cell=cell, corner=corner.name, mos=corner.mos, res=corner.res, dio=corner.dio,
        netlist=netlist.resolve(), temperature=f"{corner.temperature:g}", vdd=f"{corner.vdd:g}",
        iovdd=f"{corner.iovdd:g}", ports=" ".join(ports), held=source_lines(held_pins(ports)),
        tedge=f"{start:.6g}", ttop=f"{top:.6g}", tback=f"{back:.6g}", tbottom=f"{bottom:.6g}",
        tstep=f"{STEP:.6g}", tstop=f"{bottom + REST:.6g}")


def pad_job(cell: str, ports: list[str], netlist: Path, corner: PadCorner) -> Job:
    start, _, back, bottom = edges()
    return make_job(render(cell, ports, netlist, corner), f"pad capacitance {cell} {corner.name}", {},
                    f"tran {STEP:.6g} {bottom + REST:.6g} 0 {STEP:.6g}", ("time", "v(pad)", "vpad#branch"),
                    "knage.extract.measure:ramp_capacitance", node="v(pad)", source="vpad#branch",
                    swing=corner.iovdd, first_edge=start, second_edge=back, end=bottom + REST)


def pad_pins(engine: Engine, kit: Kit, corner: PadCorner, cell: str, netlist: Path, cap_unit: float) -> dict:
    """Pad capacitance in library units, the mean of the charge over swing of both ramps.

    A pad that always drives gets none, so its load index stays the external capacitor.
    """
    ports, _ = pad_devices(kit, cell)
    if not has_pad_capacitance(ports):
        return {}
    [result] = engine.run([pad_job(cell, ports, netlist, corner)])
    rise, fall = result["rise_capacitance"] / cap_unit, result["fall_capacitance"] / cap_unit
    print(f"extract  {cell} {corner.name} pad capacitance: {(rise + fall) / 2 * cap_unit * 1e15:.2f} fF "
          f"(rising {rise * cap_unit * 1e15:.2f}, falling {fall * cap_unit * 1e15:.2f})", flush=True)
    return {"pad": (rise + fall) / 2, "pad_rise": rise, "pad_fall": fall}


def external_load(cell: str, load: float, pins: dict | None) -> float:
    """External capacitor of a deck, in library units, for a load index that means the whole net."""
    if not pins or "pad" not in pins:
        raise KitError(f"{cell}: no pad pin capacitance measured, so the load index {load:g} can't be split "
                       f"into the pin and the external capacitor")
    external = load - pins["pad"]
    if external < 0:
        raise KitError(f"{cell}: load index {load:g} is below the pad pin capacitance {pins['pad']:g}")
    return external
