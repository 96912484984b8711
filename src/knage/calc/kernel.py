"""Trapezoidal kernel of the calculator"""

import ctypes
import hashlib
import os
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import CalcError

SOURCE = Path(__file__).with_name("trapezoid.c")
# Portable flags only, no -march=native
FLAGS = ("-O2", "-fPIC", "-shared", "-std=c99")
STATUS = {1: "the pad never crossed every threshold within the run", 2: "Newton found no pad voltage",
          3: "the kernel refused its input"}
TABLE_ORDER = ("pullup", "pulldown", "gnd_clamp", "power_clamp")
MAX_NODES = 21
NEWTON_LIMIT = 60
TOLERANCE = 1e-9


@dataclass
class Problem:
    """One edge of a driver into a ladder: node 0 is the pad, each section a conductance then a capacitance."""
    capacitance: np.ndarray
    conductance: np.ndarray
    step: float
    steps: int
    time: np.ndarray
    ku: np.ndarray
    kd: np.ndarray
    tables: dict[str, tuple[np.ndarray, np.ndarray]]
    vcc: float
    levels: tuple[float, float, float]
    rising: bool

    def coefficients(self, when: float) -> tuple[float, float]:
        """Ku and Kd at a time, held past either end."""
        return float(np.interp(when, self.time, self.ku)), float(np.interp(when, self.time, self.kd))


@dataclass
class Solution:
    """Crossing times of the output threshold and of the first and last slew thresholds, from the c2p crossing."""
    middle: float
    first: float
    last: float
    steps: int
    pad: np.ndarray | None = None


def cache_folder() -> Path:
    base = os.environ.get("XDG_CACHE_HOME") or str(Path.home() / ".cache")
    return Path(base) / "knage"


def library_path() -> Path:
    digest = hashlib.sha256(SOURCE.read_bytes() + " ".join(FLAGS).encode()).hexdigest()[:16]
    return cache_folder() / f"trapezoid-{digest}.so"


def compile_kernel() -> Path:
    """Compile the kernel once per source; a second process finds the finished file."""
    target = library_path()
    if target.is_file():
        return target
    compiler = shutil.which("gcc") or shutil.which("cc")
    if compiler is None:
        raise CalcError(f"{SOURCE}: no C compiler (gcc or cc) on PATH to build the calculator kernel")
    target.parent.mkdir(parents=True, exist_ok=True)
    handle, partial = tempfile.mkstemp(suffix=".so", dir=target.parent)
    os.close(handle)
    done = subprocess.run([compiler, *FLAGS, "-o", partial, str(SOURCE), "-lm"], capture_output=True, text=True)
    if done.returncode != 0:
        os.unlink(partial)
        raise CalcError(f"{SOURCE}: {compiler} failed ({done.stderr.strip()[:400]})")
    os.replace(partial, target)
    return target


_library = None


def library():
    global _library
    if _library is None:
        loaded = ctypes.CDLL(str(compile_kernel()))
        function = loaded.knage_trapezoid
        double_p, int_p = ctypes.POINTER(ctypes.c_double), ctypes.POINTER(ctypes.c_int)
        function.argtypes = [ctypes.c_int, double_p, double_p, ctypes.c_double, ctypes.c_int, ctypes.c_int,
                             double_p, double_p, double_p, int_p, double_p, double_p, ctypes.c_double, double_p, ctypes.c_int, double_p, double_p,
                             int_p]
        function.restype = ctypes.c_int
        _library = function
    return _library


def pointer(array: np.ndarray, kind=ctypes.c_double):
    return array.ctypes.data_as(ctypes.POINTER(kind))


def flat_tables(problem: Problem) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    rows, voltages, currents = [], [], []
    for keyword in TABLE_ORDER:
        voltage, current = problem.tables.get(keyword, (np.zeros(0), np.zeros(0)))
        rows.append(len(voltage))
        voltages.append(np.asarray(voltage, float))
        currents.append(np.asarray(current, float))
    return (np.array(rows, dtype=np.intc), np.ascontiguousarray(np.concatenate(voltages)),
            np.ascontiguousarray(np.concatenate(currents)))


def checked(problem: Problem):
    nodes = len(problem.capacitance)
    if not 1 <= nodes <= MAX_NODES or len(problem.conductance) != nodes - 1:
        raise CalcError(f"a ladder of {nodes} nodes and {len(problem.conductance)} sections can't be integrated")
    if not len(problem.time) == len(problem.ku) == len(problem.kd) or len(problem.time) < 2 or problem.steps < 1:
        raise CalcError("Ku and Kd must hold the same rows as their time, two or more")


def trapezoid(problem: Problem, keep: bool = False) -> Solution:
    """Integrate one edge in the compiled kernel."""
    checked(problem)
    rows, voltages, currents = flat_tables(problem)
    capacitance = np.ascontiguousarray(problem.capacitance, float)
    conductance = np.ascontiguousarray(problem.conductance, float) if len(problem.conductance) else np.zeros(1)
    time = np.ascontiguousarray(problem.time, float)
    ku, kd = np.ascontiguousarray(problem.ku, float), np.ascontiguousarray(problem.kd, float)
    levels = np.array(problem.levels, float)
    found = np.zeros(3)
    pad = np.zeros(problem.steps + 1) if keep else None
    used = ctypes.c_int(0)
    status = library()(len(capacitance), pointer(capacitance), pointer(conductance), problem.step, problem.steps,
                       len(time), pointer(time), pointer(ku), pointer(kd), pointer(rows, ctypes.c_int), pointer(voltages), pointer(currents),
                       problem.vcc, pointer(levels), int(problem.rising), pointer(found),
                       pointer(pad) if keep else None, ctypes.byref(used))
    if status != 0:
        raise CalcError(f"{STATUS.get(status, f'kernel status {status}')} (after {used.value} of {problem.steps} "
                        f"steps of {problem.step * 1e12:g} ps)")
    return Solution(float(found[0]), float(found[1]), float(found[2]), used.value,
                    pad[:used.value + 1] if keep else None)


def table_value(voltage: np.ndarray, current: np.ndarray, at: float) -> tuple[float, float]:
    """Current and slope of a table, extended on the slope of its end rows."""
    if len(voltage) < 2:
        return 0.0, 0.0
    high = int(np.clip(np.searchsorted(voltage, at, side="right"), 1, len(voltage) - 1))
    slope = (current[high] - current[high - 1]) / (voltage[high] - voltage[high - 1])
    return current[high - 1] + (at - voltage[high - 1]) * slope, slope


def pin_current(problem: Problem, ku: float, kd: float, pin: float) -> tuple[float, float]:
    total = conductance = 0.0
    for keyword, factor, relative in (("pullup", ku, True), ("pulldown", kd, False), ("gnd_clamp", 1.0, False),
                                      ("power_clamp", 1.0, True)):
        if keyword not in problem.tables:
            continue
        voltage, current = problem.tables[keyword]
        value, slope = table_value(voltage, current, problem.vcc - pin if relative else pin)
        total += factor * value
        conductance += factor * (-slope if relative else slope)
    return total, conductance


def newton(problem: Problem, ku: float, kd: float, target: float, weight: float, guess: float) -> float:
    pin = guess
    for _ in range(NEWTON_LIMIT):
        current, conductance = pin_current(problem, ku, kd, pin)
        change = -(pin - target + weight * current) / (1.0 + weight * conductance)
        pin += float(np.clip(change, -problem.vcc, problem.vcc))
        if abs(change) < TOLERANCE:
            return pin
    raise CalcError("Newton found no pad voltage")


def trapezoid_python(problem: Problem) -> np.ndarray:
    """The same integration in plain NumPy, dense and slow: the reference of the kernel's tests and benchmark."""
    checked(problem)
    nodes, step = len(problem.capacitance), problem.step
    laplacian = np.zeros((nodes, nodes))
    for index, value in enumerate(problem.conductance):
        laplacian[index:index + 2, index:index + 2] += value * np.array([[1.0, -1.0], [-1.0, 1.0]])
    left = np.diag(problem.capacitance / step) + 0.5 * laplacian
    right = np.diag(problem.capacitance / step) - 0.5 * laplacian
    unit = np.zeros(nodes)
    unit[0] = 1.0
    weight = np.linalg.solve(left, unit)
    pin = newton(problem, *problem.coefficients(0.0), 0.0, 1e12, 0.0 if problem.rising else problem.vcc)
    voltages = np.full(nodes, pin)
    history = pin_current(problem, *problem.coefficients(0.0), pin)[0]
    pad = [pin]
    for index in range(1, problem.steps + 1):
        ku, kd = problem.coefficients(index * step)
        solved = np.linalg.solve(left, right @ voltages - 0.5 * history * unit)
        pin = newton(problem, ku, kd, solved[0], 0.5 * weight[0], voltages[0])
        history = pin_current(problem, ku, kd, pin)[0]
        voltages = solved - 0.5 * history * weight
        voltages[0] = pin
        pad.append(pin)
    return np.array(pad)
