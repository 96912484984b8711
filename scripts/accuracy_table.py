"""Accuracy tables of the README"""

import argparse
from pathlib import Path

from knage.checks.accuracy import render
from knage.corners import corner
from knage.extract.arcs import cell_arcs
from knage.kit import find_kit, kit_header

CELLS = ("sg13g2_IOPadOut4mA", "sg13g2_IOPadOut30mA", "sg13g2_IOPadTriOut16mA", "sg13g2_IOPadInOut4mA",
         "sg13g2_IOPadInOut30mA", "sg13g2_IOPadIn")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=Path, default=Path("build"))
    args = parser.parse_args()

    # Read every corner's reports of a whole-library build
    print(f"accuracy tables from {args.build}/out/reports and {args.build}/tables", flush=True)
    unit_ps = kit_header(find_kit(), corner("typ")).time_unit_seconds * 1e12
    text = render(args.build / "out" / "reports", args.build, CELLS,
                  lambda cell: [arc.name for arc in cell_arcs(cell)], unit_ps)
    print(text)


if __name__ == "__main__":
    main()
