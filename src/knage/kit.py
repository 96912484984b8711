"""Process kit paths"""

import os
import re
from dataclasses import dataclass
from pathlib import Path

KIT_NAME = "ihp-sg13g2"


class KitError(Exception):
    """A kit file or setting that can't be used."""


@dataclass(frozen=True)
class Kit:
    root: Path
    name: str

    @property
    def base(self) -> Path:
        return self.root / self.name

    @property
    def io_spice(self) -> Path:
        return self.base / "libs.ref/sg13g2_io/spice/sg13g2_io.spi"

    @property
    def io_cdl(self) -> Path:
        return self.base / "libs.ref/sg13g2_io/cdl/sg13g2_io.cdl"

    @property
    def io_lib_dir(self) -> Path:
        return self.base / "libs.ref/sg13g2_io/lib"

    @property
    def ngspice_dir(self) -> Path:
        return self.base / "libs.tech/ngspice"

    @property
    def models_dir(self) -> Path:
        return self.ngspice_dir / "models"

    @property
    def osdi_dir(self) -> Path:
        return self.ngspice_dir / "osdi"

    @property
    def spiceinit(self) -> Path:
        return self.ngspice_dir / ".spiceinit"

    def io_liberty(self, stem: str) -> Path:
        return self.io_lib_dir / f"{stem}.lib"

    def model_files(self) -> list[Path]:
        return sorted(self.models_dir.glob("*.lib"))

    def osdi_files(self) -> list[Path]:
        return sorted(self.osdi_dir.glob("*.osdi"))


def find_kit(root: str | os.PathLike | None = None, name: str | None = None) -> Kit:
    """Locate the kit from arguments or PDK_ROOT and PDK, and check its files."""
    root = Path(root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    name = name or os.environ.get("PDK") or KIT_NAME
    if name != KIT_NAME:
        raise KitError(f"PDK={name}: knage models only the {KIT_NAME} I/O pads; set PDK={KIT_NAME}")
    kit = Kit(root, name)
    required = [kit.io_spice, kit.io_cdl, kit.spiceinit, kit.models_dir / "cornerMOShv.lib",
                kit.models_dir / "cornerMOSlv.lib", kit.models_dir / "diodes.lib"]
    missing = [str(path) for path in required if not path.is_file()]
    if missing:
        raise KitError(f"kit {name} under {root} lacks: {', '.join(missing)}")
    return kit


def pad_area(kit: Kit, cell: str) -> float:
    """Cell area in square microns from the kit's LEF."""
    path = kit.base / "libs.ref/sg13g2_io/lef/sg13g2_io.lef"
    text = path.read_text()
    match = re.search(rf"^MACRO {cell}\s*$(.*?)^END {cell}", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise KitError(f"{path}: no MACRO {cell}")
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", match.group(1))
    if not size:
        raise KitError(f"{path}: MACRO {cell} has no SIZE")
    return float(size.group(1)) * float(size.group(2))


def kit_header(kit: Kit, corner):
    """Units, thresholds and supply groups of the kit's sg13g2_io Liberty at a corner."""
    from .liberty.header import read_header
    return read_header(kit.io_liberty(corner.kit_liberty))


def kit_table(kit: Kit, corner, cell: str, arc=("c2p", "pad", "combinational"), name: str = "cell_rise"):
    """One table of the kit's own timing arc of a cell at a corner."""
    from .liberty.header import read_timing
    path = kit.io_liberty(corner.kit_liberty)
    if not path.is_file():
        raise KitError(f"{path}: no Liberty of the kit at corner {corner.name} to read {cell} from")
    found = read_timing(path, cell).get(arc)
    if found is None:
        raise KitError(f"{path}: {cell} has no {arc[2]} arc from {arc[0]} to {arc[1]}")
    if name not in found.tables:
        raise KitError(f"{path}: {cell} has no {name} in its {arc[2]} arc from {arc[0]} to {arc[1]}")
    return found.tables[name]


def kit_grid(kit: Kit, corner, cell: str, arc=("c2p", "pad", "combinational")) -> tuple[list[float], list[float]]:
    """Index of the kit's own table of one arc of a cell."""
    table = kit_table(kit, corner, cell, arc)
    return list(table.index_1), list(table.index_2)
