"""ngspice runs of one pad at one corner for its IBIS model"""

import json
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np

from ..corners import PadCorner
from ..decks import DECKS, step_seconds
from ..extract.c2p import ramp_time
from ..kit import Kit, kit_grid
from ..liberty.model import Header
from ..netlist.flat import pad_devices
from ..spice.engine import Engine, Job, RunError, make_job
from . import IbisError

IV_DECK = DECKS / "ibis_iv.sp"
WAVEFORM_DECK = DECKS / "ibis_waveform.sp"
CCOMP_DECK = DECKS / "ibis_ccomp.sp"

# Pin voltages of every sweep lie on this lattice, which holds 3.0, 3.3 and 3.6 V exactly
SWEEP_STEP = 0.1
# The receiver's gain passes 1 and back within about 8 mV of the pad
RECEIVER_STEP = 0.0005
CCOMP_FREQUENCY = 10e6
CCOMP_LEVELS = 34

# The c2p edge starts at 1 ns and the pad must settle well inside the window
EDGE_START = 1e-9
WINDOW = 30e-9

CLAMP_CELL = "sg13g2_IOPadIn"


@dataclass(frozen=True)
class Fixture:
    resistance: float
    rail: str
    capacitance: float = 0.0

    def volts(self, corner: PadCorner) -> float:
        return corner.iovdd if self.rail == "vcc" else 0.0

    @property
    def label(self) -> str:
        return f"{self.resistance:g} ohm to {'Vcc' if self.rail == 'vcc' else 'GND'}"


FIXTURE_STUDY = DECKS / "fixtures.json"
RAILS = ("gnd", "vcc")


def read_study() -> dict:
    try:
        return json.loads(FIXTURE_STUDY.read_text())
    except (OSError, ValueError) as error:
        raise IbisError(f"{FIXTURE_STUDY}: can't read the fixture study result ({error})") from None


def fixtures_of(cell: str) -> dict[str, tuple[Fixture, Fixture]]:
    """The fixture pair of each edge that the fixture study chose for a pad.

    The first fixture of each edge is the one the ramp is read from: the load to GND
    for the rising edge and to Vcc for the falling edge.
    """
    entry = read_study().get(cell)
    if not isinstance(entry, dict):
        raise IbisError(f"{FIXTURE_STUDY}: no fixtures for {cell}; run knage fixtures --cells {cell}")
    found = {}
    for edge, first_rail in (("rising", "gnd"), ("falling", "vcc")):
        pair = entry.get(edge)
        where = f"{FIXTURE_STUDY}: {cell} {edge}"
        if not isinstance(pair, list) or len(pair) != 2:
            raise IbisError(f"{where}: not a pair of fixtures")
        fixtures = []
        for item in pair:
            resistance, rail = item.get("resistance") if isinstance(item, dict) else None, \
                item.get("rail") if isinstance(item, dict) else None
            if isinstance(resistance, bool) or not isinstance(resistance, (int, float)) or not resistance > 0:
                raise IbisError(f"{where}: resistance is {resistance!r}, not a positive number of ohms")
            if rail not in RAILS:
                raise IbisError(f"{where}: rail is {rail!r}, not gnd or vcc")
            fixtures.append(Fixture(float(resistance), rail))
        if [fixture.rail for fixture in fixtures] != [first_rail, RAILS[first_rail == "gnd"]]:
            raise IbisError(f"{where}: the first fixture must go to {first_rail} and the second to the other rail")
        found[edge] = tuple(fixtures)
    return found


def model_type(ports: list[str]) -> str:
    if "c2p_en" in ports:
        return "I/O" if "p2c" in ports else "3-state"
    return "Output" if "c2p" in ports else "Input"


def driver_states(ports: list[str], vdd: float) -> dict[str, dict[str, float]]:
    """Held pins of the driver's own states: high drives the pullup, low the pulldown, off neither."""
    if "c2p" not in ports:
        return {}
    enable = {"c2p_en": vdd} if "c2p_en" in ports else {}
    states = {"high": {"c2p": vdd, **enable}, "low": {"c2p": 0.0, **enable}}
    if "c2p_en" in ports:
        states["off"] = {"c2p": 0.0, "c2p_en": 0.0}
    return states


def held_lines(held: dict[str, float]) -> str:
    return "\n".join(f"v{pin} {pin} 0 {volts:.6g}" for pin, volts in sorted(held.items())) or "* none"


def corner_text(corner: PadCorner) -> dict:
    return dict(corner=corner.name, mos=corner.mos, res=corner.res, dio=corner.dio,
                temperature=f"{corner.temperature:g}", vdd=f"{corner.vdd:g}", iovdd=f"{corner.iovdd:g}")


def lattice(low: float, high: float, step: float = SWEEP_STEP) -> np.ndarray:
    """Points of the sweep lattice from low to high, both on it."""
    first, last = round(low / step), round(high / step)
    if abs(first * step - low) > 1e-9 or abs(last * step - high) > 1e-9:
        raise IbisError(f"sweep from {low:g} to {high:g} V is off the {step:g} V lattice")
    return np.arange(first, last + 1) * step


def sweep_range(corner: PadCorner, reference_vcc: float) -> tuple[float, float]:
    """Pin voltages that every table of a corner needs: the grid runs from -Vcc to 2 Vcc of the highest column,
    and the Vcc-relative tables reach the pin at this corner's Vcc minus the table voltage."""
    low = min(-reference_vcc, corner.iovdd - 2 * reference_vcc)
    high = max(2 * reference_vcc, corner.iovdd + reference_vcc)
    return low, high


def iv_deck(cell: str, ports: list[str], netlist: Path, corner: PadCorner, state: str, held: dict) -> str:
    return Template(IV_DECK.read_text()).substitute(
        cell=cell, state=state, netlist=Path(netlist).resolve(), ports=" ".join(ports), held=held_lines(held),
        **corner_text(corner))


def sweep_job(deck: str, label: str, low: float, high: float, step: float, extra: tuple = ()) -> Job:
    # ngspice adds up its steps and can drop the last point, so the sweep stops a tenth of a step past it
    return make_job(deck, label, {}, f"dc vpad {low:.6g} {high + step / 10:.6g} {step:.6g}",
                    ("v(pad)", "vpad#branch") + extra, "knage.ibis.measure:sweep", node="v(pad)",
                    source="vpad#branch", extra=extra)


def point_jobs(deck: str, label: str, voltages) -> list[Job]:
    return [make_job(deck, label, {"vpin": volts}, "op", ("v(pad)", "vpad#branch"),
                     "knage.ibis.measure:operating_point", node="v(pad)", source="vpad#branch")
            for volts in voltages]


@dataclass
class Planned:
    """One run of the plan: its job, what it is for, and the pin voltages a sweep must return."""
    key: tuple
    job: Job
    what: str
    voltages: np.ndarray | None = None


def locate(engine: Engine, item: Planned, error: RunError) -> IbisError:
    """The error of a failed run; a sweep names the first pin voltage that fails on its own."""
    if item.voltages is None:
        return IbisError(f"{item.what} failed, {error}")
    try:
        engine.run(point_jobs(item.job.deck, item.job.label, item.voltages))
    except RunError as point_error:
        return IbisError(f"{item.what}: sweep point failed, {point_error}")
    return IbisError(f"{item.what}: the sweep failed although every point converged alone ({error})")


def run_planned(engine: Engine, plan: list[Planned]) -> list[dict]:
    """Every run of the plan at once; a failure is run again alone to name it."""
    try:
        results = engine.run([item.job for item in plan])
    except RunError:
        for item in plan:
            try:
                engine.run([item.job])
            except RunError as error:
                raise locate(engine, item, error) from None
        raise
    for item, result in zip(plan, results):
        if item.voltages is None:
            continue
        found = result["voltage"]
        if len(found) != len(item.voltages) or np.max(np.abs(found - item.voltages)) > 1e-6:
            raise IbisError(f"{item.what}: the sweep returned {len(found)} points, not the {len(item.voltages)} "
                            f"from {item.voltages[0]:g} to {item.voltages[-1]:g} V")
    return results


def c2p_transition(kit: Kit, cell: str, header: Header) -> float:
    """The waveforms' input transition: the kit's smallest c2p index at typ, in seconds."""
    from ..corners import corner as find_corner
    index_1, _ = kit_grid(kit, find_corner("typ"), cell)
    return min(index_1) * header.time_unit_seconds


def waveform_deck(cell: str, ports: list[str], netlist: Path, corner: PadCorner, edge: str, fixture: Fixture,
                  ramp: float, step: float) -> str:
    held = {"c2p_en": corner.vdd} if "c2p_en" in ports else {}
    start, end = (0.0, corner.vdd) if edge == "rising" else (corner.vdd, 0.0)
    capacitance = f"{fixture.capacitance:.6g}" if fixture.capacitance else "1e-18"
    return Template(WAVEFORM_DECK.read_text()).substitute(
        cell=cell, edge=edge, netlist=Path(netlist).resolve(), ports=" ".join(ports), held=held_lines(held),
        r_fixture=f"{fixture.resistance:g}", v_fixture=f"{fixture.volts(corner):g}", c_fixture=capacitance,
        c2p_start=f"{start:g}", c2p_end=f"{end:g}", tedge=f"{EDGE_START:.6g}", tend=f"{EDGE_START + ramp:.6g}",
        tstep=f"{step:.6g}", tstop=f"{EDGE_START + WINDOW:.6g}", **corner_text(corner))


def waveform_job(cell: str, ports: list[str], netlist: Path, corner: PadCorner, header: Header, transition: float,
                 step: float, edge: str, fixture: Fixture, measure: str) -> Job:
    """A c2p edge into a fixture, its ramp and threshold from the Liberty header, measured by measure."""
    thresholds = header.thresholds()
    key = "rise" if edge == "rising" else "fall"
    ramp = ramp_time(transition * header.slew_derate_from_library, thresholds, key)
    deck = waveform_deck(cell, ports, netlist, corner, edge, fixture, ramp, step)
    label = f"{measure.rpartition(':')[2]} {cell} {edge} {fixture.label} {corner.name}"
    return make_job(deck, label, {}, f"tran {step:.6g} {EDGE_START + WINDOW:.6g} 0 {step:.6g}",
                    ("time", "v(c2p)", "v(pad)"), measure, input_node="v(c2p)", output_node="v(pad)",
                    threshold=corner.vdd * thresholds[f"input_{key}"] / 100.0, rising=edge == "rising")


def ccomp_deck(cell: str, ports: list[str], netlist: Path, corner: PadCorner, state: str, held: dict) -> str:
    return Template(CCOMP_DECK.read_text()).substitute(
        cell=cell, state=state, netlist=Path(netlist).resolve(), ports=" ".join(ports), held=held_lines(held),
        frequency=f"{CCOMP_FREQUENCY:g}", **corner_text(corner))


def ccomp_states(ports: list[str], vdd: float) -> dict[str, dict[str, float]]:
    """States whose capacitance C_comp can take: each state of the driver, and the bare pad of an input."""
    return driver_states(ports, vdd) or {"off": {}}


# C_comp averages the driven states, or takes the driver off
CCOMP_CHOICES = {"driven": ("high", "low"), "off": ("off",)}


def ccomp_choice(kind: str) -> str:
    """The C_comp states of a pad: driven for an Output pad, whose driver can't be turned off, and the driver off
    on every other pad, which a board also sees as a receiver or a bus load."""
    return "driven" if kind == "Output" else "off"


@dataclass
class Netlists:
    """The netlists of one pad at one corner: DC sweeps and AC keep the kit's diode model."""
    dc: Path
    transient: Path
    clamp_dc: Path | None = None


def plan_corner(kit: Kit, corner: PadCorner, cell: str, netlists: Netlists, header: Header,
                reference_vcc: float) -> tuple[dict, list[Planned]]:
    """Every run of one pad at one corner: sweeps, receiver, C_comp and waveforms."""
    ports, _ = pad_devices(kit, cell)
    kind = model_type(ports)
    where = f"{cell} at {corner.name}"
    data = {"cell": cell, "corner": corner.name, "vcc": corner.iovdd, "vdd": corner.vdd,
            "temperature": corner.temperature, "model_type": kind, "clamp_cell": cell}
    plan = []

    # I-V sweeps of the driver's states and of the clamps
    low, high = sweep_range(corner, reference_vcc)
    voltages = lattice(low, high)
    states = driver_states(ports, corner.vdd)
    tables = {"high": "pullup", "low": "pulldown", "off": "clamp"}
    for state, held in states.items():
        deck = iv_deck(cell, ports, netlists.dc, corner, state, held)
        plan.append(Planned(("sweeps", state), sweep_job(deck, f"ibis_iv {cell} {state} {corner.name}", low, high,
                                                          SWEEP_STEP),
                            f"{where}: {tables[state]} sweep (driver {state})", voltages))
    if "off" not in states:
        if kind != "Input":
            if netlists.clamp_dc is None:
                raise IbisError(f"{where}: no {CLAMP_CELL} netlist to measure the clamps on")
            data["clamp_cell"] = CLAMP_CELL
        clamp_netlist = netlists.dc if kind == "Input" else netlists.clamp_dc
        clamp_ports, _ = pad_devices(kit, data["clamp_cell"])
        deck = iv_deck(data["clamp_cell"], clamp_ports, clamp_netlist, corner, "off", {})
        plan.append(Planned(("sweeps", "off"), sweep_job(deck, f"ibis_iv {data['clamp_cell']} off {corner.name}", low,
                                                          high, SWEEP_STEP),
                            f"{where}: clamp sweep on {data['clamp_cell']}", voltages))

    # Receiver against the pad, driver off
    if "p2c" in ports:
        deck = iv_deck(cell, ports, netlists.dc, corner, "receiver", states.get("off", {}))
        job = sweep_job(deck, f"ibis_receiver {cell} {corner.name}", 0.0, corner.iovdd, RECEIVER_STEP, ("v(p2c)",))
        plan.append(Planned(("receiver",), job, f"{where}: receiver sweep", lattice(0.0, corner.iovdd, RECEIVER_STEP)))

    # C_comp from small-signal runs over the swing
    levels = np.linspace(0.0, corner.iovdd, CCOMP_LEVELS)
    data["ccomp_levels"] = levels.tolist()
    for state, held in ccomp_states(ports, corner.vdd).items():
        deck = ccomp_deck(cell, ports, netlists.dc, corner, state, held)
        for index, level in enumerate(levels):
            job = make_job(deck, f"ibis_ccomp {cell} {state} {corner.name}", {"level": level},
                           f"ac lin 1 {CCOMP_FREQUENCY:g} {CCOMP_FREQUENCY:g}", ("frequency", "vpad#branch"),
                           "knage.extract.measure:small_signal_capacitance", source="vpad#branch")
            plan.append(Planned(("ccomp", state, index), job, f"{where}: C_comp run ({state}) at {level:.4g} V"))

    # Waveforms into the fixtures, from the c2p threshold crossing on
    if "c2p" in ports:
        step = step_seconds("c2p_pad", corner)
        transition = c2p_transition(kit, cell, header)
        data.update(input_transition=transition, step=step, fixtures=[])
        for edge, fixtures in fixtures_of(cell).items():
            for fixture in fixtures:
                job = waveform_job(cell, ports, netlists.transient, corner, header, transition, step, edge, fixture,
                                   "knage.ibis.measure:waveform")
                index = len(data["fixtures"])
                data["fixtures"].append({"edge": edge, "r_fixture": fixture.resistance, "rail": fixture.rail,
                                         "v_fixture": fixture.volts(corner), "c_fixture": fixture.capacitance})
                plan.append(Planned(("waveforms", index), job, f"{where}: {edge} waveform into {fixture.label}"))
    return data, plan


def finish_corner(data: dict, plan: list[Planned], results: list[dict]) -> dict:
    """The corner's runs gathered into its record."""
    data = dict(data, sweeps={}, ccomp={}, waveforms=[])
    ccomp: dict[str, dict[int, float]] = {}
    for item, result in zip(plan, results):
        kind = item.key[0]
        if kind == "sweeps":
            data["sweeps"][item.key[1]] = {"voltage": result["voltage"].tolist(),
                                           "current": result["current"].tolist()}
        elif kind == "receiver":
            data["receiver"] = {"voltage": result["voltage"].tolist(), "p2c": result["v(p2c)"].tolist()}
        elif kind == "ccomp":
            ccomp.setdefault(item.key[1], {})[item.key[2]] = result["capacitance"]
        elif kind == "waveforms":
            data["waveforms"].append(dict(data["fixtures"][item.key[1]], time=result["time"].tolist(),
                                          voltage=result["voltage"].tolist(), before=result["before"]))
    for state, values in ccomp.items():
        data["ccomp"][state] = [values[index] for index in range(len(values))]
    return data
