"""Measured tables on disk"""

import json
from pathlib import Path

import numpy as np

from ..kit import KitError
from ..liberty.model import Table


def tables_path(build: Path, corner: str, cell: str) -> Path:
    return build / "tables" / corner / f"{cell}.json"


def save_tables(build: Path, data: dict) -> Path:
    path = tables_path(build, data["corner"], data["cell"])
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1) + "\n")
    return path


def load_tables(build: Path, corner: str, cell: str) -> dict:
    path = tables_path(build, corner, cell)
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise KitError(f"{path}: can't read measured tables ({error}); run knage extract first") from None


def measured_tables(data: dict) -> dict[str, Table]:
    return {name: Table(data["index_1"], data["index_2"], np.array(values)) for name, values in data["tables"].items()}
