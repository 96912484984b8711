"""Build stages for one corner"""

from pathlib import Path

from .corners import PadCorner
from .extract import c2p
from .extract.tables import load_tables, save_tables
from .kit import Kit, kit_header
from .liberty.pads import output_pad_cell, write_pad_liberty
from .netlist.cdl import checked_netlists
from .spice.engine import Engine

OUTPUT_PADS = ("sg13g2_IOPadOut4mA", "sg13g2_IOPadOut30mA")


def netlists(kit: Kit, corner: PadCorner, cells, build: Path) -> dict[str, Path]:
    return checked_netlists(kit, corner.name, cells, build)


def extract(kit: Kit, corner: PadCorner, cells, build: Path, workers: int):
    paths = netlists(kit, corner, cells, build)
    header = kit_header(kit, corner)
    with Engine(kit, build, workers) as engine:
        for cell in cells:
            save_tables(build, c2p.characterise(engine, kit, corner, cell, paths[cell], header))
        print(f"engine   {engine.stats.simulated} simulated, {engine.stats.cached} from cache, "
              f"{engine.stats.seconds:.1f} s in ngspice", flush=True)


def liberty(kit: Kit, corner: PadCorner, cells, build: Path):
    header = kit_header(kit, corner)
    for cell in cells:
        write_pad_liberty(corner, header, output_pad_cell(kit, load_tables(build, corner.name, cell)), build)
