"""Transistor groups behind faster aged arcs"""

import json
import re
from dataclasses import dataclass
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from knage.ageing.attribution import (SHIFT_TOLERANCE_V, AttributionError, Group, Speedup, alone, attribute,
                                      attribute_on_engine, check_runs, device_groups, name_group, pad_groups,
                                      report, run_bound, worst_points)
from knage.ageing.devices import pmos_devices
from knage.ageing.profile import read_profile
from knage.ageing.stage import SPECIFIED_PADS, age_pad
from knage.checks.aged import faster_points
from knage.extract.arcs import ARCS
from knage.corners import corner
from knage.decks import SAMPLES, step_seconds
from knage.extract import c2p
from knage.extract.c2p import TABLES
from knage.flow import DEFAULT_PROFILE
from knage.kit import find_kit, kit_grid, kit_header
from knage.liberty.model import Table
from knage.netlist.flat import pad_devices, write_flat
from knage.netlist.spice import flatten, read_subckts
from knage.spice.engine import Engine

CASE = Path(__file__).parent / "cases" / "attribution" / "two_gates.sp"
CELL = "two_gates"
UNIT_PS = 1000.0
FRESH = 0.900

# Take the step study's noise at 50 ps, in ns
NOISE = 0.00229
NOISES = {"c2p_pad": NOISE}

# Take the default profile's duty-cycle shifts in volts, lv on vdd and hv on iovdd
LV, HV = 0.07216, 0.06560
SHIFTS = {"xlevelup.xp_i_inv": LV, "xlevelup.xp_lvld": HV, "xlevelup.xp_lvld_n": HV, "xlevelup.xp_out": HV,
          "xfinger_0": HV, "xfinger_1": HV, "xfinger_2": HV}


def case_devices():
    return pmos_devices(CELL, flatten(read_subckts(CASE), CELL))


def case_groups(shifts=None) -> list[Group]:
    return device_groups(CELL, case_devices(), shifts or SHIFTS)


def by_name(groups) -> dict[str, Group]:
    return {group.name: group for group in groups}


def point(table="fall_transition", slew=0.64, load=2.0, speedup=0.004, fresh=FRESH, cell=CELL,
          arc="c2p_pad") -> Speedup:
    return Speedup(cell, arc, table, slew, load, fresh, fresh - speedup)


@dataclass(frozen=True)
class FakeArc:
    """An arc of the registry whose module gives its figure from the gate sources of a netlist, without ngspice.

    effects maps one transistor of a group to the speed-up, in library units, that the
    group's shift gives; the deck carries the pin capacitances so that the module can
    check that it was handed them.
    """
    name: str
    effects: dict
    step_class: str = "c2p_pad"

    def characteriser(self):
        effects = self.effects

        def deck(kit, corner, cell, netlist, header, step, pins):
            return json.dumps({"netlist": str(netlist), "pins": pins})

        def measure_points(engine, deck, cell, corner, header, points, step, pins):
            given = json.loads(deck)
            assert given["pins"] == pins
            shifted = set()
            for line in Path(given["netlist"]).read_text().splitlines():
                words = line.split()
                if words and words[0].startswith("vnbti.") and float(words[-1]) > 0:
                    shifted.add(words[0].removeprefix("vnbti."))
            figure = FRESH - sum(effect for name, effect in effects.items() if name in shifted)
            return [{table: figure for table in TABLES} for _ in points]

        return SimpleNamespace(deck=deck, measure_points=measure_points)


def linear_measure(effects_ps: dict[str, float], fresh=FRESH):
    """Figure of a group alone from its speed-up in ps; group None is fresh."""
    def measure(group):
        return fresh if group is None else fresh - effects_ps[group.name] / UNIT_PS
    return measure


# groups from the case netlist

def test_fingers_and_shared_gates_form_one_group_each():
    groups = case_groups()
    for group in groups:
        print(f"{group.name}: {', '.join(group.transistors)} at {group.shift_text()} mV")
    assert [group.name for group in groups] == ["c2p", "xlevelup.lvld_n", "xlevelup.lvld", "pgate"]
    named = by_name(groups)
    assert named["pgate"].transistors == ("xfinger_0", "xfinger_1", "xfinger_2")
    assert named["xlevelup.lvld_n"].transistors == ("xlevelup.xp_lvld", "xlevelup.xp_out")
    assert named["c2p"].shift_text() == "72.16"


def test_unshifted_pmos_form_no_group():
    groups = case_groups({**SHIFTS, "xlevelup.xp_i_inv": 0.0})
    print([group.name for group in groups])
    assert "c2p" not in by_name(groups)
    assert len(groups) == 3


def test_shift_tolerance_just_past_splits_the_fingers():
    within = case_groups({**SHIFTS, "xfinger_1": HV + SHIFT_TOLERANCE_V * 0.999})
    past = case_groups({**SHIFTS, "xfinger_0": HV + 0.5e-4, "xfinger_1": HV + SHIFT_TOLERANCE_V * 1.001})
    print("within:", [group.name for group in within], "past:", [group.name for group in past])
    assert by_name(within)["pgate"].transistors == ("xfinger_0", "xfinger_1", "xfinger_2")
    split = by_name(past)
    assert split["pgate at 65.60 mV"].transistors == ("xfinger_0", "xfinger_2")
    assert split["pgate at 65.60 mV"].shift_text() == "65.60 to 65.65"
    assert split["pgate at 65.70 mV"].transistors == ("xfinger_1",)


@pytest.mark.parametrize("change, message", [
    ({"xfinger_1": None}, "xfinger_1 has no shift"),
    ({"xclamp": HV}, "xclamp is not a pMOS"),
    ({"xfinger_2": float("nan")}, "xfinger_2 has the shift nan"),
    ({"xfinger_2": "65.6"}, "xfinger_2 has the shift '65.6'"),
    ({"xfinger_0": -1e-6}, "xfinger_0 has the negative shift"),
])
def test_missing_or_garbled_shift_fails(change, message):
    shifts = {**SHIFTS, **change}
    shifts = {name: value for name, value in shifts.items() if value is not None}
    with pytest.raises(AttributionError, match=re.escape(message)) as caught:
        case_groups(shifts)
    print(caught.value)
    assert str(caught.value).startswith(CELL)


def test_group_alone_holds_zero_on_every_other_pmos():
    group = by_name(case_groups())["xlevelup.lvld_n"]
    mapping = alone(group, [device.name for device in case_devices()])
    print(mapping)
    assert mapping == {**{name: 0.0 for name in SHIFTS}, "xlevelup.xp_lvld": HV, "xlevelup.xp_out": HV}
    with pytest.raises(AttributionError, match="xlevelup.xp_out, not a pMOS"):
        alone(group, ["xlevelup.xp_lvld"])


# naming a group

@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("faster", ["pgate", "xlevelup.lvld_n"])
def test_opposite_groups_name_the_one_that_speeds_the_edge(faster, reverse):
    """One group speeds the fall by 9 ps and the other slows it by 5.5 ps; the full aged pad is 3.5 ps faster."""
    groups = [by_name(case_groups())[name] for name in ("pgate", "xlevelup.lvld_n")]
    groups = groups[::-1] if reverse else groups
    slower = ({"pgate", "xlevelup.lvld_n"} - {faster}).pop()
    effects = {faster: 9.0, slower: -5.5}
    found = name_group(point(speedup=0.0035), groups, linear_measure(effects), NOISE, UNIT_PS)
    print(f"order {[group.name for group in groups]}: named {found.named.group.name} "
          f"at {found.named.speedup * UNIT_PS:.2f} ps")
    assert found.named.group.name == faster
    assert found.named.speedup * UNIT_PS == pytest.approx(9.0)
    assert [effect.group.name for effect in found.effects] == [group.name for group in groups]


@pytest.mark.parametrize("reverse", [False, True])
def test_unequal_speedups_pick_the_largest(reverse):
    groups = case_groups()
    groups = groups[::-1] if reverse else groups
    effects = {"c2p": 1.5, "xlevelup.lvld_n": 4.25, "xlevelup.lvld": 4.0, "pgate": 0.5}
    found = name_group(point(), groups, linear_measure(effects), NOISE, UNIT_PS)
    print(f"reverse {reverse}: named {found.named.group.name}")
    assert found.named.group.name == "xlevelup.lvld_n"


def test_faster_arc_with_no_group_named_fails():
    groups = case_groups()
    effects = {"c2p": -1.0, "xlevelup.lvld_n": 0.0, "xlevelup.lvld": -3.0, "pgate": -0.2}
    with pytest.raises(AttributionError) as caught:
        attribute([point()], {CELL: groups}, lambda arc, group: linear_measure(effects)(group), NOISES, UNIT_PS)
    print(caught.value)
    assert "two_gates c2p_pad fall_transition at 0.64 ns, 2 pF" in str(caught.value)
    assert "no group alone speeds it up (c2p -1.00 ps, xlevelup.lvld_n +0.00 ps" in str(caught.value)

    # A speed-up just past zero names its group
    effects["xlevelup.lvld"] = 1e-6
    found = attribute([point()], {CELL: groups}, lambda arc, group: linear_measure(effects)(group), NOISES, UNIT_PS)
    assert found[0].named.group.name == "xlevelup.lvld"


# arcs, points and runs

@pytest.mark.parametrize("reverse", [False, True])
def test_largest_speedup_of_an_arc_is_its_point(reverse):
    items = [point(slew=0.02, speedup=0.0099), point(slew=0.64, speedup=0.01077), point(slew=2.5, speedup=0.0033),
             point(table="cell_fall", slew=0.1, speedup=0.0030)]
    items = items[::-1] if reverse else items
    found = worst_points(items, NOISES)
    print([(item.table, item.slew) for item in found])
    assert {(item.table, item.slew) for item in found} == {("fall_transition", 0.64), ("cell_fall", 0.1)}


@pytest.mark.parametrize("reverse", [False, True])
def test_same_table_of_two_arcs_keeps_two_points(monkeypatch, reverse):
    """A table name of two arcs stays two faster arcs, each at its own largest speed-up."""
    monkeypatch.setitem(ARCS, "enable_test", FakeArc("enable_test", {}))
    items = [point(slew=0.02, speedup=0.0099), point(slew=0.64, speedup=0.01077),
             point(arc="enable_test", slew=0.1, speedup=0.0050), point(arc="enable_test", slew=0.3, speedup=0.0081)]
    items = items[::-1] if reverse else items
    found = worst_points(items, {"c2p_pad": NOISE, "enable_test": 0.003})
    print([(item.arc, item.table, item.slew) for item in found])
    assert {(item.arc, item.slew) for item in found} == {("c2p_pad", 0.64), ("enable_test", 0.3)}


def test_speedup_just_past_the_noise_is_faster():
    assert worst_points([point(speedup=NOISE * 1.001)], NOISES)
    with pytest.raises(AttributionError, match="not faster than fresh"):
        worst_points([point(speedup=NOISE * 0.999)], NOISES)


def test_run_bound_just_past_fails():
    assert run_bound(groups=4, arcs=2, points=2) == 10
    check_runs(CELL, 10, groups=4, arcs=2, points=2)
    with pytest.raises(AttributionError, match="11 runs, above the bound of 10"):
        check_runs(CELL, 11, groups=4, arcs=2, points=2)


def test_runs_stay_within_the_bound():
    """Two arcs at one point share their runs; a third arc at another point adds its own."""
    groups = case_groups()
    calls = []

    def measure(arc, group):
        calls.append((arc.table, arc.slew, arc.load, None if group is None else group.name))
        return FRESH if group is None else FRESH - (0.002 if group.name == "pgate" else -0.001)

    items = [point(), point(table="cell_fall"), point(table="rise_transition", slew=0.1)]
    found = attribute(items, {CELL: groups}, measure, NOISES, UNIT_PS)
    spots = {(slew, load, name) for _, slew, load, name in calls}
    print(f"{len(calls)} measurements, {len(spots)} distinct runs, bound {run_bound(len(groups), 3, 2)}")
    assert [item.named.group.name for item in found] == ["pgate"] * 3
    assert len(spots) == 2 * (len(groups) + 1) <= run_bound(len(groups), 3, 2)


@pytest.mark.parametrize("items, groups, message", [
    ([point(table="cell_flal")], None, "table 'cell_flal' is not one of"),
    ([point(arc="c2p_pads")], None, "two_gates c2p_pads fall_transition at 0.64 ns, 2 pF: arc 'c2p_pads' is not one of"),
    ([point(fresh=float("nan"))], None, "are not all finite"),
    ([point(cell="other_pad")], None, "other_pad: faster arcs, but no transistor groups"),
    ([point()], {CELL: []}, "the cell has no shifted pMOS group"),
])
def test_unknown_or_garbled_arc_fails(items, groups, message):
    groups = {CELL: case_groups()} if groups is None else groups
    with pytest.raises(AttributionError, match=re.escape(message)) as caught:
        attribute(items, groups, lambda arc, group: FRESH, NOISES, UNIT_PS)
    print(caught.value)


def test_garbled_figure_or_noise_fails():
    groups = case_groups()
    with pytest.raises(AttributionError, match="group pgate gives nan"):
        name_group(point(), groups, lambda group: float("nan") if group and group.name == "pgate" else FRESH,
                   NOISE, UNIT_PS)
    with pytest.raises(AttributionError, match="c2p_pad: noise -0.001 is not"):
        worst_points([point()], {"c2p_pad": -0.001})
    with pytest.raises(AttributionError, match="c2p_pad: noise '0.002' is not"):
        worst_points([point()], {"c2p_pad": "0.002"})


def test_arc_without_noise_fails(monkeypatch):
    monkeypatch.setitem(ARCS, "enable_test", FakeArc("enable_test", {}))
    with pytest.raises(AttributionError, match="two_gates enable_test fall_transition at 0.64 ns, 2 pF: no step noise "
                                               "given for arc 'enable_test'"):
        worst_points([point(), point(arc="enable_test")], NOISES)


def test_fresh_run_off_the_table_just_past_the_noise_fails():
    groups = case_groups()
    effects = {"c2p": 1.0, "xlevelup.lvld_n": 2.0, "xlevelup.lvld": 3.0, "pgate": 4.0}
    name_group(point(), groups, linear_measure(effects, FRESH + NOISE * 0.999), NOISE, UNIT_PS)
    with pytest.raises(AttributionError, match="the fresh run gives 902.29 ps where the fresh table holds 900.00"):
        name_group(point(), groups, linear_measure(effects, FRESH + NOISE * 1.001), NOISE, UNIT_PS)


def test_report_gives_speedup_noise_and_every_group():
    groups = case_groups()
    effects = {"c2p": 1.5, "xlevelup.lvld_n": -2.25, "xlevelup.lvld": 0.75, "pgate": 6.0}
    found = attribute([point(speedup=0.00477)], {CELL: groups}, lambda arc, group: linear_measure(effects)(group),
                      NOISES, UNIT_PS)
    text = report(found)
    print(text)
    assert text.startswith("### two_gates c2p_pad fall_transition\n")
    assert "4.77 ps faster than fresh, against a noise of 2.29 ps" in text
    assert "Group pgate alone makes it 6.00 ps faster" in text
    assert "xfinger_0, xfinger_1, xfinger_2" in text
    assert "| pgate | 3 | 65.60 | 6.00 | yes |" in text
    assert "| xlevelup.lvld_n | 2 | 65.60 | -2.25 |  |" in text
    assert "| c2p | 1 | 72.16 | 1.50 |  |" in text


# every arc kind through its own module

PAD = "sg13g2_IOPadOut4mA"
PAD_PINS = {PAD: {"c2p": 0.0042, "pad": 0.55}}


def pad_shifts_volts(kit) -> dict[str, float]:
    """Made-up shifts, lv pMOS on vdd above hv pMOS on iovdd, as the default profile gives."""
    return {device.name: LV if device.kind == "lv" else HV for device in pmos_devices(PAD, pad_devices(kit, PAD)[1])}


@pytest.mark.parametrize("reverse", [False, True])
def test_each_arc_runs_its_own_module_and_names_its_own_group(kit, monkeypatch, tmp_path, reverse):
    """Two arcs faster at once, one sped up by the driver fingers and one by the c2p inverters, in both orders."""
    monkeypatch.setitem(ARCS, "enable_test", FakeArc("enable_test", {"xpclamp.xclamp_g0_r0": 0.009,
                                                                    "xgatelu.xpgate_levelup.xp_i_inv": -0.002}))
    monkeypatch.setitem(ARCS, "disable_test", FakeArc("disable_test", {"xpclamp.xclamp_g0_r0": -0.004,
                                                                      "xgatelu.xpgate_levelup.xp_i_inv": 0.006}))
    items = [point(cell=PAD, arc="enable_test", table="cell_rise", slew=0.1, load=1.0, speedup=0.005),
             point(cell=PAD, arc="disable_test", table="cell_fall", slew=0.5, load=4.0, speedup=0.003)]
    items = items[::-1] if reverse else items
    header = kit_header(kit, corner("typ"))
    noises = {"enable_test": 0.002, "disable_test": 0.001}
    found = attribute_on_engine(None, kit, corner("typ_aged"), header, items, {PAD: pad_shifts_volts(kit)}, PAD_PINS,
                                noises, tmp_path)
    text = report(found)
    print(text)
    named = {item.point.arc: item.named for item in found}
    assert named["enable_test"].group.name == "pgate"
    assert named["enable_test"].speedup == pytest.approx(0.009, abs=1e-12)
    assert named["disable_test"].group.name == "c2p"
    assert named["disable_test"].speedup == pytest.approx(0.006, abs=1e-12)
    assert {item.point.arc: item.noise for item in found} == noises
    assert f"### {PAD} enable_test cell_rise\n" in text and f"### {PAD} disable_test cell_fall\n" in text


def test_faster_arc_without_pin_capacitances_fails(kit, monkeypatch, tmp_path):
    monkeypatch.setitem(ARCS, "enable_test", FakeArc("enable_test", {"xpclamp.xclamp_g0_r0": 0.009}))
    items = [point(cell=PAD, arc="enable_test", speedup=0.005)]
    with pytest.raises(AttributionError, match=f"{PAD}: faster arcs, but no pin capacitances given for the cell"):
        attribute_on_engine(None, kit, corner("typ_aged"), kit_header(kit, corner("typ")), items,
                            {PAD: pad_shifts_volts(kit)}, {}, {"enable_test": 0.002}, tmp_path)


# engine-backed attribution on the kit pad

@pytest.fixture(scope="module")
def kit():
    return find_kit(name="ihp-sg13g2")


def step_noise_ps() -> float:
    """Worst movement at the chosen step, from the step study's sample."""
    path = SAMPLES / "step_study.md"
    step_ps = step_seconds("c2p_pad", "typ") * 1e12
    for line in path.read_text().splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) == 5 and cells[0] == f"{step_ps:g}":
            return float(cells[1])
    raise AssertionError(f"{path}: no row for the chosen step of {step_ps:g} ps")


def direct_netlist(fresh: Path, group: Group, folder: Path) -> Path:
    """Copy of the fresh netlist with a gate source on the group's own pMOS lines only."""
    shifts = dict(group.shifts)
    lines, sources = [], 0
    for line in fresh.read_text().splitlines():
        words = line.split()
        if words and words[0] in shifts:
            name, drain, gate = words[:3]
            lines.append(f"vdirect_{sources} {name}_direct_gate {gate} dc {shifts[name]:.9g}")
            lines.append(" ".join([name, drain, f"{name}_direct_gate"] + words[3:]))
            sources += 1
        else:
            lines.append(line)
    assert sources == len(shifts), f"{fresh}: {sources} of the group's {len(shifts)} pMOS found"
    path = folder / f"{fresh.stem}.direct.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_faster_fall_transition_of_the_30ma_pad_names_a_group(kit, tmp_path):
    """The default profile's aged sg13g2_IOPadOut30mA against fresh on the kit's grid, then attribution."""
    cell, table = "sg13g2_IOPadOut30mA", "fall_transition"
    typ, aged = corner("typ"), corner("typ_aged")
    header = kit_header(kit, typ)
    unit_ps = header.time_unit_seconds / 1e-12
    noise = step_noise_ps() / unit_ps
    step = step_seconds("c2p_pad", "typ")
    slews, loads = kit_grid(kit, typ, cell)
    points = [c2p.Point(slew, load) for slew in slews for load in loads]
    profile = read_profile(DEFAULT_PROFILE, cells=SPECIFIED_PADS)
    build = tmp_path / "build"
    fresh_netlist = write_flat(kit, cell, build / "typ")

    with Engine(kit, build, workers=2) as engine:
        ageing = age_pad(engine, kit, profile, cell, build, [aged])
        shifts = {shift.device.name: shift.shift_mv / 1000.0 for shift in ageing.shifts}

        # Measure fresh and fully aged
        tables = {}
        for name, where, netlist in (("fresh", typ, fresh_netlist), ("aged", aged, ageing.netlists[aged.name])):
            deck = c2p.deck(kit, where, cell, netlist, header, step)
            rows = c2p.measure_points(engine, deck, cell, where, header, points, step)
            values = np.array([row[table] for row in rows]).reshape(len(slews), len(loads))
            tables[name] = {table: Table(slews, loads, values)}
            print(f"{name} {table} (ps): {np.round(values * unit_ps, 2).tolist()}")
        speedups = faster_points(cell, "c2p_pad", tables["fresh"], tables["aged"], noise)
        print(f"{len(speedups)} faster points beyond {noise * unit_ps:.2f} ps")
        assert speedups, "the aged fall_transition is no longer faster than fresh at any point of the grid"

        # Attribute through the engine
        before = engine.stats.simulated + engine.stats.cached
        found = attribute_on_engine(engine, kit, aged, header, speedups, {cell: shifts}, {cell: {}},
                                    {"c2p_pad": noise}, build)
        # Each c2p point is two engine runs, one for each edge
        runs = (engine.stats.simulated + engine.stats.cached - before) / 2
        text = report(found)
        print(text)
        assert text.startswith(f"### {cell} c2p_pad {table}\n")

        # Hold the section to the committed sample's, whose heading may predate the arc name
        sample = (SAMPLES / "faster_arcs_typ_aged" / f"{cell}.md").read_text()
        heading = re.search(rf"^### {cell}( c2p_pad)? {table}\n", sample, re.MULTILINE)
        assert heading, f"the committed sample has no section for {cell} {table}"
        assert sample[heading.end():].rstrip("\n") == text.split("\n", 1)[1].rstrip("\n")
        groups = pad_groups(kit, cell, shifts)
        print(f"{runs:g} point runs for {len(groups)} groups")
        assert len(found) == 1 and (found[0].point.arc, found[0].point.table) == ("c2p_pad", table)
        assert runs == len(groups) + 1 <= run_bound(len(groups), 1, 1)
        named = found[0].named
        assert named.speedup > 0

        # Repeat the named group alone on a deck the test builds itself
        direct = direct_netlist(fresh_netlist, named.group, tmp_path)
        spot = c2p.Point(found[0].point.slew, found[0].point.load)
        deck = c2p.deck(kit, aged, cell, direct, header, step)
        alone_figure = c2p.measure_points(engine, deck, cell, aged, header, [spot], step)[0][table]

    # Both netlists are the same circuit, so 1 ps, under half the step noise, is left for the solver
    direct_speedup = (found[0].fresh - alone_figure) * unit_ps
    print(f"named {named.group.name}: {named.speedup * unit_ps:.2f} ps by the engine, {direct_speedup:.2f} ps direct; "
          f"fresh run {found[0].fresh * unit_ps:.2f} ps against the table's {found[0].point.fresh * unit_ps:.2f} ps")
    assert abs(named.speedup * unit_ps - direct_speedup) <= 1.0
    assert direct_speedup > 2.0, "the group's speed-up must exceed twice the bound, so that a factor of 2 shows"
    assert abs(found[0].fresh - found[0].point.fresh) * unit_ps <= 0.01
