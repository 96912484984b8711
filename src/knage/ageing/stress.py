"""Static states and pMOS stress"""

from collections.abc import Mapping, Sequence
from dataclasses import dataclass

from . import AgeingError
from .devices import Pmos
from .law import M, N, effective_time, raw_shift, stress_term, threshold_shift
from .profile import MODES, PinProfile, Profile

# Count a pMOS as on in a static state when its stress voltage exceeds 0.1 V.
# The value is kept low on purpose. The inner pMOS of an off series stack can
# see about 0.2 V between its floating inner node and its gate, and counting it
# as on errs toward the longer on-time in duty-cycle mode.
ON_THRESHOLD_V = 0.1

WEIGHT_TOLERANCE = 1e-9


@dataclass(frozen=True)
class StaticState:
    """Input levels of one static state; None leaves a source out (pad None: the pad is free)."""
    name: str
    weight: float
    c2p: int | None
    c2p_en: int | None
    pad: int | None


@dataclass(frozen=True)
class DeviceShift:
    """Shift of one pMOS in one mode.

    stress is the time average of the oxide-field-equivalent voltage to the power m/n,
    and mission_vsg the constant source-to-gate voltage that gives it over the whole mission.
    edge_stress is the part of stress that the edges add in simulated mode.
    """
    device: Pmos
    mode: str
    on_fraction: float
    stress: float
    mission_vsg: float
    raw_mv: float
    shift_mv: float
    edge_stress: float = 0.0


@dataclass(frozen=True)
class EdgeRun:
    """One simulated pair of edges on an input pin, the other pins held at a level.

    weight is the share of the input's toggles that come while the held pins sit
    at these levels. held maps a pin to its level, 1 or 0.
    """
    name: str
    input: str
    weight: float
    held: tuple[tuple[str, int], ...] = ()

    @property
    def loaded(self) -> bool:
        """Whether the pad's own driver drives the pad into the profile's load."""
        return self.input != "pad" and "pad" not in dict(self.held)


C2P_EDGES = EdgeRun("c2p edges", "c2p", 1.0)
RATE_FIELDS = {"c2p": "toggle_rate", "pad": "pad_toggle_rate"}


@dataclass(frozen=True)
class EdgeExcess:
    """Stress integral of one simulated pair of edges above the step model's, per pMOS, in V^(m/n) s."""
    rise: Mapping[str, float]
    fall: Mapping[str, float]
    run: EdgeRun = C2P_EDGES

    def pair(self, cell: str, device: str) -> float:
        if device not in self.rise or device not in self.fall:
            raise AgeingError(f"{cell}: the edge run of {self.run.name} gives no excess for pMOS {device}")
        return self.rise[device] + self.fall[device]


def pad_kind(cell: str, ports: list[str]) -> str:
    if "c2p" in ports and "c2p_en" in ports:
        return "three_state"
    if "c2p" in ports:
        return "output"
    if "p2c" in ports and "pad" in ports:
        return "input"
    raise AgeingError(f"{cell}: ports {' '.join(ports)} hold neither c2p nor p2c, so the cell has no static states")


def static_states(cell: str, ports: list[str], pins: PinProfile) -> list[StaticState]:
    """Static states of a pad with their share of the mission, leaving out states of zero weight."""
    kind = pad_kind(cell, ports)
    high, pad_high = pins.high_duty, pins.pad_high_duty
    enable = 1.0 if kind == "output" else pins.enable_duty
    en = None if kind == "output" else 1
    states = []

    # Add the driven states
    if kind != "input":
        states += [StaticState("c2p high", enable * high, 1, en, None),
                   StaticState("c2p low", enable * (1 - high), 0, en, None)]

    # Add the states with the driver off and the board holding the pad
    if kind == "three_state":
        off = 1 - enable
        states += [StaticState("driver off, c2p high, pad high", off * high * pad_high, 1, 0, 1),
                   StaticState("driver off, c2p high, pad low", off * high * (1 - pad_high), 1, 0, 0),
                   StaticState("driver off, c2p low, pad high", off * (1 - high) * pad_high, 0, 0, 1),
                   StaticState("driver off, c2p low, pad low", off * (1 - high) * (1 - pad_high), 0, 0, 0)]
    if kind == "input":
        states += [StaticState("pad high", pad_high, None, None, 1),
                   StaticState("pad low", 1 - pad_high, None, None, 0)]

    return [state for state in states if state.weight > 0]


def toggle_rate(pins: PinProfile, pin: str) -> float:
    return getattr(pins, RATE_FIELDS[pin])


def edge_runs(cell: str, ports: list[str], pins: PinProfile) -> list[EdgeRun]:
    """Pairs of edges that the pad's toggling pins add, leaving out runs of zero weight or zero toggle rate.

    c2p toggles with the driver on and, since it keeps its duty, with the driver off.
    The board toggles the pad wherever it holds the pad in a static state.
    """
    kind = pad_kind(cell, ports)
    high, pad_high = pins.high_duty, pins.pad_high_duty
    runs = []

    # Add the c2p edges
    if kind == "output":
        runs.append(C2P_EDGES)
    if kind == "three_state":
        on, off = pins.enable_duty, 1 - pins.enable_duty
        runs += [EdgeRun("c2p edges, driver on", "c2p", on, (("c2p_en", 1),)),
                 EdgeRun("c2p edges, driver off, pad high", "c2p", off * pad_high, (("c2p_en", 0), ("pad", 1))),
                 EdgeRun("c2p edges, driver off, pad low", "c2p", off * (1 - pad_high), (("c2p_en", 0), ("pad", 0)))]

        # Add the board's pad edges
        runs += [EdgeRun("pad edges, driver off, c2p high", "pad", off * high, (("c2p", 1), ("c2p_en", 0))),
                 EdgeRun("pad edges, driver off, c2p low", "pad", off * (1 - high), (("c2p", 0), ("c2p_en", 0)))]
    if kind == "input":
        runs.append(EdgeRun("pad edges", "pad", 1.0))

    return [run for run in runs if run.weight > 0 and toggle_rate(pins, run.input) > 0]


def stress_voltage(device: Pmos, voltages: Mapping[str, float]) -> float:
    """Higher diffusion minus gate, clipped at zero."""
    # Take the higher diffusion as the source, because the kit draws some driver fingers with drain and source swapped
    try:
        diffusion = max(voltages[device.drain], voltages[device.source])
        gate = voltages[device.gate]
    except KeyError as error:
        raise AgeingError(f"pMOS {device.name}: no voltage for node {error.args[0]}") from None
    return max(0.0, diffusion - gate)


def on_fraction(device: Pmos, points: Mapping[StaticState, Mapping[str, float]]) -> float:
    return sum(state.weight for state, voltages in points.items() if stress_voltage(device, voltages) > ON_THRESHOLD_V)


def check_points(cell: str, points: Mapping[StaticState, Mapping[str, float]] | None) -> None:
    if not points:
        raise AgeingError(f"{cell}: no static operating points given")
    total = sum(state.weight for state in points)
    if abs(total - 1.0) > WEIGHT_TOLERANCE:
        raise AgeingError(f"{cell}: static states weigh {total:.12g} in all, not 1")


def device_shift(device: Pmos, mode: str, profile: Profile, thickness_ratio: float, effective_time_s: float,
                 points: Mapping[StaticState, Mapping[str, float]] | None = None,
                 edge_stress: float = 0.0) -> DeviceShift:
    supply = profile.supplies[device.supply]
    full_bias = stress_term(supply, thickness_ratio)

    # Weigh the stress of the chosen mode
    if mode == "worst_case":
        fraction = 1.0
        stress = full_bias
    elif mode == "duty_cycle":
        fraction = on_fraction(device, points)
        stress = fraction * full_bias
    else:
        fraction = on_fraction(device, points)
        stress = sum(state.weight * stress_term(stress_voltage(device, voltages), thickness_ratio)
                     for state, voltages in points.items()) + edge_stress

    # A negative stress means toggles come faster than the pad settles, where the step model no longer holds
    if stress < 0:
        raise AgeingError(f"pMOS {device.name}: the edge part {edge_stress:.6g} takes the stress below zero "
                          f"({stress:.6g}); the toggle rate leaves the pad no time to settle between edges")

    # Convert to shifts in mV
    raw = raw_shift(effective_time_s, stress)
    shift = threshold_shift(effective_time_s, stress, thickness_ratio)
    mission_vsg = thickness_ratio * stress ** (N / M)
    return DeviceShift(device, mode, fraction, stress, mission_vsg, 1000.0 * raw, 1000.0 * shift, edge_stress)


def pad_shifts(cell: str, devices: list[Pmos], profile: Profile, thickness_ratios: Mapping[str, float],
               points: Mapping[StaticState, Mapping[str, float]] | None = None,
               mode: str | None = None, edges: EdgeExcess | Sequence[EdgeExcess] | None = None) -> list[DeviceShift]:
    """Shift of every pMOS of a pad; points maps each static state to its DC node voltages.

    In simulated mode each pair of edges adds half its input's toggle rate times its
    weight times its excess, so that each toggle counts one edge and no time twice.
    """
    mode = mode or profile.mode
    if mode not in MODES:
        raise AgeingError(f"{cell}: mode {mode!r} is not one of {', '.join(MODES)}")

    # Add the toggling pins' edges
    pins = profile.pins_of(cell)
    edge_stress = {device.name: 0.0 for device in devices}
    if mode == "simulated" and edges is None:
        for pin in RATE_FIELDS:
            rate = toggle_rate(pins, pin)
            if rate > 0:
                rate_name = "a toggle rate" if pin == "c2p" else "a pad toggle rate"
                raise AgeingError(f"{cell}: simulated stress at {rate_name} of {rate:g} per s needs the edge "
                                  "part, and no edge run was given")
    if mode == "simulated" and edges is not None:
        for part in [edges] if isinstance(edges, EdgeExcess) else edges:
            rate = toggle_rate(pins, part.run.input)
            if rate == 0:
                continue
            for device in devices:
                edge_stress[device.name] += rate / 2.0 * part.run.weight * part.pair(cell, device.name)

    if mode != "worst_case":
        check_points(cell, points)
    effective_time_s = effective_time(profile.years, profile.temperature_c, profile.activation_energy_mev)
    return [device_shift(device, mode, profile, thickness_ratios[device.kind], effective_time_s, points,
                         edge_stress[device.name])
            for device in devices]
