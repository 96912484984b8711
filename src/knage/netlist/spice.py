"""SPICE subcircuit reader and flattener"""

import re
from dataclasses import dataclass, field
from pathlib import Path


class NetlistError(Exception):
    """A netlist that can't be read or flattened."""


@dataclass
class Instance:
    name: str
    nodes: list[str]
    master: str
    params: dict[str, str]
    line: int


@dataclass
class Subckt:
    name: str
    ports: list[str]
    instances: list[Instance] = field(default_factory=list)


@dataclass
class Device:
    """A leaf instance after flattening, named by its hierarchy."""
    name: str
    nodes: list[str]
    model: str
    params: dict[str, str]


def logical_lines(text: str):
    """Join continuation lines and drop comments, keeping the first line number."""
    joined: list[tuple[int, str]] = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            first, body = joined[-1]
            joined[-1] = (first, body + " " + line.lstrip()[1:])
            continue
        joined.append((number, line.strip()))
    return joined


def read_subckts(path: Path, cdl: bool = False) -> dict[str, Subckt]:
    """Read every .subckt of a SPICE or CDL file, keyed by lower-case name."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"{path}: can't read netlist ({error.strerror})") from None
    subckts: dict[str, Subckt] = {}
    current: Subckt | None = None
    for number, line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{path}:{number}: .subckt without a name")
            if current is not None:
                raise NetlistError(f"{path}:{number}: .subckt {words[1]} inside {current.name}")
            ports = [word.lower() for word in words[2:] if "=" not in word]
            current = Subckt(words[1].lower(), ports)
            continue
        if keyword == ".ends":
            if current is None:
                raise NetlistError(f"{path}:{number}: .ends without .subckt")
            subckts[current.name] = current
            current = None
            continue
        if keyword.startswith("."):
            continue
        if current is None:
            raise NetlistError(f"{path}:{number}: instance {words[0]} outside any .subckt")
        current.instances.append(parse_instance(words, number, path, cdl))
    if current is not None:
        raise NetlistError(f"{path}: .subckt {current.name} has no .ends")
    if not subckts:
        raise NetlistError(f"{path}: no .subckt found")
    return subckts


def parse_instance(words: list[str], number: int, path: Path, cdl: bool) -> Instance:
    name = words[0].lower()
    rest = words[1:]
    pairs = []
    while rest and "=" in rest[-1]:
        key, value = rest.pop().split("=", 1)
        pairs.insert(0, (key.lower(), value))
    params = dict(pairs)
    if cdl and "/" in rest:
        rest.remove("/")
    kind = name[0]
    if cdl and kind == "r":
        return cdl_resistor(name, rest, params, number, path)
    # CDL writes MOS as M d g s b model and diodes as D a c model
    least_nodes = {"m": 4, "d": 2, "r": 2, "x": 1}
    if kind not in least_nodes:
        raise NetlistError(f"{path}:{number}: can't read instance {words[0]}")
    if len(rest) - 1 < least_nodes[kind]:
        raise NetlistError(f"{path}:{number}: can't read instance {words[0]}, it has {max(len(rest) - 1, 0)} nodes "
                           f"where {kind.upper()} needs {least_nodes[kind]}")
    return Instance(name, [node.lower() for node in rest[:-1]], rest[-1].lower(), params, number)


def cdl_resistor(name: str, words: list[str], params: dict, number: int, path: Path) -> Instance:
    """A CDL resistor line: R a b value $SUB=node $[model], with the model named res_<model>."""
    where = f"{path}:{number}: {name}"
    model = re.fullmatch(r"\$\[(\w+)\]", words[-1]) if words else None
    if not model or len(words) < 3:
        raise NetlistError(f"{where}: can't read the resistor line (no $[model] or too few nodes)")
    nodes = [word.lower() for word in words[:2]]
    params = dict(params)
    for word in words[2:-1]:
        if word.lower().startswith("$sub="):
            nodes.append(word.split("=", 1)[1].lower())
            continue
        try:
            si_value(word)
        except NetlistError:
            raise NetlistError(f"{where}: can't read {word!r} on the resistor line") from None
        if "r" in params:
            raise NetlistError(f"{where}: two resistance values on the resistor line")
        params["r"] = word
    return Instance(name, nodes, model.group(1).lower().removeprefix("res_"), params, number)


def flatten(subckts: dict[str, Subckt], top: str) -> list[Device]:
    """Expand top down to instances of masters not defined in the file."""
    top = top.lower()
    if top not in subckts:
        raise NetlistError(f"cell {top} is not in the netlist")
    devices: list[Device] = []

    def expand(cell: Subckt, prefix: str, netmap: dict[str, str], depth: int):
        if depth > 32:
            raise NetlistError(f"{cell.name}: hierarchy deeper than 32 levels (a loop?)")
        for inst in cell.instances:
            path = prefix + inst.name
            nodes = [netmap.get(node, node if node.endswith("!") else prefix + node) for node in inst.nodes]
            child = subckts.get(inst.master)
            if child is None or inst.name[0] != "x":
                devices.append(Device(path, nodes, inst.master, dict(inst.params)))
                continue
            if len(child.ports) != len(nodes):
                raise NetlistError(f"{path}: {len(nodes)} nodes for {child.name} with {len(child.ports)} ports")
            expand(child, path + ".", dict(zip(child.ports, nodes)), depth + 1)

    root = subckts[top]
    expand(root, "", {port: port for port in root.ports}, 0)
    return devices


def si_value(text: str) -> float:
    """Read a SPICE number with an optional scale suffix and unit (0.45um, 300.0n)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise NetlistError(f"can't read the number {text!r}")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
             "p": 1e-12, "f": 1e-15, "a": 1e-18, None: 1.0}[match.group(2)]
    return float(match.group(1)) * scale
