"""Calculator against the transistor transient, time per answer"""

import argparse
import tempfile
import time
from pathlib import Path

from knage.calc.driver import problem
from knage.calc.kernel import trapezoid_python
from knage.calc.stage import Calculator, read_source
from knage.corners import CORNERS
from knage.ibis.model import EDGES
from knage.ibis.playback import settings, stop_time, transistor_job
from knage.kit import find_kit, kit_header
from knage.loads import loads_of
from knage.spice.engine import Engine

PROJECT = Path(__file__).resolve().parents[1]
CELLS = ("sg13g2_IOPadOut4mA", "sg13g2_IOPadOut30mA")
REPEATS = 20


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cells", nargs="+", default=list(CELLS))
    parser.add_argument("--build", type=Path, default=Path("build"), help="build holding the written IBIS files")
    parser.add_argument("--loads", type=Path, default=PROJECT / "tests" / "cases" / "unseen_loads.toml")
    args = parser.parse_args()
    kit = find_kit()
    header = kit_header(kit, CORNERS["typ"])
    rows = []
    for cell in args.cells:
        loads = loads_of(args.loads, cell)
        count = len(loads) * len(EDGES)
        print(f"bench    {cell}: {count} answers at typ, {len(loads)} unseen loads and both edges", flush=True)

        # Read the file and solve Ku and Kd, once per model
        started = time.perf_counter()
        calculator = Calculator(kit, cell, read_source(args.build, cell))
        for edge in EDGES:
            calculator.driver("fresh", "typ", edge)
        setup = time.perf_counter() - started

        # Calculator answers, the compiled kernel warmed by a first pass
        calculator.answers("typ", loads)
        started = time.perf_counter()
        for _ in range(REPEATS):
            calculator.answers("typ", loads)
        calc = (time.perf_counter() - started) / (REPEATS * count)

        # The same integration in plain NumPy, one load
        started = time.perf_counter()
        trapezoid_python(problem(calculator.driver("fresh", "typ", "rising"), loads[0], header))
        python = time.perf_counter() - started

        # Transistor transient from an empty cache, one worker
        with tempfile.TemporaryDirectory() as folder:
            found = settings(kit, cell, Path(folder), {"fresh": {"typ": "typ"}})["fresh", "typ"]
            model = calculator.driver("fresh", "typ", "rising").model
            jobs = [transistor_job(kit, found, edge, load, stop_time(model, "typ", load)) for load in loads
                    for edge in EDGES]
            with Engine(kit, Path(folder), 1) as engine:
                engine.run(jobs[:1])
                first = engine.stats.seconds
                started = time.perf_counter()
                engine.run(jobs[1:])
                spice_wall = (time.perf_counter() - started) / (count - 1)
                spice = (engine.stats.seconds - first) / (count - 1)
        rows.append((cell, spice_wall, spice, calc, setup / count, python))
        print(f"bench    {cell}: transient {spice_wall * 1e3:.0f} ms an answer ({spice * 1e3:.0f} ms in ngspice), "
              f"calculator {calc * 1e3:.3f} ms, file and Ku, Kd {setup * 1e3:.0f} ms", flush=True)

    print()
    print("| cell | transient (ms) | ngspice alone (ms) | calculator (ms) | ratio | ratio to ngspice alone | "
          "ratio with the file read | NumPy loop (ms) |")
    print("| --- | --- | --- | --- | --- | --- | --- | --- |")
    for cell, spice_wall, spice, calc, setup, python in rows:
        print(f"| {cell} | {spice_wall * 1e3:.0f} | {spice * 1e3:.0f} | {calc * 1e3:.3f} | {spice_wall / calc:.0f} | "
              f"{spice / calc:.0f} | {spice_wall / (calc + setup):.0f} | {python * 1e3:.0f} |")


if __name__ == "__main__":
    main()
