"""Run engine tests"""

import collections
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path
from string import Template

import numpy as np
import pytest

from knage import flow
from knage.decks import step_seconds
from knage.kit import kit_header
from knage.corners import corner
from knage.extract import c2p
from knage.kit import KIT_NAME, find_kit
from knage.liberty.header import read_header
from knage.netlist.flat import pad_devices, write_flat
from knage.spice.engine import MAX_MEASURE_MODULES, Engine, RunError, make_job
from knage.spice.shared import NgSpice, SpiceError, failures

TESTS = Path(__file__).parent
DECKS = TESTS / "cases" / "decks"
CELL = "sg13g2_IOPadOut4mA"
PAD_STEP = 50e-12
DIVIDER_SUPPLY = 1.0
DIVIDER_BOTTOM = 1e3
DIVIDER_END = 9e-9
INVERTER_SUPPLY = 1.2


@pytest.fixture
def kit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    monkeypatch.setenv("PDK", KIT_NAME)

    # Let spawned workers import engine_measures
    paths = [str(TESTS)] + [path for path in os.environ.get("PYTHONPATH", "").split(os.pathsep) if path]
    monkeypatch.setenv("PYTHONPATH", os.pathsep.join(paths))
    return find_kit()


@pytest.fixture
def thresholds(kit) -> dict:
    return read_header(kit.io_liberty(corner("typ").kit_liberty)).thresholds()


@pytest.fixture
def level(thresholds) -> float:
    return DIVIDER_SUPPLY * thresholds["output_rise"] / 100.0


def engine(kit, build: Path, workers: int = 1) -> Engine:
    return Engine(kit, build, workers=workers)


def run_error(engine: Engine, jobs) -> str:
    with pytest.raises(RunError) as caught:
        engine.run(jobs)
    print(f"  raised: {caught.value}")
    return str(caught.value)


def plain_run(kit, deck: str, folder: Path) -> tuple[int, list[str]]:
    """Batch run of ngspice on a deck in a folder with the kit's .spiceinit."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.spiceinit, folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, PDK_ROOT=str(kit.root), PDK=kit.name, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True,
                          text=True, timeout=300)
    return done.returncode, (done.stdout + done.stderr).splitlines()


# Small decks

def divided(rtop: float) -> float:
    return DIVIDER_SUPPLY * DIVIDER_BOTTOM / (rtop + DIVIDER_BOTTOM)


def top_for(final: float) -> float:
    return DIVIDER_BOTTOM * (DIVIDER_SUPPLY / final - 1.0)


def divider_job(rtop: float, level: float, node: str = "v(out)"):
    return make_job((DECKS / "divider.sp").read_text(), "divider",
                    {"vhigh": DIVIDER_SUPPLY, "rtop": rtop, "rbottom": DIVIDER_BOTTOM}, "tran 10p 10n",
                    ("time", "v(out)"), "engine_measures:rise", node=node, level=level, end=DIVIDER_END)


def stall_job():
    return make_job((DECKS / "comparator_loop.sp").read_text(), "comparator_loop", {"rload": 1e3},
                    "tran 10p 20n uic", ("time", "v(x)"), "engine_measures:rise", node="v(x)", level=0.5,
                    end=19e-9)


def singular_job():
    return make_job((DECKS / "floating_node.sp").read_text(), "floating_node", {"rin": 1e3}, "tran 10p 5n",
                    ("time", "v(b)"), "engine_measures:rise", node="v(b)", level=0.5, end=4e-9)


def inverter_deck(netlist: Path) -> str:
    return Template((DECKS / "inverter_tb.sp").read_text()).substitute(netlist=netlist.resolve())


def inverter_job(deck: str, thresholds: dict):
    return make_job(deck, "inverter", {"supply": INVERTER_SUPPLY, "tramp": 1e-10, "cload": 5e-14}, "tran 10p 10n",
                    ("time", "v(in)", "v(out)"), "knage.extract.measure:edges", input_node="v(in)",
                    output_node="v(out)", input_supply=INVERTER_SUPPLY, output_supply=INVERTER_SUPPLY,
                    thresholds=tuple(sorted(thresholds.items())), first_edge=1e-9, second_edge=5e-9, end=10e-9,
                    negative=True)


def copy_netlist(folder: Path) -> Path:
    netlist = folder / "inverter.sp"
    netlist.write_text((DECKS / "inverter.sp").read_text())
    return netlist


def widen_nmos(netlist: Path):
    text = netlist.read_text()
    assert text.count("sg13_lv_nmos w=1u ") == 1, f"{netlist}: nMOS width not found"
    netlist.write_text(text.replace("sg13_lv_nmos w=1u ", "sg13_lv_nmos w=3u "))


# Failing points

def test_stalled_deck_names_point(kit, tmp_path):
    job = stall_job()
    print(f"case: {job.describe()} in a plain batch run")
    _, lines = plain_run(kit, job.deck, tmp_path / "plain")
    assert any("timestep too small" in line.lower() for line in lines), "deck does not stall in plain ngspice"

    print(f"case: {job.describe()} through the engine")
    with engine(kit, tmp_path / "build") as runner:
        text = run_error(runner, [job])
        assert runner.stats.failed == 1 and runner.stats.simulated == 0
    assert job.describe() in text
    assert "timestep too small" in text.lower()


def test_singular_deck(kit, tmp_path):
    job = singular_job()
    print(f"case: {job.describe()} in a plain batch run")
    _, lines = plain_run(kit, job.deck, tmp_path / "plain")
    assert any("singular matrix" in line for line in lines), "deck is not singular in plain ngspice"
    assert any(re.match(r"vend\s*=\s*\S", line) for line in lines), "plain ngspice did not finish the deck"

    print(f"case: {job.describe()} through the engine")
    with engine(kit, tmp_path / "build") as runner:
        text = run_error(runner, [job])
    assert job.describe() in text
    assert "singular matrix" in text


def test_crossing_just_above_level(kit, tmp_path, level):
    job = divider_job(top_for(level + 0.01), level)
    print(f"case: {job.describe()} settles 10 mV above {level:g} V")
    with engine(kit, tmp_path / "build") as runner:
        [result] = runner.run([job])
    print(f"  crossing {result['crossing']:.4g} s, final {result['final']:.4g} V")
    assert 0.0 < result["crossing"] < DIVIDER_END


def test_missing_crossing_names_point(kit, tmp_path, level):
    job = divider_job(top_for(level - 0.01), level)
    print(f"case: {job.describe()} settles 10 mV below {level:g} V")
    with engine(kit, tmp_path / "build") as runner:
        text = run_error(runner, [job])
        assert runner.stats.failed == 1 and runner.stats.simulated == 0
    assert job.describe() in text
    assert "no rising crossing" in text
    assert not list((tmp_path / "build" / "cache").glob("*.npz"))


def test_unsaved_vector_names_point(kit, tmp_path, level):
    job = divider_job(top_for(level + 0.01), level, node="v(in)")
    print(f"case: {job.describe()} measured on a vector that was not saved")
    with engine(kit, tmp_path / "build") as runner:
        text = run_error(runner, [job])
    assert job.describe() in text
    assert "v(in)" in text


def test_bad_point_spoils_no_other(kit, tmp_path, level):
    tops = [top_for(0.8), top_for(0.6)]
    jobs = [divider_job(tops[0], level), stall_job(), divider_job(tops[1], level)]
    print("case: a stalled point between two good ones in one worker")
    with engine(kit, tmp_path / "build") as runner:
        text = run_error(runner, jobs)
        assert runner.stats.simulated == 2 and runner.stats.failed == 1
    assert jobs[1].describe() in text

    print("case: the good points again, from the cache")
    good = [jobs[0], jobs[2]]
    with engine(kit, tmp_path / "build") as runner:
        results = runner.run(good)
        assert runner.stats.cached == 2 and runner.stats.simulated == 0
    for top, result in zip(tops, results):
        assert result["final"] == pytest.approx(divided(top), rel=1e-5)


# Cache

def truncate(path: Path, result: dict):
    path.write_bytes(path.read_bytes()[:20])


def garble(path: Path, result: dict):
    data = bytearray(path.read_bytes())
    stored = np.float64(result["final"]).tobytes()
    assert data.count(stored) == 1, f"{path}: stored value not found"
    data[data.index(stored) + 7] ^= 0xFF
    path.write_bytes(bytes(data))


@pytest.mark.parametrize("spoil", [truncate, garble], ids=["truncated", "garbled"])
def test_corrupt_cache_entry_is_rerun(kit, tmp_path, level, spoil):
    job = divider_job(top_for(0.7), level)
    build = tmp_path / "build"
    with engine(kit, build) as runner:
        [first] = runner.run([job])
        entry = runner.cache_dir / f"{runner.key(job)}.npz"
    assert entry.is_file()

    print(f"case: {spoil.__name__} cache entry {entry.name[:12]}")
    spoil(entry, first)
    with engine(kit, build) as runner:
        [second] = runner.run([job])
        stats = runner.stats
    print(f"  {stats}")
    assert stats.rerun_corrupt == 1 and stats.simulated == 1 and stats.cached == 0
    assert second == pytest.approx(first, rel=1e-12)
    with np.load(entry) as data:
        assert float(data["final"]) == pytest.approx(first["final"], rel=1e-12)


def test_unchanged_jobs_come_from_cache(kit, tmp_path, thresholds, level):
    netlist = copy_netlist(tmp_path)
    jobs = [inverter_job(inverter_deck(netlist), thresholds), divider_job(top_for(0.7), level)]
    build = tmp_path / "build"
    print("case: first run of an inverter and a divider")
    with engine(kit, build) as runner:
        first = runner.run(jobs)
        assert runner.stats.simulated == 2

    print("case: second run with nothing changed")
    with engine(kit, build) as runner:
        again = runner.run(jobs)
        assert runner.stats.simulated == 0 and runner.stats.cached == len(jobs)
    assert again == first

    print("case: third run after widening the inverter nMOS")
    widen_nmos(netlist)
    with engine(kit, build) as runner:
        changed = runner.run(jobs)
        assert runner.stats.simulated == 1 and runner.stats.cached == 1
    print(f"  cell_fall {first[0]['cell_fall']:.4g} s, then {changed[0]['cell_fall']:.4g} s")
    assert changed[0]["cell_fall"] < first[0]["cell_fall"] * 0.9
    assert changed[1] == first[1]


def test_copy_in_another_folder_finds_its_runs_in_the_cache(kit, tmp_path, thresholds):
    print("case: the same netlist in a second folder, then changed there")
    first_folder, second_folder = tmp_path / "project", tmp_path / "copy"
    first_folder.mkdir()
    second_folder.mkdir()
    build = tmp_path / "build"
    with engine(kit, build) as runner:
        runner.run([inverter_job(inverter_deck(copy_netlist(first_folder)), thresholds)])
    copied = copy_netlist(second_folder)
    with engine(kit, build) as runner:
        runner.run([inverter_job(inverter_deck(copied), thresholds)])
        assert runner.stats.simulated == 0 and runner.stats.cached == 1
    widen_nmos(copied)
    with engine(kit, build) as runner:
        runner.run([inverter_job(inverter_deck(copied), thresholds)])
        assert runner.stats.simulated == 1


def test_worker_reloads_changed_netlist(kit, tmp_path, thresholds):
    netlist = copy_netlist(tmp_path)
    job = inverter_job(inverter_deck(netlist), thresholds)
    with engine(kit, tmp_path / "build") as runner:
        print("case: inverter in a running worker")
        [first] = runner.run([job])

        print("case: same worker after widening the nMOS")
        widen_nmos(netlist)
        [changed] = runner.run([job])
        assert runner.stats.simulated == 2

    print("case: fresh engine on the widened netlist")
    with engine(kit, tmp_path / "fresh") as runner:
        [fresh] = runner.run([job])
    print(f"  cell_fall {first['cell_fall']:.4g} s, then {changed['cell_fall']:.4g} s, fresh {fresh['cell_fall']:.4g} s")
    assert changed == pytest.approx(fresh, rel=1e-9)


# Pad figures

def plain_figures(lines: list[str], rising: bool) -> dict:
    figures = {}
    for name in c2p.TABLES:
        if ("rise" in name) != rising:
            continue
        found = [match for line in lines if (match := re.match(rf"\s*{name}\s*=\s*(\S+)", line))]
        assert len(found) == 1, f"plain run printed {len(found)} {name} lines"
        figures[name] = float(found[0].group(1))
    return figures


def test_pad_figures_match_plain_run(kit, tmp_path, thresholds):
    typ = corner("typ")
    header = read_header(kit.io_liberty(typ.kit_liberty))
    time_unit, cap_unit = header.time_unit_seconds, header.capacitance_unit_farads
    point = c2p.Point(0.1e-9 / time_unit, 2e-12 / cap_unit)
    other = c2p.Point(1e-9 / time_unit, 7e-12 / cap_unit)
    ports, _ = pad_devices(kit, CELL)
    netlist = write_flat(kit, CELL, tmp_path / "netlist")
    derate = header.slew_derate_from_library

    def deck_at(where, rising=True):
        return c2p.render(c2p.DECK, CELL, ports, netlist, typ, thresholds, where, PAD_STEP, time_unit, cap_unit,
                          derate=derate, rising=rising)

    # Reach the point once from its own deck and once by alter from another point's deck
    jobs = [job for text in (deck_at(point), deck_at(other))
            for job in c2p.point_jobs(text, CELL, typ, thresholds, point, PAD_STEP, time_unit, cap_unit,
                                      derate=derate)]
    print(f"case: {jobs[0].describe()} and its falling run through the engine")
    with engine(kit, tmp_path / "build") as runner:
        results = c2p.both_edges(runner.run(jobs))

    plain = {}
    for rising in (True, False):
        print(f"case: the {'rising' if rising else 'falling'} deck in a plain batch run")
        status, lines = plain_run(kit, deck_at(point, rising), tmp_path / f"plain_{rising}")
        assert status == 0, "\n".join(lines[-20:])
        assert not failures(lines), failures(lines)
        plain.update(plain_figures(lines, rising))

    for name in c2p.TABLES:
        tolerance = max(0.01 * abs(plain[name]), 2e-12)
        print(f"  {name}: plain {plain[name] * 1e12:.1f} ps, engine "
              f"{', '.join(f'{result[name] * 1e12:.1f}' for result in results)} ps")
        for result in results:
            assert abs(result[name] - plain[name]) <= tolerance, name

    # Rise and fall must differ clearly, or a swapped edge would pass
    tolerance = max(0.01 * abs(plain["cell_rise"]), 2e-12)
    assert abs(plain["cell_rise"] - plain["cell_fall"]) > tolerance


# Parameters and order

def test_alterparam_in_one_worker(kit, tmp_path, level):
    tops = [top_for(0.8), top_for(0.6)]
    jobs = [divider_job(top, level) for top in tops]
    print(f"case: {jobs[0].describe()} then {jobs[1].describe()} in one worker")
    with engine(kit, tmp_path / "build") as runner:
        results = runner.run(jobs)
    finals = [result["final"] for result in results]
    print(f"  finals {finals[0]:.6g} V and {finals[1]:.6g} V")
    assert finals[0] != pytest.approx(finals[1], rel=1e-3)
    for top, final in zip(tops, finals):
        assert final == pytest.approx(divided(top), rel=1e-5)


def test_results_keep_job_order(kit, tmp_path, level):
    tops = [top_for(final) for final in (0.9, 0.55, 0.8, 0.6, 0.7, 0.65)]
    jobs = [divider_job(top, level) for top in tops]
    print(f"case: {len(jobs)} divider points on 2 workers, one per batch")
    with engine(kit, tmp_path / "build", workers=2) as runner:
        results = runner.run(jobs, chunk=1)
    assert sorted(path.name for path in (tmp_path / "build" / "runs").iterdir()) == ["worker0", "worker1"]
    for top, result in zip(tops, results):
        print(f"  rtop {top:.1f} ohm: final {result['final']:.6g} V")
        assert result["final"] == pytest.approx(divided(top), rel=1e-5)


# Library

def test_missing_library(kit, tmp_path, monkeypatch, level):
    missing = tmp_path / "libngspice.so"
    monkeypatch.setenv("KNAGE_LIBNGSPICE", str(missing))
    print(f"case: KNAGE_LIBNGSPICE={missing} in this process")
    with pytest.raises(SpiceError) as caught:
        NgSpice()
    print(f"  raised: {caught.value}")
    assert "libngspice" in str(caught.value) and "KNAGE_LIBNGSPICE" in str(caught.value)

    print("case: the same in a worker")
    with engine(kit, tmp_path / "build") as runner:
        with pytest.raises(SpiceError) as caught:
            runner.run([divider_job(top_for(0.7), level)])
        assert runner.stats.simulated == 0
    print(f"  raised: {caught.value}")
    assert "libngspice" in str(caught.value) and "KNAGE_LIBNGSPICE" in str(caught.value)


def test_missing_library_names_file(tmp_path, monkeypatch):
    missing = tmp_path / "libngspice.so"
    monkeypatch.setenv("KNAGE_LIBNGSPICE", str(missing))
    print(f"case: KNAGE_LIBNGSPICE={missing}")
    with pytest.raises(SpiceError) as caught:
        NgSpice()
    print(f"  raised: {caught.value}")
    assert str(missing) in str(caught.value)


def test_garbled_library(tmp_path, monkeypatch):
    garbled = tmp_path / "libngspice.so"
    garbled.write_text("not a shared library\n")
    monkeypatch.setenv("KNAGE_LIBNGSPICE", str(garbled))

    # Keep the temporary copy of the library inside tmp_path, because NgSpice leaves it behind on this failure
    monkeypatch.setattr(tempfile, "tempdir", str(tmp_path))
    print(f"case: KNAGE_LIBNGSPICE={garbled}, a text file")
    with pytest.raises(SpiceError) as caught:
        NgSpice()
    print(f"  raised: {caught.value}")
    assert str(garbled) in str(caught.value)


def test_worker_memory_stays_flat(kit, tmp_path, thresholds):
    """Saving only measured nodes and destroying each plot keeps a worker's memory flat over a sweep."""
    import dataclasses

    typ = corner("typ")
    cell = "sg13g2_IOPadOut4mA"
    header = kit_header(kit, typ)
    step = step_seconds("c2p_pad", "typ")
    netlist = flow.netlists(kit, typ, [cell], tmp_path)[cell]
    deck = c2p.deck(kit, typ, cell, netlist, header, step)
    points = [c2p.Point(0.02 + 0.01 * index, 1.0 + 0.05 * index) for index in range(24)]
    jobs = [dataclasses.replace(job, measure="engine_measures:edge_and_memory") for point in points
            for job in c2p.header_jobs(deck, cell, typ, header, point, step)]
    with Engine(kit, tmp_path / "build", workers=1) as engine:
        results = engine.run(jobs, chunk=48)
    first, last = results[15]["peak_kib"], results[-1]["peak_kib"]
    print(f"worker peak memory after 8 points {first / 1024:.1f} MiB, after 24 points {last / 1024:.1f} MiB")
    assert last - first < 5 * 1024


def test_left_out_parameter_returns_to_the_deck_value(kit, tmp_path, level):
    """A point without a parameter that the point before it altered sees the deck's own value."""
    deck = (DECKS / "divider.sp").read_text()
    altered = make_job(deck, "divider", {"rtop": 3000.0}, "tran 10p 5n", ("time", "v(out)"), "knage.extract.measure:sweep_end",
                       names=("v(out)",))
    plain = make_job(deck, "divider", {}, "tran 10p 5n", ("time", "v(out)"), "knage.extract.measure:sweep_end", names=("v(out)",))
    with Engine(kit, tmp_path / "build", workers=1) as engine:
        first, second = engine.run([altered, plain], chunk=2)
    fresh = Engine(kit, tmp_path / "fresh", workers=1)
    with fresh:
        alone = fresh.run([plain])[0]
    print(f"altered {first['v(out)']:.4f} V, then default {second['v(out)']:.4f} V, alone {alone['v(out)']:.4f} V")
    assert second["v(out)"] == pytest.approx(alone["v(out)"], rel=1e-9)
    assert first["v(out)"] != pytest.approx(second["v(out)"], rel=1e-3)


def test_executor_passed_in(kit, tmp_path, level):
    """An executor that the caller made, as a distributed client would give, runs the same points."""
    import multiprocessing
    from concurrent.futures import ProcessPoolExecutor

    deck = (DECKS / "divider.sp").read_text()
    jobs = [make_job(deck, "divider", {"rtop": value}, "tran 10p 5n", ("time", "v(out)"),
                     "knage.extract.measure:sweep_end", names=("v(out)",)) for value in (1000.0, 3000.0)]
    with ProcessPoolExecutor(2, mp_context=multiprocessing.get_context("spawn")) as pool:
        results = Engine(kit, tmp_path / "build", executor=pool).run(jobs, chunk=1)
    print("divider outputs", [round(result["v(out)"], 4) for result in results])
    assert results[0]["v(out)"] == pytest.approx(0.5, abs=0.005)
    assert results[1]["v(out)"] == pytest.approx(0.25, abs=0.005)
    assert list((tmp_path / "build" / "runs").glob("workerpid*/.spiceinit"))


def test_changed_measure_code_changes_the_key(kit, tmp_path, monkeypatch):
    """Editing the module of a measure function must not let old cache entries stand."""
    module = tmp_path / "probe_measures.py"
    module.write_text("def figure(vectors):\n    return {'x': 1.0}\n")
    monkeypatch.syspath_prepend(str(tmp_path))
    job = make_job("* deck\n", "probe", {}, "op", ("v(a)",), "probe_measures:figure")
    before = Engine(kit, tmp_path / "build", workers=1).key(job)
    module.write_text("def figure(vectors):\n    return {'x': 2.0}\n")
    after = Engine(kit, tmp_path / "build", workers=1).key(job)
    print("key before and after the edit:", before[:12], after[:12])
    assert after != before


def test_exited_ngspice_keeps_the_first_error(kit, tmp_path):
    """A point that makes ngspice exit fails naming the deck and the point, and the next point runs."""
    deck = (DECKS / "divider.sp").read_text()
    quit_job = make_job(deck, "divider", {"rtop": 1000.0}, "quit", ("time", "v(out)"),
                        "knage.extract.measure:sweep_end", names=("v(out)",))
    good = make_job(deck, "divider", {"rtop": 3000.0}, "tran 10p 5n", ("time", "v(out)"),
                    "knage.extract.measure:sweep_end", names=("v(out)",))
    print(f"case: {quit_job.describe()} with the analysis 'quit', then a good point in the same worker")
    with engine(kit, tmp_path / "build") as runner:
        text = run_error(runner, [quit_job, good])
        assert runner.stats.simulated == 1 and runner.stats.failed == 1
    assert quit_job.describe() in text and "ngspice exited" in text
    assert "can't take commands" not in text


def test_run_folders_are_handed_out_by_count(monkeypatch):
    """Each worker takes the next number; a number past the pool's size fails at once."""
    import multiprocessing

    from knage.spice import engine as spice_engine

    taken = []
    monkeypatch.setattr(spice_engine, "_set_up", lambda root, ident, environment: taken.append(ident))
    counter = multiprocessing.get_context("spawn").Value("i", 0)
    for _ in range(2):
        spice_engine._start_worker("/nonexistent", counter, 2, {})
    print("run folders handed out:", taken)
    assert taken == [0, 1]
    with pytest.raises(SpiceError, match="only 2 run folders"):
        spice_engine._start_worker("/nonexistent", counter, 2, {})


def test_failure_rules_and_imported_measure_code_change_the_key(kit, tmp_path, monkeypatch):
    """A stricter failure rule, or an edit to a module that the measure imports, must not let old entries stand."""
    import re as patterns

    from knage.spice import engine as spice_engine

    helper = tmp_path / "probe_helper.py"
    helper.write_text("SCALE = 1.0\n")
    (tmp_path / "probe_user.py").write_text("from probe_helper import SCALE\n\n\n"
                                            "def figure(vectors):\n    return {'x': SCALE}\n")
    monkeypatch.syspath_prepend(str(tmp_path))
    job = make_job("* deck\n", "probe", {}, "op", ("v(a)",), "probe_user:figure")
    first = Engine(kit, tmp_path / "build", workers=1).key(job)

    print("case: the imported module changes")
    helper.write_text("SCALE = 2.0\n")
    runner = Engine(kit, tmp_path / "build", workers=1)
    second = runner.key(job)
    assert second != first

    print("case: one more failure pattern")
    monkeypatch.setattr(spice_engine, "FAILURE_PATTERNS",
                        spice_engine.FAILURE_PATTERNS + [patterns.compile("warning: probe")])
    assert runner.key(job) != second


def probe_modules(folder: Path):
    """A helper module and two measure modules that import it."""
    (folder / "once_helper.py").write_text("SCALE = 1.0\n")
    for name in ("once_user", "once_other"):
        (folder / f"{name}.py").write_text("from once_helper import SCALE\n\n\n"
                                           "def figure(vectors):\n    return {'x': SCALE}\n\n\n"
                                           "def double(vectors):\n    return {'x': 2 * SCALE}\n")


def test_measure_source_is_read_once_per_module(kit, tmp_path, monkeypatch):
    """The keys of many jobs read each measure module and each module that it imports once."""
    probe_modules(tmp_path)
    monkeypatch.syspath_prepend(str(tmp_path))
    measures = ("once_user:figure", "once_user:double", "once_other:figure")
    jobs = [make_job("* deck\n", "probe", {"rload": float(index)}, "op", ("v(a)",), measures[index % 3])
            for index in range(60)]

    # Count reads of the measure modules
    reads = collections.Counter()
    read_bytes = Path.read_bytes

    def counted(path):
        reads[Path(path).name] += 1
        return read_bytes(path)

    monkeypatch.setattr(Path, "read_bytes", counted)
    runner = Engine(kit, tmp_path / "build", workers=1)
    keys = [runner.key(job) for job in jobs]
    probes = {name: count for name, count in reads.items() if name.startswith("once_")}
    print(f"{len(jobs)} keys, reads of the measure modules: {probes}")
    assert len(set(keys)) == len(jobs)
    assert probes == {"once_user.py": 1, "once_other.py": 1, "once_helper.py": 1}

    print("case: a second engine reads them again and gives the same keys")
    second = Engine(kit, tmp_path / "build", workers=1)
    assert [second.key(job) for job in jobs] == keys
    assert reads["once_helper.py"] == 2


def test_garbled_or_missing_measure_module_fails(kit, tmp_path, monkeypatch):
    """A measure module that can't be parsed or found fails its key, naming the measure."""
    (tmp_path / "probe_garbled.py").write_text("def figure(vectors):\n    return {'x': (\n")
    monkeypatch.syspath_prepend(str(tmp_path))
    runner = Engine(kit, tmp_path / "build", workers=1)
    for measure in ("probe_garbled:figure", "probe_absent:figure"):
        job = make_job("* deck\n", "probe", {}, "op", ("v(a)",), measure)
        with pytest.raises(RunError, match=f"can't import measure {measure}") as caught:
            runner.key(job)
        print(f"  {measure}: {caught.value}")


def chain_modules(folder: Path, prefix: str, count: int, back: bool = False):
    """Modules prefix0 to prefix{count - 1}, each importing the next; the last may import the first."""
    for index in range(count):
        following = index + 1 if index + 1 < count else (0 if back else None)
        line = f"import {prefix}{following}\n" if following is not None else ""
        (folder / f"{prefix}{index}.py").write_text(f"{line}\n\ndef figure(vectors):\n    return {{'x': 1.0}}\n")


@pytest.mark.parametrize("count, back, fails", [(MAX_MEASURE_MODULES, True, False),
                                                (MAX_MEASURE_MODULES + 1, False, True)])
def test_measure_module_limit(kit, tmp_path, monkeypatch, count, back, fails):
    """A measure may import up to the limit of own modules, a circle included; one more fails."""
    prefix = f"chain{count}_"
    chain_modules(tmp_path, prefix, count, back)
    monkeypatch.syspath_prepend(str(tmp_path))
    job = make_job("* deck\n", "probe", {}, "op", ("v(a)",), f"{prefix}0:figure")
    runner = Engine(kit, tmp_path / "build", workers=1)
    print(f"case: {count} own modules{', the last importing the first' if back else ''}")
    if fails:
        with pytest.raises(RunError, match=f"more than {MAX_MEASURE_MODULES} own modules"):
            runner.key(job)
    else:
        assert len(runner.key(job)) == 64


def test_alters_change_the_loaded_circuit_without_reset(kit, tmp_path, thresholds):
    """Points set by alter on the load and the input pulse equal the same points rendered into their own decks."""
    typ = corner("typ")
    header = read_header(kit.io_liberty(typ.kit_liberty))
    time_unit, cap_unit = header.time_unit_seconds, header.capacitance_unit_farads
    ports, _ = pad_devices(kit, CELL)
    netlist = write_flat(kit, CELL, tmp_path / "netlist")
    points = [c2p.Point(0.1, 2.0), c2p.Point(1.26, 7.0), c2p.Point(0.02, 1.0)]
    derate = header.slew_derate_from_library
    shared = c2p.render(c2p.DECK, CELL, ports, netlist, typ, thresholds, points[0], PAD_STEP, time_unit, cap_unit,
                        derate=derate)
    jobs = [job for point in points
            for job in c2p.point_jobs(shared, CELL, typ, thresholds, point, PAD_STEP, time_unit, cap_unit,
                                      derate=derate)]
    assert all(not job.params and job.alters for job in jobs)
    with engine(kit, tmp_path / "shared") as runner:
        altered = c2p.both_edges(runner.run(jobs, chunk=len(jobs)))
    for point, result in zip(points, altered):
        for rising in (True, False):
            own = c2p.render(c2p.DECK, CELL, ports, netlist, typ, thresholds, point, PAD_STEP, time_unit, cap_unit,
                             derate=derate, rising=rising)
            status, lines = plain_run(kit, own, tmp_path / f"plain_{point.slew:g}_{point.load:g}_{rising}")
            assert status == 0, "\n".join(lines[-20:])
            plain = plain_figures(lines, rising)
            for name in plain:
                print(f"  {point}: {name} altered {result[name] * 1e12:.3f} ps, own deck {plain[name] * 1e12:.3f} ps")
                assert result[name] == pytest.approx(plain[name], rel=1e-4, abs=0.05e-12)


def test_stall_on_the_stop_time_runs_half_a_step_longer():
    from knage.spice.engine import stop_stall_retry
    stall = "stderr doAnalyses: TRAN:  Timestep too small; time = 2.5e-08, timestep = 3.125e-23: trouble with node"
    aborted = "stderr tran simulation(s) aborted"
    analysis = "tran 2.5e-11 2.5e-08 0 2.5e-11"
    longer = stop_stall_retry([stall, aborted], analysis)
    print(f"{analysis} stalled at its stop: {longer}")
    assert longer == "tran 2.5e-11 2.50125e-08 0 2.5e-11"

    # A stall before the stop, another failure, another analysis or a garbled line is a failure as before
    early = stall.replace("time = 2.5e-08", "time = 2.4e-08")
    assert stop_stall_retry([early, aborted], analysis) is None
    assert stop_stall_retry([stall, "stderr singular matrix"], analysis) is None
    assert stop_stall_retry([stall], "dc vpad 0 3.3 0.01") is None
    assert stop_stall_retry([stall.replace("2.5e-08", "late")], analysis) is None
    assert stop_stall_retry([aborted], analysis) is None
