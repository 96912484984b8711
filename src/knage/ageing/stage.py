"""Ageing stage: per-device shifts and the aged netlists"""

import csv
from dataclasses import dataclass
from pathlib import Path

from ..corners import PadCorner
from ..decks import PROJECT
from ..extract.operating import operating_points
from ..kit import Kit
from ..netlist.aged import check_aged_pad, write_aged
from ..netlist.flat import pad_devices, write_flat
from ..spice.engine import Engine
from . import AgeingError
from .devices import Pmos, pmos_devices
from .edges import pad_edges
from .oxide import thickness_ratios
from .profile import MODES, Profile
from .stress import DeviceShift, EdgeExcess, StaticState, pad_shifts, static_states

NO_AGEING_DATA = ("The kit ships no ageing data. Every shift comes from the power law of the ageing-challenges "
                  "paper with its stated coefficients, fitted on another process.")
SPECIFIED_PADS = ("sg13g2_IOPadOut4mA", "sg13g2_IOPadOut30mA", "sg13g2_IOPadTriOut16mA", "sg13g2_IOPadInOut4mA",
                  "sg13g2_IOPadInOut30mA", "sg13g2_IOPadIn")


@dataclass
class PadAgeing:
    cell: str
    profile: Profile
    mode: str
    states: list[StaticState]
    shifts: list[DeviceShift]
    modes: dict[str, list[DeviceShift] | str]
    netlists: dict[str, Path]


def held_pins(state: StaticState, vdd: float, iovdd: float) -> dict[str, float]:
    """Voltages of the pins that a static state holds, at the mission supplies."""
    held = {}
    if state.c2p is not None:
        held["c2p"] = vdd * state.c2p
    if state.c2p_en is not None:
        held["c2p_en"] = vdd * state.c2p_en
    if state.pad is not None:
        held["pad"] = iovdd * state.pad
    return held


def state_points(engine: Engine, kit: Kit, cell: str, profile: Profile, states: list[StaticState],
                 devices: list[Pmos], build: Path) -> dict[StaticState, dict[str, float]]:
    """DC node voltages of every static state at the mission's supplies and temperature, on typical models."""
    ports, _ = pad_devices(kit, cell)
    netlist = write_flat(kit, cell, build / "ageing" / "fresh", transient=False)
    vdd, iovdd = profile.supplies["vdd"], profile.supplies["iovdd"]
    nodes = {node for device in devices for node in (device.drain, device.gate, device.source, device.bulk)}
    held = {state.name: held_pins(state, vdd, iovdd) for state in states}
    points = operating_points(engine, cell, ports, netlist, held, nodes, vdd, iovdd, profile.temperature_c)
    return {state: points[state.name] for state in states}


def every_mode(cell: str, devices: list[Pmos], profile: Profile, ratios, points,
               edges: list[EdgeExcess] | None = None) -> dict[str, list[DeviceShift] | str]:
    """Shifts of every mode, or the reason a mode can't be given."""
    figures = {}
    for mode in MODES:
        try:
            figures[mode] = pad_shifts(cell, devices, profile, ratios, points, mode, edges)
        except AgeingError as error:
            figures[mode] = str(error)
    return figures


def age_pad(engine: Engine, kit: Kit, profile: Profile, cell: str, build: Path, corners: list[PadCorner],
            mode: str | None = None) -> PadAgeing:
    """Shift every pMOS of a pad once, and age every corner's twin with that one set."""
    mode = mode or profile.mode
    ports, flat = pad_devices(kit, cell)
    devices = pmos_devices(cell, flat)
    states = static_states(cell, ports, profile.pins_of(cell))
    points = state_points(engine, kit, cell, profile, states, devices, build)
    ratios = thickness_ratios(kit)
    edges = pad_edges(engine, kit, cell, profile, devices, ratios, build)
    shifts = pad_shifts(cell, devices, profile, ratios, points, mode, edges)
    mapping = {shift.device.name: shift.shift_mv / 1000.0 for shift in shifts}

    # Write and check the aged netlists
    netlists = {}
    for corner in corners:
        for transient in (False, True):
            netlists[corner.name] = write_aged(kit, cell, mapping, build, corner.fresh, transient=transient)
            check_aged_pad(kit, netlists[corner.name], cell)
    return PadAgeing(cell, profile, mode, states, shifts, every_mode(cell, devices, profile, ratios, points, edges),
                     netlists)


def shown(path: Path) -> str:
    """A path as the reports print it, relative to the project where it lies inside."""
    resolved = Path(path).resolve()
    return str(resolved.relative_to(PROJECT)) if resolved.is_relative_to(PROJECT) else str(path)


def notes(ageing: PadAgeing) -> list[str]:
    profile = ageing.profile
    lines = [NO_AGEING_DATA,
             f"Profile {shown(profile.path)}: {profile.years:g} years at {profile.temperature_c:g} C, vdd "
             f"{profile.supplies['vdd']:g} V, iovdd {profile.supplies['iovdd']:g} V, "
             f"{profile.activation_energy_mev:g} meV; mode {ageing.mode}."]
    if profile.extrapolation:
        lines.append(f"Flag: {profile.extrapolation}.")
    return lines


def write_report(ageing: PadAgeing, reports: Path) -> Path:
    """Per-device CSV, its notes as leading comment lines."""
    path = reports / f"ageing_{ageing.cell}.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        for line in notes(ageing):
            handle.write(f"# {line}\n")
        for mode, figures in ageing.modes.items():
            if isinstance(figures, str):
                handle.write(f"# {mode} mode not given: {figures}\n")
        writer = csv.writer(handle)
        mode_columns = [mode for mode, figures in ageing.modes.items() if not isinstance(figures, str)]
        writer.writerow(["device", "kind", "bulk", "mode", "on_fraction", "stress", "mission_vsg_v", "raw_mv",
                         "shift_mv"] + [f"{mode}_mv" for mode in mode_columns])
        for index, shift in enumerate(ageing.shifts):
            device = shift.device
            writer.writerow([device.name, device.kind, device.bulk, shift.mode, f"{shift.on_fraction:.6g}",
                             f"{shift.stress:.6g}", f"{shift.mission_vsg:.6g}", f"{shift.raw_mv:.6g}",
                             f"{shift.shift_mv:.6g}"]
                            + [f"{ageing.modes[mode][index].shift_mv:.6g}" for mode in mode_columns])
    return path


def summary(ageings: list[PadAgeing], command: str) -> str:
    """Short Markdown summary of the shifts by cell, kind and bulk supply."""
    lines = ["# Ageing summary", "", f"Generated by `{command}`; do not edit.", ""]
    lines += notes(ageings[0]) + [""]
    lines += ["| cell | kind | bulk | devices | shift min (mV) | shift max (mV) | worst case (mV) |",
              "| --- | --- | --- | --- | --- | --- | --- |"]
    for ageing in ageings:
        groups: dict[tuple[str, str], list[int]] = {}
        for index, shift in enumerate(ageing.shifts):
            groups.setdefault((shift.device.kind, shift.device.bulk), []).append(index)
        for (kind, bulk), indices in sorted(groups.items()):
            figures = [ageing.shifts[index].shift_mv for index in indices]
            worst = ageing.modes["worst_case"]
            worst_text = (f"{max(worst[index].shift_mv for index in indices):.2f}" if not isinstance(worst, str)
                          else "not given")
            lines.append(f"| {ageing.cell} | {kind} | {bulk} | {len(indices)} | {min(figures):.2f} | "
                         f"{max(figures):.2f} | {worst_text} |")
    return "\n".join(lines) + "\n"
