"""Run engine: persistent ngspice workers and the result cache"""

import ast
import functools
import hashlib
import importlib
import json
import multiprocessing
import os
import re
import shutil
import subprocess
import sysconfig
import time
from concurrent.futures import Executor, ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..kit import Kit
from .shared import FAILURE_PATTERNS, NgSpice, SpiceError, failures

CACHE_FORMAT = 1
MAX_MEASURE_MODULES = 64
INCLUDE_PATTERN = re.compile(r"^\s*\.(?:include|inc|lib)\s+\"?([^\s\"]+)", re.IGNORECASE | re.MULTILINE)


class RunError(SpiceError):
    """A sweep point that failed; names the deck and the point."""


@dataclass(frozen=True)
class Job:
    """One sweep point: a deck, its parameters, the analysis and how to measure it.

    params are deck parameters, set by alterparam and a reset that re-parses the
    circuit. alters are instance parameters (cext, @vc2p[pwl]) set by alter on the
    loaded circuit, which is far cheaper; a vector value is a tuple.
    """
    deck: str
    label: str
    params: tuple[tuple[str, float], ...]
    analysis: str
    save: tuple[str, ...]
    measure: str
    measure_args: tuple[tuple[str, object], ...] = ()
    alters: tuple[tuple[str, object], ...] = ()

    def describe(self) -> str:
        values = [f"{name}={value:.6g}" for name, value in self.params]
        for name, value in self.alters:
            if isinstance(value, tuple):
                values.append(f"{name}=[{' '.join(f'{item:.6g}' for item in value)}]")
            else:
                values.append(f"{name}={value:.6g}")
        return f"deck {self.label} at {', '.join(values) or 'its own values'}"


def make_job(deck: str, label: str, params: dict, analysis: str, save, measure: str, alters: dict | None = None,
             **measure_args) -> Job:
    changes = []
    for name, value in sorted((alters or {}).items()):
        changes.append((name, tuple(float(item) for item in value) if isinstance(value, (list, tuple))
                        else float(value)))
    return Job(deck, label, tuple(sorted((name, float(value)) for name, value in params.items())),
               analysis, tuple(save), measure, tuple(sorted(measure_args.items())), tuple(changes))


def alter_command(name: str, value) -> str:
    if isinstance(value, tuple):
        return f"alter {name} = [ {' '.join(f'{item:.12g}' for item in value)} ]"
    return f"alter {name} = {value:.12g}"


def resolve(name: str):
    module, function = name.split(":")
    return getattr(importlib.import_module(module), function)


def _own_imports(module, source: bytes) -> list:
    """Modules that a module imports, leaving out the standard library and installed packages."""
    try:
        tree = ast.parse(source)
    except SyntaxError:
        raise RunError(f"can't read the source of module {module.__name__}") from None
    names = []
    package = module.__name__ if hasattr(module, "__path__") else module.__name__.rpartition(".")[0]
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            names += [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                parts = package.split(".")
                base = ".".join(parts[:len(parts) - node.level + 1] + ([base] if base else []))
            names.append(base)
            names += [f"{base}.{alias.name}" for alias in node.names]
    found = []
    for name in filter(None, names):
        try:
            imported = importlib.import_module(name)
        except ImportError:
            continue
        where = getattr(imported, "__file__", None)
        if where and not any(Path(where).resolve().is_relative_to(folder) for folder in _installed_folders()):
            found.append(imported)
    return found


@functools.cache
def _installed_folders() -> tuple[Path, ...]:
    """The standard library and site-packages, whose modules are not the project's own."""
    names = ("stdlib", "platstdlib", "purelib", "platlib")
    return tuple(Path(sysconfig.get_paths()[name]).resolve() for name in names)


def measure_source(name: str, modules: dict | None = None) -> bytes:
    """Digest of the source of the measure function's module and of every own module it imports, so that a
    changed measurement is run again.

    modules maps a module name to its source and own imports; a module found there is not read again.
    """
    modules = {} if modules is None else modules
    try:
        first = importlib.import_module(name.split(":")[0])
    except (ImportError, SyntaxError) as error:
        raise RunError(f"can't import measure {name} ({error})") from None
    seen, todo, digest = set(), [first], hashlib.sha256()
    while todo and len(seen) < MAX_MEASURE_MODULES:
        module = todo.pop()
        if module.__name__ in seen:
            continue
        seen.add(module.__name__)

        # Read and parse a module the first time only
        if module.__name__ not in modules:
            try:
                source = Path(module.__file__).read_bytes()
            except (OSError, TypeError):
                raise RunError(f"can't read the source of {module.__name__}, used by measure {name}") from None
            modules[module.__name__] = (source, _own_imports(module, source))
        source, imports = modules[module.__name__]
        digest.update(module.__name__.encode() + b"\0" + source)
        todo += imports
    if any(module.__name__ not in seen for module in todo):
        raise RunError(f"measure {name} imports more than {MAX_MEASURE_MODULES} own modules")
    return digest.digest()


# Worker process state
_worker: dict = {}


def _start_worker(run_root: str, counter, workers: int, environment: dict):
    with counter.get_lock():
        ident = counter.value
        counter.value += 1
    if ident >= workers:
        raise SpiceError(f"worker number {ident} handed out, but the pool has only {workers} run folders")
    _set_up(run_root, ident, environment)


def _set_up(run_root: str, ident, environment: dict):
    os.environ.update(environment)
    folder = Path(run_root) / f"worker{ident}"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(environment["KNAGE_SPICEINIT"]), folder / ".spiceinit")
    os.chdir(folder)
    _worker.update(folder=folder, spice=None, deck_hash=None)


def _spice() -> NgSpice:
    if _worker.get("spice") is None or _worker["spice"].exited:
        if "folder" not in _worker:
            raise SpiceError("worker has no run folder; start it through the engine")
        _worker["spice"] = NgSpice()
        _worker["deck_hash"] = None
        lines = _worker["spice"].command("set num_threads=1")
        if failures(lines):
            raise SpiceError("; ".join(failures(lines)))
    return _worker["spice"]


def included_files(deck: str, label: str) -> list[bytes]:
    """Text of every file that the deck includes by path; kit libraries named bare are hashed apart."""
    texts = []
    for path in INCLUDE_PATTERN.findall(deck):
        if not os.path.isabs(path):
            continue
        try:
            texts.append(Path(path).read_bytes())
        except OSError:
            raise RunError(f"deck {label}: can't read included file {path}") from None
    return texts


def keyed_deck(deck: str) -> str:
    """The deck with each included file's folder dropped; the file's text is hashed apart, so a copy of the
    project in another folder finds its runs in the cache."""
    def named(match):
        path = match.group(1)
        return match.group(0).replace(path, os.path.basename(path)) if os.path.isabs(path) else match.group(0)

    return INCLUDE_PATTERN.sub(named, deck)


def _load(spice: NgSpice, job: Job):
    # A point that leaves out a parameter an earlier point altered gets a fresh
    # load, so the parameter returns to the deck's own value.
    names = ",".join(name for name, _ in job.params + job.alters)
    digest = hashlib.sha256((job.deck + "\0".join(job.save) + "\0" + names).encode())
    for text in included_files(job.deck, job.label):
        digest.update(text)
    deck_hash = digest.hexdigest()
    if _worker.get("deck_hash") == deck_hash:
        return
    if _worker.get("deck_hash") is not None:
        spice.command("remcirc")
    lines = job.deck.splitlines()
    body = [line for line in lines[1:] if not re.match(r"\s*\.(meas|measure|end)\b", line, re.IGNORECASE)]
    text = [lines[0], ".save " + " ".join(job.save)] + body + [".end"]
    output = spice.load(text)
    bad = failures(output)
    if bad:
        _worker["deck_hash"] = None
        raise RunError(f"deck {job.label} failed to load: {' | '.join(bad[:5])}")
    _worker["deck_hash"] = deck_hash


def _discard(spice: NgSpice):
    """Destroy the plots; an instance that has exited keeps the first error, not this one."""
    if not spice.exited:
        try:
            spice.command("destroy all")
        except SpiceError:
            pass


STOP_STALL = re.compile(r"timestep too small; time = ([^,\s]+)", re.IGNORECASE)
ABORTED = re.compile(r"simulation\(s\) aborted", re.IGNORECASE)


def stop_stall_retry(bad: list[str], analysis: str) -> str | None:
    """The transient half a step longer, where its only failure is a stall on its own stop time."""
    words = analysis.split()
    if len(words) < 3 or words[0].lower() != "tran":
        return None
    try:
        step, stop = float(words[1]), float(words[2])
        stalls = [float(match.group(1)) for line in bad if (match := STOP_STALL.search(line))]
    except ValueError:
        return None
    others = [line for line in bad if not STOP_STALL.search(line) and not ABORTED.search(line)]
    if not stalls or others or any(abs(when - stop) > 1e-9 * stop for when in stalls):
        return None
    return " ".join(["tran", words[1], f"{stop + step / 2:.6g}", *words[3:]])


def _simulate(job: Job) -> dict:
    spice = _spice()
    _load(spice, job)
    output = []

    # Set deck parameters, which only a reset brings into the circuit
    for name, value in job.params:
        output += spice.command(f"alterparam {name}={value:.12g}")
    if job.params:
        output += spice.command("reset")

    # Set instance parameters on the loaded circuit
    for name, value in job.alters:
        output += spice.command(alter_command(name, value))
    started = time.perf_counter()
    if not failures(output) and not spice.exited:
        run = spice.command(job.analysis)

        # ngspice can stall on the very last step of a whole-nanosecond stop time, so such a run goes once more
        # half a step longer; the measurement still ends at the job's own stop time
        longer = stop_stall_retry(failures(run), job.analysis)
        if longer and not spice.exited:
            run = spice.command(longer)
        output += run
    elapsed = time.perf_counter() - started
    bad = failures(output)
    if spice.exited:
        bad.append("ngspice exited")
    if bad:
        _discard(spice)
        raise RunError(f"{job.describe()}: {' | '.join(bad[:5])}")
    try:
        vectors = {name: spice.vector(name) for name in job.save}
    except SpiceError as error:
        raise RunError(f"{job.describe()}: {error}") from None
    finally:
        _discard(spice)
    try:
        result = resolve(job.measure)(vectors, **dict(job.measure_args))
    except Exception as error:
        raise RunError(f"{job.describe()}: measurement failed ({type(error).__name__}: {error})") from None
    result = {name: measured_value(value) for name, value in result.items()}
    result["_seconds"] = elapsed
    return result


def measured_value(value):
    """A figure as a float, or a table of figures as a flat float array."""
    if np.ndim(value) == 0:
        return float(value)
    return np.asarray(value, dtype=float).ravel()


def run_batch(jobs: list[Job], run_root: str, environment: dict) -> list[tuple[str, object]]:
    """Run jobs in this worker; failures come back as values, so one bad point spoils no other."""
    # Workers of an executor passed in by the caller never ran the initializer
    if "folder" not in _worker:
        _set_up(run_root, f"pid{os.getpid()}", environment)
    results = []
    for job in jobs:
        try:
            results.append(("ok", _simulate(job)))
        except SpiceError as error:
            results.append(("error", str(error)))
    return results


def peak_memory_kib() -> int:
    import resource
    return resource.getrusage(resource.RUSAGE_SELF).ru_maxrss


def ngspice_version() -> str:
    try:
        output = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, timeout=60).stdout
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SpiceError(f"can't run ngspice --version: {error}") from None
    match = re.search(r"ngspice-(\S+)", output)
    if not match:
        raise SpiceError("ngspice --version printed no version")
    return match.group(1)


@dataclass
class Stats:
    simulated: int = 0
    cached: int = 0
    failed: int = 0
    seconds: float = 0.0
    rerun_corrupt: int = 0


@dataclass
class Engine:
    kit: Kit
    build: Path
    workers: int = 2
    executor: Executor | None = None
    stats: Stats = field(default_factory=Stats)

    def __post_init__(self):
        self.build = Path(self.build)
        self.cache_dir = self.build / "cache"
        self.cache_dir.mkdir(parents=True, exist_ok=True)
        self._own_executor = self.executor is None
        self._environment = {"PDK_ROOT": str(self.kit.root), "PDK": self.kit.name, "OMP_NUM_THREADS": "1",
                             "KNAGE_SPICEINIT": str(self.kit.spiceinit)}
        self._kit_hash = None

        # Measure sources, read once per engine
        self._module_sources: dict = {}
        self._measure_digests: dict[str, bytes] = {}

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    def close(self):
        if self._own_executor and self.executor is not None:
            self.executor.shutdown()
            self.executor = None

    def _pool(self) -> Executor:
        if self.executor is None:
            context = multiprocessing.get_context("spawn")
            counter = context.Value("i", 0)
            self.executor = ProcessPoolExecutor(self.workers, mp_context=context, initializer=_start_worker,
                                                initargs=(str((self.build / "runs").resolve()), counter,
                                                          self.workers, self._environment))
        return self.executor

    def kit_hash(self) -> str:
        if self._kit_hash is None:
            digest = hashlib.sha256()
            files = self.kit.model_files() + self.kit.osdi_files() + [self.kit.spiceinit]
            for path in files:
                digest.update(path.name.encode())
                digest.update(hashlib.sha256(path.read_bytes()).digest())
            digest.update(ngspice_version().encode())
            self._kit_hash = digest.hexdigest()
        return self._kit_hash

    def measure_digest(self, measure: str) -> bytes:
        """Digest of a measure module's source and its own imports, read on first use.

        An edit to a measure module while the engine is open takes effect with the next engine, as it does in
        the workers, which import the module once.
        """
        module = measure.split(":")[0]
        if module not in self._measure_digests:
            self._measure_digests[module] = measure_source(measure, self._module_sources)
        return self._measure_digests[module]

    def key(self, job: Job) -> str:
        digest = hashlib.sha256()
        digest.update(f"format{CACHE_FORMAT}".encode())
        digest.update(self.kit_hash().encode())
        digest.update(keyed_deck(job.deck).encode())
        for text in included_files(job.deck, job.label):
            digest.update(text)
        digest.update(self.measure_digest(job.measure))
        digest.update("\n".join(pattern.pattern for pattern in FAILURE_PATTERNS).encode())
        digest.update(json.dumps([job.params, job.alters, job.analysis, job.save, job.measure,
                                  [list(item) for item in job.measure_args]], default=str).encode())
        return digest.hexdigest()

    def _cached(self, key: str):
        path = self.cache_dir / f"{key}.npz"
        if not path.exists():
            return None
        try:
            with np.load(path) as data:
                return {name: measured_value(data[name]) for name in data.files}
        except Exception:
            # Truncated or garbled entry: drop it and simulate again
            path.unlink(missing_ok=True)
            self.stats.rerun_corrupt += 1
            return None

    def _store(self, key: str, result: dict):
        path = self.cache_dir / f"{key}.npz"
        partial = path.with_suffix(f".{os.getpid()}.tmp.npz")
        np.savez(partial, **result)
        os.replace(partial, path)

    def run(self, jobs: list[Job], chunk: int = 4) -> list[dict]:
        """Run every job, from the cache where it can; raise on the first failure after all ran."""
        keys = [self.key(job) for job in jobs]
        results: list = [self._cached(key) for key in keys]
        todo = [index for index, result in enumerate(results) if result is None]
        self.stats.cached += len(jobs) - len(todo)
        errors = []
        if todo:
            pool = self._pool()
            batches = [todo[start:start + chunk] for start in range(0, len(todo), chunk)]
            run_root = str((self.build / "runs").resolve())
            futures = [(batch, pool.submit(run_batch, [jobs[index] for index in batch], run_root, self._environment))
                       for batch in batches]
            for batch, future in futures:
                for index, (status, value) in zip(batch, future.result()):
                    if status == "ok":
                        self.stats.simulated += 1
                        self.stats.seconds += value.pop("_seconds")
                        results[index] = value
                        self._store(keys[index], value)
                    else:
                        self.stats.failed += 1
                        errors.append(value)
        if errors:
            more = f" (and {len(errors) - 1} more)" if len(errors) > 1 else ""
            raise RunError(errors[0] + more)
        return results
