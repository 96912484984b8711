"""IBIS tables from the runs of three corners"""

import numpy as np

from ..extract.measure import crossing
from . import IbisError
from .model import COLUMNS, IV_KEYWORDS, IVTable, Model, Ramp, Waveform
from .runs import SWEEP_STEP, lattice
from .writer import MAX_IV_ROWS, MAX_WAVEFORM_ROWS

# A waveform has settled once it stays within 0.1 % of Vcc of its last value; the
# table runs a quarter past the latest settling time of its three columns.
SETTLE_FRACTION = 0.001
WAVEFORM_MARGIN = 1.25
RAMP_LOW, RAMP_HIGH = 0.2, 0.8
COARSE_STEP = 0.2


def table_voltages(vcc: float) -> np.ndarray:
    """Table voltages from -Vcc to 2 Vcc of the highest column: 0.1 V steps up to Vcc, where the drivers and
    clamps bend, and 0.2 V steps above, to stay within the rows that IBIS allows."""
    voltages = np.concatenate((lattice(-vcc, vcc, SWEEP_STEP), lattice(vcc + COARSE_STEP, 2 * vcc, COARSE_STEP)))
    if len(voltages) > MAX_IV_ROWS:
        raise IbisError(f"{len(voltages)} rows from {-vcc:g} to {2 * vcc:g} V; an I-V table holds at most "
                        f"{MAX_IV_ROWS}")
    return voltages


def current_at(sweep: dict, pins: np.ndarray, what: str) -> np.ndarray:
    """Currents of a sweep at pin voltages that lie on its points."""
    voltage, current = np.asarray(sweep["voltage"]), np.asarray(sweep["current"])
    pins = np.asarray(pins, float)
    index = np.minimum(np.searchsorted(voltage, pins - 1e-6), len(voltage) - 1)
    missing = np.abs(voltage[index] - pins) > 1e-6
    if np.any(missing):
        raise IbisError(f"{what}: the sweep from {voltage[0]:g} to {voltage[-1]:g} V lacks the pin voltage "
                        f"{pins[missing][0]:g} V of the {np.min(pins):g} to {np.max(pins):g} V it must cover")
    return current[index]


def ibis_interpolate(voltages, currents, at) -> np.ndarray:
    """A table's current as a simulator reads it: linear between rows, and on the slope of the last two rows
    beyond either end."""
    voltages, currents, at = np.asarray(voltages, float), np.asarray(currents, float), np.asarray(at, float)
    inside = np.interp(at, voltages, currents)
    low = currents[0] + (at - voltages[0]) * (currents[1] - currents[0]) / (voltages[1] - voltages[0])
    high = currents[-1] + (at - voltages[-1]) * (currents[-1] - currents[-2]) / (voltages[-1] - voltages[-2])
    return np.where(at < voltages[0], low, np.where(at > voltages[-1], high, inside))


def iv_tables(corners: dict[str, dict], reference_vcc: float) -> dict[str, IVTable]:
    """Pullup and pulldown less the driver-off current, and both clamps, all on the rows of table_voltages.

    GND Clamp is the driver-off current up to the column's Vcc and holds its value at Vcc above. POWER Clamp,
    read at the pin Vcc less its table voltage, is the rest: zero up to Vcc. Each table is flat or zero where
    the other carries the current, so the two add up to the driver-off current at every pin that both tables
    cover, whether a simulator extends or holds a table past its end.
    """
    grid = table_voltages(reference_vcc)
    driven = all("high" in data["sweeps"] for data in corners.values())
    keywords = IV_KEYWORDS if driven else ("gnd_clamp", "power_clamp")
    tables = {keyword: IVTable(list(grid), {}) for keyword in keywords}
    for column in COLUMNS:
        data = corners[column]
        vcc, sweeps, name = data["vcc"], data["sweeps"], f"{data['cell']} at {data['corner']}"

        def off(pins):
            return current_at(sweeps["off"], pins, f"{name} clamp sweep")

        def gnd(pins):
            return off(np.minimum(pins, vcc))

        pins = vcc - grid
        if driven:
            tables["pulldown"].current[column] = list(current_at(sweeps["low"], grid, f"{name} pulldown sweep")
                                                      - off(grid))
            tables["pullup"].current[column] = list(current_at(sweeps["high"], pins, f"{name} pullup sweep")
                                                    - off(pins))
        tables["gnd_clamp"].current[column] = list(gnd(grid))
        tables["power_clamp"].current[column] = list(off(pins) - gnd(pins))
    return tables


def crossing_time(time: np.ndarray, wave: np.ndarray, level: float) -> float:
    """First time the waveform reaches level, from its first value's side."""
    try:
        return crossing(np.asarray(time), np.asarray(wave), level, level > wave[0], time[0] - 1.0, time[-1])
    except ValueError as error:
        raise IbisError(f"waveform: {error}") from None


def settle_time(time: np.ndarray, wave: np.ndarray, band: float) -> float:
    """Time after which the waveform stays within band of its last value."""
    outside = np.nonzero(np.abs(wave - wave[-1]) > band)[0]
    return float(time[outside[-1] + 1]) if len(outside) else 0.0


def ramp_figure(time, wave) -> tuple[float, float]:
    """dV and dt of the 20 to 80 % part of one edge."""
    time, wave = np.asarray(time), np.asarray(wave)
    swing = wave[-1] - wave[0]
    if swing == 0:
        raise IbisError("waveform does not move")
    t_low = crossing_time(time, wave, wave[0] + RAMP_LOW * swing)
    t_high = crossing_time(time, wave, wave[0] + RAMP_HIGH * swing)
    return abs(RAMP_HIGH - RAMP_LOW) * abs(swing), t_high - t_low


def waveforms(corners: dict[str, dict]) -> list[Waveform]:
    """Each fixture's three columns on one time axis, from 0 to a quarter past the latest settling time."""
    counts = {len(data["waveforms"]) for data in corners.values()}
    if len(counts) != 1:
        raise IbisError(f"the corners hold {sorted(counts)} waveforms; every corner needs the same fixtures")
    tables = []
    for index in range(counts.pop()):
        runs = {column: corners[column]["waveforms"][index] for column in COLUMNS}
        first = runs["typ"]
        for column, run in runs.items():
            if (run["edge"], run["r_fixture"], run["rail"], run["c_fixture"]) != \
                    (first["edge"], first["r_fixture"], first["rail"], first["c_fixture"]):
                raise IbisError(f"waveform {index} of {column} is into another fixture than at typ")
        ends = []
        for column, run in runs.items():
            time, wave = np.asarray(run["time"]), np.asarray(run["voltage"])
            ends.append(settle_time(time, wave, SETTLE_FRACTION * corners[column]["vcc"]))
        stop = WAVEFORM_MARGIN * max(ends)
        for column, run in runs.items():
            if stop > run["time"][-1]:
                raise IbisError(f"{corners[column]['cell']} at {corners[column]['corner']}: {run['edge']} waveform "
                                f"into {run['r_fixture']:g} ohm to {run['rail']} settles too late for its window")
        time = np.linspace(0.0, stop, MAX_WAVEFORM_ROWS)
        tables.append(Waveform(
            edge=first["edge"], r_fixture=first["r_fixture"],
            v_fixture={column: run["v_fixture"] for column, run in runs.items()},
            time=list(time), c_fixture=first["c_fixture"],
            voltage={column: list(np.interp(time, run["time"], run["voltage"])) for column, run in runs.items()}))
    return tables


def ramp(corners: dict[str, dict], tables: list[Waveform]) -> Ramp:
    """The ramp of each edge from its first fixture."""
    figures = {}
    for edge in ("rising", "falling"):
        table = next((table for table in tables if table.edge == edge), None)
        if table is None:
            raise IbisError(f"no {edge} waveform to read the ramp from")
        figures[edge] = {column: ramp_figure(table.time, table.voltage[column]) for column in COLUMNS}
    first = next(table for table in tables if table.edge == "rising")
    return Ramp(figures["rising"], figures["falling"], first.r_fixture)


def unity_gain(voltage, output) -> tuple[float, float]:
    """Input voltages where the transfer's slope passes 1, below and above the switching point."""
    voltage, output = np.asarray(voltage), np.asarray(output)
    gain = np.abs(np.gradient(output, voltage))
    above = np.nonzero(gain >= 1.0)[0]
    if len(above) == 0:
        raise IbisError("the receiver's gain never reaches 1")
    first, last = above[0], above[-1]
    if first == 0 or last == len(voltage) - 1:
        raise IbisError("the receiver's gain is above 1 at an end of the sweep")

    def between(low, high):
        return float(voltage[low] + (1.0 - gain[low]) * (voltage[high] - voltage[low]) / (gain[high] - gain[low]))

    return between(first - 1, first), between(last + 1, last)


def thresholds(corners: dict[str, dict]) -> tuple[dict, dict]:
    vinl, vinh = {}, {}
    for column in COLUMNS:
        receiver = corners[column]["receiver"]
        vinl[column], vinh[column] = unity_gain(receiver["voltage"], receiver["p2c"])
    return vinl, vinh


def state_capacitance(levels, values, vcc: float) -> float:
    """Charge over the swing from 0 to Vcc, divided by Vcc."""
    return float(np.trapezoid(values, levels)) / vcc


def c_comp(data: dict, choice: str) -> tuple[float, dict[str, float]]:
    """C_comp of one corner, the mean of the chosen states, and each state's own figure."""
    from .runs import CCOMP_CHOICES

    states = {state: state_capacitance(data["ccomp_levels"], values, data["vcc"])
              for state, values in data["ccomp"].items()}
    chosen = [states[state] for state in CCOMP_CHOICES[choice] if state in states]
    if len(chosen) != len(CCOMP_CHOICES[choice]):
        raise IbisError(f"{data['cell']} at {data['corner']}: no C_comp runs of the {choice} state")
    return float(np.mean(chosen)), states


def span_vcc(corners: dict[str, dict]) -> float:
    """The highest Vcc of the columns, whose -Vcc to 2 Vcc every table spans."""
    return max(data["vcc"] for data in corners.values())


def build_model(name: str, corners: dict[str, dict], description: str, ccomp_choice: str) -> Model:
    """One model from its typ, min and max corners, with C_comp of the chosen states."""
    missing = [column for column in COLUMNS if column not in corners]
    if missing:
        raise IbisError(f"{name}: no runs for the {', '.join(missing)} column")
    typ = corners["typ"]
    kind = typ["model_type"]
    model = Model(name=name, model_type=kind,
                  c_comp={column: c_comp(corners[column], ccomp_choice)[0] for column in COLUMNS},
                  voltage_range={column: corners[column]["vcc"] for column in COLUMNS},
                  temperature_range={column: corners[column]["temperature"] for column in COLUMNS},
                  tables=iv_tables(corners, span_vcc(corners)), description=description)
    if kind != "Input":
        model.waveforms = waveforms(corners)
        model.ramp = ramp(corners, model.waveforms)
    if kind in ("I/O", "Input"):
        model.vinl, model.vinh = thresholds(corners)
    return model
