"""Behavioural pad driver from a written IBIS model"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..ibis import IbisError
from ..ibis.model import EDGES, IbisFile, Model
from ..ibis.playback import levels, stop_time
from ..ibis.runs import EDGE_START
from ..ibis.stage import STATES
from ..ibis.switching import Coefficients, solve
from ..liberty.model import Header
from ..loads import BoardLoad
from . import CalcError
from .kernel import Problem, Solution, trapezoid

# Fixed step of the kernel; knage calc-check halves it on every answer of its checks
STEP = 2.5e-12
# Longest run, 5 us at the fixed step
MAX_STEPS = 2_000_000
TABLES = ("pullup", "pulldown", "gnd_clamp", "power_clamp")


def state_column(corner: str) -> tuple[str, str]:
    """The model state and column that answer for a corner: typ, slow and fast pick typ, min and max."""
    for state, columns in STATES.items():
        for column, name in columns.items():
            if name == corner:
                return state, column
    names = ", ".join(name for columns in STATES.values() for name in columns.values())
    raise CalcError(f"--corner is {corner!r}; the calculator answers at {names}")


def model_of(written: IbisFile, cell: str, state: str, source: Path) -> Model:
    name = cell if state == "fresh" else f"{cell}_aged"
    for model in written.models:
        if model.name == name:
            return model
    raise CalcError(f"{source}: no [Model] {name}")


@dataclass
class Driver:
    """One column and edge of a model: its tables, C_comp and Ku and Kd from its own waveforms."""
    model: Model
    column: str
    edge: str
    coefficients: Coefficients
    tables: dict[str, tuple[np.ndarray, np.ndarray]]

    @property
    def vcc(self) -> float:
        return self.model.voltage_range[self.column]

    @property
    def c_comp(self) -> float:
        return self.model.c_comp[self.column]


def make_driver(model: Model, column: str, edge: str) -> Driver:
    if edge not in EDGES:
        raise CalcError(f"edge is {edge!r}, not one of {', '.join(EDGES)}")
    tables = {}
    for keyword in TABLES:
        table = model.tables.get(keyword)
        if table is None:
            continue
        voltage = np.asarray(table.voltage, float)
        if len(voltage) < 2 or np.any(np.diff(voltage) <= 0):
            raise CalcError(f"[Model] {model.name} {keyword}: voltages must rise through two or more rows")
        tables[keyword] = (voltage, np.asarray(table.current[column], float))
    if "pullup" not in tables or "pulldown" not in tables:
        raise CalcError(f"[Model] {model.name} is {model.model_type} with no Pullup and Pulldown; it drives nothing")
    try:
        coefficients = solve(model, column, edge)
    except IbisError as error:
        raise CalcError(str(error)) from None
    return Driver(model, column, edge, coefficients, tables)


def ladder(driver: Driver, load: BoardLoad) -> tuple[np.ndarray, np.ndarray]:
    """Node capacitances, the pad first with C_comp, and section conductances."""
    if load.resistance == 0:
        return np.array([driver.c_comp + load.capacitance]), np.zeros(0)
    capacitance = np.full(load.sections + 1, load.capacitance / load.sections)
    capacitance[0] = driver.c_comp
    return capacitance, np.full(load.sections, load.sections / load.resistance)


def problem(driver: Driver, load: BoardLoad, header: Header, step: float = STEP) -> Problem:
    """The kernel's input, run up to the playback's stop at most."""
    stop = stop_time(driver.model, driver.column, load) - EDGE_START
    steps = math.ceil(stop / step)
    if steps > MAX_STEPS:
        raise CalcError(f"into {load.name} ({load.describe()}): the run needs {steps} steps of {step * 1e12:g} ps, "
                        f"above the calculator's {MAX_STEPS}")
    coefficients = driver.coefficients
    capacitance, conductance = ladder(driver, load)
    middle, lower, upper = levels(header, driver.vcc, driver.edge)
    rising = driver.edge == "rising"
    return Problem(capacitance, conductance, step, steps, coefficients.time, coefficients.pullup,
                   coefficients.pulldown, driver.tables, driver.vcc,
                   (middle, lower, upper) if rising else (middle, upper, lower), rising)


def figures(solution: Solution) -> dict[str, float]:
    return {"delay": solution.middle, "slew": solution.last - solution.first}


def edge_figures(driver: Driver, load: BoardLoad, header: Header, step: float = STEP) -> dict[str, float]:
    """Delay from the c2p threshold crossing to the output threshold, and the slew, in seconds."""
    try:
        return figures(trapezoid(problem(driver, load, header, step)))
    except CalcError as error:
        raise CalcError(f"[Model] {driver.model.name} {driver.column} {driver.edge} into {load.name}: {error}") \
            from None
