"""Delay calculator kernel and driver"""

import math

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from knage.calc import CalcError
from knage.calc.driver import STEP, ladder, make_driver, problem, state_column
from knage.calc.kernel import Problem, trapezoid, trapezoid_python
from knage.ibis.model import COLUMNS, IVTable, Model, Waveform
from knage.loads import BoardLoad

VCC = {"typ": 3.3, "min": 3.0, "max": 3.6}
PULLUP_OHM = {"typ": 50.0, "min": 65.0, "max": 40.0}
PULLDOWN_OHM = {"typ": 40.0, "min": 52.0, "max": 33.0}
C_COMP = {"typ": 1.2e-12, "min": 1.3e-12, "max": 1.1e-12}
# Ku rises and Kd falls over this time on a rising edge, the other way on a falling one
SWITCH_TIME = 300e-12
LEVELS = (0.5, 0.1, 0.9)


def ramp(edge: str):
    """Ku and Kd against time of a driver that switches linearly after a 100 ps delay."""
    time = np.array([0.0, 100e-12, 100e-12 + SWITCH_TIME, 10e-9])
    on = np.array([0.0, 0.0, 1.0, 1.0])
    return (time, on, 1.0 - on) if edge == "rising" else (time, 1.0 - on, on)


def linear_tables(column: str) -> dict[str, tuple[np.ndarray, np.ndarray]]:
    voltage = np.linspace(-3.6, 7.2, 37)
    return {"pullup": (voltage, -voltage / PULLUP_OHM[column]), "pulldown": (voltage, voltage / PULLDOWN_OHM[column]),
            "gnd_clamp": (voltage, np.where(voltage < -0.6, (voltage + 0.6) / 5.0, 0.0)),
            "power_clamp": (voltage, np.where(voltage < -0.6, -(voltage + 0.6) / 5.0, 0.0))}


def pin_current(tables, vcc: float, ku: float, kd: float, pin: float) -> float:
    """Current into the pin of the linear driver, as the IBIS tables give it."""
    total = 0.0
    for keyword, factor, at in (("pullup", ku, vcc - pin), ("pulldown", kd, pin), ("gnd_clamp", 1.0, pin),
                                ("power_clamp", 1.0, vcc - pin)):
        voltage, current = tables[keyword]
        total += factor * np.interp(at, voltage, current)
    return total


def reference_run(tables, vcc: float, c_comp: float, edge: str, resistance: float, v_fixture: float,
                  capacitance: float, stop: float, times=None):
    """The pad of the linear driver into R to V_fixture and C, by SciPy's RK45 at tight tolerance."""
    time, ku, kd = ramp(edge)
    start = 0.0 if edge == "rising" else vcc
    if resistance:
        # Start where the fixture holds the pad at DC
        from scipy.optimize import brentq
        start = brentq(lambda pin: pin_current(tables, vcc, ku[0], kd[0], pin) - (v_fixture - pin) / resistance,
                       -1.0, vcc + 1.0)

    def slope(when, state):
        pin = state[0]
        into = (v_fixture - pin) / resistance if resistance else 0.0
        current = pin_current(tables, vcc, np.interp(when, time, ku), np.interp(when, time, kd), pin)
        return [(into - current) / (c_comp + capacitance)]

    return solve_ivp(slope, (0.0, stop), [start], method="RK45", rtol=1e-9, atol=1e-9, max_step=5e-12,
                     t_eval=times)


def crossings(time: np.ndarray, wave: np.ndarray, level: float, rising: bool) -> float:
    hits = np.nonzero((wave[:-1] < level) & (wave[1:] >= level))[0] if rising else \
        np.nonzero((wave[:-1] > level) & (wave[1:] <= level))[0]
    index = hits[0]
    return time[index] + (level - wave[index]) * (time[index + 1] - time[index]) / (wave[index + 1] - wave[index])


def synthetic_model(name: str = "sg13g2_IOPadOut4mA") -> Model:
    """A linear Output model whose waveforms come from the reference runs into 50 ohm fixtures."""
    voltage = np.linspace(-3.6, 7.2, 37)
    tables = {keyword: IVTable(list(voltage), {column: list(linear_tables(column)[keyword][1]) for column in COLUMNS})
              for keyword in ("pullup", "pulldown", "gnd_clamp", "power_clamp")}
    times = np.linspace(0.0, 3e-9, 1000)
    waveforms = []
    for edge in ("rising", "falling"):
        for to_vcc in (False, True):
            v_fixture = {column: VCC[column] if to_vcc else 0.0 for column in COLUMNS}
            wave = {column: list(reference_run(linear_tables(column), VCC[column], C_COMP[column], edge, 50.0,
                                               v_fixture[column], 0.0, 3e-9, times).y[0]) for column in COLUMNS}
            waveforms.append(Waveform(edge, 50.0, v_fixture, list(times), wave))
    return Model(name, "Output", dict(C_COMP), dict(VCC), {"typ": 25.0, "min": 125.0, "max": -40.0}, tables,
                 waveforms=waveforms)


@pytest.fixture(scope="module")
def model():
    print("building the linear model's waveforms with RK45")
    return synthetic_model()


def step_problem(capacitance, conductance, edge: str, steps: int = 4000, step: float = STEP) -> Problem:
    """A linear driver whose coefficients switch within a femtosecond at time 0."""
    time = np.array([0.0, 1e-15, 1e-6])
    on = np.array([0.0, 1.0, 1.0])
    ku, kd = (on, 1.0 - on) if edge == "rising" else (1.0 - on, on)
    tables = {keyword: pair for keyword, pair in linear_tables("typ").items() if keyword in ("pullup", "pulldown")}
    levels = tuple(level * VCC["typ"] for level in LEVELS)
    levels = levels if edge == "rising" else (levels[0], levels[2], levels[1])
    return Problem(np.asarray(capacitance, float), np.asarray(conductance, float), step, steps, time, ku, kd, tables,
                   VCC["typ"], levels, edge == "rising")


@pytest.mark.parametrize("edge", ["rising", "falling"])
def test_step_into_c_is_rc(edge):
    # Hand calculation: the driver's own resistance into 10 pF is a plain RC
    resistance = PULLUP_OHM["typ"] if edge == "rising" else PULLDOWN_OHM["typ"]
    tau = resistance * 10e-12
    solution = trapezoid(step_problem([10e-12], [], edge))
    print(f"{edge}: delay {solution.middle * 1e12:.2f} ps against {tau * math.log(2) * 1e12:.2f} ps")
    assert solution.middle == pytest.approx(tau * math.log(2), abs=STEP)
    assert solution.last - solution.first == pytest.approx(tau * math.log(9), abs=STEP)


def test_rising_and_falling_differ():
    rising, falling = (trapezoid(step_problem([10e-12], [], edge)) for edge in ("rising", "falling"))
    assert falling.middle < 0.85 * rising.middle


def test_ladder_against_exact_linear_solution():
    # A 5-section ladder is linear with a linear driver, so expm gives the exact answer
    from scipy.linalg import expm
    sections, resistance, capacitance = 5, 40.0, 6.8e-12
    load = BoardLoad("ladder", resistance, capacitance, sections)
    nodes_c = np.full(sections + 1, capacitance / sections)
    nodes_c[0] = 1e-12
    conductance = np.full(sections, sections / resistance)
    problem = step_problem(nodes_c, conductance, "rising", steps=8000)
    solution = trapezoid(problem, keep=True)
    count = sections + 1
    matrix = np.zeros((count, count))
    for index, value in enumerate(conductance):
        matrix[index:index + 2, index:index + 2] += value * np.array([[1.0, -1.0], [-1.0, 1.0]])
    matrix[0, 0] += 1.0 / PULLUP_OHM["typ"]
    system = -np.linalg.solve(np.diag(nodes_c), matrix)
    drive = np.linalg.solve(np.diag(nodes_c), np.eye(count)[0] * VCC["typ"] / PULLUP_OHM["typ"])
    final = np.linalg.solve(-system, drive)
    times = np.arange(len(solution.pad)) * STEP
    exact = np.array([(final - expm(system * when) @ final)[0] for when in times])
    middle = crossings(times, exact, 0.5 * VCC["typ"], True)
    print(f"ladder: delay {solution.middle * 1e12:.2f} ps, exact {middle * 1e12:.2f} ps")
    assert solution.middle == pytest.approx(middle, abs=STEP)

    # The switch inside the first step delays the trapezoidal run by half a step, and no more
    late = np.array([(final - expm(system * (when - STEP / 2)) @ final)[0] for when in times[5:]])
    assert np.max(np.abs(solution.pad[5:] - late)) < 2e-4
    assert load.kind == "RC ladder of 5 sections"


def test_kernel_against_python_reference():
    # A GND clamp that conducts below 0.3 V and a ladder: the compiled kernel and the NumPy reference step alike
    problem = step_problem([1e-12, 2e-12, 2e-12, 2e-12], [0.1, 0.1, 0.1], "falling", steps=2000)
    problem.tables = linear_tables("typ")
    voltage = problem.tables["gnd_clamp"][0]
    problem.tables["gnd_clamp"] = (voltage, np.where(voltage < 0.3, (voltage - 0.3) / 20.0, 0.0))
    problem.levels = (problem.levels[0], problem.levels[1], 0.21)
    compiled = trapezoid(problem, keep=True)
    reference = trapezoid_python(problem)
    count = len(compiled.pad)
    assert compiled.pad.min() < 0.28
    print(f"kernel ran {count} steps to {compiled.pad[-1]:.3f} V; largest difference "
          f"{np.max(np.abs(compiled.pad - reference[:count])):.3g} V")
    assert np.max(np.abs(compiled.pad - reference[:count])) < 1e-7


def test_ladder_splits_r_and_c_with_c_comp_at_the_pad(model):
    driver = make_driver(model, "typ", "rising")
    capacitance, conductance = ladder(driver, BoardLoad("ladder", 40.0, 6.8e-12, 5))
    assert capacitance.tolist() == pytest.approx([C_COMP["typ"]] + [6.8e-12 / 5] * 5)
    assert conductance.tolist() == pytest.approx([5 / 40.0] * 5)
    capacitance, conductance = ladder(driver, BoardLoad("lumped", 0.0, 6.8e-12))
    assert capacitance.tolist() == pytest.approx([C_COMP["typ"] + 6.8e-12]) and len(conductance) == 0


def test_ladder_at_the_resistance_floor_is_a_plain_c_load():
    # 20 sections of 1 mohm, the least that a load may hold, ring no more than a tenth of the 2 ps floor
    lumped = trapezoid(step_problem([10e-12], [], "rising"))
    nodes = np.full(21, 0.5e-12)
    nodes[0] = 0.0
    nodes[1] += 1e-18
    floor = trapezoid(step_problem(np.where(nodes > 0, nodes, 1e-18), np.full(20, 1e3), "rising"))
    print(f"10 pF: {lumped.middle * 1e12:.3f} ps; 20 x 1 mohm: {floor.middle * 1e12:.3f} ps")
    assert abs(floor.middle - lumped.middle) < 0.2e-12
    assert abs((floor.last - floor.first) - (lumped.last - lumped.first)) < 0.2e-12


def test_thresholds_follow_the_edge(model):
    class Header:
        def thresholds(self):
            return {"output_rise": 50.0, "slew_lower_rise": 20.0, "slew_upper_rise": 80.0, "output_fall": 40.0,
                    "slew_lower_fall": 10.0, "slew_upper_fall": 70.0}

    vcc = VCC["typ"]
    rising = problem(make_driver(model, "typ", "rising"), BoardLoad("c", 0.0, 1e-12), Header())
    falling = problem(make_driver(model, "typ", "falling"), BoardLoad("c", 0.0, 1e-12), Header())
    assert rising.levels == pytest.approx((0.5 * vcc, 0.2 * vcc, 0.8 * vcc))
    assert falling.levels == pytest.approx((0.4 * vcc, 0.7 * vcc, 0.1 * vcc))


def test_run_past_the_step_limit_is_refused(model):
    class Header:
        def thresholds(self):
            return {f"{kind}_{edge}": value for edge in ("rise", "fall") for kind, value in
                    (("output", 50.0), ("slew_lower", 10.0), ("slew_upper", 90.0))}

    heavy = BoardLoad("heavy", 200e3, 20e-9, 20)
    with pytest.raises(CalcError, match="above the calculator's 2000000"):
        problem(make_driver(model, "typ", "rising"), heavy, Header())


def test_no_crossing_within_the_run_fails():
    with pytest.raises(CalcError, match="never crossed"):
        trapezoid(step_problem([10e-12], [], "rising", steps=20))


def test_ladder_past_twenty_sections_is_refused():
    with pytest.raises(CalcError, match="22 nodes"):
        trapezoid(step_problem(np.full(22, 1e-12), np.full(21, 1.0), "rising"))


def test_ku_and_kd_of_unequal_length_are_refused():
    problem = step_problem([10e-12], [], "rising")
    problem.kd = problem.kd[:2]
    with pytest.raises(CalcError, match="same rows"):
        trapezoid(problem)


@pytest.mark.parametrize("edge", ["rising", "falling"])
def test_driver_from_waveforms_against_second_simulation(model, edge):
    # Ku and Kd solved from the file's own waveforms give back the driver's run into another load
    driver = make_driver(model, "typ", edge)
    time, ku, kd = ramp(edge)
    assert np.interp(1e-9, driver.coefficients.time, driver.coefficients.pullup) == pytest.approx(ku[-1], abs=1e-3)
    load = BoardLoad("c_5p", 0.0, 5e-12)
    capacitance, conductance = ladder(driver, load)
    levels = tuple(level * VCC["typ"] for level in LEVELS)
    rising = edge == "rising"
    problem = Problem(capacitance, conductance, STEP, 4000, driver.coefficients.time, driver.coefficients.pullup,
                      driver.coefficients.pulldown, driver.tables, VCC["typ"],
                      levels if rising else (levels[0], levels[2], levels[1]), rising)
    solution = trapezoid(problem)
    times = np.arange(0.0, 8e-9, 0.5e-12)
    run = reference_run(linear_tables("typ"), VCC["typ"], C_COMP["typ"], edge, 0.0, 0.0, 5e-12, 8e-9, times)
    middle = crossings(times, run.y[0], levels[0], rising)
    first = crossings(times, run.y[0], levels[1 if rising else 2], rising)
    last = crossings(times, run.y[0], levels[2 if rising else 1], rising)
    print(f"{edge}: calculator {solution.middle * 1e12:.2f} ps, RK45 {middle * 1e12:.2f} ps")
    assert solution.middle == pytest.approx(middle, abs=0.5e-12)
    assert solution.last - solution.first == pytest.approx(last - first, abs=1e-12)


def test_model_without_pullup_drives_nothing(model):
    receiver = Model("sg13g2_IOPadIn", "Input", model.c_comp, model.voltage_range, model.temperature_range,
                     {"gnd_clamp": model.tables["gnd_clamp"]})
    with pytest.raises(CalcError, match="drives nothing"):
        make_driver(receiver, "typ", "rising")


@pytest.mark.parametrize("corner, expected", [("typ", ("fresh", "typ")), ("slow", ("fresh", "min")),
                                              ("fast", ("fresh", "max")), ("typ_aged", ("aged", "typ")),
                                              ("slow_aged", ("aged", "min")), ("fast_aged", ("aged", "max"))])
def test_corner_picks_state_and_column(corner, expected):
    assert state_column(corner) == expected


def test_unknown_corner_is_refused():
    with pytest.raises(CalcError, match="--corner is 'nokit'"):
        state_column("nokit")
