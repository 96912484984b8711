"""knage command line"""

import argparse
import os
import sys
import time
from pathlib import Path

from . import flow
from .ageing import AgeingError
from .ageing.profile import MODES
from .calc import CalcError
from .corners import corner as find_corner
from .ibis import IbisError
from .kit import KitError, find_kit
from .liberty.model import LibertyError
from .loads import LoadError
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
    parser.add_argument("--profile", type=Path, default=flow.DEFAULT_PROFILE, help="mission profile of aged corners")
    parser.add_argument("--mode", choices=MODES, help="ageing mode, in place of the profile's own")


def do_netlist(args, kit):
    flow.netlists(kit, find_corner(args.corner), args.cells, args.build)


def do_extract(args, kit):
    flow.extract(kit, find_corner(args.corner), args.cells, args.build, workers(args.workers))


def do_liberty(args, kit):
    flow.liberty(kit, find_corner(args.corner), args.cells, args.build)


def do_age(args, kit):
    flow.age(kit, find_corner(args.corner), args.cells, args.build, workers(args.workers), args.profile, args.mode)


def do_build(args, kit):
    if find_corner(args.corner).aged:
        do_age(args, kit)
    do_extract(args, kit)
    do_liberty(args, kit)


def do_check(args, kit):
    from .checks import gates
    failed = gates.run_gates(kit, find_corner(args.corner), args.cells, args.build, workers(args.workers))
    if failed:
        raise SystemExit(1)


def ibis_options(parser: argparse.ArgumentParser):
    common(parser)
    parser.add_argument("--loads", type=Path, default=flow.UNSEEN_LOADS, help="board loads of the playback")


def do_ibis(args, kit):
    failed = flow.ibis(kit, args.cells, args.build, workers(args.workers), args.profile, args.loads)
    if failed:
        print(f"knage ibis: {len(failed)} checks failed: {', '.join(failed)}", file=sys.stderr)
        raise SystemExit(1)


def calc_options(parser: argparse.ArgumentParser):
    parser.add_argument("--cell", required=True)
    parser.add_argument("--corner", default="typ", help="typ, slow, fast or an aged twin (typ_aged ...)")
    loads = parser.add_mutually_exclusive_group(required=True)
    loads.add_argument("--load", help="board load: C (10p), R,C (25,10p) or R,C,sections (50,10p,5)")
    loads.add_argument("--load-file", type=Path, help="TOML file of [[load]] entries with name, c, r and sections")
    parser.add_argument("--ibis", type=Path, help="IBIS file of the pad (default: the one knage ibis wrote)")
    parser.add_argument("--spef", type=Path, help="write the SPEF of the board net here")
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--profile", type=Path, default=flow.DEFAULT_PROFILE,
                        help="mission profile of the aged model")


def do_calc(args, kit):
    flow.calc(kit, args.cell, args.corner, args.load, args.load_file, args.build, args.profile, args.ibis, args.spef)


def calc_check_options(parser: argparse.ArgumentParser):
    common(parser)
    parser.add_argument("--loads", type=Path, nargs="+", help="unseen board loads of the checks (default: "
                        "tests/cases/unseen_loads.toml and tests/cases/calc_loads.toml)")
    parser.add_argument("--liberty", type=Path, help="folder of the written Liberty by corner (default: BUILD/out/lib)")


def do_calc_check(args, kit):
    failed = flow.calc_check(kit, args.cells, args.build, workers(args.workers), args.profile, args.loads,
                             args.liberty)
    if failed:
        print(f"knage calc-check: {len(failed)} checks failed: {', '.join(failed)}", file=sys.stderr)
        raise SystemExit(1)


def steps_options(parser: argparse.ArgumentParser):
    common(parser)
    parser.add_argument("--study", choices=("c2p_pad", "three_state", "pad_p2c", "edge_stress"), default="c2p_pad",
                        help="arc class to study; edge_stress runs at the profile's mission, not at the corner")


def do_steps(args, kit):
    from .studies import steps
    if args.study == "edge_stress":
        steps.run_edge_stress(kit, args.cells, args.build, workers(args.workers), args.profile)
    else:
        steps.run(kit, find_corner(args.corner), args.cells, args.build, workers(args.workers),
                  arc_class=args.study)


def do_antenna(args, kit):
    from .studies import antenna
    antenna.run(kit, find_corner(args.corner), args.cells, args.build, workers(args.workers))


def do_fixtures(args, kit):
    from .studies import fixtures
    fixtures.run(kit, args.cells, args.build, workers(args.workers))


def do_shiftstep(args, kit):
    from .studies import shift_step
    shift_step.run(kit, args.cells, args.build, workers(args.workers),
                   f"knage shiftstep --cells {' '.join(args.cells)}")


def shift_options(parser: argparse.ArgumentParser):
    parser.add_argument("--kind", choices=("hv", "lv"), required=True, help="pMOS kind")
    parser.add_argument("--vsg", type=float, required=True, help="source-to-gate stress voltage in V")
    parser.add_argument("--temperature", type=float, required=True, help="die temperature in C")
    parser.add_argument("--years", type=float, required=True, help="mission time in years")
    parser.add_argument("--activation-energy-mev", type=float, default=1122.0,
                        help="activation energy in meV (default 1122, as in profiles/default.toml)")


def do_shift(args, kit):
    from .ageing import law, oxide, profile

    # Check the stress as a profile would
    source = "command line"
    years = profile.check_years(source, "--years", args.years)
    temperature = profile.check_temperature(source, "--temperature", args.temperature)
    energy = profile.check_energy(source, "--activation-energy-mev", args.activation_energy_mev)
    vsg = profile.number(source, "--vsg", args.vsg)

    # Evaluate the law step by step
    thickness = {kind: oxide.oxide_thickness(kit, kind) for kind in oxide.PMOS_MODELS}
    ratio = thickness[args.kind] / thickness["lv"]
    factor = law.arrhenius_factor(temperature, energy)
    effective_time = law.effective_time(years, temperature, energy)
    stress = law.stress_term(vsg, ratio)
    raw = law.raw_shift(effective_time, stress)
    shift = law.threshold_shift(effective_time, stress, ratio)

    rows = [
        ("pMOS", f"{args.kind}, Vsg {vsg:g} V, {years:g} years at {temperature:g} C, Ea {energy:g} meV"),
        ("mission time", f"{years * law.YEAR_S:.6g} s (a year is 365.25 days)"),
        ("Arrhenius factor", f"{factor:.6g} (to 125 C, k = {law.BOLTZMANN_EV} eV/K)"),
        ("t_eff", f"{effective_time:.6g} s"),
        ("oxide thickness", f"{thickness[args.kind] * 1e9:.6g} nm, lv pMOS {thickness['lv'] * 1e9:.6g} nm, "
                            f"ratio {ratio:.6g}"),
        ("equivalent voltage", f"{law.equivalent_voltage(vsg, ratio):.6g} V"),
        ("raw shift", f"{1000 * raw:.6g} mV (A = {law.A}, m = {law.M}, n = {law.N})"),
        ("shift", f"{1000 * shift:.6g} mV"),
    ]
    note = profile.extrapolation_note(temperature)
    if note:
        rows.append(("flag", note))
    for label, value in rows:
        print(f"{label:<20}{value}")


COMMANDS = {"netlist": do_netlist, "age": do_age, "extract": do_extract, "liberty": do_liberty, "build": do_build,
            "check": do_check, "ibis": do_ibis, "steps": do_steps, "antenna": do_antenna, "shift": do_shift,
            "fixtures": do_fixtures, "calc": do_calc, "calc-check": do_calc_check, "shiftstep": do_shiftstep}
OPTIONS = {"shift": shift_options, "steps": steps_options, "ibis": ibis_options, "calc": calc_options,
           "calc-check": calc_check_options}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="knage", description="Pad delay and slew models of the SG13G2 I/O pads")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in COMMANDS:
        OPTIONS.get(name, common)(commands.add_parser(name))
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        kit = find_kit()
        COMMANDS[args.command](args, kit)
    except (AgeingError, CalcError, IbisError, KitError, LibertyError, LoadError, NetlistError, SpiceError,
            KeyError) as error:
        print(f"knage {args.command}: {error}", file=sys.stderr)
        return 2
    print(f"knage {args.command}: done in {time.monotonic() - started:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
