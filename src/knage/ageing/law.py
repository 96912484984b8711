"""Threshold shift law"""

import math

from . import AgeingError

# Power law coefficients, ageing-challenges paper section 3 (V and s)
A = 0.0016
M = 5.46
N = 0.18

# Boltzmann constant in eV/K and a year of 365.25 days in s
BOLTZMANN_EV = 8.617333262e-5
YEAR_S = 365.25 * 86400.0

CELSIUS_ZERO_K = 273.15
REFERENCE_K = 125.0 + CELSIUS_ZERO_K


def arrhenius_factor(temperature_c: float, activation_energy_mev: float) -> float:
    """Factor on stress time that carries a mission at temperature_c to 125 C (thesis section 2.6.3.2, eq. 2.1)."""
    kelvin = temperature_c + CELSIUS_ZERO_K
    if kelvin <= 0:
        raise AgeingError(f"temperature {temperature_c:g} C is at or below absolute zero")
    energy_ev = activation_energy_mev / 1000.0
    return math.exp(energy_ev / BOLTZMANN_EV * (1.0 / REFERENCE_K - 1.0 / kelvin))


def effective_time(years: float, temperature_c: float, activation_energy_mev: float) -> float:
    """Mission time in seconds of stress at 125 C."""
    return years * YEAR_S * arrhenius_factor(temperature_c, activation_energy_mev)


def equivalent_voltage(vsg: float, thickness_ratio: float) -> float:
    """Gate voltage that puts the same oxide field on the lv pMOS, clipped at zero."""
    return max(0.0, vsg) / thickness_ratio


def stress_term(vsg: float, thickness_ratio: float) -> float:
    return equivalent_voltage(vsg, thickness_ratio) ** (M / N)


def raw_shift(effective_time_s: float, stress: float) -> float:
    """Field-scaled shift in V for a time-averaged stress (ageing-challenges paper, eq. 3 and 4)."""
    return A * (effective_time_s * stress) ** N


def threshold_shift(effective_time_s: float, stress: float, thickness_ratio: float) -> float:
    """Shift in V, scaled from the lv oxide to the device's own by equal trapped charge over Cox."""
    return thickness_ratio * raw_shift(effective_time_s, stress)
