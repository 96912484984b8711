"""Edge part of simulated stress"""

import math
from collections.abc import Mapping
from pathlib import Path
from string import Template

import numpy as np

from ..corners import corner
from ..decks import DECKS, step_figure, step_seconds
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
from .stress import EdgeExcess, EdgeRun, edge_runs

DECK = DECKS / "edge_stress.sp"
ARC_CLASS = "edge_stress"
FIRST_EDGE = 1e-9

# Hold the stress of every pMOS over the last quarter of each window within the change
# that 0.1 mV of Vsg makes at full gate bias, because a state read before it has settled
# is wrong over the whole window. At the default profile 0.1 mV on a 1.2 V lv gate is
# 30.3 x 0.1 / 1200 = 0.25 % of its stress, or 0.09 % of the mission stress over a 36.5 ns
# window at 5e6 pairs per s, which moves 72 mV by 0.012 mV. The rule is on stress, not on
# node voltage, because the inner node of the NOR's off series stack on the three-state
# pads still moves 10.5 mV in that last quarter, near 0.26 V, where its pMOS carries a
# stress of about 3e-18 against 252 at full gate bias.
SETTLE_V = 1e-4
SETTLE_SHARE = 0.25


def window(cell: str, ramp: float, load: float) -> tuple[float, float]:
    """Time from the first edge to the second, and the stop time, in seconds.

    Both are generous because the settle check fails a window that is too short.
    The 4 mA pad's own pad node takes about 20 ns to settle within 0.1 mV into 5 pF.
    A run without a load, where the board holds or drives the pad, needs no drive strength.
    """
    half = 10e-9 + 6 * ramp
    if load > 0:
        half += 20e-9 * (load / 1e-12) / drive_milliamps(cell)
    stop = FIRST_EDGE + 2 * half
    # Stop on a whole nanosecond, as the c2p deck does, since an odd stop time can leave
    # a last step below ngspice's minimum and abort with "timestep too small".
    return half, (math.ceil(stop / 1e-9) + 1) * 1e-9


# Measurement
def stress_wave(vectors: Mapping, drain: str, gate: str, source: str, thickness_ratio: float) -> np.ndarray:
    """Oxide-field-equivalent stress voltage to the power m/n over time, from the higher diffusion."""
    vsg = np.maximum(vectors[drain], vectors[source]) - vectors[gate]
    return np.maximum(0.0, vsg / thickness_ratio) ** (M / N)


def full_bias_slope(full_volts: float, thickness_ratio: float) -> float:
    """Change of stress per volt of Vsg at full gate bias, in V^(m/n) per V."""
    k = M / N
    return k / thickness_ratio * (full_volts / thickness_ratio) ** (k - 1)


def check_settled(time: np.ndarray, waves: Mapping[str, np.ndarray], slopes: Mapping[str, float], stretches,
                  settle_v: float) -> None:
    """Raise naming every pMOS whose stress moves within a stretch by more than settle_v of Vsg at full bias would.

    The largest move comes first.
    """
    moving = []
    for start, stop in stretches:
        inside = (time >= start) & (time <= stop)
        if not inside.any():
            raise ValueError(f"no time point between {start:.4g} s and {stop:.4g} s to check settling")
        for name, wave in waves.items():
            moved = float(np.ptp(wave[inside])) / slopes[name]
            if moved > settle_v:
                moving.append((moved, name, start, stop))
    if moving:
        listed = "; ".join(f"{name} moves {moved * 1000:.3g} mV between {start * 1e9:.4g} and {stop * 1e9:.4g} ns"
                           for moved, name, start, stop in sorted(moving, reverse=True))
        raise ValueError(f"not settled within the stress of {settle_v * 1000:g} mV at full gate bias: {listed}; "
                         "the edge window is too short")


def excess(vectors: Mapping, input_node: str, rise_level: float, fall_level: float, first_edge: float,
           second_edge: float, end: float, devices: tuple, settle_v: float = SETTLE_V) -> dict:
    """Stress integral of each pMOS over each edge's window less the step model's, in V^(m/n) s.

    devices holds (name, drain, gate, source, thickness ratio, full gate bias in V),
    with vector names for the nodes. The input rises at first_edge and falls at
    second_edge, and each window opens first_edge ahead of its edge, so the rise
    window runs from 0 and the fall window from second_edge - first_edge to end. The
    step model holds the state before an edge until the input crosses its threshold
    level and the state after it from there on. Both states are read from this run at
    the ends of the window, where it has settled and the input is still, so that the
    step model and the integral come from one solution and an offset between two
    solutions is never integrated over the window. Keys are "rise <name>" and
    "fall <name>", and the settled stresses "low <name>" and "high <name>" of the
    input's two states.
    """
    names = [input_node] + sorted({node for _, drain, gate, source, _, _ in devices
                                   for node in (drain, gate, source)})
    missing = [name for name in ["time", *names] if name not in vectors]
    if missing:
        raise ValueError(f"the run saved no vector {', '.join(missing)}")
    time = np.asarray(vectors["time"])
    wave_of = {name: np.asarray(vectors[name]) for name in names}
    middle = second_edge - first_edge
    waves = {name: stress_wave(wave_of, drain, gate, source, ratio) for name, drain, gate, source, ratio, _ in devices}
    slopes = {name: full_bias_slope(full, ratio) for name, _, _, _, ratio, full in devices}

    # Check settling before each reading
    stretches = [(0.0, first_edge), ((1 - SETTLE_SHARE) * middle, middle), (end - SETTLE_SHARE * (end - middle), end)]
    check_settled(time, waves, slopes, stretches, settle_v)

    # Find each edge's threshold crossing
    edges = []
    for edge, start, stop, rising, level in (("rise", 0.0, middle, True, rise_level),
                                             ("fall", middle, end, False, fall_level)):
        edges.append((edge, start, stop, crossing(time, wave_of[input_node], level, rising, start, stop)))

    # Integrate stress less the step model
    results = {}
    for name, wave in waves.items():
        for edge, start, stop, crossed in edges:
            before, after = float(np.interp(start, time, wave)), float(np.interp(stop, time, wave))
            step_model = before * (crossed - start) + after * (stop - crossed)
            results[f"{edge} {name}"] = charge(time, wave, start, stop) - step_model
        results[f"low {name}"] = float(np.interp(0.0, time, wave))
        results[f"high {name}"] = float(np.interp(middle, time, wave))
    return results


# Runs
def edge_job(deck: str, label: str, devices: list[Pmos], vectors: Mapping[str, str],
             thickness_ratios: Mapping[str, float], supplies: Mapping[str, float], levels: tuple[float, float],
             half: float, stop: float, step: float, input_pin: str = "c2p") -> Job:
    """One transient of a pair of edges on the input, measured by excess.

    vectors maps each node of the devices and the input pin to its vector name, and
    supplies each bulk supply to its volts, the full gate bias of its pMOS.
    """
    entries = tuple((device.name, vectors[device.drain], vectors[device.gate], vectors[device.source],
                     float(thickness_ratios[device.kind]), float(supplies[device.supply])) for device in devices)
    save = ("time", vectors[input_pin], *sorted({name for entry in entries for name in entry[1:4]}))
    return make_job(deck, label, {}, f"tran {step:.6g} {stop:.6g} 0 {step:.6g}", save, "knage.ageing.edges:excess",
                    input_node=vectors[input_pin], rise_level=levels[0], fall_level=levels[1], first_edge=FIRST_EDGE,
                    second_edge=FIRST_EDGE + half, end=stop, devices=entries)


def pin_volts(pin: str, level: int, profile: Profile) -> float:
    """A pin's level in volts at the mission supplies: the pad swings to iovdd, the core pins to vdd."""
    return profile.supplies["iovdd" if pin == "pad" else "vdd"] * level


def render(cell: str, ports: list[str], netlist: Path, profile: Profile, run: EdgeRun, ramps: tuple[float, float],
           half: float, stop: float, step: float, load: float) -> str:
    rise, fall = ramps
    second = FIRST_EDGE + half
    condition = run.name.partition(", ")[2]
    held = "\n".join(f"vhold_{pin} {pin} 0 {pin_volts(pin, level, profile):g}" for pin, level in run.held)
    return Template(DECK.read_text()).substitute(
        cell=cell, input=run.input, condition=f", {condition}" if condition else "", netlist=netlist.resolve(),
        temperature=f"{profile.temperature_c:g}", vdd=f"{profile.supplies['vdd']:g}",
        iovdd=f"{profile.supplies['iovdd']:g}", held=f"\n* held pins\n{held}\n" if held else "",
        high=f"{pin_volts(run.input, 1, profile):g}", first_edge=f"{FIRST_EDGE:.9g}",
        rise_end=f"{FIRST_EDGE + rise:.9g}", second_edge=f"{second:.9g}", fall_end=f"{second + fall:.9g}",
        ports=" ".join(ports), load=f"cext pad 0 {load:.9g}\n" if run.loaded else "", tstep=f"{step:.6g}",
        tstop=f"{stop:.9g}")


def run_edges(engine: Engine, kit: Kit, cell: str, profile: Profile, devices: list[Pmos],
              thickness_ratios: Mapping[str, float], build: Path, runs: list[EdgeRun],
              step: float | None = None) -> list[dict[str, float]]:
    """The measurement of excess on each pair of edges of a pad, in one batch.

    Each pair runs at the mission's supplies and temperature on typical models, with
    the profile's input transition on c2p or on the pad, and the profile's load
    where the pad's own driver drives the pad, on the fresh transient netlist.
    """
    if not runs:
        return []
    ports, _ = pad_devices(kit, cell)
    foreign = sorted({pin for run in runs for pin in (run.input, *dict(run.held))} - set(ports))
    if foreign:
        raise AgeingError(f"{cell}: the edge runs drive or hold {', '.join(foreign)}, which are not ports of the cell")
    step = step if step is not None else step_seconds(ARC_CLASS)

    # Shape the inputs
    pins = profile.pins_of(cell)
    thresholds = kit_header(kit, corner("typ")).thresholds()
    ramps = tuple(ramp_time(pins.input_transition_ns * 1e-9, thresholds, edge) for edge in ("rise", "fall"))
    load = pins.load_pf * 1e-12

    # Queue one pair per run
    netlist = write_flat(kit, cell, build / "ageing" / "fresh", transient=True)
    nodes = {node for device in devices for node in (device.drain, device.gate, device.source)}
    jobs = []
    for run in runs:
        half, stop = window(cell, max(ramps), load if run.loaded else 0.0)
        high = pin_volts(run.input, 1, profile)
        levels = (high * thresholds["input_rise"] / 100.0, high * thresholds["input_fall"] / 100.0)
        deck = render(cell, ports, netlist, profile, run, ramps, half, stop, step, load)
        vectors = {node: node_vector(node, ports) for node in nodes | {run.input}}
        jobs.append(edge_job(deck, f"edge_stress {cell} {run.name}", devices, vectors, thickness_ratios,
                             profile.supplies, levels, half, stop, step, run.input))
    return engine.run(jobs, chunk=1)


def check_rates(profile: Profile, cell: str, fastest: float) -> None:
    """Refuse a rate beyond the one at which the step study held the edge step."""
    pins = profile.pins_of(cell)
    for field in ("toggle_rate", "pad_toggle_rate"):
        if getattr(pins, field) > fastest:
            raise AgeingError(f"{profile.path}: {cell} {field} is {getattr(pins, field):g} per s, beyond the "
                              f"{fastest:g} per s at which the edge step study holds its step; run "
                              "knage steps --study edge_stress with a profile at that rate first")


def pad_edges(engine: Engine, kit: Kit, cell: str, profile: Profile, devices: list[Pmos],
              thickness_ratios: Mapping[str, float], build: Path, step: float | None = None) -> list[EdgeExcess]:
    """Excess of every pair of edges that the profile gives the pad, for every pMOS; none for a static pad."""
    ports, _ = pad_devices(kit, cell)
    pins = profile.pins_of(cell)
    runs = edge_runs(cell, ports, pins)

    if step is None and runs:
        check_rates(profile, cell, step_figure(ARC_CLASS, "max_toggle_rate"))
    results = run_edges(engine, kit, cell, profile, devices, thickness_ratios, build, runs, step)
    return [EdgeExcess({device.name: result[f"rise {device.name}"] for device in devices},
                       {device.name: result[f"fall {device.name}"] for device in devices}, run)
            for run, result in zip(runs, results)]
