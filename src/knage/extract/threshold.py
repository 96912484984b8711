"""Constant-current threshold of aged pMOS"""

import math
from collections.abc import Mapping
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np

from ..corners import PadCorner
from ..decks import DECKS
from ..netlist.aged import Element, GateChain, WrittenCell, gate_chains, read_written
from ..netlist.flat import GATE
from ..netlist.spice import NetlistError, si_value
from ..spice.engine import Engine, Job, make_job

DECK = DECKS / "vth_cc.sp"

# Threshold by the target-current method of "Reliability of sub-µm CMOS circuits
# under bias temperature stress (BTS)", section 3.3.2.2, with its own figures:
# 70 nA per W/L (section 5.4) at |Vds| = 50 mV (section 4.1).
CURRENT_DENSITY = 70e-9
DRAIN_VOLTS = 0.05

SWEEP_STOP = 2.0
SWEEP_STEP = 1e-3
SHIFT_BOUND_MV = 0.5


class ThresholdError(Exception):
    """A threshold measurement that can't be made or doesn't match the given shifts."""


@dataclass(frozen=True)
class Probe:
    device: str
    vector: str
    target: float


@dataclass(frozen=True)
class ShiftRow:
    """Threshold of one pMOS in V (negative, gate to source) and its shift in mV."""
    device: str
    model: str
    fresh: float
    aged: float

    @property
    def shift_mv(self) -> float:
        return (abs(self.aged) - abs(self.fresh)) * 1000.0


@dataclass(frozen=True)
class ComparedRow:
    row: ShiftRow
    given_mv: float

    @property
    def error_mv(self) -> float:
        return self.row.shift_mv - self.given_mv


@dataclass
class ShiftReport:
    cell: str
    aged_path: Path
    rows: list[ComparedRow]
    bound_mv: float

    @property
    def worst(self) -> ComparedRow:
        return max(self.rows, key=lambda compared: abs(compared.error_mv))


# build the deck

def width_over_length(device: Element, path: Path) -> float:
    params = dict(device.params)
    try:
        width = si_value(params["w"]) * si_value(params.get("m", "1"))
        length = si_value(params["l"])
    except KeyError as error:
        raise ThresholdError(f"{path}:{device.line}: {device.name} has no {error.args[0]}") from None
    except NetlistError as error:
        raise ThresholdError(f"{path}:{device.line}: {device.name}: {error}") from None
    if width <= 0 or length <= 0:
        raise ThresholdError(f"{path}:{device.line}: {device.name} has W {width:g} m and L {length:g} m")
    return width / length


def device_block(written: WrittenCell, index: int, device: Element, chain: GateChain) -> tuple[list[str], Probe]:
    """One pMOS with its gate sources as written, moved onto the gate drive of its own supply."""
    path = written.path
    supply = device.nodes[3]
    if supply not in ("vdd", "iovdd"):
        raise ThresholdError(f"{path}:{device.line}: {device.name} has its bulk on {supply}, not on vdd or iovdd")
    drain = f"drain{index}"
    gate_drive = f"gate_{supply}"

    # rename the gate chain nodes
    chain_nodes = [device.nodes[GATE]]
    for source in chain.sources:
        chain_nodes.append(source.minus if chain_nodes[-1] == source.plus else source.plus)
    renamed = {node: f"gate{index}.{step}" for step, node in enumerate(chain_nodes[:-1])}
    renamed[chain_nodes[-1]] = gate_drive

    lines = [f"* {device.name} ({device.model}, {path.name} line {device.line})",
             f"vdrain{index} {drain} {supply} dc {-DRAIN_VOLTS:g}"]
    for source in chain.sources:
        lines.append(f"{source.name} {renamed[source.plus]} {renamed[source.minus]} dc {source.volts:.12g}")
    nodes = [drain, renamed[device.nodes[GATE]], supply, supply]
    params = " ".join(f"{key}={value}" for key, value in device.params)
    lines.append(f"{device.name} {' '.join(nodes)} {device.model} {params}".rstrip())

    target = CURRENT_DENSITY * width_over_length(device, path)
    return lines, Probe(device.name, f"vdrain{index}#branch", target)


def threshold_deck(path: Path, cell: str, corner: PadCorner) -> tuple[str, list[Probe]]:
    """Deck text and probes that measure every pMOS of a written netlist on one gate sweep."""
    written = read_written(path, cell)
    if not written.pmos:
        raise ThresholdError(f"{path}: {cell} has no pMOS")
    chains = gate_chains(written)
    blocks, probes = [], []
    for index, device in enumerate(written.pmos):
        chain = chains[device.name]
        if chain.problems:
            raise ThresholdError(f"{path}:{device.line}: {device.name}: {'; '.join(chain.problems)}")
        lines, probe = device_block(written, index, device, chain)
        blocks += lines + [""]
        probes.append(probe)
    deck = Template(DECK.read_text()).substitute(
        cell=cell, netlist=Path(path).name, mos=corner.mos, temperature=f"{corner.temperature:g}",
        vdd=f"{corner.vdd:g}", iovdd=f"{corner.iovdd:g}", devices="\n".join(blocks).rstrip())
    return deck, probes


def threshold_job(path: Path, cell: str, corner: PadCorner, step: float = SWEEP_STEP,
                  stop: float = SWEEP_STOP) -> Job:
    deck, probes = threshold_deck(path, cell, corner)
    save = ("v(sweep)",) + tuple(probe.vector for probe in probes)
    path = Path(path)
    return make_job(deck, f"vth_cc {cell} {path.parent.name}/{path.name}", {}, f"dc vsweep 0 {stop:.6g} {step:.6g}",
                    save, "knage.extract.threshold:crossings",
                    probes=tuple((probe.device, probe.vector, probe.target) for probe in probes))


# find the crossings

def crossing(sweep: np.ndarray, current: np.ndarray, target: float) -> float:
    """Swept Vsg at which the drain current first reaches target, interpolated in log current."""
    if len(sweep) != len(current) or len(sweep) < 2:
        raise ValueError("sweep has fewer than two points or mismatched lengths")
    if current[0] >= target:
        raise ValueError(f"conducts {current[0]:.4g} A at Vsg {sweep[0]:.4g} V, at or above the target {target:.4g} A")
    above = np.nonzero(current >= target)[0]
    if len(above) == 0:
        raise ValueError(f"reaches only {np.max(current):.4g} A by Vsg {sweep[-1]:.4g} V, "
                         f"below the target {target:.4g} A")
    index = above[0]
    v0, v1, i0, i1 = sweep[index - 1], sweep[index], current[index - 1], current[index]

    # fall back to linear interpolation below zero current
    if i0 <= 0:
        return float(v0 + (target - i0) * (v1 - v0) / (i1 - i0))
    return float(v0 + math.log(target / i0) * (v1 - v0) / math.log(i1 / i0))


def crossings(vectors: dict, probes: tuple) -> dict:
    """Vsg at the target current of each probed device, in volts."""
    sweep = vectors["v(sweep)"]
    values = {}
    for device, vector, target in probes:
        try:
            values[device] = crossing(sweep, vectors[vector], target)
        except ValueError as error:
            raise ValueError(f"{device}: {error}") from None
    return values


# measure and compare

def same_devices(fresh: WrittenCell, aged: WrittenCell) -> None:
    """Raise unless both netlists hold the same pMOS, with the same kind, size and diffusion nodes."""
    problems = []
    first = {device.name: device for device in fresh.pmos}
    second = {device.name: device for device in aged.pmos}
    for name in sorted(set(first) - set(second)):
        problems.append(f"{name} is in {fresh.path} but not in {aged.path}")
    for name in sorted(set(second) - set(first)):
        problems.append(f"{name} is in {aged.path} but not in {fresh.path}")
    for name in sorted(set(first) & set(second)):
        one, other = first[name], second[name]
        if (one.model, one.params, one.nodes[0], one.nodes[2:]) != \
                (other.model, other.params, other.nodes[0], other.nodes[2:]):
            problems.append(f"{name} differs: line {one.line} of {fresh.path.name} against "
                            f"line {other.line} of {aged.path.name}")
    if problems:
        raise ThresholdError(f"fresh and aged {fresh.cell} hold different pMOS\n" + "\n".join(problems))


def measure_thresholds(engine: Engine, paths: list[Path], cell: str, corner: PadCorner,
                       step: float = SWEEP_STEP) -> list[dict[str, float]]:
    """Vth (negative, in volts) of every pMOS in each written netlist, one gate sweep per netlist."""
    jobs = [threshold_job(path, cell, corner, step) for path in paths]
    for path, job in zip(paths, jobs):
        count = len(dict(job.measure_args)["probes"])
        print(f"vth_cc   {cell} {path}: {count} pMOS, Vsg 0 to {SWEEP_STOP:g} V in {step * 1000:g} mV steps",
              flush=True)
    return [{device: -vsg for device, vsg in result.items()} for result in engine.run(jobs)]


def measure_shifts(engine: Engine, fresh: Path, aged: Path, cell: str, corner: PadCorner,
                   step: float = SWEEP_STEP) -> list[ShiftRow]:
    """Fresh and aged Vth of every pMOS and the shift between them."""
    fresh_cell, aged_cell = read_written(fresh, cell), read_written(aged, cell)
    same_devices(fresh_cell, aged_cell)
    before, after = measure_thresholds(engine, [fresh, aged], cell, corner, step)
    return [ShiftRow(device.name, device.model, before[device.name], after[device.name])
            for device in aged_cell.pmos]


def compare_shifts(cell: str, aged: Path, rows: list[ShiftRow], shifts: Mapping[str, float],
                   bound_mv: float = SHIFT_BOUND_MV) -> ShiftReport:
    """Raise ThresholdError unless every measured shift is within bound_mv of the shift given in volts."""
    measured = {row.device: row for row in rows}
    problems = []
    for name in sorted(set(shifts) - set(measured)):
        problems.append(f"{name}: a shift is given but the netlist has no such pMOS")
    for name in sorted(set(measured) - set(shifts)):
        problems.append(f"{name}: measured {measured[name].shift_mv:.3f} mV but no shift is given")
    compared = [ComparedRow(row, shifts[row.device] * 1000.0) for row in rows if row.device in shifts]
    for item in compared:
        if not abs(item.error_mv) <= bound_mv:
            problems.append(f"{item.row.device}: measured {item.row.shift_mv:.3f} mV against {item.given_mv:.3f} mV "
                            f"given, error {item.error_mv:+.3f} mV beyond {bound_mv:g} mV")
    if problems:
        raise ThresholdError(f"{aged}: threshold shifts of {cell} don't match\n" + "\n".join(problems))
    if not compared:
        raise ThresholdError(f"{aged}: {cell} has no pMOS to compare")
    return ShiftReport(cell, Path(aged), compared, bound_mv)


def check_shifts(engine: Engine, fresh: Path, aged: Path, cell: str, shifts: Mapping[str, float],
                 corner: PadCorner, step: float = SWEEP_STEP) -> ShiftReport:
    """Measure every aged pMOS by the constant-current method and hold it to the given shift."""
    report = compare_shifts(cell, aged, measure_shifts(engine, fresh, aged, cell, corner, step), shifts)
    worst = report.worst
    print(f"vth_cc   {cell}: {len(report.rows)} pMOS, worst {worst.row.device} measured {worst.row.shift_mv:.4f} mV "
          f"against {worst.given_mv:.4f} mV, error {worst.error_mv:+.4f} mV (bound {report.bound_mv:g} mV)", flush=True)
    return report


def format_report(report: ShiftReport) -> str:
    lines = [f"### {report.cell}", "",
             "| pMOS | kind | fresh Vth (V) | aged Vth (V) | measured (mV) | given (mV) | error (mV) |",
             "|---|---|---:|---:|---:|---:|---:|"]
    for item in report.rows:
        row = item.row
        lines.append(f"| {row.device} | {row.model} | {row.fresh:.5f} | {row.aged:.5f} | {row.shift_mv:.3f} | "
                     f"{item.given_mv:.3f} | {item.error_mv:+.4f} |")
    return "\n".join(lines) + "\n"
