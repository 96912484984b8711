"""Transistor groups behind faster aged arcs"""

from __future__ import annotations

import math
from collections.abc import Callable, Mapping, Sequence
from dataclasses import dataclass
from pathlib import Path

from ..corners import PadCorner
from ..decks import step_seconds
from ..extract.arcs import ARCS
from ..extract.c2p import TABLES, Point
from ..kit import Kit
from ..liberty.model import Header
from ..netlist.aged import check_aged_pad, write_aged
from ..netlist.flat import pad_devices, write_flat
from ..spice.engine import Engine
from . import AgeingError
from .devices import Pmos, pmos_devices

# Two pMOS on one gate net fall in one group when their shifts differ by 0.1 mV or
# less, a fifth of the 0.5 mV bound of the shift-in-mV check. The fingers of a driver
# then stay one group when their stress differs slightly.
SHIFT_TOLERANCE_V = 1e-4


class AttributionError(AgeingError):
    """A faster aged arc whose transistor group can't be named."""


@dataclass(frozen=True)
class Speedup:
    """An aged table point below the fresh one; arc is the name of the arc in the arc registry."""
    cell: str
    arc: str
    table: str
    slew: float
    load: float
    fresh: float
    aged: float

    @property
    def speedup(self) -> float:
        return self.fresh - self.aged


@dataclass(frozen=True)
class Group:
    """pMOS of one cell that share a gate net and, within the tolerance, one shift."""
    cell: str
    name: str
    gate: str
    shifts: tuple[tuple[str, float], ...]

    @property
    def transistors(self) -> tuple[str, ...]:
        return tuple(name for name, _ in self.shifts)

    def shift_text(self) -> str:
        low = f"{min(volts for _, volts in self.shifts) * 1000.0:.2f}"
        high = f"{max(volts for _, volts in self.shifts) * 1000.0:.2f}"
        return low if low == high else f"{low} to {high}"


@dataclass(frozen=True)
class Effect:
    """One group's shift alone at the point: the table's figure and its speed-up on fresh."""
    group: Group
    figure: float
    speedup: float


@dataclass(frozen=True)
class Attribution:
    """The named group of one faster arc, at the arc's point of largest speed-up."""
    point: Speedup
    noise: float
    fresh: float
    effects: tuple[Effect, ...]
    named: Effect
    time_unit_ps: float


def device_groups(cell: str, devices: Sequence[Pmos], shifts: Mapping[str, float],
                  tolerance: float = SHIFT_TOLERANCE_V) -> list[Group]:
    """Groups of the shifted pMOS of a cell, in netlist order; shifts in volts by device name."""
    # Check the shifts
    names = {device.name for device in devices}
    problems = [f"{name} is not a pMOS of the cell" for name in shifts if name not in names]
    for device in devices:
        volts = shifts.get(device.name)
        if volts is None:
            problems.append(f"{device.name} has no shift")
        elif isinstance(volts, bool) or not isinstance(volts, (int, float)) or not math.isfinite(volts):
            problems.append(f"{device.name} has the shift {volts!r}, not a finite number of volts")
        elif volts < 0:
            problems.append(f"{device.name} has the negative shift {volts!r} V")
    if problems:
        raise AttributionError(f"{cell}: shifts don't fit the pMOS of the cell\n" + "\n".join(problems))

    # Leave out unshifted pMOS, whose group alone would be the fresh netlist
    order = {device.name: index for index, device in enumerate(devices)}
    by_gate: dict[str, list[Pmos]] = {}
    for device in devices:
        if shifts[device.name] > 0:
            by_gate.setdefault(device.gate, []).append(device)

    # Split gate nets by shift
    found = []
    for gate, members in by_gate.items():
        members = sorted(members, key=lambda device: (shifts[device.name], order[device.name]))
        clusters = [[members[0]]]
        for device in members[1:]:
            if shifts[device.name] - shifts[clusters[-1][0].name] > tolerance:
                clusters.append([])
            clusters[-1].append(device)
        for cluster in clusters:
            name = gate if len(clusters) == 1 else f"{gate} at {shifts[cluster[0].name] * 1000.0:.2f} mV"
            cluster.sort(key=lambda device: order[device.name])
            found.append(Group(cell, name, gate, tuple((device.name, float(shifts[device.name]))
                                                       for device in cluster)))
    return sorted(found, key=lambda group: order[group.transistors[0]])


def pad_groups(kit: Kit, cell: str, shifts: Mapping[str, float]) -> list[Group]:
    _, flat = pad_devices(kit, cell)
    return device_groups(cell, pmos_devices(cell, flat), shifts)


def alone(group: Group, pmos: Sequence[str]) -> dict[str, float]:
    """Shift mapping that holds the group's own shifts and 0 V on every other pMOS."""
    mapping = {name: 0.0 for name in pmos}
    missing = [name for name in group.transistors if name not in mapping]
    if missing:
        raise AttributionError(f"{group.cell}: group {group.name} holds {', '.join(missing)}, not a pMOS of the cell")
    mapping.update(group.shifts)
    return mapping


def noise_of(point: Speedup, noises: Mapping[str, float]) -> float:
    """The step study's noise of the point's arc, in library time units."""
    if point.arc not in noises:
        raise AttributionError(f"{where(point)}: no step noise given for arc {point.arc!r}")
    noise = noises[point.arc]
    if isinstance(noise, bool) or not isinstance(noise, (int, float)) or not math.isfinite(noise) or noise < 0:
        raise AttributionError(f"{point.arc}: noise {noise!r} is not a finite, non-negative delay")
    return float(noise)


def worst_points(speedups: Sequence[Speedup], noises: Mapping[str, float]) -> list[Speedup]:
    """Point of largest speed-up of every faster arc (cell, arc and table), in the order first met.

    noises maps each arc name to the step study's noise of its class.
    """
    worst: dict[tuple[str, str, str], Speedup] = {}
    for item in speedups:
        figures = (item.slew, item.load, item.fresh, item.aged)
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in figures):
            raise AttributionError(f"{item.cell} {item.arc} {item.table}: slew {item.slew!r}, load {item.load!r}, "
                                   f"fresh {item.fresh!r} and aged {item.aged!r} are not all finite numbers")
        if item.arc not in ARCS:
            raise AttributionError(f"{where(item)}: arc {item.arc!r} is not one of {', '.join(ARCS)}")
        if item.table not in TABLES:
            raise AttributionError(f"{where(item)}: table {item.table!r} is not one of {', '.join(TABLES)}")
        noise = noise_of(item, noises)
        if item.speedup <= noise:
            raise AttributionError(f"{where(item)}: aged {item.aged:g} is not faster than fresh {item.fresh:g} "
                                   f"beyond the noise of {noise:g}")
        key = (item.cell, item.arc, item.table)
        if key not in worst or item.speedup > worst[key].speedup:
            worst[key] = item
    return list(worst.values())


def run_bound(groups: int, arcs: int, points: int) -> int:
    """Most point runs of one cell: each group once per faster arc, plus one fresh run per point.

    A point run of a c2p arc is two ngspice runs, one for each edge.
    """
    return groups * arcs + points


def check_runs(cell: str, runs: int, groups: int, arcs: int, points: int) -> None:
    """Fail past the bound. arcs counts the faster tables, and points the distinct arc and grid points among them."""
    bound = run_bound(groups, arcs, points)
    if runs > bound:
        raise AttributionError(f"{cell}: {runs} runs, above the bound of {bound} ({groups} groups times "
                               f"{arcs} faster arcs, plus {points} fresh runs)")


def where(point: Speedup) -> str:
    return f"{point.cell} {point.arc} {point.table} at {point.slew:g} ns, {point.load:g} pF"


def name_group(point: Speedup, groups: Sequence[Group], measure: Callable[[Group | None], float], noise: float,
               time_unit_ps: float) -> Attribution:
    """Measure the fresh figure (group None) and each group alone at the point, and name the largest speed-up."""
    if not groups:
        raise AttributionError(f"{where(point)}: the cell has no shifted pMOS group")

    # Measure fresh against the table
    fresh = figure(measure(None), point, "the fresh netlist")
    if abs(fresh - point.fresh) > noise:
        raise AttributionError(f"{where(point)}: the fresh run gives "
                               f"{fresh * time_unit_ps:.2f} ps where the fresh table holds "
                               f"{point.fresh * time_unit_ps:.2f} ps, beyond the noise of "
                               f"{noise * time_unit_ps:.2f} ps, so the runs don't match the tables")

    # Measure each group alone
    effects = []
    for group in groups:
        value = figure(measure(group), point, f"group {group.name}")
        effects.append(Effect(group, value, fresh - value))

    # Pick the largest speed-up
    named = max(effects, key=lambda effect: effect.speedup)
    return Attribution(point, noise, fresh, tuple(effects), named, time_unit_ps)


def figure(value, point: Speedup, source: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise AttributionError(f"{where(point)}: {source} gives {value!r}, not a finite figure")
    return float(value)


def attribute(speedups: Sequence[Speedup], groups: Mapping[str, Sequence[Group]],
              measure: Callable[[Speedup, Group | None], float], noises: Mapping[str, float],
              time_unit_ps: float) -> list[Attribution]:
    """Name the group behind every faster arc; fail on an arc that no group alone speeds up.

    speedups are the faster points of the aged tables and noises the step study's
    noise of each arc, both in library time units. groups maps each cell to its
    groups. measure gives a point's figure with one group's shift alone, or fresh for
    group None.
    """
    points = worst_points(speedups, noises)
    cells = list(dict.fromkeys(point.cell for point in points))
    for cell in cells:
        if cell not in groups:
            raise AttributionError(f"{cell}: faster arcs, but no transistor groups given for the cell")

    # Measure every arc
    runs: set[tuple] = set()

    def counted(point: Speedup) -> Callable[[Group | None], float]:
        def run(group: Group | None) -> float:
            runs.add((point.cell, point.arc, point.slew, point.load, None if group is None else group.name))
            return measure(point, group)
        return run

    found = [name_group(point, groups[point.cell], counted(point), noise_of(point, noises), time_unit_ps)
             for point in points]

    # Check the run count
    for cell in cells:
        arcs = [point for point in points if point.cell == cell]
        spots = {(point.arc, point.slew, point.load) for point in arcs}
        check_runs(cell, sum(1 for run in runs if run[0] == cell), len(groups[cell]), len(arcs), len(spots))

    # Fail on unnamed arcs
    unnamed = [item for item in found if item.named.speedup <= 0]
    if unnamed:
        lines = []
        for item in unnamed:
            unit = item.time_unit_ps
            effects = ", ".join(f"{effect.group.name} {effect.speedup * unit:+.2f} ps" for effect in item.effects)
            lines.append(f"{where(item.point)}: aged is {item.point.speedup * unit:.2f} ps faster than fresh "
                         f"(noise {item.noise * unit:.2f} ps), and no group alone speeds it up ({effects})")
        raise AttributionError("faster aged arcs with no named transistor group\n" + "\n".join(lines))
    return found


def report(attributions: Sequence[Attribution]) -> str:
    """Markdown section per faster arc: the speed-up, the noise, the named group and every group's effect."""
    lines = []
    for item in attributions:
        unit, point, named = item.time_unit_ps, item.point, item.named
        lines += [f"### {point.cell} {point.arc} {point.table}", "",
                  f"At {point.slew:g} ns and {point.load:g} pF, the point of largest speed-up, the aged pad is "
                  f"{point.speedup * unit:.2f} ps faster than fresh, against a noise of {item.noise * unit:.2f} ps. "
                  f"Group {named.group.name} alone makes it {named.speedup * unit:.2f} ps faster. "
                  f"Its {len(named.group.transistors)} pMOS are {', '.join(named.group.transistors)}.", "",
                  "| group | pMOS | shift (mV) | speed-up alone (ps) | named |",
                  "| --- | --- | --- | --- | --- |"]
        for effect in item.effects:
            mark = "yes" if effect is named else ""
            lines.append(f"| {effect.group.name} | {len(effect.group.transistors)} | {effect.group.shift_text()} | "
                         f"{effect.speedup * unit:.2f} | {mark} |")
        lines.append("")
    return "\n".join(lines)


def attribute_on_engine(engine: Engine, kit: Kit, corner: PadCorner, header: Header, speedups: Sequence[Speedup],
                        shifts: Mapping[str, Mapping[str, float]], pins: Mapping[str, Mapping[str, float]],
                        noises: Mapping[str, float], build: Path) -> list[Attribution]:
    """Name the group behind every faster arc of an aged corner, with each arc's own runs through the engine.

    shifts maps each cell to its pMOS shifts in volts, as the ageing report gives them,
    and pins each cell to the pin capacitances of its fresh Liberty, which every run
    takes so that the fresh run can match the fresh table.
    """
    points = worst_points(speedups, noises)
    folder = Path(build) / "attribution"
    groups, results = {}, {}
    for cell in dict.fromkeys(point.cell for point in points):
        if cell not in shifts:
            raise AttributionError(f"{cell}: faster arcs, but no pMOS shifts given for the cell")
        if cell not in pins:
            raise AttributionError(f"{cell}: faster arcs, but no pin capacitances given for the cell")
        _, flat = pad_devices(kit, cell)
        devices = pmos_devices(cell, flat)
        pmos = [device.name for device in devices]
        groups[cell] = device_groups(cell, devices, shifts[cell])

        # Write fresh and group netlists
        netlists = {None: write_flat(kit, cell, folder / corner.fresh)}
        for index, group in enumerate(groups[cell]):
            netlists[group.name] = write_aged(kit, cell, alone(group, pmos), folder / f"group_{index}", corner.fresh)
            check_aged_pad(kit, netlists[group.name], cell)

        # Count the runs of every faster arc
        arcs = [point for point in points if point.cell == cell]
        spots = list(dict.fromkeys((point.arc, point.slew, point.load) for point in arcs))
        queued = len(spots) * len(netlists)
        check_runs(cell, queued, len(groups[cell]), len(arcs), len(spots))
        print(f"attribute {cell}: {len(groups[cell])} groups, {len(arcs)} faster arcs at {len(spots)} points, "
              f"{queued} runs", flush=True)

        # Run each arc's points on every netlist
        for name in dict.fromkeys(arc for arc, _, _ in spots):
            arc = ARCS[name]
            module, step = arc.characteriser(), step_seconds(arc.step_class, corner)
            mine = [(slew, load) for other, slew, load in spots if other == name]
            for group, netlist in netlists.items():
                deck = module.deck(kit, corner, cell, netlist, header, step, pins[cell])
                rows = module.measure_points(engine, deck, cell, corner, header,
                                             [Point(slew, load) for slew, load in mine], step, pins[cell])
                for (slew, load), row in zip(mine, rows):
                    results[(cell, name, slew, load, group)] = row

    def measure(point: Speedup, group: Group | None) -> float:
        key = (point.cell, point.arc, point.slew, point.load, None if group is None else group.name)
        return results[key][point.table]

    return attribute(points, groups, measure, noises, header.time_unit_seconds / 1e-12)
