"""Pending list rules"""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

# Sign-off checks whose items are accuracy gates: delay and slew against ngspice, and the kit median
GATE_CHECKS = ("arcs", "reference")
OWN_KINDS = ("part", "case")
LEFT_OUT = re.compile(r"knage:liberty:[A-Za-z0-9_]+/[a-z_]+/present")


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


def check_row(row: Row, path: Path) -> None:
    fields = row.key.split(":")
    where = f"{path}:{row.line}: {row.key}"
    if len(fields) < 2:
        raise PendingError(f"{where}: a key is NAME:CHECK or NAME:CHECK:ITEM")
    name, check = fields[0], fields[1]
    if name == "gate" or check == "gate":
        raise PendingError(f"{where}: an accuracy gate never stands on the pending list")
    if name in OWN_KINDS:
        if len(fields) != 2 or not fields[1]:
            raise PendingError(f"{where}: a {name} row is {name}:NAME")
        return
    if name.split("-")[0] != "knage":
        raise PendingError(f"{where}: unknown row kind {name}; use part:, case: or a knage: sign-off item")
    if check in GATE_CHECKS:
        raise PendingError(f"{where}: {check} is an accuracy gate and never stands on the pending list; "
                           f"leave the part out of the library and list it as knage:liberty:CELL/CORNER/present")
    if LEFT_OUT.fullmatch(row.key):
        if not re.search(r"\d+(\.\d+)?\s*(%|ps)", row.reason):
            raise PendingError(f"{where}: a cell left out of the library names its measured error")
        return
    if not row.reason.startswith("tool:"):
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


if __name__ == "__main__":
    sys.exit(main())
