"""Pending list rules"""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

from ..decks import PROJECT

PENDING = PROJECT / "signoff" / "pending"

# Sign-off checks whose items are accuracy gates: delay and slew against ngspice, and the kit median
GATE_CHECKS = ("arcs", "reference")
OWN_KINDS = ("part", "case")
LEFT_OUT = re.compile(r"knage:liberty:[A-Za-z0-9_]+/[a-z_]+/present")
ARC_LEFT_OUT = re.compile(r"arc:(?P<cell>[A-Za-z0-9_]+)/(?P<corner>[a-z_]+)/(?P<arc>[a-z0-9_]+)")
IBIS_MISS = re.compile(r"ibis:(?P<cell>[A-Za-z0-9_]+)/(?P<edge>rising|falling)")
# Calculator checks against the transistor pad, OpenSTA and the direct aged shift
CALC_KINDS = ("calc", "calc-sta", "calc-aged")
CALC_MISS = re.compile(r"(?P<kind>calc|calc-sta|calc-aged):(?P<cell>[A-Za-z0-9_]+)/(?P<edge>rising|falling)")
MEASURED_ERROR = re.compile(r"\d+(\.\d+)?\s*(%|ps\b)")

# A row that names the subject of an accuracy gate and a measured miss is that gate,
# whatever its key
GATE_SUBJECT = re.compile(r"unseen|median|\bpaths?\b|\barcs?\b|reference", re.IGNORECASE)
OWN_GATE_SUBJECT = re.compile(r"unseen|median|\bpaths?\b", re.IGNORECASE)
MISS = re.compile(r"\d+(\.\d+)?\s*(%|[pn]s\b)|\b(worst|miss(es|ed)?|fail(s|ed)?|exceed(s|ed)?|beyond)\b",
                  re.IGNORECASE)


class PendingError(Exception):
    """A pending list that breaks the project's rules."""


@dataclass
class Row:
    key: str
    reason: str
    line: int


def read_rows(path: Path) -> list[Row]:
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PendingError(f"{path}: can't read the pending list ({error.strerror})") from None
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or not parts[1].strip():
            raise PendingError(f"{path}:{number}: row {parts[0]} has no reason")
        rows.append(Row(parts[0], parts[1].strip(), number))
    return rows


def gate_named(row: Row, subjects=None) -> str | None:
    """What makes a row an accuracy gate by its words: a gate's subject and a measured miss."""
    subjects = subjects or GATE_SUBJECT
    subject = subjects.search(row.key) or subjects.search(row.reason)
    miss = MISS.search(row.reason)
    if subject and miss:
        return f"names {subject.group(0)!r} and a measured miss ({miss.group(0)!r})"
    return None


def check_row(row: Row, path: Path) -> None:
    fields = row.key.split(":")
    where = f"{path}:{row.line}: {row.key}"
    if len(fields) < 2:
        raise PendingError(f"{where}: a key is NAME:CHECK or NAME:CHECK:ITEM")
    name, check = fields[0], fields[1]

    # An arc left out of the library names its measured miss, like a cell left out
    if name == "arc":
        if not ARC_LEFT_OUT.fullmatch(row.key):
            raise PendingError(f"{where}: an arc left out of the library is arc:CELL/CORNER/ARC")
        if not MEASURED_ERROR.search(row.reason):
            raise PendingError(f"{where}: an arc left out of the library names its measured error")
        return
    # An IBIS edge that misses its playback bound names its measured error
    if name == "ibis":
        if not IBIS_MISS.fullmatch(row.key):
            raise PendingError(f"{where}: an IBIS edge that misses playback is ibis:CELL/EDGE")
        if not row.reason.startswith("left out") or not MEASURED_ERROR.search(row.reason):
            raise PendingError(f"{where}: an IBIS model that misses playback is left out of the library and "
                               "names its measured error")
        return
    # A calculator edge that misses a check names its measured error, and its answers say so
    if name in CALC_KINDS:
        if not CALC_MISS.fullmatch(row.key):
            raise PendingError(f"{where}: a calculator edge that misses a check is {name}:CELL/EDGE")
        if not row.reason.startswith("misses") or not MEASURED_ERROR.search(row.reason):
            raise PendingError(f"{where}: a calculator edge that misses a check says 'misses' and names its "
                               "measured error")
        return
    if name == "gate" or check == "gate":
        raise PendingError(f"{where}: an accuracy gate never stands on the pending list")
    if name in OWN_KINDS:
        if len(fields) != 2 or not fields[1]:
            raise PendingError(f"{where}: a {name} row is {name}:NAME")
    elif name.split("-")[0] != "knage":
        raise PendingError(f"{where}: unknown row kind {name}; use part:, case:, arc:, ibis:, calc:, calc-sta:, "
                           "calc-aged: or a knage: sign-off item")
    elif check in GATE_CHECKS and not row.reason.startswith("tool:"):
        raise PendingError(f"{where}: {check} is an accuracy gate and never stands on the pending list; "
                           f"leave the part out of the library and list it as knage:liberty:CELL/CORNER/present, "
                           f"or give the reason that sign-off can't serve the item as a 'tool:' row")

    # A cell left out of the library is the one row that names a gate's measured miss
    if LEFT_OUT.fullmatch(row.key):
        if not MEASURED_ERROR.search(row.reason):
            raise PendingError(f"{where}: a cell left out of the library names its measured error")
        return
    # A sign-off item that the command can't serve says what the command did, figures included,
    # so only the project's own gates count as its subject there
    tool = name not in OWN_KINDS and row.reason.startswith("tool:")
    found = gate_named(row, OWN_GATE_SUBJECT if tool else GATE_SUBJECT)
    if found:
        raise PendingError(f"{where}: {found}, so it is an accuracy gate, which never stands on the pending list")
    if name not in OWN_KINDS and not row.reason.startswith("tool:"):
        raise PendingError(f"{where}: a sign-off item stands open only as a 'tool:' row or a cell left out")


def check_file(path: Path) -> list[Row]:
    rows = read_rows(path)
    keys = [row.key for row in rows]
    for row in rows:
        check_row(row, path)
        if keys.count(row.key) > 1:
            raise PendingError(f"{path}:{row.line}: {row.key} stands twice")
    return rows


def main(argv=None) -> int:
    args = argv if argv is not None else sys.argv[1:]
    path = Path(args[0] if args else "signoff/pending")
    try:
        rows = check_file(path)
    except PendingError as error:
        print(f"pending: {error}", file=sys.stderr)
        return 1
    print(f"pending: {len(rows)} rows in {path}, none of them an accuracy gate")
    return 0


def left_out_arcs(path: Path, corner: str) -> dict[tuple[str, str], str]:
    """Arcs that the pending list leaves out of the library at a corner, by (cell, arc), with the reason."""
    found = {}
    for row in check_file(path):
        match = ARC_LEFT_OUT.fullmatch(row.key)
        if match and match["corner"] == corner:
            found[(match["cell"], match["arc"])] = row.reason
    return found


def missed_ibis_edges(path: Path) -> dict[tuple[str, str], str]:
    """IBIS edges that the pending list holds as playback misses, by (cell, edge), with the reason."""
    found = {}
    for row in check_file(path):
        match = IBIS_MISS.fullmatch(row.key)
        if match:
            found[(match["cell"], match["edge"])] = row.reason
    return found


def calculator_misses(path: Path) -> dict[tuple[str, str, str], str]:
    """Calculator edges that the pending list holds as misses, by (check, cell, edge), with the reason."""
    found = {}
    for row in check_file(path):
        match = CALC_MISS.fullmatch(row.key)
        if match:
            found[(match["kind"], match["cell"], match["edge"])] = row.reason
    return found


if __name__ == "__main__":
    sys.exit(main())
