"""Board loads"""

from pathlib import Path

import pytest

from knage.corners import corner
from knage.kit import find_kit, kit_grid
from knage.loads import BoardLoad, LoadError, make_load, parse_load, read_groups, read_loads

PROJECT_CASES = Path(__file__).parent / "cases"


def test_command_line_loads():
    print("10p, 25,10p and 50,10p,5 from the command line")
    assert parse_load("10p") == BoardLoad("board", 0.0, 10e-12)
    assert parse_load("25,10p") == BoardLoad("board", 25.0, 10e-12)
    ladder = parse_load("50,10p,5")
    assert (ladder.resistance, ladder.capacitance, ladder.sections) == (50.0, 10e-12, 5)
    assert ladder.kind == "RC ladder of 5 sections"
    for text, field in (("10x", "c is"), ("25,10p,five", "sections"), ("1,2,3,4", "--load is")):
        with pytest.raises(LoadError, match=field):
            parse_load(text)


def test_ladder_netlist_splits_r_and_c_evenly():
    print("a 5-section ladder of 50 ohm and 10 pF")
    lines = parse_load("50,10p,5").spice().splitlines()
    assert len(lines) == 10
    assert lines[0] == "rload1 pad load1 10"
    assert lines[1] == "cload1 load1 0 2e-12"
    assert lines[-1] == "cload5 load5 0 2e-12"
    assert parse_load("4.7p").spice() == "cload pad 0 4.7e-12"


def test_bad_fields_name_the_file_and_field():
    print("bad fields")
    cases = [({"name": "a"}, "no c"), ({"name": "a", "c": "1p", "rr": 1}, "unknown field rr"),
             ({"name": "a", "c": "1p", "sections": 3}, "needs r"), ({"name": "a", "c": "2n"}, "outside"),
             ({"name": "a", "c": "1p", "r": -1}, "not above 0 ohm"), ({"name": "a", "c": True}, "not a value"),
             ({"name": "a", "c": "1p", "r": 10, "sections": 21}, "sections is 21"), ({"c": "1p"}, "name is None")]
    for entry, message in cases:
        with pytest.raises(LoadError, match=message) as error:
            make_load("loads.toml, group 1", entry)
        assert "loads.toml" in str(error.value)


def test_garbled_and_missing_files_fail(tmp_path):
    print("garbled, empty and missing load files")
    missing = tmp_path / "none.toml"
    with pytest.raises(LoadError, match="can't read"):
        read_groups(missing)
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[group]\ncells = [")
    with pytest.raises(LoadError, match="not TOML"):
        read_groups(garbled)
    empty = tmp_path / "empty.toml"
    empty.write_text("title = 'x'\n")
    with pytest.raises(LoadError, match="no \\[\\[group\\]\\]"):
        read_groups(empty)
    twice = tmp_path / "twice.toml"
    twice.write_text("[[group]]\ncells = ['a']\n[[group.load]]\nname = 'x'\nc = '1p'\n"
                     "[[group]]\ncells = ['a']\n[[group.load]]\nname = 'y'\nc = '1p'\n")
    with pytest.raises(LoadError, match="already in an earlier group"):
        read_groups(twice)


def test_unseen_loads_lie_in_each_pads_range_and_apart_from_the_tuning_loads():
    print("unseen loads: C, R plus C, two ladders of five or more sections, inside the PDK's load index")
    kit = find_kit(name="ihp-sg13g2")
    unseen = read_groups(PROJECT_CASES / "unseen_loads.toml")
    tuning = {cell: loads for cells, loads in read_groups(PROJECT_CASES / "tuning_loads.toml") for cell in cells}
    for cells, loads in unseen:
        kinds = [load.kind for load in loads]
        capacitors = sorted(load.capacitance for load in loads if load.kind == "C")
        assert len(capacitors) >= 2 and "R plus C" in kinds
        assert sum(load.sections >= 5 for load in loads) >= 2
        for cell in cells:
            _, index_2 = kit_grid(kit, corner("typ"), cell)
            low, high = min(index_2) * 1e-12, max(index_2) * 1e-12
            assert all(low < load.capacitance < high for load in loads), cell
            assert capacitors[0] < low + 0.25 * (high - low) < capacitors[-1], cell
            shapes = {(load.resistance, load.capacitance, load.sections) for load in tuning[cell]}
            assert not shapes & {(load.resistance, load.capacitance, load.sections) for load in loads}, cell


def test_zero_or_negative_elements_are_refused():
    print("0,10p, -5,10p, 25,0 and 25,-1p")
    for text, field in (("0,10p", "r is '0'"), ("-5,10p", "r is '-5'"), ("25,0", "c is 0"), ("25,-1p", "c is -1e-12")):
        with pytest.raises(LoadError, match=field):
            parse_load(text)


def test_load_file(tmp_path):
    print("a TOML file of [[load]] entries, then broken copies")
    path = tmp_path / "board.toml"
    path.write_text('[[load]]\nname = "trace"\nr = 30\nc = "12p"\nsections = 6\n\n[[load]]\nname = "lumped"\nc = "8p"\n')
    trace, lumped = read_loads(path)
    assert (trace.sections, trace.resistance, lumped.kind) == (6, 30.0, "C")
    for text, message in (('[[load]]\nname = "x"\nr = 30\nc = "12p"\nsections = 21\n', "sections is 21"),
                          ('[[load]]\nname = "x"\nc = "12q"\n', "c is '12q'"),
                          ('[[load]]\nname = "x"\nc = "1p"\n[[load]]\nname = "x"\nc = "2p"\n', "appears twice"),
                          ('[[group]]\ncells = []\n', "unknown field group"),
                          ('[[load]\n', "not TOML"), ('', "no \\[\\[load\\]\\]")):
        path.write_text(text)
        with pytest.raises(LoadError, match=message) as error:
            read_loads(path)
        assert str(path) in str(error.value)
    with pytest.raises(LoadError, match="can't read"):
        read_loads(tmp_path / "missing.toml")
