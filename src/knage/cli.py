"""knage command line"""

import argparse
import os
import sys
import time
from pathlib import Path

from . import flow
from .corners import corner as find_corner
from .kit import KitError, find_kit
from .liberty.model import LibertyError
from .netlist.spice import NetlistError
from .spice.shared import SpiceError


def workers(requested: int | None) -> int:
    if requested:
        return requested
    return int(os.environ.get("KNAGE_WORKERS", len(os.sched_getaffinity(0))))


def common(parser: argparse.ArgumentParser):
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--cells", nargs="+", default=list(flow.OUTPUT_PADS))
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--workers", type=int)


def do_netlist(args, kit):
    flow.netlists(kit, find_corner(args.corner), args.cells, args.build)


def do_extract(args, kit):
    flow.extract(kit, find_corner(args.corner), args.cells, args.build, workers(args.workers))


def do_liberty(args, kit):
    flow.liberty(kit, find_corner(args.corner), args.cells, args.build)


def do_build(args, kit):
    do_extract(args, kit)
    do_liberty(args, kit)


def do_check(args, kit):
    from .checks import gates
    failed = gates.run_gates(kit, find_corner(args.corner), args.cells, args.build, workers(args.workers))
    if failed:
        raise SystemExit(1)


def do_steps(args, kit):
    from .studies import steps
    steps.run(kit, find_corner(args.corner), args.cells, args.build, workers(args.workers))


def do_antenna(args, kit):
    from .studies import antenna
    antenna.run(kit, find_corner(args.corner), args.cells, args.build, workers(args.workers))


COMMANDS = {"netlist": do_netlist, "extract": do_extract, "liberty": do_liberty, "build": do_build,
            "check": do_check, "steps": do_steps, "antenna": do_antenna}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="knage", description="Pad delay and slew models of the SG13G2 I/O pads")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in COMMANDS:
        common(commands.add_parser(name))
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        kit = find_kit()
        COMMANDS[args.command](args, kit)
    except (KitError, LibertyError, NetlistError, SpiceError, KeyError) as error:
        print(f"knage {args.command}: {error}", file=sys.stderr)
        return 2
    print(f"knage {args.command}: done in {time.monotonic() - started:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
