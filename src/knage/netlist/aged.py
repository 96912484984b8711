"""Aged pad netlists"""

from collections.abc import Mapping
from dataclasses import dataclass, field
from pathlib import Path

from ..kit import Kit
from .cdl import cdl_fingers
from .flat import GATE, NMOS_KINDS, PMOS_KINDS, SHIFT_SOURCE, write_flat
from .spice import NetlistError, logical_lines, parse_instance, si_value

MOS_KINDS = NMOS_KINDS + PMOS_KINDS


class GateSourceMismatch(Exception):
    """An aged netlist whose gate sources don't match the pMOS fingers of the kit's CDL."""


@dataclass(frozen=True)
class Element:
    """One instance line of a written netlist: a device or a voltage source."""
    name: str
    nodes: tuple[str, ...]
    model: str
    params: tuple[tuple[str, str], ...]
    line: int


@dataclass(frozen=True)
class Source:
    name: str
    plus: str
    minus: str
    volts: float
    line: int


@dataclass
class WrittenCell:
    """The cell of a written flat netlist, read back from the file."""
    path: Path
    cell: str
    ports: list[str]
    devices: list[Element]
    sources: list[Source]

    @property
    def pmos(self) -> list[Element]:
        return [element for element in self.devices if element.model in PMOS_KINDS]

    @property
    def mos(self) -> list[Element]:
        return [element for element in self.devices if element.model in MOS_KINDS]


@dataclass
class GateChain:
    """The sources between a MOS gate terminal and the net that drives it."""
    device: str
    sources: list[Source]
    net: str
    parallel: list[Source] = field(default_factory=list)
    problems: list[str] = field(default_factory=list)


@dataclass
class GateSourceReport:
    cell: str
    path: Path
    cdl_path: Path
    sources: dict[str, int]
    fingers: dict[str, float]
    nmos_sources: int


def aged_corner(corner: str) -> str:
    return f"{corner}_aged"


def write_aged(kit: Kit, cell: str, shifts: Mapping[str, float], build: Path, corner: str = "typ",
               transient: bool = True) -> Path:
    """Write build/<corner>_aged/<cell>.sp (or .dc.sp) with a gate source of shifts[name] volts on every pMOS."""
    return write_flat(kit, cell, Path(build) / aged_corner(corner), transient=transient, shifts=shifts)


# read a written netlist

def read_source(words: list[str], number: int, path: Path) -> Source:
    where = f"{path}:{number}: {words[0]}"
    values = words[3:]
    if values and values[0].lower() == "dc":
        values = values[1:]
    if len(words) < 4 or len(values) != 1:
        raise NetlistError(f"{where}: can't read the voltage source line (needs two nodes and one dc value)")
    try:
        volts = si_value(values[0])
    except NetlistError:
        raise NetlistError(f"{where}: can't read the dc value {values[0]!r}") from None
    return Source(words[0].lower(), words[1].lower(), words[2].lower(), volts, number)


def read_written(path: Path, cell: str) -> WrittenCell:
    """Read the devices and voltage sources of one cell of a netlist written by knage."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"{path}: can't read netlist ({error.strerror})") from None

    # find the cell's own subcircuit
    lines = logical_lines(text)
    starts = [index for index, (_, line) in enumerate(lines)
              if line.lower().split()[:2] == [".subckt", cell.lower()]]
    if len(starts) != 1:
        raise NetlistError(f"{path}: {len(starts)} subcircuits named {cell}, expected one")
    header = lines[starts[0]][1].split()
    ports = [word.lower() for word in header[2:] if "=" not in word]

    devices, sources = [], []
    for number, line in lines[starts[0] + 1:]:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".ends":
            break
        if keyword.startswith("."):
            raise NetlistError(f"{path}:{number}: {words[0]} inside {cell}")
        if keyword[0] == "v":
            sources.append(read_source(words, number, path))
            continue
        instance = parse_instance(words, number, path, cdl=False)
        devices.append(Element(instance.name, tuple(instance.nodes), instance.master,
                               tuple(instance.params.items()), number))
    else:
        raise NetlistError(f"{path}: .subckt {cell} has no .ends")
    return WrittenCell(path, cell, ports, devices, sources)


# follow gate sources

def gate_chains(written: WrittenCell) -> dict[str, GateChain]:
    """Sources in series with each MOS gate, with anything that makes the chain ambiguous."""
    terminals: dict[str, list[tuple[str, object]]] = {}
    for element in written.devices:
        for position, node in enumerate(element.nodes):
            terminals.setdefault(node, []).append((element.name, position))
    for source in written.sources:
        terminals.setdefault(source.plus, []).append((source.name, source))
        terminals.setdefault(source.minus, []).append((source.name, source))

    chains = {}
    for device in written.mos:
        node = device.nodes[GATE]
        chain = GateChain(device.name, [], node)

        # walk out through private series nodes
        came_from = (device.name, GATE)
        for _ in range(len(written.sources) + 1):
            others = [item for item in terminals[node] if item != came_from]
            if node in written.ports or not others or not all(isinstance(item[1], Source) for item in others):
                break
            if len(others) > 1:
                chain.parallel = [item[1] for item in others]
                names = ", ".join(name for name, _ in others)
                chain.problems.append(f"node {node} carries {len(others)} sources in parallel ({names})")
                break
            source = others[0][1]
            chain.sources.append(source)
            came_from = (source.name, source)
            node = source.minus if node == source.plus else source.plus
        chain.net = node
        chains[device.name] = chain
    return chains


# count gate sources against the CDL

def count_problems(written: WrittenCell, chains: dict[str, GateChain], fingers: dict[str, float]) -> list[str]:
    problems = []
    reached = set()
    for device in written.mos:
        chain = chains[device.name]
        reached.update(source.name for source in chain.sources + chain.parallel)
        label = f"{device.name} ({device.model}, line {device.line})"
        problems += [f"{label}: {problem}" for problem in chain.problems]
        if device.model in NMOS_KINDS:
            if chain.sources:
                names = ", ".join(source.name for source in chain.sources)
                problems.append(f"{label}: gate source on an nMOS ({names})")
            continue
        if len(chain.sources) == 0 and not chain.problems:
            problems.append(f"{label}: no gate source")
        elif len(chain.sources) > 1:
            names = ", ".join(source.name for source in chain.sources)
            problems.append(f"{label}: {len(chain.sources)} gate sources in series ({names})")
        elif len(chain.sources) == 1 and chain.sources[0].name != SHIFT_SOURCE + device.name:
            problems.append(f"{label}: gate source named {chain.sources[0].name}, "
                            f"expected {SHIFT_SOURCE + device.name}")

    # sources that reach no gate
    for source in written.sources:
        if source.name not in reached:
            problems.append(f"{source.name} (line {source.line}): source in series with no MOS gate")

    # sum per kind
    counted = single_sources(written, chains)
    for kind in PMOS_KINDS:
        if counted.get(kind, 0) != fingers.get(kind, 0.0):
            problems.append(f"{kind}: {counted.get(kind, 0)} pMOS with one gate source, "
                            f"the CDL has {fingers.get(kind, 0.0):g} fingers")
    return problems


def single_sources(written: WrittenCell, chains: dict[str, GateChain]) -> dict[str, int]:
    counted: dict[str, int] = {}
    for device in written.pmos:
        chain = chains[device.name]
        if len(chain.sources) == 1 and not chain.problems:
            counted[device.model] = counted.get(device.model, 0) + 1
    return counted


def check_gate_sources(path: Path, cell: str, cdl_path: Path) -> GateSourceReport:
    """Raise GateSourceMismatch unless the written netlist has one gate source per CDL pMOS finger and none on nMOS."""
    written = read_written(path, cell)
    fingers = cdl_fingers(cdl_path, cell, PMOS_KINDS)
    chains = gate_chains(written)
    problems = count_problems(written, chains, fingers)
    if problems:
        raise GateSourceMismatch(f"{path}: gate sources of {cell} don't match {cdl_path}\n" + "\n".join(problems))
    nmos_sources = sum(len(chains[device.name].sources) for device in written.mos if device.model in NMOS_KINDS)
    return GateSourceReport(cell, Path(path), Path(cdl_path), single_sources(written, chains), fingers, nmos_sources)


def check_aged_pad(kit: Kit, path: Path, cell: str) -> GateSourceReport:
    return check_gate_sources(path, cell, kit.io_cdl)
