"""IBIS playback against hand calculations"""

import math

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from knage.corners import corner
from knage.ibis import IbisError
from knage.ibis.model import IVTable, Model, Waveform
from knage.ibis.playback import Setting, playback_job, stop_time
from knage.ibis.switching import Coefficients, solve
from knage.kit import find_kit, kit_header
from knage.loads import BoardLoad
from knage.spice.engine import Engine

VCC = 3.3
RESISTANCE = 100.0
C_COMP = 0.5e-12
GRID = [round(-3.6 + 0.1 * index, 6) for index in range(109)]


def resistive_model(resistance: float = RESISTANCE, c_comp: float = C_COMP) -> Model:
    """A driver of two resistors: Pulldown to GND and Pullup to Vcc, no clamps."""
    columns = ("typ", "min", "max")

    def table(currents):
        return IVTable(list(GRID), {column: list(currents) for column in columns})

    grid = np.asarray(GRID)
    return Model(name="resistive", model_type="Output", c_comp={column: c_comp for column in columns},
                 voltage_range={column: VCC for column in columns},
                 temperature_range={column: 25.0 for column in columns},
                 tables={"pulldown": table(grid / resistance), "pullup": table(-grid / resistance),
                         "gnd_clamp": table(0 * grid), "power_clamp": table(0 * grid)})


def step(edge: str) -> tuple[Coefficients, Coefficients]:
    time = np.array([0.0, 1e-12, 100e-9])
    on, off = np.array([0.0, 1.0, 1.0]), np.array([1.0, 0.0, 0.0])
    return Coefficients(time, on, off, 1.0) if edge == "rising" else Coefficients(time, off, on, 1.0)


@pytest.mark.parametrize("edge", ["rising", "falling"])
def test_resistive_driver_into_a_capacitor_matches_hand_calculation(tmp_path, edge):
    print(f"playback of a 100 ohm driver into 2 pF, {edge}: delay tau ln 2 and slew tau ln 9")
    kit, typ = find_kit(name="ihp-sg13g2"), corner("typ")
    model, load = resistive_model(), BoardLoad("c", 0.0, 2e-12)
    setting = Setting("resistive", "fresh", "typ", "typ", tmp_path / "none.sp", kit_header(kit, typ), 1e-12, 0.02e-9)
    job = playback_job(model, setting, edge, step(edge), load, stop_time(model, "typ", load))
    with Engine(kit, tmp_path / "build", workers=1) as engine:
        [figures] = engine.run([job])
    tau = RESISTANCE * (C_COMP + load.capacitance)
    print(f"delay {figures['delay'] * 1e12:.2f} ps, hand {tau * math.log(2) * 1e12:.2f} ps; slew "
          f"{figures['slew'] * 1e12:.2f} ps, hand {tau * math.log(9) * 1e12:.2f} ps")
    assert figures["delay"] == pytest.approx(tau * math.log(2) + 0.5e-12, rel=5e-3)
    assert figures["slew"] == pytest.approx(tau * math.log(9), rel=5e-3)


def known_waveforms(model: Model, edge: str, fixtures) -> list[Waveform]:
    """Waveforms of the resistive driver with a known Ku and Kd ramp, integrated apart from knage."""
    ramp = 1e-9

    def coefficients(when):
        share = min(max(when / ramp, 0.0), 1.0)
        return (share, 1 - share) if edge == "rising" else (1 - share, share)

    def slope(when, volts, r_fixture, v_fixture):
        pullup, pulldown = coefficients(when)
        into_drivers = pullup * -(VCC - volts[0]) / RESISTANCE + pulldown * volts[0] / RESISTANCE
        return [((v_fixture - volts[0]) / r_fixture - into_drivers) / C_COMP]

    time = np.linspace(0.0, 4e-9, 1000)
    tables = []
    for r_fixture, v_fixture in fixtures:
        start = v_fixture * RESISTANCE / (RESISTANCE + r_fixture) if edge == "rising" else \
            (VCC * r_fixture + v_fixture * RESISTANCE) / (RESISTANCE + r_fixture)
        result = solve_ivp(slope, (0.0, time[-1]), [start], t_eval=time, args=(r_fixture, v_fixture),
                           method="Radau", rtol=1e-10, atol=1e-12, max_step=1e-12)
        tables.append(Waveform(edge, r_fixture, {column: v_fixture for column in ("typ", "min", "max")},
                               list(time), {column: list(result.y[0]) for column in ("typ", "min", "max")}))
    return tables


@pytest.mark.parametrize("edge", ["rising", "falling"])
def test_solve_recovers_the_coefficients_of_known_waveforms(edge):
    print(f"Ku and Kd of a {edge} edge from two waveforms integrated with a known 1 ns ramp")
    model = resistive_model()
    model.waveforms = known_waveforms(model, edge, [(50.0, 0.0), (50.0, VCC)])
    found = solve(model, "typ", edge)
    share = np.clip(found.time / 1e-9, 0.0, 1.0)
    expected_up = share if edge == "rising" else 1 - share
    inside = (found.time > 0.05e-9) & (found.time < 3.9e-9)
    error = max(np.max(np.abs(found.pullup - expected_up)[inside]),
                np.max(np.abs(found.pulldown - (1 - expected_up))[inside]))
    print(f"worst coefficient error {error:.2e}, condition number {found.condition:.3g}")
    assert error < 0.01
    assert found.condition < 10


def test_solve_rejects_one_fixture_twice_and_a_missing_waveform():
    print("two waveforms into one fixture, and a single waveform")
    model = resistive_model()
    model.waveforms = known_waveforms(model, "rising", [(50.0, 0.0), (50.0, 0.0)])
    with pytest.raises(IbisError, match="same fixture"):
        solve(model, "typ", "rising")
    model.waveforms = model.waveforms[:1]
    with pytest.raises(IbisError, match="exactly two"):
        solve(model, "typ", "rising")


def test_near_singular_pair_is_an_error():
    print("two fixtures that give the same equation")
    model = resistive_model()
    model.waveforms = known_waveforms(model, "rising", [(50.0, 0.0), (50.0, 0.0)])
    model.waveforms[1].r_fixture = 50.0 + 1e-9
    with pytest.raises(IbisError, match="condition number"):
        solve(model, "typ", "rising")
