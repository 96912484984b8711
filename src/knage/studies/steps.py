"""Transient step study"""

import json
import math
from dataclasses import dataclass
from pathlib import Path

from ..ageing import AgeingError
from ..ageing.devices import pmos_devices
from ..ageing.edges import ARC_CLASS as EDGE_STRESS, pad_edges
from ..ageing.oxide import thickness_ratios
from ..ageing.profile import read_profile
from ..ageing.stage import SPECIFIED_PADS, shown, state_points
from ..ageing.stress import pad_shifts, static_states
from ..checks.limits import UNSEEN_PCT, UNSEEN_PS
from ..decks import SAMPLES, STEPS
from ..extract import c2p
from ..extract.arcs import cell_arcs
from ..extract.pad_capacitance import pad_pins
from ..extract.threshold import SHIFT_BOUND_MV
from ..kit import KitError, kit_grid, kit_header
from ..netlist.cdl import checked_netlists
from ..netlist.flat import pad_devices
from ..spice.engine import Engine, RunError

# Each step is half the one before; the last is only the reference of its neighbour
LADDER_PS = (400.0, 200.0, 100.0, 50.0, 25.0, 12.5, 6.25)
# sg13g2_IOPadIn from 123 ps to 187 ps (knage architecture, Measurement conventions)
RECEIVER_LADDER_PS = (20.0, 10.0, 5.0, 2.5, 1.25)
SHARE_OF_BOUND = 0.1
GENERATOR = "knage steps (step study); do not edit"

STUDIES = {
    "c2p_pad": ("c2p to pad", LADDER_PS, "step_study.md"),
    "pad_p2c": ("pad to p2c", RECEIVER_LADDER_PS, "step_study_pad_p2c.md"),
    "three_state": ("three-state and I/O pads", LADDER_PS, "step_study_three_state.md"),
}


@dataclass
class Movement:
    step_ps: float
    cell: str
    point: str
    table: str
    value: float
    moved: float
    allowed: float

    @property
    def within(self) -> bool:
        return self.moved < self.allowed


def allowed_movement(seconds: float) -> float:
    """A tenth of the accuracy bound at a figure, both in seconds."""
    return SHARE_OF_BOUND * max(UNSEEN_PCT / 100.0 * abs(seconds), UNSEEN_PS * 1e-12)


def allowed_shift_movement(value_mv: float) -> float:
    """A tenth of the shift-in-mV bound, in mV, whatever the shift."""
    return SHARE_OF_BOUND * SHIFT_BOUND_MV


def movements(results: dict, ladder=LADDER_PS, allowed=allowed_movement) -> list[Movement]:
    """Movement of every figure when the step is halved.

    results maps (step_ps, cell, point) to a dict of figures, in seconds unless allowed
    takes another unit.
    """
    rows = []
    for coarse, fine in zip(ladder, ladder[1:]):
        for (step, cell, point), figures in results.items():
            if step != coarse:
                continue
            reference = results.get((fine, cell, point))
            if reference is None:
                raise KeyError(f"step study lacks {cell} {point} at {fine} ps")
            for table, value in figures.items():
                moved = abs(value - reference[table])
                rows.append(Movement(coarse, cell, point, table, reference[table], moved,
                                     allowed(reference[table])))
    return rows


def choose_step(rows: list[Movement], ladder=LADDER_PS) -> float:
    """Largest step whose movement, and that of every finer step, stays within a tenth of the bound."""
    studied = ladder[:-1]
    chosen = None
    for step in reversed(studied):
        if all(row.within for row in rows if row.step_ps == step):
            chosen = step
        else:
            break
    if chosen is None:
        raise ValueError(f"no step of {', '.join(f'{s:g}' for s in studied)} ps moves the figures by less "
                         f"than a tenth of the bound; the ladder must go finer")
    return chosen


def noise_ps(rows: list[Movement], chosen: float) -> float:
    """Numerical noise of a figure at the chosen step: its largest movement when the step is halved."""
    mine = [row.moved for row in rows if row.step_ps == chosen]
    if not mine:
        raise ValueError(f"the step study has no movement at the chosen {chosen:g} ps")
    return max(mine) * 1e12


def record_step(arc_class: str, figures: dict, path: Path = STEPS, corner: str | None = None) -> None:
    """Write one arc class's figures, at one corner where it is chosen per corner, keeping every other's."""
    steps = {}
    if path.exists():
        try:
            steps = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise KitError(f"{path}: can't read the step study result ({error}); mend or remove it first") from None
        if not isinstance(steps, dict):
            raise KitError(f"{path}: holds {type(steps).__name__}, not a table of arc classes")
    steps["generator"] = GENERATOR
    if corner is None:
        steps[arc_class] = figures
    else:
        steps.setdefault(arc_class, {})[corner] = figures
    path.write_text(json.dumps(steps, indent=1) + "\n")


def study_report(name: str, corner: str) -> str:
    """Report of a study at a corner: the typical corner keeps the plain name."""
    return name if corner == "typ" else name.replace(".md", f"_{corner}.md")


def study_points(index_1: list[float], index_2: list[float]) -> list[tuple[float, float]]:
    """Fastest input into the lightest and heaviest load, and slowest input into the heaviest."""
    return [(index_1[0], index_2[0]), (index_1[0], index_2[-1]), (index_1[-1], index_2[-1])]


def study_movements(results: dict, failures: dict, arcs: dict, ladder=LADDER_PS) -> list[Movement]:
    """Movement of every figure when the step is halved; an arc whose run failed at either step is never within.

    failures maps (step_ps, cell, arc) to the reason its run failed, and arcs maps
    each (cell, point) of results to its arc.
    """
    rows = []
    for coarse, fine in zip(ladder, ladder[1:]):
        failed = {}
        for (step, cell, arc), reason in failures.items():
            if step in (coarse, fine):
                failed.setdefault((cell, arc), reason)
        for (cell, arc), reason in failed.items():
            rows.append(Movement(coarse, cell, f"{arc} {reason}", "run", math.nan, math.inf, allowed_movement(0.0)))
        pair = {key: value for key, value in results.items()
                if key[0] in (coarse, fine) and (key[1], arcs[(key[1], key[2])]) not in failed}
        rows += movements(pair, (coarse, fine))
    return rows


def studied_arcs(cell: str, arc_class: str):
    """The arcs of a cell whose step the class sets; a cell without one is an error."""
    found = [arc for arc in cell_arcs(cell) if arc.step_class == arc_class]
    if not found:
        raise KitError(f"cell {cell} has no arc of step class {arc_class}; "
                       f"its arcs are {', '.join(arc.name for arc in cell_arcs(cell))}")
    return found


def run(kit, corner, cells, build, workers, arc_class="c2p_pad", ladder=None):
    """Run the study of one arc class on every arc of that class of the cells.

    Writes the class's step to decks/steps.json and its report to samples/.
    """
    if arc_class not in STUDIES:
        raise KitError(f"no step study of arc class {arc_class}; studies: {', '.join(STUDIES)}")
    if corner.aged:
        raise KitError(f"corner {corner.name}: the step study runs at fresh corners; {corner.name} takes "
                       f"the step of {corner.fresh}")
    _, default_ladder, report_name = STUDIES[arc_class]
    report_name = study_report(report_name, corner.name)
    ladder = ladder or default_ladder
    header = kit_header(kit, corner)
    time_unit, cap_unit = header.time_unit_seconds, header.capacitance_unit_farads
    paths = checked_netlists(kit, corner.name, cells, build)
    results, failures, arcs_of = {}, {}, {}
    with Engine(kit, build, workers) as engine:
        for cell in cells:
            arcs = studied_arcs(cell, arc_class)
            pins = pad_pins(engine, kit, corner, cell, paths[cell], cap_unit)
            for arc in arcs:
                module = arc.characteriser()
                index_1, index_2 = getattr(module, "grid", kit_grid)(kit, corner, cell, arc.key)
                points = [c2p.Point(*point) for point in study_points(index_1, index_2)]
                for step in ladder:
                    deck = module.deck(kit, corner, cell, paths[cell], header, step * 1e-12, pins)
                    try:
                        rows = module.measure_points(engine, deck, cell, corner, header, points, step * 1e-12, pins)
                    except RunError as error:
                        failures[(step, cell, arc.name)] = failure_reason(error)
                        print(f"steps    {cell} {arc.name} {step:g} ps failed: {failures[(step, cell, arc.name)]}",
                              flush=True)
                        continue
                    for point, row in zip(points, rows):
                        label = f"{point.slew * time_unit * 1e9:g} ns, {point.load * cap_unit * 1e12:g} pF"
                        if arc.name != "c2p_pad":
                            label = f"{arc.name} {label}"
                        results[(step, cell, label)] = {name: row[name] * time_unit for name in c2p.TABLES}
                        arcs_of[(cell, label)] = arc.name
                    print(f"steps    {cell} {arc.name} {step:g} ps done", flush=True)
    rows = study_movements(results, failures, arcs_of, ladder)
    chosen = choose_step(rows, ladder)
    noise = noise_ps(rows, chosen)
    record_step(arc_class, {"step_ps": chosen, "noise_ps": round(noise, 3)}, corner=corner.name)
    report = SAMPLES / report_name
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(render_report(rows, chosen, cells, corner.name, ladder, arc_class))
    print(f"steps    {arc_class}: {chosen:g} ps chosen, written to {STEPS} and {report}", flush=True)
    return chosen


def render_report(rows: list[Movement], chosen: float, cells, corner: str, ladder=LADDER_PS,
                  arc_class: str = "c2p_pad") -> str:
    command = f"knage steps --corner {corner}"
    if arc_class != "c2p_pad" or corner != "typ":
        command += f" --study {arc_class} --cells {' '.join(cells)}"
    lines = [f"# Step study, {STUDIES[arc_class][0]}", "",
             f"Generated by `{command}`; do not edit.", "",
             f"Each figure of {', '.join(cells)} was simulated at every maximum step of the ladder, and "
             "the movement when the step is halved was compared with a tenth of the accuracy bound "
             f"(5 % or 2 ps, whichever is larger). The chosen step is **{chosen:g} ps**.", "",
             "| step (ps) | worst movement (ps) | at | share of allowed movement | within |",
             "| --- | --- | --- | --- | --- |"]
    for step in ladder[:-1]:
        mine = [row for row in rows if row.step_ps == step]
        top = max(mine, key=lambda row: row.moved / row.allowed)
        if math.isfinite(top.moved):
            moved, share = f"{top.moved * 1e12:.2f}", f"{top.moved / top.allowed:.2f}"
        else:
            moved, share = "run failed", "none"
        lines.append(f"| {step:g} | {moved} | {top.cell} {top.table}, {top.point} | "
                     f"{share} | {'yes' if all(row.within for row in mine) else 'no'} |")
    return "\n".join(lines) + "\n"


def edge_movements(results: dict, failures: dict, ladder=LADDER_PS) -> list[Movement]:
    """Movement of every shift when the edge run's step is halved; a failed run is never within.

    results maps (step_ps, cell, device) to {"shift_mv": value}, and failures maps
    (step_ps, cell) to the reason its run failed.
    """
    rows = []
    cells = sorted({key[1] for key in results} | {key[1] for key in failures})
    for coarse, fine in zip(ladder, ladder[1:]):
        for cell in cells:
            reason = failures.get((coarse, cell)) or failures.get((fine, cell))
            if reason is not None:
                rows.append(Movement(coarse, cell, reason, "run", math.nan, math.inf, allowed_shift_movement(0.0)))
                continue
            pair = {key: value for key, value in results.items() if key[0] in (coarse, fine) and key[1] == cell}
            rows += movements(pair, (coarse, fine), allowed_shift_movement)
    return rows


def failure_reason(error: RunError) -> str:
    """The measurement's or ngspice's own words of a failed run, up to the first node it names."""
    text = str(error)
    text = text.split("measurement failed (", 1)[1] if "measurement failed (" in text else text.split(": ", 1)[-1]
    return text.removeprefix("ValueError: ").split(";")[0].rstrip(")")


def run_edge_stress(kit, cells, build, workers, profile_path, ladder=LADDER_PS):
    """Run the edge stress study, record its step and write samples/step_study_edge_stress.md."""
    profile = read_profile(profile_path, cells=SPECIFIED_PADS)
    ratios = thickness_ratios(kit)
    results, failures, shifts_at = {}, {}, {}
    with Engine(kit, build, workers) as engine:
        for cell in cells:
            if profile.pins_of(cell).toggle_rate == 0:
                raise AgeingError(f"{profile.path}: {cell} toggles at 0 per s, so its shifts have no edge part "
                                  "to study; give the study a profile with a toggling c2p")

            # Read static states once
            ports, flat = pad_devices(kit, cell)
            devices = pmos_devices(cell, flat)
            states = static_states(cell, ports, profile.pins_of(cell))
            points = state_points(engine, kit, cell, profile, states, devices, build)

            # Run the pair at every step
            for step in ladder:
                try:
                    edges = pad_edges(engine, kit, cell, profile, devices, ratios, build, step * 1e-12)
                except RunError as error:
                    failures[(step, cell)] = failure_reason(error)
                    print(f"steps    {cell} {step:g} ps failed: {failures[(step, cell)]}", flush=True)
                    continue
                shifts = pad_shifts(cell, devices, profile, ratios, points, "simulated", edges)
                shifts_at[(step, cell)] = shifts
                for shift in shifts:
                    results[(step, cell, shift.device.name)] = {"shift_mv": shift.shift_mv}
                print(f"steps    {cell} {step:g} ps done, shifts {min(s.shift_mv for s in shifts):.3f} to "
                      f"{max(s.shift_mv for s in shifts):.3f} mV", flush=True)

    # Choose and record the step
    rows = edge_movements(results, failures, ladder)
    chosen = choose_step(rows, ladder)
    record_step(EDGE_STRESS, {"step_ps": chosen})
    report = SAMPLES / f"step_study_{EDGE_STRESS}.md"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(render_edge_report(rows, chosen, cells, profile,
                                         {cell: shifts_at[(chosen, cell)] for cell in cells}, ladder))
    print(f"steps    {EDGE_STRESS}: {chosen:g} ps chosen, written to {STEPS} and {report}", flush=True)
    return chosen


def groups(shifts) -> list[list]:
    """Devices that share a gate net, a kind and the same diffusion nets, in the order of their first member."""
    found: dict[tuple, list] = {}
    for shift in shifts:
        device = shift.device
        found.setdefault((device.kind, device.gate, frozenset((device.drain, device.source))), []).append(shift)
    return list(found.values())


def render_edge_report(rows: list[Movement], chosen: float, cells, profile, shifts: dict, ladder=LADDER_PS) -> str:
    pins = profile.pins_of(cells[0])
    lines = ["# Step study, edge stress", "",
             f"Generated by `knage steps --study {EDGE_STRESS} --profile {shown(profile.path)}`; do not edit.", "",
             f"A pair of c2p edges was simulated on each of {' and '.join(cells)} at every maximum step of the "
             f"ladder, at the profile's {profile.supplies['vdd']:g} V and {profile.supplies['iovdd']:g} V and "
             f"{profile.temperature_c:g} C on typical models, with a {pins.input_transition_ns:g} ns input "
             f"transition into {pins.load_pf:g} pF. At each step the shift of every pMOS in simulated mode, at "
             f"{pins.toggle_rate:g} toggles per s and a high duty of {pins.high_duty:g}, was compared with its "
             f"shift at half the step. A step is within when no shift moves by a tenth of the "
             f"{SHIFT_BOUND_MV:g} mV bound of the shift-in-mV check, and a step whose run fails the settle "
             f"check is never within. The chosen step is **{chosen:g} ps**.", "",
             "| step (ps) | worst movement (mV) | at | share of allowed movement | within |",
             "| --- | --- | --- | --- | --- |"]
    for step in ladder[:-1]:
        mine = [row for row in rows if row.step_ps == step]
        top = max(mine, key=lambda row: row.moved / row.allowed)
        within = "yes" if all(row.within for row in mine) else "no"
        if math.isinf(top.moved):
            lines.append(f"| {step:g} | run failed | {top.cell}: {top.point} | | {within} |")
        else:
            lines.append(f"| {step:g} | {top.moved:.4f} | {top.cell} {top.point} | {top.moved / top.allowed:.2f} | "
                         f"{within} |")

    # Tabulate the edge part
    lines += ["", f"At {chosen:g} ps the edge part adds this share to the stress of each pMOS group. A group holds the "
              "devices that share a kind, a gate net and their diffusion nets, and is named by its first device. "
              "Stress is the time average of the oxide-field-equivalent Vsg to the power m/n, in V^(m/n), "
              "and the edge share is the edge part over the whole stress.", "",
              "| cell | pMOS | devices | kind | static stress | edge part | edge share | shift (mV) |",
              "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for cell in cells:
        for group in groups(shifts[cell]):
            first = group[0]
            static = spread([shift.stress - shift.edge_stress for shift in group], "{:.5g}")
            edge = spread([shift.edge_stress for shift in group], "{:+.4g}")
            share = spread([shift.edge_stress / shift.stress for shift in group], "{:+.2%}")
            shift_mv = spread([shift.shift_mv for shift in group], "{:.3f}")
            lines.append(f"| {cell} | {first.device.name} | {len(group)} | {first.device.kind} | {static} | {edge} | "
                         f"{share} | {shift_mv} |")
    return "\n".join(lines) + "\n"


def spread(values: list[float], form: str) -> str:
    """One figure, or the least and greatest where the group's figures print apart."""
    low, high = form.format(min(values)), form.format(max(values))
    return low if low == high else f"{low} to {high}"
