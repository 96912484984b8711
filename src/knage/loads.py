"""Board loads"""

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

# Ladder sections, and the range of a section's R and C
MAX_SECTIONS = 20
# A section below 1 mohm has a time constant far under the calculator's step, where trapezoidal steps ring;
# such a net is a plain C load
RESISTANCE_RANGE = (1e-3, 10e3)
CAPACITANCE_RANGE = (1e-15, 1e-9)
SCALES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
VALUE = re.compile(r"^\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*([fpnumk]?)\s*$")
LOAD_KEYS = ("name", "c", "r", "sections")


class LoadError(ValueError):
    """A board load that can't be used."""


@dataclass(frozen=True)
class BoardLoad:
    """A board net seen from the pad: sections of series R and shunt C, the first R next to the pad."""
    name: str
    resistance: float
    capacitance: float
    sections: int = 1

    @property
    def kind(self) -> str:
        if self.sections > 1:
            return f"RC ladder of {self.sections} sections"
        return "R plus C" if self.resistance > 0 else "C"

    def describe(self) -> str:
        text = f"{self.capacitance * 1e12:g} pF"
        if self.resistance > 0:
            text = f"{self.resistance:g} ohm, {text}"
        if self.sections > 1:
            text += f", {self.sections} sections"
        return text

    def spice(self, node: str = "pad") -> str:
        """Lines of the load from node: each section a series R, then a C to ground."""
        if self.resistance == 0:
            return f"cload {node} 0 {self.capacitance:.7g}"
        lines, near = [], node
        for index in range(1, self.sections + 1):
            far = f"load{index}"
            lines.append(f"rload{index} {near} {far} {self.resistance / self.sections:.7g}")
            lines.append(f"cload{index} {far} 0 {self.capacitance / self.sections:.7g}")
            near = far
        return "\n".join(lines)


def value(source: str, field: str, text, unit: str) -> float:
    """A number, or a string with a SPICE scale letter (10p, 4.7k)."""
    if isinstance(text, bool):
        raise LoadError(f"{source}: {field} is {text!r}, not a value in {unit}")
    if isinstance(text, (int, float)):
        number = float(text)
    else:
        match = VALUE.match(str(text)) if isinstance(text, str) else None
        if not match:
            raise LoadError(f"{source}: {field} is {text!r}, not a value in {unit} (such as 10p or 4.7e-12)")
        number = float(match.group(1)) * SCALES[match.group(2)]
    if not math.isfinite(number):
        raise LoadError(f"{source}: {field} is {text!r}, not a finite value")
    return number


def in_range(source: str, field: str, number: float, limits: tuple[float, float], unit: str):
    low, high = limits
    if not low <= number <= high:
        raise LoadError(f"{source}: {field} is {number:g} {unit}, outside {low:g} to {high:g} {unit}")


def make_load(source: str, entry: dict) -> BoardLoad:
    """One load from its fields: c alone, r and c, or r, c and sections for a ladder of equal sections."""
    unknown = sorted(set(entry) - set(LOAD_KEYS))
    if unknown:
        raise LoadError(f"{source}: unknown field {', '.join(unknown)}; a load has {', '.join(LOAD_KEYS)}")
    name = entry.get("name")
    if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z][\w.]*", name):
        raise LoadError(f"{source}: name is {name!r}, not a word")
    where = f"{source}, load {name}"
    if "c" not in entry:
        raise LoadError(f"{where}: no c")
    capacitance = value(where, "c", entry["c"], "F")
    resistance = value(where, "r", entry.get("r", 0.0), "ohm")
    if "r" in entry and resistance <= 0:
        raise LoadError(f"{where}: r is {entry['r']!r}, not above 0 ohm; a plain C load leaves r out")
    sections = entry.get("sections", 1)
    if isinstance(sections, bool) or not isinstance(sections, int) or not 1 <= sections <= MAX_SECTIONS:
        raise LoadError(f"{where}: sections is {sections!r}, not a whole number from 1 to {MAX_SECTIONS}")
    if sections > 1 and resistance == 0:
        raise LoadError(f"{where}: a ladder of {sections} sections needs r")
    in_range(where, "c", capacitance / sections, CAPACITANCE_RANGE, "F per section")
    if "r" in entry:
        in_range(where, "r", resistance / sections, RESISTANCE_RANGE, "ohm per section")
    return BoardLoad(name, resistance, capacitance, sections)


def parse_load(text: str, name: str = "board") -> BoardLoad:
    """A load from the command line: 10p for C, or 25,10p for R plus C."""
    parts = [part.strip() for part in text.split(",")]
    if len(parts) == 1:
        return make_load("--load", {"name": name, "c": parts[0]})
    if len(parts) == 2:
        return make_load("--load", {"name": name, "r": parts[0], "c": parts[1]})
    if len(parts) == 3:
        sections = parts[2]
        if not sections.isdigit():
            raise LoadError(f"--load: sections is {sections!r}, not a whole number")
        return make_load("--load", {"name": name, "r": parts[0], "c": parts[1], "sections": int(sections)})
    raise LoadError(f"--load is {text!r}; give C (10p), R,C (25,10p) or R,C,sections (50,10p,5)")


def read_groups(path: Path) -> list[tuple[list[str], list[BoardLoad]]]:
    """Groups of pads and their loads from a TOML file of [[group]] entries with cells and [[group.load]]."""
    path = Path(path)
    data = read_table(path)
    groups = data.get("group")
    if not isinstance(groups, list) or not groups:
        raise LoadError(f"{path}: no [[group]] of cells and loads")
    found, seen = [], set()
    for index, group in enumerate(groups, 1):
        where = f"{path}, group {index}"
        unknown = sorted(set(group) - {"cells", "load"})
        if unknown:
            raise LoadError(f"{where}: unknown field {', '.join(unknown)}")
        cells = group.get("cells")
        if not isinstance(cells, list) or not cells or not all(isinstance(cell, str) for cell in cells):
            raise LoadError(f"{where}: cells must be a list of cell names")
        twice = sorted(seen & set(cells))
        if twice:
            raise LoadError(f"{where}: {', '.join(twice)} already in an earlier group")
        seen |= set(cells)
        entries = group.get("load")
        if not isinstance(entries, list) or not entries:
            raise LoadError(f"{where}: no [[group.load]]")
        loads = [make_load(where, entry) for entry in entries]
        names = [load.name for load in loads]
        if len(set(names)) != len(names):
            raise LoadError(f"{where}: a load name appears twice")
        found.append((list(cells), loads))
    return found


def read_table(path: Path) -> dict:
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except OSError as error:
        raise LoadError(f"{path}: can't read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise LoadError(f"{path}: not TOML ({error})") from None


def read_loads(path: Path) -> list[BoardLoad]:
    """Loads from a TOML file of [[load]] entries, each with name, c, and r and sections where it has them."""
    data = read_table(path)
    unknown = sorted(set(data) - {"load"})
    if unknown:
        raise LoadError(f"{path}: unknown field {', '.join(unknown)}; the file holds [[load]] entries")
    entries = data.get("load")
    if not isinstance(entries, list) or not entries or not all(isinstance(entry, dict) for entry in entries):
        raise LoadError(f"{path}: no [[load]]")
    loads = [make_load(f"{path}, load {index}", entry) for index, entry in enumerate(entries, 1)]
    names = [load.name for load in loads]
    if len(set(names)) != len(names):
        raise LoadError(f"{path}: a load name appears twice")
    return loads


def loads_of(path: Path, cell: str) -> list[BoardLoad]:
    for cells, loads in read_groups(path):
        if cell in cells:
            return loads
    raise LoadError(f"{path}: no group holds {cell}")
