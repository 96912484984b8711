"""Calculator checks and the knage calc answer"""

import dataclasses

import pytest

from knage.ageing.profile import read_profile
from knage.calc import CalcError
from knage.calc.stage import Calculator, Source, mission_check
from knage.checks import calculator as checks
from knage.flow import DEFAULT_PROFILE, calc
from knage.ibis.model import IbisFile, Pin
from knage.ibis.playback import Played
from knage.ibis.writer import write
from knage.kit import find_kit
from knage.loads import BoardLoad

from test_calc import synthetic_model

CELL = "sg13g2_IOPadOut4mA"
ROW = ("misses: worst delay +6.00 % (+60.0 ps) at typ fresh into c_small; 1 of 2 figures past 5 % or 2 ps")


def played(reference_ps: float, found_ps: float, edge: str = "rising", load: str = "c_small",
           figure: str = "delay") -> Played:
    return Played(CELL, "fresh", "typ", edge, BoardLoad(load, 0.0, 1e-12), {figure: reference_ps * 1e-12},
                  {figure: found_ps * 1e-12}, 0.0)


def test_judge_passes_fails_and_holds_listed_rows():
    print("rising within 5 %, falling 6 % off, then the falling edge listed with its own figure")
    group = [played(1000.0, 1040.0), played(1000.0, 1060.0, edge="falling")]
    verdicts = {item.edge: item for item in checks.judge("calc", group, {}, figures=("delay",))}
    assert verdicts["rising"].passed and not verdicts["falling"].passed
    text = verdicts["falling"].worst.text()
    listed = {("calc", CELL, "falling"): f"misses: {text}"}
    verdicts = {item.edge: item for item in checks.judge("calc", group, listed, figures=("delay",))}
    assert verdicts["falling"].passed and verdicts["falling"].listed
    # A row of another check does not hold this one
    other = {("calc-sta", CELL, "falling"): f"misses: {text}"}
    verdicts = {item.edge: item for item in checks.judge("calc", group, other, figures=("delay",))}
    assert not verdicts["falling"].passed


def test_listed_edge_that_passes_fails():
    verdicts = checks.judge("calc", [played(1000.0, 1010.0)], {("calc", CELL, "rising"): ROW}, figures=("delay",))
    assert not verdicts[0].passed and "remove the row" in verdicts[0].text


def test_aged_shift_bound_is_two_picoseconds_under_forty():
    print("direct shift 10 ps: 1.99 ps off passes, 2.01 ps fails, either sense")
    for found, passed in ((11.99, True), (8.01, True), (12.01, False), (7.99, False)):
        verdicts = checks.judge("calc-aged", [played(10.0, found, figure="shift")], {}, figures=("shift",))
        assert verdicts[0].passed is passed


def test_aged_shift_worst_in_either_order():
    small, large = played(100.0, 103.0, load="a", figure="shift"), played(100.0, 104.5, load="b", figure="shift")
    for group in ([small, large], [large, small]):
        found = checks.judge("calc-aged", group, {}, figures=("shift",))[0].worst
        assert found.played.load.name == "b"


def test_playback_agreement_just_inside_and_past():
    print("1 % of 1000 ps: 9.9 ps inside, 10.1 ps past; 2 ps floor under 200 ps")
    def pair(reference, found):
        return Played(CELL, "fresh", "typ", "rising", BoardLoad("c", 0.0, 1e-12),
                      {"delay": reference * 1e-12, "slew": 500e-12}, {"delay": found * 1e-12, "slew": 500e-12}, 0.0)
    assert checks.playback_outside([pair(1000.0, 1009.9), pair(100.0, 101.99)]) == []
    assert len(checks.playback_outside([pair(1000.0, 1010.1), pair(1000.0, 989.9), pair(100.0, 102.01)])) == 3


def test_step_share_is_a_tenth_of_the_floor():
    assert checks.step_allowed() == pytest.approx(0.2e-12)


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    """A file of the linear model, fresh and aged, as knage ibis writes one."""
    model = synthetic_model(CELL)
    aged = dataclasses.replace(model, name=f"{CELL}_aged", description="aged by NBTI for 15 years at 85 C")
    model.description = "fresh, as the PDK's netlist"
    selector = f"{CELL}_state"
    ibis = IbisFile(file_name=f"{CELL.lower()}.ibs", component=CELL, manufacturer="test", selector=selector,
                    pins=[Pin("pad", "pad", selector), Pin("iovdd", "iovdd", "POWER"), Pin("iovss", "iovss", "GND")],
                    models=[model, aged], source="tests/test_calc_checks.py",
                    notes=["Linear test driver. c2p ramps with an input transition of 0.02 ns.",
                           "The aged model carries an NBTI threshold shift on every pMOS gate for the mission",
                           "profile profiles/default.toml (15 years at 85 C)."])
    return write(ibis, tmp_path_factory.mktemp("ibis"))


def test_calc_answers_from_a_written_file(written, tmp_path, capsys):
    kit = find_kit(name="ihp-sg13g2")
    spef = tmp_path / "board.spef"
    calc(kit, CELL, "typ", "25,10p", None, tmp_path, DEFAULT_PROFILE, written, spef)
    text = capsys.readouterr().out
    print(text)
    assert "c2p input transition 0.02 ns" in text and "typ column" in text
    assert "to the pad pin at 50 %" in text
    assert "flag: board holds 10 pF, outside the 1.5 to 8.2 pF" in text
    rows = [line for line in text.splitlines() if line.startswith("| board")]
    assert [row.split("|")[2].strip() for row in rows] == ["rising", "falling"]
    assert "*D_NET pad 10" in spef.read_text()

    # The aged corner answers from the aged model
    calc(kit, CELL, "slow_aged", "10p", None, tmp_path, DEFAULT_PROFILE, written)
    assert f"[Model] {CELL}_aged (aged), min column" in capsys.readouterr().out


def test_calc_refuses_a_load_file_with_spef(written, tmp_path):
    loads = tmp_path / "loads.toml"
    loads.write_text('[[load]]\nname = "a"\nc = "1p"\n\n[[load]]\nname = "b"\nc = "2p"\n')
    with pytest.raises(CalcError, match="holds 2"):
        calc(find_kit(name="ihp-sg13g2"), CELL, "typ", None, loads, tmp_path, DEFAULT_PROFILE, written,
             tmp_path / "x.spef")


def test_aged_model_of_another_mission_is_refused(written, tmp_path):
    from knage.ibis.reader import read
    source = Source(written, read(written), False)
    profile = read_profile(DEFAULT_PROFILE)
    mission_check(source, CELL, profile)
    print("another temperature, 5 years inside 15, and another profile file of the same mission")
    other = tmp_path / "other.toml"
    other.write_text(DEFAULT_PROFILE.read_text())
    for changed, message in ((dataclasses.replace(profile, temperature_c=100.0), "15 years at 100 C"),
                             (dataclasses.replace(profile, years=5.0), "5 years at 85 C"),
                             (dataclasses.replace(profile, path=other), "other.toml")):
        with pytest.raises(CalcError, match=message):
            mission_check(source, CELL, changed)


def test_calculator_answers_match_the_kernel_at_halved_step(written):
    from knage.ibis.reader import read
    calculator = Calculator(find_kit(name="ihp-sg13g2"), CELL, Source(written, read(written), False))
    finer = Calculator(calculator.kit, CELL, calculator.source, calculator.step / 2)
    load = BoardLoad("ladder", 40.0, 6.8e-12, 5)
    for edge in ("rising", "falling"):
        coarse, fine = calculator.answer("typ", edge, load), finer.answer("typ", edge, load)
        print(f"{edge}: {coarse.delay * 1e12:.3f} ps, at half the step {fine.delay * 1e12:.3f} ps")
        assert abs(coarse.delay - fine.delay) < checks.step_allowed()


@pytest.mark.parametrize("edge", ["rising", "falling"])
def test_answer_against_second_simulation(written, edge):
    # The whole path from the written file: time origin, thresholds, C_comp and the load
    import numpy as np
    from test_calc import C_COMP, VCC, crossings, linear_tables, reference_run
    from knage.ibis.reader import read
    kit = find_kit(name="ihp-sg13g2")
    calculator = Calculator(kit, CELL, Source(written, read(written), False))
    answer = calculator.answer("typ", edge, BoardLoad("c_5p", 0.0, 5e-12))
    thresholds = calculator.header("typ").thresholds()
    key = "rise" if edge == "rising" else "fall"
    rising = edge == "rising"
    levels = [VCC["typ"] * thresholds[name] / 100.0 for name in (f"output_{key}", f"slew_lower_{key}",
                                                                  f"slew_upper_{key}")]
    times = np.arange(0.0, 8e-9, 0.5e-12)
    run = reference_run(linear_tables("typ"), VCC["typ"], C_COMP["typ"], edge, 0.0, 0.0, 5e-12, 8e-9, times).y[0]
    early, late = (levels[1], levels[2]) if rising else (levels[2], levels[1])
    delay = crossings(times, run, levels[0], rising)
    slew = crossings(times, run, late, rising) - crossings(times, run, early, rising)
    print(f"{edge}: calculator {answer.delay * 1e12:.2f} / {answer.slew * 1e12:.2f} ps, "
          f"RK45 {delay * 1e12:.2f} / {slew * 1e12:.2f} ps")
    assert answer.delay == pytest.approx(delay, abs=0.5e-12)
    assert answer.slew == pytest.approx(slew, abs=1e-12)


def test_shift_runs_end_after_the_later_answer():
    print("answers ending at 2 ns and 3 ns: 1 + 1.5 x 3 + 1 = 6.5 ns; never past playback's stop")
    class Answer:
        def __init__(self, delay, slew):
            self.delay, self.slew = delay, slew

    for answers in ([Answer(1e-9, 1e-9), Answer(1e-9, 2e-9)], [Answer(1e-9, 2e-9), Answer(1e-9, 1e-9)]):
        assert checks.shift_stop(40e-9, answers) == pytest.approx(6.5e-9)
    assert checks.shift_stop(5e-9, answers) == pytest.approx(5e-9)
