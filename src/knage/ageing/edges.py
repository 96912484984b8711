"""Edge part of simulated stress"""

import math
from collections.abc import Mapping
from pathlib import Path
from string import Template

import numpy as np

from ..corners import corner
from ..decks import DECKS, step_seconds
from ..extract.c2p import drive_milliamps, ramp_time
from ..extract.measure import charge, crossing
from ..extract.operating import node_vector
from ..kit import Kit, kit_header
from ..netlist.flat import pad_devices, write_flat
from ..spice.engine import Engine, Job, make_job
from . import AgeingError
from .devices import Pmos
from .law import M, N
from .profile import Profile
from .stress import EdgeExcess, pad_kind

DECK = DECKS / "edge_stress.sp"
ARC_CLASS = "edge_stress"
INPUT = "c2p"
FIRST_EDGE = 1e-9

# Hold every saved node within 0.1 mV over the last quarter of each window, because a
# state read before it has settled is wrong over the whole window. At the default profile
# 0.1 mV on a 1.2 V lv gate is 30.3 x 0.1 / 1200 = 0.25 % of its stress, or 0.09 % of the
# mission stress over a 36.5 ns window at 5e6 pairs per s, which moves 72 mV by 0.012 mV.
SETTLE_V = 1e-4
SETTLE_SHARE = 0.25


def window(cell: str, ramp: float, load: float) -> tuple[float, float]:
    """Time from the first edge to the second, and the stop time, in seconds.

    Both are generous because the settle check fails a window that is too short.
    The 4 mA pad's own pad node takes about 20 ns to settle within 0.1 mV into 5 pF.
    """
    half = 10e-9 + 6 * ramp + 20e-9 * (load / 1e-12) / drive_milliamps(cell)
    stop = FIRST_EDGE + 2 * half
    # Stop on a whole nanosecond, as the c2p deck does, since an odd stop time can leave
    # a last step below ngspice's minimum and abort with "timestep too small".
    return half, (math.ceil(stop / 1e-9) + 1) * 1e-9


# Measurement
def stress_wave(vectors: Mapping, drain: str, gate: str, source: str, thickness_ratio: float) -> np.ndarray:
    """Oxide-field-equivalent stress voltage to the power m/n over time, from the higher diffusion."""
    vsg = np.maximum(vectors[drain], vectors[source]) - vectors[gate]
    return np.maximum(0.0, vsg / thickness_ratio) ** (M / N)


def check_settled(time: np.ndarray, vectors: Mapping, names, stretches, settle_v: float) -> None:
    """Raise naming every node that moves by more than settle_v within a stretch, the largest move first."""
    moving = []
    for start, stop in stretches:
        inside = (time >= start) & (time <= stop)
        if not inside.any():
            raise ValueError(f"no time point between {start:.4g} s and {stop:.4g} s to check settling")
        for name in names:
            moved = float(np.ptp(vectors[name][inside]))
            if moved > settle_v:
                moving.append((moved, name, start, stop))
    if moving:
        listed = "; ".join(f"{name} moves {moved * 1000:.3g} mV between {start * 1e9:.4g} and {stop * 1e9:.4g} ns"
                           for moved, name, start, stop in sorted(moving, reverse=True))
        raise ValueError(f"not settled within {settle_v * 1000:g} mV: {listed}; the edge window is too short")


def excess(vectors: Mapping, input_node: str, rise_level: float, fall_level: float, first_edge: float,
           second_edge: float, end: float, devices: tuple, settle_v: float = SETTLE_V) -> dict:
    """Stress integral of each pMOS over each edge's window less the step model's, in V^(m/n) s.

    devices holds (name, drain, gate, source, thickness ratio), with vector names for
    the nodes. The input rises at first_edge and falls at second_edge, and each window
    opens first_edge ahead of its edge, so the rise window runs from 0 and the fall
    window from second_edge - first_edge to end. The step model holds the state before
    an edge until the input crosses its threshold level and the state after it from
    there on. Both states are read from this run at the ends of the window, where it
    has settled and the input is still, so that the step model and the integral come
    from one solution and an offset between two solutions is never integrated over
    the window. Keys are "rise <name>" and "fall <name>", and the settled stresses
    "low <name>" and "high <name>" of the input's two states.
    """
    names = [input_node] + sorted({node for _, drain, gate, source, _ in devices for node in (drain, gate, source)})
    missing = [name for name in ["time", *names] if name not in vectors]
    if missing:
        raise ValueError(f"the run saved no vector {', '.join(missing)}")
    time = np.asarray(vectors["time"])
    wave_of = {name: np.asarray(vectors[name]) for name in names}
    middle = second_edge - first_edge

    # Check settling before each reading
    stretches = [(0.0, first_edge), ((1 - SETTLE_SHARE) * middle, middle), (end - SETTLE_SHARE * (end - middle), end)]
    check_settled(time, wave_of, names, stretches, settle_v)

    # Find each edge's threshold crossing
    edges = []
    for edge, start, stop, rising, level in (("rise", 0.0, middle, True, rise_level),
                                             ("fall", middle, end, False, fall_level)):
        edges.append((edge, start, stop, crossing(time, wave_of[input_node], level, rising, start, stop)))

    # Integrate stress less the step model
    results = {}
    for name, drain, gate, source, ratio in devices:
        wave = stress_wave(wave_of, drain, gate, source, ratio)
        for edge, start, stop, crossed in edges:
            before, after = float(np.interp(start, time, wave)), float(np.interp(stop, time, wave))
            step_model = before * (crossed - start) + after * (stop - crossed)
            results[f"{edge} {name}"] = charge(time, wave, start, stop) - step_model
        results[f"low {name}"] = float(np.interp(0.0, time, wave))
        results[f"high {name}"] = float(np.interp(middle, time, wave))
    return results


# Runs
def edge_job(deck: str, label: str, devices: list[Pmos], vectors: Mapping[str, str],
             thickness_ratios: Mapping[str, float], levels: tuple[float, float], half: float, stop: float,
             step: float) -> Job:
    """One transient of a pair of edges on the input, measured by excess.

    vectors maps each node of the devices and the input node c2p to its vector name.
    """
    entries = tuple((device.name, vectors[device.drain], vectors[device.gate], vectors[device.source],
                     float(thickness_ratios[device.kind])) for device in devices)
    save = ("time", vectors[INPUT], *sorted({name for entry in entries for name in entry[1:4]}))
    return make_job(deck, label, {}, f"tran {step:.6g} {stop:.6g} 0 {step:.6g}", save, "knage.ageing.edges:excess",
                    input_node=vectors[INPUT], rise_level=levels[0], fall_level=levels[1], first_edge=FIRST_EDGE,
                    second_edge=FIRST_EDGE + half, end=stop, devices=entries)


def unfit(cell: str, ports: list[str]) -> str | None:
    """Why the edge run does not fit a pad, or None where it does."""
    kind = pad_kind(cell, ports)
    if kind == "output":
        return None
    return (f"{cell}: the edge run of simulated stress is built for Output pads, where c2p drives the pad, and this "
            f"is {'a three-state or I/O' if kind == 'three_state' else 'an input'} pad")


def render(cell: str, ports: list[str], netlist: Path, profile: Profile, ramps: tuple[float, float], half: float,
           stop: float, step: float, load: float) -> str:
    rise, fall = ramps
    vdd = profile.supplies["vdd"]
    second = FIRST_EDGE + half
    return Template(DECK.read_text()).substitute(
        cell=cell, netlist=netlist.resolve(), temperature=f"{profile.temperature_c:g}", vdd=f"{vdd:g}",
        iovdd=f"{profile.supplies['iovdd']:g}", first_edge=f"{FIRST_EDGE:.9g}", rise_end=f"{FIRST_EDGE + rise:.9g}",
        second_edge=f"{second:.9g}", fall_end=f"{second + fall:.9g}", ports=" ".join(ports), cext=f"{load:.9g}",
        tstep=f"{step:.6g}", tstop=f"{stop:.9g}")


def run_pad(engine: Engine, kit: Kit, cell: str, profile: Profile, devices: list[Pmos],
            thickness_ratios: Mapping[str, float], build: Path, step: float | None = None) -> dict[str, float]:
    """The measurement of excess on one simulated pair of c2p edges of an Output pad.

    The pair runs at the mission's supplies and temperature on typical models, with the
    profile's input transition and load, on the fresh transient netlist.
    """
    ports, _ = pad_devices(kit, cell)
    reason = unfit(cell, ports)
    if reason:
        raise AgeingError(reason)
    step = step if step is not None else step_seconds(ARC_CLASS)

    # Shape input and window
    pins = profile.pins_of(cell)
    thresholds = kit_header(kit, corner("typ")).thresholds()
    ramps = tuple(ramp_time(pins.input_transition_ns * 1e-9, thresholds, edge) for edge in ("rise", "fall"))
    load = pins.load_pf * 1e-12
    half, stop = window(cell, max(ramps), load)
    vdd = profile.supplies["vdd"]
    levels = (vdd * thresholds["input_rise"] / 100.0, vdd * thresholds["input_fall"] / 100.0)

    # Run the pair
    netlist = write_flat(kit, cell, build / "ageing" / "fresh", transient=True)
    deck = render(cell, ports, netlist, profile, ramps, half, stop, step, load)
    nodes = {INPUT} | {node for device in devices for node in (device.drain, device.gate, device.source)}
    vectors = {node: node_vector(node, ports) for node in nodes}
    job = edge_job(deck, f"edge_stress {cell}", devices, vectors, thickness_ratios, levels, half, stop, step)
    return engine.run([job], chunk=1)[0]


def pad_edges(engine: Engine, kit: Kit, cell: str, profile: Profile, devices: list[Pmos],
              thickness_ratios: Mapping[str, float], build: Path, step: float | None = None) -> EdgeExcess:
    """Excess of one pair of c2p edges for every pMOS of an Output pad."""
    result = run_pad(engine, kit, cell, profile, devices, thickness_ratios, build, step)
    return EdgeExcess({device.name: result[f"rise {device.name}"] for device in devices},
                      {device.name: result[f"fall {device.name}"] for device in devices})


def edge_part(engine: Engine, kit: Kit, cell: str, ports: list[str], profile: Profile, devices: list[Pmos],
              thickness_ratios: Mapping[str, float], build: Path) -> EdgeExcess | None:
    """The edge part that simulated stress adds, None for a static pin, or the reason a pad has none."""
    if profile.pins_of(cell).toggle_rate == 0:
        return None
    reason = unfit(cell, ports)
    if reason:
        return EdgeExcess({}, {}, reason)
    return pad_edges(engine, kit, cell, profile, devices, thickness_ratios, build)
