"""Liberty tables that the checks judge"""

from pathlib import Path

from ..extract.c2p import TABLES
from ..liberty.header import read_timing
from ..liberty.model import LibertyError, Table

C2P_ARC = ("c2p", "pad", "combinational")


def arc_tables(path: Path, cell: str, arc=C2P_ARC) -> dict[str, Table]:
    """Every table that the gates judge on an arc; a missing arc or table is an error."""
    arcs = read_timing(path, cell)
    related, pin, kind = arc
    if arc not in arcs:
        raise LibertyError(f"{path}: cell {cell} has no {kind} arc from {related} to {pin}")
    tables = arcs[arc].tables
    missing = [name for name in TABLES if name not in tables]
    if missing:
        raise LibertyError(f"{path}: cell {cell} {kind} arc from {related} to {pin} lacks {', '.join(missing)}")
    return {name: tables[name] for name in TABLES}
