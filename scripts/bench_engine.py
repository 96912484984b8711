"""Run engine benchmark"""

import argparse
import os
import re
import shutil
import statistics
import subprocess
import tempfile
import threading
import time
from pathlib import Path

import numpy as np

from knage import flow
from knage.corners import corner
from knage.decks import step_seconds
from knage.extract import c2p
from knage.kit import find_kit, kit_grid, kit_header
from knage.netlist.flat import pad_devices
from knage.spice import engine as spice_engine
from knage.spice.engine import Engine, peak_memory_kib

CELL = "sg13g2_IOPadOut4mA"
CORNER = "typ"
GRID = 10
ROUNDS = 2
PER_CORE_GOAL = 1.8
ANALYSIS_GOAL = 0.9
ANALYSIS_TIME = re.compile(r"Total analysis time \(seconds\)\s*=\s*(\S+)")


def analysis_seconds(text: str) -> float:
    match = ANALYSIS_TIME.search(text)
    if not match:
        raise RuntimeError("ngspice printed no Total analysis time")
    return float(match.group(1))


def worker_statistics() -> tuple[float, int]:
    """ngspice's summed analysis time and the peak memory in KiB of the engine worker that runs this.

    It reads the engine's private worker state, so it works only when submitted to an engine's pool after a
    sweep. ngspice sums the analysis time of a circuit until a circuit is loaded again, and every point of a
    c2p sweep alters the one circuit that the worker loaded.
    """
    lines = spice_engine._worker["spice"].command("rusage all")
    return analysis_seconds("\n".join(lines)), peak_memory_kib()


def grid_points(kit, typ, size: int) -> list[c2p.Point]:
    """Geometric grid over the index ranges of the kit's own c2p to pad table."""
    index_1, index_2 = kit_grid(kit, typ, CELL)
    slews = np.geomspace(min(index_1), max(index_1), size)
    loads = np.geomspace(min(index_2), max(index_2), size)
    return [c2p.Point(float(slew), float(load)) for slew in slews for load in loads]


def watch(folder: Path, total: int, stop: threading.Event):
    while not stop.wait(5.0):
        done = sum(1 for path in folder.glob("*.npz") if ".tmp." not in path.name)
        print(f"    {done}/{total} runs done", flush=True)


def engine_phase(kit, typ, header, deck: str, points: list, step: float, build: Path, workers: int) -> dict:
    """One sweep through c2p.measure_points on a fresh cache: wall time, rows, and on one worker its statistics."""
    stop = threading.Event()
    with Engine(kit, build, workers=workers) as engine:
        # Each point is two runs, one for each c2p edge
        runs = 2 * len(points)
        watcher = threading.Thread(target=watch, args=(engine.cache_dir, runs, stop), daemon=True)
        watcher.start()
        started = time.perf_counter()
        try:
            rows = c2p.measure_points(engine, deck, CELL, typ, header, points, step)
        finally:
            stop.set()
            watcher.join()
        wall = time.perf_counter() - started
        if engine.stats.simulated != runs:
            raise SystemExit(f"engine simulated {engine.stats.simulated} of {runs} runs; the cache was not fresh")

        # Ask the only worker for its totals, after the clock stopped
        phase = {"wall": wall, "rows": rows, "analysis": None, "peak_kib": None}
        if workers == 1:
            phase["analysis"], phase["peak_kib"] = engine.executor.submit(worker_statistics).result()
    return phase


def batch_run(kit, deck: str, folder: Path) -> tuple[float, float, dict]:
    """Wall time, ngspice's analysis time and the measured figures in seconds of one ngspice -b run."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.spiceinit, folder / ".spiceinit")

    # Set the thread count in .spiceinit, because ngspice -b starts its own threads whatever OMP_NUM_THREADS says
    with open(folder / ".spiceinit", "a") as spiceinit:
        spiceinit.write("\nset num_threads=1\n")

    # Run the deck
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, PDK_ROOT=str(kit.root), PDK=kit.name, OMP_NUM_THREADS="1")
    started = time.perf_counter()
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True,
                          text=True, timeout=600)
    wall = time.perf_counter() - started
    output = done.stdout + done.stderr
    if done.returncode != 0 or not ANALYSIS_TIME.search(output):
        raise SystemExit(f"{folder / 'deck.sp'}: ngspice -b failed (status {done.returncode})\n{output[-2000:]}")

    # Read the deck's own .meas figures, those of its one edge
    figures = {}
    for name in (name for name in c2p.TABLES if name in deck):
        match = re.search(rf"^\s*{name}\s*=\s*(\S+)", output, re.MULTILINE)
        if not match:
            raise SystemExit(f"{folder / 'deck.sp'}: ngspice -b printed no {name}")
        figures[name] = float(match.group(1))
    return wall, analysis_seconds(output), figures


def batch_phase(kit, typ, header, netlist: Path, points: list, step: float, build: Path) -> dict:
    """Two ngspice -b per point, on the c2p deck of each edge rendered at that point, figures in library units."""
    ports, _ = pad_devices(kit, CELL)
    time_unit, derate = header.time_unit_seconds, header.slew_derate_from_library
    wall = analysis = 0.0
    rows = []
    for index, point in enumerate(points):
        figures = {}
        for rising in (True, False):
            deck = c2p.render(c2p.DECK, CELL, ports, netlist, typ, header.thresholds(), point, step, time_unit,
                              header.capacitance_unit_farads, derate=derate, rising=rising)
            seconds, analysed, edge = batch_run(kit, deck, build / f"point{index}_{'rise' if rising else 'fall'}")
            figures.update(edge)
            wall += seconds
            analysis += analysed
        row = {name: figures[name] / time_unit for name in c2p.DELAYS}
        row.update({name: figures[name] / derate / time_unit for name in c2p.TRANSITIONS})
        rows.append(row)
        if (index + 1) % 20 == 0:
            print(f"    {index + 1}/{len(points)} points, {wall:.1f} s so far", flush=True)
    return {"wall": wall, "rows": rows, "analysis": analysis}


def largest_difference(engine_rows: list[dict], batch_rows: list[dict]) -> float:
    """Largest relative difference of any figure between the engine and ngspice -b on the same points."""
    return max(abs(mine[name] - other[name]) / abs(other[name])
               for mine, other in zip(engine_rows, batch_rows) for name in c2p.TABLES)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=Path, help="folder for caches and runs (default: a new temporary folder)")
    parser.add_argument("--grid", type=int, default=GRID, help="points on each axis of the grid")
    parser.add_argument("--rounds", type=int, default=ROUNDS, help="engine and ngspice -b phases, alternating")
    parser.add_argument("--workers", type=int, default=2, choices=(1, 2),
                        help="2 adds a two-worker sweep after the rounds")
    arguments = parser.parse_args()
    if arguments.rounds < 1 or arguments.grid < 2:
        parser.error("--rounds must be at least 1 and --grid at least 2")

    # Read the kit, the step and the points
    kit = find_kit()
    typ = corner(CORNER)
    header = kit_header(kit, typ)
    step = step_seconds("c2p_pad", typ)
    points = grid_points(kit, typ, arguments.grid)
    print(f"kit {kit.name} under {kit.root}, {CELL} at {typ.name}, step {step * 1e12:g} ps from the step study")
    print(f"{len(points)} points, a {arguments.grid} by {arguments.grid} geometric grid over the kit's index ranges (slew "
          f"{points[0].slew:g} to {points[-1].slew:g}, load {points[0].load:g} to {points[-1].load:g} in library "
          f"units)")

    build = arguments.build or Path(tempfile.mkdtemp(prefix="knage-bench-"))
    if build.exists() and any(build.iterdir()):
        raise SystemExit(f"{build}: folder is not empty; the benchmark needs a fresh cache")
    print(f"build folder {build}")

    # Write the netlist and the deck as the build does
    netlist = flow.netlists(kit, typ, [CELL], build)[CELL]
    deck = c2p.deck(kit, typ, CELL, netlist, header, step)

    # Alternate the engine on one worker and one ngspice -b per point
    phases = []
    for round_number in range(1, arguments.rounds + 1):
        print(f"round {round_number}, engine on 1 worker: {len(points)} points", flush=True)
        phase = engine_phase(kit, typ, header, deck, points, step, build / f"engine{round_number}", 1)
        phases.append(("engine", phase))
        print(f"  {phase['wall']:.1f} s, {len(points) / phase['wall']:.2f} points/s, ngspice analysis "
              f"{phase['analysis']:.1f} s", flush=True)

        print(f"round {round_number}, one ngspice -b per point, num_threads=1: {len(points)} points", flush=True)
        phase = batch_phase(kit, typ, header, netlist, points, step, build / f"batch{round_number}")
        phases.append(("batch", phase))
        print(f"  {phase['wall']:.1f} s, {len(points) / phase['wall']:.2f} points/s, ngspice analysis "
              f"{phase['analysis']:.1f} s", flush=True)

    # Run two workers last, next to the last ngspice -b phase
    pair = None
    if arguments.workers == 2:
        print(f"engine on 2 workers: {len(points)} points", flush=True)
        pair = engine_phase(kit, typ, header, deck, points, step, build / "engine_pair", 2)
        print(f"  {pair['wall']:.1f} s, {len(points) / pair['wall']:.2f} points/s", flush=True)

    # Report every phase
    print()
    print(f"{'phase':<8} {'run':<36} {'wall s':>7} {'points/s':>9} {'analysis s':>11} {'analysis over wall':>19}")
    for number, (kind, phase) in enumerate(phases, start=1):
        name = "engine, 1 worker" if kind == "engine" else "ngspice -b per point, num_threads=1"
        print(f"{number:<8} {name:<36} {phase['wall']:>7.1f} {len(points) / phase['wall']:>9.2f} "
              f"{phase['analysis']:>11.1f} {phase['analysis'] / phase['wall']:>19.3f}")
    if pair:
        print(f"{'last':<8} {'engine, 2 workers':<36} {pair['wall']:>7.1f} {len(points) / pair['wall']:>9.2f}")
    print("analysis is the Total analysis time that ngspice reports, summed over the points of the phase.")

    # Report the points per second ratio of every adjacent pair of phases
    print()
    per_core = []
    for (first_kind, first), (_, second) in zip(phases, phases[1:]):
        engine, batch = (first, second) if first_kind == "engine" else (second, first)
        per_core.append(batch["wall"] / engine["wall"])
    met = sum(ratio >= PER_CORE_GOAL for ratio in per_core)
    print(f"(a) engine points/s over ngspice -b points/s, one core each, adjacent phases: "
          f"{', '.join(f'{ratio:.3f}' for ratio in per_core)}; median {statistics.median(per_core):.3f}, goal "
          f"{PER_CORE_GOAL:g} met in {met} of {len(per_core)}")

    # Report ngspice's analysis time over the engine's wall time, each from one phase
    shares = [phase["analysis"] / phase["wall"] for kind, phase in phases if kind == "engine"]
    met = sum(share >= ANALYSIS_GOAL for share in shares)
    print(f"(b) ngspice analysis time over engine wall time, 1 worker, per engine phase: "
          f"{', '.join(f'{share:.3f}' for share in shares)}; median {statistics.median(shares):.3f}, goal "
          f"{ANALYSIS_GOAL:g} met in {met} of {len(shares)}")
    if pair:
        last = phases[-1][1]
        print(f"engine on 2 workers over the last ngspice -b phase: {last['wall'] / pair['wall']:.2f} times the "
              f"points/s, {last['wall'] / pair['wall'] / 2:.2f} per core")

    # Report agreement and worker memory
    worst = max(largest_difference(engine["rows"], batch["rows"])
                for (_, engine), (_, batch) in zip(phases[0::2], phases[1::2]))
    peaks = [phase["peak_kib"] / 1024 for kind, phase in phases if kind == "engine"]
    print(f"largest engine and ngspice -b difference on the same points: {worst * 100:.3g} %")
    print(f"worker peak memory after each one-worker sweep: {', '.join(f'{peak:.1f}' for peak in peaks)} MiB, "
          f"median {statistics.median(peaks):.1f} MiB")
    print(f"results and runs kept in {build}")


if __name__ == "__main__":
    main()
