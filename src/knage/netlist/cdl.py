"""CDL cross-check of flat pad netlists"""

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from ..kit import Kit
from .flat import NMOS_KINDS, PMOS_KINDS, pad_devices, write_flat
from .spice import Device, Instance, NetlistError, Subckt, flatten, read_subckts, si_value

DIFFERENCES_FILE = Path(__file__).with_name("cdl_differences.toml")
RELATIVE_TOLERANCE = 1e-9

MOS_KINDS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
RESISTOR_KINDS = ("rppd",)
DIODE_KINDS = ("dantenna", "dpantenna")
TAP_KINDS = ("ptap1",)
KNOWN_KINDS = MOS_KINDS + RESISTOR_KINDS + DIODE_KINDS + TAP_KINDS

SIZED_FIELDS = ("count", "width", "length")
DIODE_FIELDS = ("count", "area")
TOML_FIELDS = {"count": ("count", 1.0), "w_um": ("width", 1e-6), "l_um": ("length", 1e-6),
               "area_um2": ("area", 1e-12)}

NODE_COUNTS = {"m": 4, "d": 2}


class CdlError(NetlistError):
    """A netlist or known-differences file that the cross-check can't use."""


class CdlMismatch(Exception):
    """Device totals of the SPICE and the CDL that differ beyond the listed kit differences."""


@dataclass(frozen=True)
class Figures:
    """Totals of one device kind in SI units (fingers, m, m, m2)."""
    count: float = 0.0
    width: float = 0.0
    length: float = 0.0
    area: float = 0.0

    def __add__(self, other: "Figures") -> "Figures":
        return Figures(self.count + other.count, self.width + other.width,
                       self.length + other.length, self.area + other.area)


@dataclass(frozen=True)
class KnownDifference:
    cell: str
    kind: str
    spice: Figures
    cdl: Figures
    reason: str

    def matches(self, cell: str, kind: str, spice: Figures, cdl: Figures) -> bool:
        return (self.cell.lower() == cell.lower() and self.kind == kind
                and agree(kind, self.spice, spice) and agree(kind, self.cdl, cdl))


@dataclass
class KindRow:
    kind: str
    spice: Figures
    cdl: Figures
    status: str
    reason: str = ""

    @property
    def unlisted(self) -> bool:
        return self.status in ("differs", "unknown kind")


@dataclass
class CdlReport:
    cell: str
    spice_path: Path
    cdl_path: Path
    rows: list[KindRow]
    nmos_fingers: tuple[float, float]
    pmos_fingers: tuple[float, float]
    stale: list[KnownDifference] = field(default_factory=list)

    @property
    def differences(self) -> list[KindRow]:
        return [row for row in self.rows if row.unlisted or row.status == "known difference"]

    def row(self, kind: str) -> KindRow:
        for row in self.rows:
            if row.kind == kind:
                return row
        raise KeyError(f"{self.cell} has no {kind}")


def same(first: float, second: float) -> bool:
    return first == second or abs(first - second) <= RELATIVE_TOLERANCE * max(abs(first), abs(second))


def fields_of(kind: str) -> tuple[str, ...]:
    return DIODE_FIELDS if kind in DIODE_KINDS else SIZED_FIELDS


def agree(kind: str, first: Figures, second: Figures) -> bool:
    return all(same(getattr(first, name), getattr(second, name)) for name in fields_of(kind))


def describe(kind: str, figures: Figures, digits: int = 10) -> str:
    if kind in DIODE_KINDS:
        return f"count {figures.count:.{digits}g}, area {figures.area * 1e12:.{digits}g} um2"
    return (f"count {figures.count:.{digits}g}, W {figures.width * 1e6:.{digits}g} um, "
            f"L {figures.length * 1e6:.{digits}g} um")


# read the CDL

def cdl_instance(instance: Instance, path: Path) -> Instance:
    where = f"{path}:{instance.line}: {instance.name}"
    kind = instance.name[0]

    # check node lists, which must be exact in a CDL
    for node in instance.nodes:
        if "=" in node or node.startswith("$"):
            raise CdlError(f"{where}: can't read {node!r} as a node")
    expected = NODE_COUNTS.get(kind)
    if expected is not None and len(instance.nodes) != expected:
        raise CdlError(f"{where}: {len(instance.nodes)} nodes where {expected} are needed")
    return instance


def read_cdl(path: Path) -> dict[str, Subckt]:
    """Read every subcircuit of a CDL file and check its instance lines."""
    subckts = read_subckts(path, cdl=True)
    for subckt in subckts.values():
        subckt.instances = [cdl_instance(instance, path) for instance in subckt.instances]
    return subckts


def cell_devices(subckts: dict[str, Subckt], path: Path, cell: str) -> list[Device]:
    key = cell.lower()
    if key not in subckts:
        raise CdlError(f"{path}: cell {cell} not found")
    return flatten(subckts, key)


# sum device figures

def number(device: Device, key: str, path: Path, default: float | None) -> float:
    text = device.params.get(key)
    if text is None:
        if default is None:
            raise CdlError(f"{path}: {device.name} ({device.model}) has no {key}")
        return default
    try:
        return si_value(text)
    except NetlistError:
        raise CdlError(f"{path}: {device.name} has {key}={text}, not a number") from None


def measure(device: Device, path: Path) -> Figures:
    kind = device.model
    multiplier = number(device, "m", path, 1.0)

    # count diodes by area
    # Only the product is compared because the CDL swaps w and l of the large diodes.
    if kind in DIODE_KINDS:
        if len(device.nodes) != 2:
            raise CdlError(f"{path}: {device.name} has {len(device.nodes)} nodes, a diode has 2")
        area = number(device, "w", path, None) * number(device, "l", path, None)
        return Figures(count=multiplier, area=multiplier * area)

    # count MOS by fingers
    if kind in MOS_KINDS and len(device.nodes) != 4:
        raise CdlError(f"{path}: {device.name} has {len(device.nodes)} nodes, a MOS has 4")
    required = None if kind in MOS_KINDS + RESISTOR_KINDS else 0.0
    fingers = number(device, "ng", path, 1.0)
    width = number(device, "w", path, required)
    length = number(device, "l", path, required)
    return Figures(count=multiplier * fingers, width=multiplier * width,
                   length=multiplier * fingers * length)


def totals(devices: list[Device], path: Path) -> dict[str, Figures]:
    sums: dict[str, Figures] = {}
    for device in devices:
        sums[device.model] = sums.get(device.model, Figures()) + measure(device, path)
    return sums


def cdl_fingers(path: Path, cell: str, kinds: tuple[str, ...] = PMOS_KINDS) -> dict[str, float]:
    """Sum of fingers (ng times m) per device kind of one cell of a CDL file."""
    sums = totals(cell_devices(read_cdl(path), path, cell), path)
    return {kind: sums[kind].count if kind in sums else 0.0 for kind in kinds}


# load known differences

def read_figures(entry: dict, side: str, kind: str, where: str) -> Figures:
    table = entry.get(side)
    if not isinstance(table, dict):
        raise CdlError(f"{where}: {side} must be a table of figures")
    wanted = {"count", "area_um2"} if kind in DIODE_KINDS else {"count", "w_um", "l_um"}
    if set(table) != wanted:
        raise CdlError(f"{where}: {side} has {', '.join(sorted(table)) or 'no fields'}, "
                       f"needs {', '.join(sorted(wanted))}")
    values = {}
    for key, value in table.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise CdlError(f"{where}: {side}.{key} is not a number")
        name, scale = TOML_FIELDS[key]
        values[name] = float(value) * scale
    return Figures(**values)


def load_differences(path: Path = DIFFERENCES_FILE) -> list[KnownDifference]:
    """Read the accepted kit differences, each with a reason."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CdlError(f"{path}: can't read the known differences ({error.strerror})") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise CdlError(f"{path}: {error}") from None
    extra = set(data) - {"difference"}
    if extra:
        raise CdlError(f"{path}: unexpected key {', '.join(sorted(extra))}")
    entries = data.get("difference", [])
    if not isinstance(entries, list):
        raise CdlError(f"{path}: difference must be an array of tables")

    known: list[KnownDifference] = []
    for index, entry in enumerate(entries, start=1):
        where = f"{path}: difference {index}"
        extra = set(entry) - {"cell", "kind", "reason", "spice", "cdl"}
        if extra:
            raise CdlError(f"{where}: unexpected key {', '.join(sorted(extra))}")
        for key in ("cell", "kind", "reason"):
            if not isinstance(entry.get(key), str) or not entry[key].strip():
                raise CdlError(f"{where}: {key} is missing or empty")
        kind = entry["kind"].lower()
        item = KnownDifference(entry["cell"], kind, read_figures(entry, "spice", kind, where),
                               read_figures(entry, "cdl", kind, where), entry["reason"].strip())
        if any(other.cell.lower() == item.cell.lower() and other.kind == kind for other in known):
            raise CdlError(f"{where}: {item.cell} {kind} is listed twice")
        known.append(item)
    return known


# compare the netlists

def compare_devices(cell: str, spice_devices: list[Device], spice_path: Path,
                    cdl_devices: list[Device], cdl_path: Path,
                    known: list[KnownDifference]) -> CdlReport:
    spice = totals(spice_devices, spice_path)
    cdl = totals(cdl_devices, cdl_path)
    listed = [entry for entry in known if entry.cell.lower() == cell.lower()]
    used: list[KnownDifference] = []

    # sort kinds, known ones first
    found = set(spice) | set(cdl)
    kinds = [kind for kind in KNOWN_KINDS if kind in found] + sorted(found - set(KNOWN_KINDS))

    rows = []
    for kind in kinds:
        first = spice.get(kind, Figures())
        second = cdl.get(kind, Figures())
        if kind in TAP_KINDS:
            rows.append(KindRow(kind, first, second, "not compared"))
            continue
        if kind in KNOWN_KINDS and agree(kind, first, second):
            rows.append(KindRow(kind, first, second, "match"))
            continue
        entry = next((item for item in listed if item.matches(cell, kind, first, second)), None)
        if entry is not None:
            used.append(entry)
            rows.append(KindRow(kind, first, second, "known difference", entry.reason))
        else:
            rows.append(KindRow(kind, first, second, "differs" if kind in KNOWN_KINDS else "unknown kind"))

    # sum fingers per polarity
    def fingers(group: tuple[str, ...]) -> tuple[float, float]:
        return (sum(spice[kind].count for kind in group if kind in spice),
                sum(cdl[kind].count for kind in group if kind in cdl))

    stale = [entry for entry in listed if entry not in used]
    return CdlReport(cell, Path(spice_path), Path(cdl_path), rows, fingers(NMOS_KINDS), fingers(PMOS_KINDS), stale)


def compare_files(spice_path: Path, cdl_path: Path, cell: str,
                  known: list[KnownDifference] | None = None) -> CdlReport:
    """Compare one cell of a SPICE and a CDL file."""
    if known is None:
        known = load_differences()
    spice_devices = cell_devices(read_subckts(spice_path), spice_path, cell)
    cdl_devices = cell_devices(read_cdl(cdl_path), cdl_path, cell)
    return compare_devices(cell, spice_devices, spice_path, cdl_devices, cdl_path, known)


def compare_pad(kit: Kit, cell: str, known: list[KnownDifference] | None = None) -> CdlReport:
    """Compare the flat SPICE of a pad, as knage builds it, with the kit's CDL."""
    if known is None:
        known = load_differences()
    _, spice_devices = pad_devices(kit, cell)
    cdl_devices = cell_devices(read_cdl(kit.io_cdl), kit.io_cdl, cell)
    return compare_devices(cell, spice_devices, kit.io_spice, cdl_devices, kit.io_cdl, known)


def check_report(report: CdlReport) -> CdlReport:
    problems = []
    for row in report.rows:
        if row.unlisted:
            problems.append(f"{report.cell} {row.kind} {row.status}, SPICE ({describe(row.kind, row.spice)}) "
                            f"against CDL ({describe(row.kind, row.cdl)})")
    for entry in report.stale:
        problems.append(f"{report.cell} {entry.kind} is listed as a kit difference (SPICE "
                        f"{describe(entry.kind, entry.spice)}, CDL {describe(entry.kind, entry.cdl)}) "
                        f"but the netlists show no such difference")
    if problems:
        raise CdlMismatch(f"{report.spice_path} and {report.cdl_path} disagree\n" + "\n".join(problems))
    return report


def check_files(spice_path: Path, cdl_path: Path, cell: str,
                known: list[KnownDifference] | None = None) -> CdlReport:
    return check_report(compare_files(spice_path, cdl_path, cell, known))


def check_pad(kit: Kit, cell: str, known: list[KnownDifference] | None = None) -> CdlReport:
    """Raise CdlMismatch for every difference of a pad that isn't listed exactly."""
    return check_report(compare_pad(kit, cell, known))


# write the report

def size_text(kind: str, figures: Figures) -> str:
    if kind in DIODE_KINDS:
        return f"{figures.area * 1e12:.6g} um2"
    return f"{figures.width * 1e6:.6g} / {figures.length * 1e6:.6g} um"


def format_report(report: CdlReport) -> str:
    lines = [f"### {report.cell}", "",
             "| Kind | SPICE count | CDL count | SPICE W/L or area | CDL W/L or area | Status |",
             "|---|---:|---:|---|---|---|"]
    for row in report.rows:
        lines.append(f"| {row.kind} | {row.spice.count:g} | {row.cdl.count:g} | "
                     f"{size_text(row.kind, row.spice)} | {size_text(row.kind, row.cdl)} | {row.status} |")
    for name, (first, second) in (("nMOS fingers", report.nmos_fingers), ("pMOS fingers", report.pmos_fingers)):
        status = "match" if same(first, second) else "differs"
        lines.append(f"| {name} | {first:g} | {second:g} | | | {status} |")
    for entry in report.stale:
        lines.append(f"| {entry.kind} | | | | | listed but not found |")
    return "\n".join(lines) + "\n"


def checked_netlists(kit: Kit, corner_name: str, cells, build: Path) -> dict[str, Path]:
    """Flat transient netlist of each pad, after its CDL cross-check."""
    paths = {}
    for cell in cells:
        check_pad(kit, cell)
        paths[cell] = write_flat(kit, cell, build / corner_name)
        print(f"netlist  {cell}: {paths[cell]} (CDL cross-check passed)", flush=True)
    return paths
