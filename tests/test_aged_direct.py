"""Aged netlists against a direct deck from the hand-computed shifts"""

import re
import tomllib
from pathlib import Path

import pytest

from knage.ageing.profile import read_profile
from knage.ageing.stage import age_pad
from knage.corners import corner
from knage.decks import step_seconds
from knage.extract import c2p
from knage.kit import find_kit, kit_header
from knage.netlist.flat import write_flat
from knage.spice.engine import Engine

CASES = Path(__file__).parent / "cases" / "ageing"
HAND = tomllib.loads((CASES / "hand_shifts.toml").read_text())
CELLS = ("sg13g2_IOPadOut4mA", "sg13g2_IOPadOut30mA")
POINTS = (c2p.Point(0.1, 2.0), c2p.Point(0.64, 7.0), c2p.Point(2.5, 10.0))
NMOS = "xgatelu.xpgate_levelup.xn_i_inv"
PMOS = "xgatelu.xpgate_levelup.xp_i_inv"
PMOS_MODELS = {"sg13_hv_pmos": "hv", "sg13_lv_pmos": "lv"}
BOUND_PCT, BOUND_PS = 5.0, 2.0


@pytest.fixture(scope="module")
def kit():
    return find_kit(name="ihp-sg13g2")


def hand_volts() -> dict[tuple[str, str], float]:
    """Hand-computed worst-case shift in volts by pMOS kind and bulk supply."""
    return {(row["kind"], row["supply"]): row["shift_mv"] / 1000.0 for row in HAND["shift"]}


def direct_netlist(fresh: Path, cell: str, folder: Path) -> Path:
    """Copy of the fresh netlist with a gate source on every pMOS line, chosen by model and bulk net."""
    figures = hand_volts()
    lines, sources = [], 0
    for line in fresh.read_text().splitlines():
        words = line.split()
        if len(words) >= 6 and words[5].lower() in PMOS_MODELS:
            name, drain, gate, source, bulk, model = words[:6]
            volts = figures[(PMOS_MODELS[model.lower()], bulk.lower())]
            lines.append(f"vdirect_{sources} {name}_direct_gate {gate} dc {volts:.9g}")
            lines.append(" ".join([name, drain, f"{name}_direct_gate", source, bulk] + words[5:]))
            sources += 1
        else:
            lines.append(line)
    assert sources > 0, f"{fresh}: no pMOS line found"
    path = folder / f"{cell}.direct.sp"
    path.write_text("\n".join(lines) + "\n")
    print(f"direct netlist {path}: {sources} gate sources")
    return path


def test_named_nmos_gets_no_shift_in_duty_cycle(kit, tmp_path):
    """An nMOS whose gate is high in a static state gets 0 mV; the pMOS beside it does not."""
    profile = read_profile(CASES / "reference.toml")
    with Engine(kit, tmp_path / "build", workers=2) as engine:
        ageing = age_pad(engine, kit, profile, CELLS[0], tmp_path / "build", [corner("typ_aged")], "duty_cycle")
    shifts = {shift.device.name: shift.shift_mv for shift in ageing.shifts}
    print(f"{NMOS}: {shifts.get(NMOS, 0.0):.3f} mV, {PMOS}: {shifts[PMOS]:.3f} mV")
    assert any(state.c2p == 1 for state in ageing.states), "no static state holds the nMOS gate (c2p) high"
    assert shifts.get(NMOS, 0.0) == 0.0
    assert shifts[PMOS] > 10.0
    text = ageing.netlists["typ_aged"].read_text()
    assert not re.search(rf"^\S+ \S+ {re.escape(NMOS)}\S* ", text, re.MULTILINE)


@pytest.mark.parametrize("cell", CELLS)
def test_engine_aged_netlist_against_direct_deck(kit, tmp_path, cell):
    """Rising and falling delays of the engine's aged netlist equal those of the direct deck at three points."""
    typ, aged = corner("typ"), corner("typ_aged")
    header = kit_header(kit, typ)
    step = step_seconds("c2p_pad", "typ")
    profile = read_profile(CASES / "reference.toml")
    build = tmp_path / "build"
    fresh = write_flat(kit, cell, build / "typ")
    direct = direct_netlist(fresh, cell, tmp_path)
    with Engine(kit, build, workers=2) as engine:
        engine_netlist = age_pad(engine, kit, profile, cell, build, [aged]).netlists["typ_aged"]
        figures = {}
        for name, netlist in (("engine", engine_netlist), ("direct", direct), ("fresh", fresh)):
            deck = c2p.deck(kit, aged, cell, netlist, header, step)
            figures[name] = c2p.measure_points(engine, deck, cell, aged, header, list(POINTS), step)
    unit_ps = header.time_unit_seconds / 1e-12
    for index, point in enumerate(POINTS):
        for table in ("cell_rise", "cell_fall"):
            ours, theirs, fresh_delay = (figures[name][index][table] for name in ("engine", "direct", "fresh"))
            print(f"{cell} {point.slew:g} ns {point.load:g} pF {table}: engine {ours * unit_ps:.1f} ps, "
                  f"direct {theirs * unit_ps:.1f} ps, ageing moved them {(ours - fresh_delay) * unit_ps:+.1f} "
                  f"and {(theirs - fresh_delay) * unit_ps:+.1f} ps")
            assert abs(ours - theirs) <= max(BOUND_PCT / 100.0 * abs(theirs), BOUND_PS / unit_ps)

            # Hold the ageing itself, which is a few percent of the delay, to 5 % of the direct shift or 2 ps
            direct_shift = theirs - fresh_delay
            assert abs(ours - theirs) <= max(BOUND_PCT / 100.0 * abs(direct_shift), BOUND_PS / unit_ps)
    rise_shift = (figures["direct"][0]["cell_rise"] - figures["fresh"][0]["cell_rise"]) * unit_ps
    assert rise_shift > BOUND_PS, "the direct deck must age the rising edge by more than the bound to mean anything"
