"""Run engine benchmark"""

import argparse
import dataclasses
import os
import re
import shutil
import subprocess
import tempfile
import threading
import time
from pathlib import Path

import numpy as np

from knage.corners import corner
from knage.extract import c2p
from knage.extract.measure import edges
from knage.kit import find_kit
from knage.liberty.header import read_header, read_timing
from knage.netlist.flat import pad_devices, write_flat
from knage.spice import engine as spice_engine
from knage.spice.engine import Engine, peak_memory_kib

CELL = "sg13g2_IOPadOut4mA"
STEP = 50e-12
GRID = 10
MEMORY_POINTS = 10
ANALYSIS_TIME = re.compile(r"Total analysis time \(seconds\)\s*=\s*(\S+)")


def resident_kib() -> int:
    for line in Path("/proc/self/status").read_text().splitlines():
        if line.startswith("VmRSS:"):
            return int(line.split()[1])
    raise RuntimeError("/proc/self/status has no VmRSS line")


def analysis_seconds(lines: list[str]) -> float:
    for line in lines:
        match = ANALYSIS_TIME.search(line)
        if match:
            return float(match.group(1))
    raise RuntimeError("ngspice printed no Total analysis time")


_last_total = {"seconds": 0.0}


def edges_with_memory(vectors: dict, **arguments) -> dict:
    result = edges(vectors, **arguments)
    result["worker_pid"] = os.getpid()
    result["peak_kib"] = peak_memory_kib()
    result["resident_kib"] = resident_kib()

    # Ask ngspice for the statistics of the run just measured. This reaches into the engine's
    # private worker state, so the function works only inside an engine worker. ngspice sums the
    # analysis time of a circuit until it is loaded again, so the point's own time is the step.
    total = analysis_seconds(spice_engine._worker["spice"].command("rusage all"))
    result["analysis_seconds"] = total - _last_total["seconds"] if total >= _last_total["seconds"] else total
    _last_total["seconds"] = total
    return result


def kit_grid(kit, typ) -> tuple[np.ndarray, np.ndarray]:
    """Geometric grid over the index ranges of the kit's own c2p to pad table."""
    arcs = read_timing(kit.io_liberty(typ.kit_liberty), CELL)
    arc = arcs.get(("c2p", "pad", "combinational"))
    if arc is None or "cell_rise" not in arc.tables:
        raise SystemExit(f"{kit.io_liberty(typ.kit_liberty)}: {CELL} has no c2p to pad cell_rise table")
    table = arc.tables["cell_rise"]
    slews = np.geomspace(min(table.index_1), max(table.index_1), GRID)
    loads = np.geomspace(min(table.index_2), max(table.index_2), GRID)
    return slews, loads


def watch(folder: Path, total: int, stop: threading.Event):
    while not stop.wait(5.0):
        done = sum(1 for path in folder.glob("*.npz") if ".tmp." not in path.name)
        print(f"    {done}/{total} points done", flush=True)


def sweep(kit, build: Path, jobs: list, workers: int) -> tuple[float, list[dict], float]:
    """Wall time, results and summed tran time of one engine run on a fresh cache."""
    stop = threading.Event()
    with Engine(kit, build, workers=workers) as runner:
        watcher = threading.Thread(target=watch, args=(runner.cache_dir, len(jobs), stop), daemon=True)
        watcher.start()
        started = time.perf_counter()
        try:
            results = runner.run(jobs)
        finally:
            stop.set()
            watcher.join()
        wall = time.perf_counter() - started
        if runner.stats.simulated != len(jobs):
            raise SystemExit(f"engine simulated {runner.stats.simulated} of {len(jobs)} points; the cache was not fresh")
        return wall, results, runner.stats.seconds


def analysis_mean(results: list[dict]) -> float:
    return sum(result["analysis_seconds"] for result in results) / len(results)


def batch_run(kit, deck: str, folder: Path, threads: int | None) -> tuple[float, float, dict]:
    """Wall time, ngspice's own analysis time and measured figures of one ngspice -b run."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.spiceinit, folder / ".spiceinit")

    # Set the thread count in .spiceinit, because ngspice -b starts its own threads whatever OMP_NUM_THREADS says
    if threads is not None:
        with open(folder / ".spiceinit", "a") as spiceinit:
            spiceinit.write(f"\nset num_threads={threads}\n")

    # Run the deck
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, PDK_ROOT=str(kit.root), PDK=kit.name, OMP_NUM_THREADS="1")
    started = time.perf_counter()
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True,
                          text=True, timeout=600)
    wall = time.perf_counter() - started
    output = done.stdout + done.stderr
    analysis = ANALYSIS_TIME.search(output)
    if done.returncode != 0 or not analysis:
        raise SystemExit(f"{folder / 'deck.sp'}: ngspice -b failed (status {done.returncode})\n{output[-2000:]}")

    # Read the measured figures
    figures = {}
    for name in c2p.TABLES:
        match = re.search(rf"^\s*{name}\s*=\s*(\S+)", output, re.MULTILINE)
        if not match:
            raise SystemExit(f"{folder / 'deck.sp'}: ngspice -b printed no {name}")
        figures[name] = float(match.group(1))
    return wall, float(analysis.group(1)), figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=Path, help="folder for caches and runs (default: a new temporary folder)")
    parser.add_argument("--workers", type=int, default=2, choices=(1, 2), help="largest worker count to time")
    arguments = parser.parse_args()

    # Let spawned workers import this module for its measure function
    here = Path(__file__).resolve().parent
    paths = [str(here)] + [path for path in os.environ.get("PYTHONPATH", "").split(os.pathsep) if path]
    os.environ["PYTHONPATH"] = os.pathsep.join(paths)
    measure = f"{Path(__file__).stem}:edges_with_memory"

    # Read the kit
    kit = find_kit()
    typ = corner("typ")
    header = read_header(kit.io_liberty(typ.kit_liberty))
    thresholds = header.thresholds()
    time_unit, cap_unit = header.time_unit_seconds, header.capacitance_unit_farads
    slews, loads = kit_grid(kit, typ)
    print(f"kit {kit.name} under {kit.root}, {CELL} at {typ.name}, step {STEP * 1e12:g} ps")
    print(f"grid {GRID} slews {slews[0]:g} to {slews[-1]:g} x {GRID} loads {loads[0]:g} to {loads[-1]:g} "
          f"(time unit {header.time_unit}, load unit {header.capacitive_load_unit[0]:g}{header.capacitive_load_unit[1]})")

    build = arguments.build or Path(tempfile.mkdtemp(prefix="knage-bench-"))
    if build.exists() and any(build.iterdir()):
        raise SystemExit(f"{build}: folder is not empty; the benchmark needs a fresh cache")
    print(f"build folder {build}")

    # Render one deck and a job per point
    ports, _ = pad_devices(kit, CELL)
    netlist = write_flat(kit, CELL, build / "netlist")
    points = [c2p.Point(float(slew), float(load)) for slew in slews for load in loads]

    def deck_at(point):
        return c2p.render(c2p.DECK, CELL, ports, netlist, typ, thresholds, point, STEP, time_unit, cap_unit,
                          derate=header.slew_derate_from_library)

    deck = deck_at(points[0])
    jobs = [dataclasses.replace(c2p.point_job(deck, CELL, typ, thresholds, point, STEP, time_unit, cap_unit,
                                              derate=header.slew_derate_from_library),
                                measure=measure) for point in points]
    rows = []

    # Time the engine sweeps
    sweeps, walls = {}, {}
    for workers in range(1, arguments.workers + 1):
        label = f"engine, {workers} worker" + ("s" if workers > 1 else "")
        print(f"{label}: sweep of {len(jobs)} points", flush=True)
        wall, results, tran = sweep(kit, build / f"workers{workers}", jobs, workers)
        sweeps[workers], walls[workers] = results, wall
        print(f"  {wall:.1f} s, {len(jobs) / wall:.2f} points/s", flush=True)
        rows.append((label, len(jobs), wall, tran / len(jobs), analysis_mean(results)))

    # Time one ngspice -b per point on the same points
    worst = 0.0
    batch = {}
    for threads, name in ((1, "ngspice -b, num_threads=1"), (None, "ngspice -b, default threads")):
        print(f"{name}: {len(points)} points, one run each", flush=True)
        batch_wall = batch_analysis = 0.0
        for index, point in enumerate(points):
            folder = build / f"batch_threads{threads or 'default'}" / f"point{index}"
            wall, analysis, figures = batch_run(kit, deck_at(point), folder, threads)
            batch_wall += wall
            batch_analysis += analysis
            for table in c2p.TABLES:
                worst = max(worst, abs(sweeps[1][index][table] - figures[table]) / abs(figures[table]))
            if (index + 1) % 10 == 0:
                print(f"  {index + 1}/{len(points)} points, {batch_wall:.1f} s so far", flush=True)
        batch[threads] = batch_wall
        rows.append((name, len(points), batch_wall, None, batch_analysis / len(points)))

    # Report speed
    print()
    print(f"{'run':<32} {'points':>6} {'wall s':>7} {'points/s':>9} {'wall s/point':>13} "
          f"{'tran s/point':>13} {'analysis s/point':>17}")
    for name, count, wall, tran, analysis in rows:
        tran_text = "" if tran is None else f"{tran:.3f}"
        print(f"{name:<32} {count:>6} {wall:>7.1f} {count / wall:>9.2f} {wall / count:>13.3f} "
              f"{tran_text:>13} {analysis:>17.3f}")
    print("tran is the tran command timed in the worker, analysis is the Total analysis time ngspice reports.")
    print(f"largest engine and ngspice -b difference on the same points: {worst * 100:.3g} %")

    # Report the ratios, with the pure analysis time of the one-worker run free of contention
    pure = sum(result["analysis_seconds"] for result in sweeps[1])
    print()
    print(f"pure analysis time of the {len(points)} points, one worker: {pure:.1f} s")
    for workers, wall in walls.items():
        print(f"engine, {workers} worker{'s' if workers > 1 else ''}: wall over pure analysis "
              f"{wall * workers / pure:.3f} (worker-seconds), {wall / pure:.3f} (wall seconds)")
    ratio = batch[1] / walls[1]
    print(f"engine, 1 worker, against one ngspice -b per point (num_threads=1) on the same points: "
          f"{ratio:.2f} times the points per second")

    # Report worker memory over the 1-worker sweep
    results = sweeps[1]
    pids = {int(result["worker_pid"]) for result in results}
    peak = np.array([result["peak_kib"] for result in results]) / 1024
    resident = np.array([result["resident_kib"] for result in results]) / 1024
    print()
    first, last = f"first {MEMORY_POINTS}", f"last {MEMORY_POINTS}"
    print(f"{'worker memory, 1-worker sweep':<32} {first:>9} {last:>9}")
    print(f"{'peak ru_maxrss MiB':<32} {peak[:MEMORY_POINTS].max():>9.1f} {peak[-MEMORY_POINTS:].max():>9.1f}")
    print(f"{'mean VmRSS MiB':<32} {resident[:MEMORY_POINTS].mean():>9.1f} {resident[-MEMORY_POINTS:].mean():>9.1f}")
    print(f"worker processes {len(pids)}, peak over the sweep {peak.max():.1f} MiB, "
          f"growth from first to last {MEMORY_POINTS} points {peak[-MEMORY_POINTS:].max() - peak[:MEMORY_POINTS].max():.1f} MiB")
    print(f"results and runs kept in {build}")


if __name__ == "__main__":
    main()
