"""Step study"""


import pytest

from knage import flow
from knage.corners import corner
from knage.decks import step_seconds
from knage.extract import c2p
from knage.kit import find_kit, kit_grid, kit_header
from knage.studies.steps import Movement, allowed_movement, choose_step, movements, noise_ps, render_report
from knage.spice.engine import Engine

LADDER = (40.0, 20.0, 10.0, 5.0)
NS = 1e-9


def results(moves: dict[float, float]):
    """Figures at each step of the ladder in seconds; halving a step moves the figure by moves[step] ns."""
    return {(step, "cell", "p"): {"cell_rise": (1.0 + sum(moves.get(coarse, 0.0) for coarse in LADDER
                                                          if coarse <= step)) * NS}
            for step in LADDER}


def test_allowed_movement_is_a_tenth_of_the_bound():
    # 5 % of 1 ns, and the 2 ps floor under 5 % of 10 ps
    assert allowed_movement(1e-9) == pytest.approx(5e-12, rel=1e-9, abs=0)
    assert allowed_movement(10e-12) == pytest.approx(0.2e-12, rel=1e-9, abs=0)


def test_movement_just_past_the_limit():
    row = Movement(20.0, "cell", "p", "cell_rise", 1e-9, allowed_movement(1e-9) * 1.001, allowed_movement(1e-9))
    assert not row.within
    row.moved = allowed_movement(1e-9) * 0.999
    assert row.within


def test_choose_largest_step_whose_finer_steps_also_hold():
    rows = movements(results({40.0: 0.02, 20.0: 0.001, 10.0: 0.001}), LADDER)
    assert choose_step(rows, LADDER) == 20.0


def test_a_coarse_pass_over_a_fine_failure_is_not_chosen():
    rows = movements(results({40.0: 0.0, 20.0: 0.02, 10.0: 0.0}), LADDER)
    assert choose_step(rows, LADDER) == 10.0


def test_report_gives_picoseconds():
    rows = movements(results({40.0: 0.02, 20.0: 0.003, 10.0: 0.001}), LADDER)
    report = render_report(rows, choose_step(rows, LADDER), ["cell"], "typ", LADDER)
    print(report)
    assert "| 20 | 3.00 | cell cell_rise, p | 0.60 | yes |" in report


def test_no_step_holds():
    rows = movements(results({40.0: 0.02, 20.0: 0.02, 10.0: 0.02}), LADDER)
    with pytest.raises(ValueError, match="finer"):
        choose_step(rows, LADDER)


def test_missing_reference_fails():
    table = results({})
    del table[(5.0, "cell", "p")]
    with pytest.raises(KeyError):
        movements(table, LADDER)


def test_chosen_step_still_holds(tmp_path):
    """Guard on the committed step: halving it moves no figure by a tenth of the bound."""
    kit = find_kit(name="ihp-sg13g2")
    typ = corner("typ")
    cell = "sg13g2_IOPadOut30mA"
    header = kit_header(kit, typ)
    step = step_seconds("c2p_pad")
    netlist = flow.netlists(kit, typ, [cell], tmp_path)[cell]
    index_1, index_2 = kit_grid(kit, typ, cell)
    point = c2p.Point(index_1[0], index_2[0])
    figures = {}
    with Engine(kit, tmp_path, workers=2) as engine:
        for each in (step, step / 2):
            deck = c2p.deck(kit, typ, cell, netlist, header, each)
            figures[each] = c2p.measure_points(engine, deck, cell, typ, header, [point], each)[0]
    for table in c2p.TABLES:
        fine = figures[step / 2][table] * header.time_unit_seconds
        moved = abs(figures[step][table] * header.time_unit_seconds - fine)
        print(f"{table}: moved {moved * 1e12:.2f} ps, allowed {allowed_movement(fine) * 1e12:.2f} ps")
        assert moved < allowed_movement(fine)


def test_noise_is_the_largest_movement_at_the_chosen_step():
    rows = [Movement(20.0, "a", "p", "cell_rise", 1e-9, 1.5e-12, 5e-12),
            Movement(20.0, "b", "p", "cell_fall", 1e-9, 2.5e-12, 5e-12),
            Movement(40.0, "a", "p", "cell_rise", 1e-9, 9.0e-12, 5e-12)]
    for order in (rows, rows[::-1]):
        assert noise_ps(order, 20.0) == pytest.approx(2.5)
    with pytest.raises(ValueError, match="no movement"):
        noise_ps(rows, 10.0)


def test_an_arc_whose_run_failed_is_never_within():
    from knage.studies.steps import study_movements
    ladder = (40.0, 20.0, 10.0)
    results = {(step, "cell", label): {"cell_rise": 1e-9} for step in ladder for label in ("a p", "b p")}
    arcs = {("cell", "a p"): "a", ("cell", "b p"): "b"}

    # Arc b fails at 40 ps, so the 40 ps pair fails and b's 20 ps pair holds
    del results[(40.0, "cell", "b p")]
    rows = study_movements(results, {(40.0, "cell", "b"): "Timestep too small"}, arcs, ladder)
    for row in rows:
        print(row)
    failed = [row for row in rows if not row.within]
    assert [(row.step_ps, row.point) for row in failed] == [(40.0, "b Timestep too small")]
    assert choose_step(rows, ladder) == 20.0
    report = render_report(rows, 20.0, ["cell"], "typ", ladder)
    assert "| 40 | run failed | cell run, b Timestep too small | none | no |" in report
