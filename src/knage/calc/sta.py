"""OpenSTA delay calculation of the pad arcs"""

import os
import re
import shutil
import subprocess
from pathlib import Path
from typing import NamedTuple

from ..liberty.header import read_cell
from ..liberty.model import LibertyError
from ..loads import BoardLoad
from . import CalcError
from .spef import check_load, write_spef

SCRIPT = Path(__file__).resolve().parents[3] / "tcl" / "dcalc.tcl"
DESIGN = "dcalc"
TIMEOUT = 300
MAX_TRANSITION = 1e-6

# Pad cell pins and their Liberty directions
PIN_DIRECTIONS = {"c2p": ("input",), "c2p_en": ("input",), "p2c": ("output",), "pad": ("output", "inout")}

# Lines of a report_dcalc section
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
HEADING = re.compile(r"^(\S+) ([\^v]) -> (\S+) ([\^v])$")
ARCS = {("c2p", "^", "pad", "^"): "rising", ("c2p", "v", "pad", "v"): "falling"}
FIGURE = re.compile(r"^(Delay|Slew) = (\S*)$")
PREAMBLE = re.compile(r"^(Library|Cell|Arc sense|Arc type): (\S+)$")
SECTION_LINES = [re.compile(pattern) for pattern in (
    rf"^P = {NUMBER} V = {NUMBER} T = {NUMBER}$",
    rf"^Pi model C2={NUMBER} Rpi={NUMBER} C1={NUMBER}, Ceff={NUMBER}$",
    rf"^-+ \w+ = {NUMBER}$",
    rf"^\|\s+\w+ = {NUMBER}$",
    rf"^\|(\s+{NUMBER})+$",
    r"^v\s+-+$",
    rf"^{NUMBER} \|(\s+{NUMBER})+$",
    rf"^(Table value|PVT scale factor|Driver waveform slew) = {NUMBER}$",
    r"^\.+$",
)]
MARKER = re.compile(r"^dcalc request (\d+)$")
DONE = "dcalc done"
TROUBLE = re.compile(r"Warning|Error")
UNSAFE = re.compile(r"[{}\\\s]")


class Request(NamedTuple):
    liberty: Path
    cell: str
    transition: float
    load: BoardLoad


def parse_dcalc(text: str, liberty, cell: str, source: str = "report_dcalc output", first_line: int = 1) -> dict:
    """Delay and slew in seconds of the rising and falling c2p to pad arcs in one report_dcalc output."""
    where = f"{liberty}, cell {cell}"
    figures, edge = {}, None
    for number, line in enumerate(text.splitlines(), first_line):
        line = line.rstrip()
        at = f"{where}: line {number} of the {source}"
        heading = HEADING.match(line)
        figure = FIGURE.match(line)
        preamble = PREAMBLE.match(line)

        # Arc headings
        if heading:
            edge = ARCS.get(heading.groups())
            if edge is None:
                raise CalcError(f"{at} reports arc {line!r}, not c2p to pad on the same edge")
            if edge in figures:
                raise CalcError(f"{at} reports the {edge} arc twice")
            figures[edge] = {}

        # Delay and slew
        elif figure:
            if edge is None:
                raise CalcError(f"{at} gives {line!r} before any arc heading")
            name, value = figure.group(1).lower(), figure.group(2)
            if not re.fullmatch(NUMBER, value):
                raise CalcError(f"{at} can't be parsed: {line!r}")
            if name in figures[edge]:
                raise CalcError(f"{at} gives a second {edge} {name}")
            figures[edge][name] = float(value) / 1e9

        # Library, cell and arc before the first heading
        elif preamble and edge is None:
            if preamble.group(1) == "Cell" and preamble.group(2) != cell:
                raise CalcError(f"{at} reports cell {preamble.group(2)}, not {cell}")
        elif line and not any(pattern.match(line) for pattern in SECTION_LINES):
            raise CalcError(f"{at} can't be parsed: {line!r}")

    # Both edges, each with its delay and slew
    for edge in ("rising", "falling"):
        if edge not in figures:
            raise CalcError(f"{where}: the {source} has no {edge} c2p to pad arc")
        for name in ("delay", "slew"):
            if name not in figures[edge]:
                raise CalcError(f"{where}: the {source} has no {edge} {name}")
    return figures


def parse_run(output: str, liberty, cells: list[str], source: str = "OpenSTA output") -> list[dict]:
    """Figures of each request, in order, from the output of one tcl/dcalc.tcl run."""
    where = f"{liberty}, cell {', '.join(sorted(set(cells)))}"
    lines = output.splitlines()
    for number, line in enumerate(lines, 1):
        if TROUBLE.search(line):
            raise CalcError(f"{where}: line {number} of the {source} is {line.strip()!r}")

    # Split at the request markers
    starts = []
    for number, line in enumerate(lines):
        marker = MARKER.match(line.strip())
        if marker:
            starts.append((int(marker.group(1)), number))
    found = [index for index, _ in starts]
    if found != list(range(1, len(cells) + 1)):
        raise CalcError(f"{where}: the {source} reports requests {found or 'none'}, "
                        f"not 1 to {len(cells)} in order")
    ends = [number for _, number in starts[1:]]
    try:
        ends.append(lines.index(DONE, starts[-1][1]))
    except ValueError:
        raise CalcError(f"{where}: the {source} stops before {DONE!r}") from None
    stray = [line for line in lines[:starts[0][1]] + lines[ends[-1] + 1:] if line.strip()]
    if stray:
        raise CalcError(f"{where}: the {source} holds {stray[0]!r} outside the reports")

    # Parse each report
    return [parse_dcalc("\n".join(lines[start + 1:end]), liberty, cell, source, start + 2)
            for cell, (_, start), end in zip(cells, starts, ends)]


def check_request(request, where: str) -> Request:
    try:
        liberty, cell, transition, load = request
    except (TypeError, ValueError):
        raise CalcError(f"{where} is {request!r}, not (Liberty path, cell, transition, load)") from None
    where = f"{liberty}, cell {cell}, {where}"
    if not isinstance(cell, str) or not re.fullmatch(r"[A-Za-z_]\w*", cell):
        raise CalcError(f"{where}: cell is {cell!r}, not a cell name")
    if isinstance(transition, bool) or not isinstance(transition, (int, float)) \
            or not 0 < transition <= MAX_TRANSITION:
        raise CalcError(f"{where}: input transition is {transition!r}, not a time in seconds "
                        f"from 0 to {MAX_TRANSITION:g}")
    check_load(load, where)
    if not isinstance(liberty, (str, os.PathLike)):
        raise CalcError(f"{where}: Liberty path is {liberty!r}, not a path")
    liberty = Path(liberty).resolve()
    check_tcl_path(liberty, where, "Liberty path")
    return Request(liberty, cell, float(transition), load)


def check_tcl_path(path: Path, where: str, field: str):
    if UNSAFE.search(str(path)):
        raise CalcError(f"{where}: the {field} {path} holds a brace, backslash or space, "
                        f"which the Tcl inputs can't carry")


def pad_pins(liberty: Path, cell: str) -> dict[str, str]:
    """Direction of each signal pin of a pad cell, from its Liberty file."""
    try:
        pins = {pin.name: pin.direction for pin in read_cell(liberty, cell).pins}
    except LibertyError as error:
        raise CalcError(f"{liberty}, cell {cell}: {error}") from None
    for name in ("c2p", "pad"):
        if name not in pins:
            raise CalcError(f"{liberty}, cell {cell}: no {name} pin, so no c2p to pad arc")
    for name, direction in pins.items():
        if name not in PIN_DIRECTIONS:
            raise CalcError(f"{liberty}, cell {cell}: pin {name} is not a pad cell pin "
                            f"({', '.join(PIN_DIRECTIONS)})")
        if direction not in PIN_DIRECTIONS[name]:
            raise CalcError(f"{liberty}, cell {cell}: pin {name} is {direction}, "
                            f"not {' or '.join(PIN_DIRECTIONS[name])}")
    return pins


def verilog_text(requests: list[Request], pins: dict[str, dict[str, str]]) -> str:
    ports, declarations, instances = [], [], []
    for index, request in enumerate(requests, 1):
        connections = []
        for pin, direction in pins[request.cell].items():
            port = f"{pin}_{index}"
            ports.append(port)
            declarations.append(f"  {direction} {port};")
            connections.append(f".{pin}({port})")
        instances.append(f"  {request.cell} u_pad_{index} ({', '.join(connections)});")
    return "\n".join([f"module {DESIGN} ({', '.join(ports)});", *declarations, "", *instances, "endmodule", ""])


def write_inputs(folder: Path, requests: list[Request], pins: dict[str, dict[str, str]],
                 spef_for_c_loads: bool) -> Path:
    """The Verilog wrapper, the SPEF of each RC load and the Tcl inputs of one run."""
    liberty = requests[0].liberty
    netlist = folder / f"{DESIGN}.v"
    netlist.write_text(verilog_text(requests, pins))
    lines = ["# Inputs of tcl/dcalc.tcl", f"set liberty {{{liberty}}}", f"set netlist {{{netlist}}}",
             f"set top {DESIGN}", "set requests {"]
    for index, request in enumerate(requests, 1):
        load = request.load
        transition = f"{request.transition * 1e9:.9g}"
        if load.resistance > 0 or spef_for_c_loads:
            spef = write_spef(folder / f"pad_{index}.spef", load, DESIGN, f"pad_{index}", f"u_pad_{index}:pad",
                              f"pad_{index}", direction=pins[request.cell]["pad"], cell=request.cell)
            kind, value = "spef", f"{{{spef}}}"
        else:
            kind, value = "load", f"{load.capacitance * 1e12:.9g}"
        lines.append(f"  {{{index} u_pad_{index} c2p_{index} pad_{index} {transition} {kind} {value}}}")
    lines += ["}", ""]
    inputs = folder / "inputs.tcl"
    inputs.write_text("\n".join(lines))
    return inputs


def run_sta(folder: Path, inputs: Path, where: str) -> str:
    if not SCRIPT.is_file():
        raise CalcError(f"{where}: the OpenSTA script {SCRIPT} is missing")
    sta = shutil.which("sta")
    if sta is None:
        raise CalcError(f"{where}: OpenSTA (sta) is not on PATH")
    try:
        done = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(SCRIPT)], cwd=folder,
                              env={**os.environ, "KNAGE_DCALC_INPUTS": str(inputs)},
                              capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise CalcError(f"{where}: OpenSTA did not finish in {TIMEOUT} s") from None
    except OSError as error:
        raise CalcError(f"{where}: can't run OpenSTA ({error.strerror})") from None
    output = done.stdout + done.stderr
    (folder / "dcalc.log").write_text(output)
    if done.returncode != 0:
        tail = "\n".join(output.strip().splitlines()[-5:])
        raise CalcError(f"{where}: OpenSTA exited with {done.returncode} (log {folder / 'dcalc.log'}):\n{tail}")
    return output


def dcalc(requests, work, spef_for_c_loads: bool = False) -> list[dict]:
    """report_dcalc of the c2p to pad arcs for each request, one OpenSTA run per Liberty file.

    A plain C load goes to set_load and an R plus C or ladder load to a SPEF of the board net;
    spef_for_c_loads sends C loads through a SPEF too.
    """
    checked = [check_request(request, f"request {index}") for index, request in enumerate(requests, 1)]
    if not checked:
        raise CalcError("no delay calculation requests")
    work = Path(work).resolve()
    check_tcl_path(work, f"{checked[0].liberty}, cell {checked[0].cell}", "work folder")

    # Group the requests by Liberty file
    groups: dict[Path, list[int]] = {}
    for index, request in enumerate(checked):
        groups.setdefault(request.liberty, []).append(index)

    # Run each Liberty file once
    results: list[dict | None] = [None] * len(checked)
    for number, (liberty, indices) in enumerate(groups.items(), 1):
        group = [checked[index] for index in indices]
        cells = [request.cell for request in group]
        where = f"{liberty}, cell {', '.join(sorted(set(cells)))}"
        if not liberty.is_file():
            raise CalcError(f"{where}: no such Liberty file")
        pins = {cell: pad_pins(liberty, cell) for cell in dict.fromkeys(cells)}
        folder = work / f"{number}_{liberty.stem}"
        try:
            folder.mkdir(parents=True, exist_ok=True)
            inputs = write_inputs(folder, group, pins, spef_for_c_loads)
        except OSError as error:
            raise CalcError(f"{where}: can't write the OpenSTA inputs in {folder} ({error.strerror})") from None
        output = run_sta(folder, inputs, where)
        for index, figures in zip(indices, parse_run(output, liberty, cells, f"OpenSTA log {folder / 'dcalc.log'}")):
            results[index] = figures
    return results
