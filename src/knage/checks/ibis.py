"""IBIS checks: tables against their runs, ordering, end points and readers"""

from dataclasses import dataclass

import numpy as np

from ..ibis import IbisError
from ..ibis.model import COLUMNS, VCC_RELATIVE, IbisFile, Model
from ..ibis.solve import half_supply_current, waveform_ends

# The file holds six significant digits; the floor serves currents near zero
TABLE_RELATIVE = 1e-5
TABLE_FLOOR = 1e-9
# A waveform's ends against the I-V solution into its fixture, in percent of Vcc. The worst
# of the six pads is 0.025 %, and at 1 % an aged 4 mA model that carries the fresh waveforms
# (7.6 mV off on a 0.2 V swing) passed.
END_POINT_PCT = 0.1
# A waveform's delay and 20 to 80 % time against a second run of its fixture, in percent
TIMING_PCT = 3.0
# [Ramp] against its first fixture's waveform (dt) and the I-V solution (dV), in percent
RAMP_DT_PCT = 10.0
RAMP_DV_PCT = 5.0
# No nMOS ages, so the aged pulldown stays within this of the fresh one, in percent
AGED_PULLDOWN_PCT = 0.5
DRIVERS = ("pulldown", "pullup")


@dataclass
class Finding:
    check: str
    subject: str
    text: str
    passed: bool
    listed: bool = False


def close(found: float, expected: float, scale: float, carried: float = 0.0) -> bool:
    """Within the file's rounding of the value, and of a written value it was computed from (carried)."""
    return abs(found - expected) <= TABLE_RELATIVE * (abs(expected) + abs(carried)) + TABLE_FLOOR * scale


def sweep_current(sweep: dict, pins, what: str) -> np.ndarray:
    """A sweep's current at pin voltages on its points; a voltage off its points is an error."""
    voltage, current = np.asarray(sweep["voltage"]), np.asarray(sweep["current"])
    found = []
    for pin in np.atleast_1d(pins):
        index = np.nonzero(np.abs(voltage - pin) <= 1e-6)[0]
        if len(index) == 0:
            raise ValueError(f"{what}: pin voltage {pin:g} V is not a point of the sweep from {voltage[0]:g} to "
                             f"{voltage[-1]:g} V")
        found.append(current[index[0]])
    return np.asarray(found)


def expected_column(keyword: str, voltage: np.ndarray, run: dict) -> np.ndarray:
    """A column as its own corner's sweeps give it: each driver table is its state less the driver-off current,
    GND Clamp the driver-off current held at its Vcc value above Vcc, and POWER Clamp the rest."""
    sweeps, vcc = run["sweeps"], run["vcc"]
    pins = vcc - voltage if keyword in VCC_RELATIVE else voltage
    where = f"{run['cell']} at {run['corner']}"
    if keyword == "pulldown":
        return sweep_current(sweeps["low"], pins, f"{where} pulldown sweep") - off_current(run, pins)
    if keyword == "pullup":
        return sweep_current(sweeps["high"], pins, f"{where} pullup sweep") - off_current(run, pins)
    if keyword == "gnd_clamp":
        return off_current(run, np.minimum(pins, vcc))
    return off_current(run, pins) - gnd_part(keyword, voltage, run)


def off_current(run: dict, pins) -> np.ndarray:
    return sweep_current(run["sweeps"]["off"], pins, f"{run['cell']} at {run['corner']} clamp sweep")


def gnd_part(keyword: str, voltage: np.ndarray, run: dict) -> np.ndarray:
    """What GND Clamp carries at a POWER Clamp row's pin voltage, from the runs; nothing for other tables."""
    if keyword != "power_clamp":
        return np.zeros(len(voltage))
    return off_current(run, np.minimum(run["vcc"] - voltage, run["vcc"]))


def columns_against_runs(model: Model, runs: dict[str, dict]) -> list[Finding]:
    """Every column of every I-V table of a read-back model against its own corner's DC runs."""
    findings = []
    for keyword, table in model.tables.items():
        voltage = np.asarray(table.voltage)
        for column in COLUMNS:
            run = runs[column]
            expected = expected_column(keyword, voltage, run)
            carried = gnd_part(keyword, voltage, run)
            found = np.asarray(table.current[column])
            scale = float(np.max(np.abs(expected)))
            bad = [row for row in range(len(voltage)) if not close(found[row], expected[row], scale, carried[row])]
            subject = f"{model.name} {keyword} {column}"
            if bad:
                row = bad[0]
                text = (f"{len(bad)} of {len(voltage)} rows differ from the {run['corner']} runs, first at "
                        f"{voltage[row]:g} V: {found[row]:.6g} A written, {expected[row]:.6g} A run")
            else:
                text = f"all {len(voltage)} rows equal the {run['corner']} runs"
            findings.append(Finding("columns", subject, text, not bad))
    return findings


def ordered(values: dict[str, float]) -> bool:
    """Magnitudes order as min < typ < max."""
    return abs(values["min"]) < abs(values["typ"]) < abs(values["max"])


def driver_order(model: Model) -> list[Finding]:
    """Pullup and pulldown magnitudes at Vcc/2 order as min < typ < max."""
    findings = []
    for keyword in DRIVERS:
        if keyword not in model.tables:
            continue
        values = {column: half_supply_current(model, keyword, column) for column in COLUMNS}
        text = ", ".join(f"{column} {1000 * values[column]:.3f} mA" for column in COLUMNS)
        findings.append(Finding("order", f"{model.name} {keyword}", f"at Vcc/2: {text}", ordered(values)))
    return findings


def solved_ends(model: Model, waveform, check: str, findings: list[Finding]) -> dict | None:
    """The I-V solution of a waveform's fixture; where there is none, a failed finding of the check."""
    try:
        return waveform_ends(model, waveform)
    except IbisError as error:
        findings.append(Finding(check, f"{model.name} {waveform.edge}", f"can't run: {error}", False))
        return None


def end_points(model: Model) -> list[Finding]:
    """First and last point of every waveform against the I-V solution into its fixture."""
    findings = []
    for waveform in model.waveforms:
        solved = solved_ends(model, waveform, "end_points", findings)
        if solved is None:
            continue
        for column in COLUMNS:
            vcc = model.voltage_range[column]
            first, last = waveform.voltage[column][0], waveform.voltage[column][-1]
            start, end = solved[column]
            worst = max(abs(first - start), abs(last - end)) / vcc * 100
            subject = (f"{model.name} {waveform.edge} {waveform.r_fixture:g} ohm to "
                       f"{waveform.v_fixture[column]:g} V {column}")
            text = (f"start {first:.4f} V against {start:.4f} V, end {last:.4f} V against {end:.4f} V, worst "
                    f"{worst:.3f} % of Vcc, bound {END_POINT_PCT:g} %")
            findings.append(Finding("end_points", subject, text, worst <= END_POINT_PCT))
    return findings


def swing_times(time, wave) -> tuple[float, float]:
    """Time to the middle of a waveform's own swing, and its 20 to 80 % time."""
    from ..ibis.tables import crossing_time

    time, wave = np.asarray(time), np.asarray(wave)
    first, last = wave[0], wave[-1]

    def at(share):
        return crossing_time(time, wave, first + share * (last - first))

    return at(0.5), at(0.8) - at(0.2)


def ramp_against_waveforms(model: Model) -> list[Finding]:
    """[Ramp] of each edge against its first fixture: dt against the waveform, dV against the I-V tables."""
    findings = []
    for edge, figures in (("rising", model.ramp.rising), ("falling", model.ramp.falling)):
        waveform = next(item for item in model.waveforms if item.edge == edge)
        solved = solved_ends(model, waveform, "ramp", findings)
        if solved is None:
            continue
        for column in COLUMNS:
            dv, dt = figures[column]
            _, wave_dt = swing_times(waveform.time, waveform.voltage[column])
            start, end = solved[column]
            iv_dv = 0.6 * abs(end - start)
            dt_pct, dv_pct = 100 * abs(dt - wave_dt) / wave_dt, 100 * abs(dv - iv_dv) / iv_dv
            findings.append(Finding("ramp", f"{model.name} {edge} {column}",
                                    f"dt {dt * 1e12:.1f} ps against {wave_dt * 1e12:.1f} ps of the waveform "
                                    f"({dt_pct:.1f} %, bound {RAMP_DT_PCT:g} %), dV {dv:.4f} V against {iv_dv:.4f} V "
                                    f"of the I-V tables ({dv_pct:.1f} %, bound {RAMP_DV_PCT:g} %)",
                                    dt_pct <= RAMP_DT_PCT and dv_pct <= RAMP_DV_PCT))
    return findings


def timing_second_run(engine, kit, cell: str, netlist, header, model: Model, run: dict) -> list[Finding]:
    """Delay and 20 to 80 % time of the first fixture of each edge at typ against a second run of that fixture."""
    from ..corners import CORNERS
    from ..ibis.runs import fixtures_of, waveform_job
    from ..netlist.flat import pad_devices

    typ, ports = CORNERS["typ"], pad_devices(kit, cell)[0]
    findings = []
    for edge, fixtures in fixtures_of(cell).items():
        job = waveform_job(cell, ports, netlist, typ, header, run["input_transition"], run["step"], edge,
                           fixtures[0], "knage.ibis.measure:edge_times")
        [second] = engine.run([job])
        waveform = next(item for item in model.waveforms if item.edge == edge)
        delay, span = swing_times(waveform.time, waveform.voltage["typ"])
        worst = max(abs(delay - second["delay"]) / second["delay"], abs(span - second["ramp"]) / second["ramp"])
        findings.append(Finding("timing", f"{model.name} {edge} typ",
                                f"delay {delay * 1e12:.1f} ps and 20 to 80 % {span * 1e12:.1f} ps in the file, "
                                f"{second['delay'] * 1e12:.1f} and {second['ramp'] * 1e12:.1f} ps in a second run, "
                                f"worst {100 * worst:.2f} %, bound {TIMING_PCT:g} %", 100 * worst <= TIMING_PCT))
    return findings


def aged_drivers(fresh: Model, aged: Model) -> list[Finding]:
    """The aged pulldown equals the fresh one, and the aged pullup is weaker, at Vcc/2 in every column."""
    findings = []
    if "pullup" not in fresh.tables:
        return findings
    for column in COLUMNS:
        down = [half_supply_current(model, "pulldown", column) for model in (fresh, aged)]
        moved = 100 * abs(down[1] - down[0]) / abs(down[0])
        findings.append(Finding("aged", f"{aged.name} pulldown {column}",
                                f"{1000 * down[1]:.4f} mA against {1000 * down[0]:.4f} mA fresh, {moved:.2f} %, "
                                f"bound {AGED_PULLDOWN_PCT:g} %", moved <= AGED_PULLDOWN_PCT))
        up = [half_supply_current(model, "pullup", column) for model in (fresh, aged)]
        findings.append(Finding("aged", f"{aged.name} pullup {column}",
                                f"{1000 * up[1]:.4f} mA against {1000 * up[0]:.4f} mA fresh",
                                abs(up[1]) < abs(up[0])))
    return findings


def model_checks(written: IbisFile, runs: dict) -> list[Finding]:
    """Column, ordering, end point and ageing checks of a pad's read-back file."""
    models = {model.name: model for model in written.models}
    fresh, aged = written.models
    findings = []
    for model, state in ((fresh, "fresh"), (aged, "aged")):
        findings += columns_against_runs(models[model.name], runs[state])
        findings += driver_order(model)
        findings += end_points(model)
        if model.ramp is not None:
            findings += ramp_against_waveforms(model)
    findings += aged_drivers(fresh, aged)
    return findings


def ccomp_charge(engine, kit, corner, cell: str, netlist, model: Model, run: dict) -> list[Finding]:
    """The small-signal figure with the driver off against the charge a ramp on the pad draws."""
    from ..extract.pad_capacitance import pad_pins
    from ..ibis.tables import c_comp
    from .limits import CAPACITANCE_METHODS_PCT

    charge = pad_pins(engine, kit, corner, cell, netlist, 1.0)["pad"]
    small_signal = c_comp(run, "off")[0]
    percent = 100 * abs(small_signal - charge) / charge
    return [Finding("c_comp", f"{model.name} typ", f"{small_signal * 1e12:.4f} pF small-signal with the driver "
                    f"off, {charge * 1e12:.4f} pF by the charge of a ramp on the pad, {percent:.2f} %, bound "
                    f"{CAPACITANCE_METHODS_PCT:g} %", percent <= CAPACITANCE_METHODS_PCT)]


def reader_findings(path, written: IbisFile) -> tuple[list[Finding], IbisFile | None]:
    """Both readers against the data written."""
    from ..ibis.compare import compare_files, pyibis_differences
    from ..ibis.reader import read

    findings = []
    try:
        found = read(path)
        differences = compare_files(written, found)
    except Exception as error:
        found, differences = None, [f"{type(error).__name__}: {error}"]
    findings.append(Finding("readers", f"{written.file_name} project reader",
                            "; ".join(differences[:3]) if differences else "every table read back equal", not differences))
    try:
        differences = pyibis_differences(path, written)
    except Exception as error:
        differences = [f"{type(error).__name__}: {error}"]
    findings.append(Finding("readers", f"{written.file_name} pyibis-ami",
                            "; ".join(differences[:3]) if differences else "read with no warning, every table equal",
                            not differences))
    return findings, found


def check_pad(engine, kit, cell: str, build, written: IbisFile, path, runs: dict) -> list[Finding]:
    """Every IBIS check of one pad, on the file as read back."""
    from ..corners import CORNERS
    from ..extract.pad_capacitance import has_pad_capacitance
    from ..kit import kit_header
    from ..netlist.flat import pad_devices
    from .fingers import finger_check

    findings, found = reader_findings(path, written)
    if found is None:
        findings.append(Finding("columns", cell, "can't run: the file was not read back", False))
        return findings
    findings += model_checks(found, runs)
    fresh, typ = found.models[0], CORNERS["typ"]
    if "pullup" in fresh.tables:
        findings += finger_check(engine, kit, typ, cell, build / typ.name / f"{cell}.dc.sp", fresh,
                                 build / "ibis_fingers")
        findings += timing_second_run(engine, kit, cell, build / typ.name / f"{cell}.sp", kit_header(kit, typ),
                                      fresh, runs["fresh"]["typ"])
    if has_pad_capacitance(pad_devices(kit, cell)[0]):
        findings += ccomp_charge(engine, kit, typ, cell, build / typ.name / f"{cell}.sp", fresh,
                                 runs["fresh"]["typ"])
    return findings
