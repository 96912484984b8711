"""Mission profile reader"""

import copy

import pytest

from knage.ageing.profile import ProfileError, read_profile

DEFAULT_PROFILE = "profiles/default.toml"
CELL = "sg13g2_IOPadTriOut16mA"
REMOVE = object()

VALID = {
    "years": 15,
    "temperature_c": 85,
    "activation_energy_mev": 1122,
    "supplies": {"vdd": 1.2, "iovdd": 3.3},
    "pins": {
        "default": {"toggle_rate": 1e7, "high_duty": 0.5, "enable_duty": 1.0, "pad_high_duty": 0.5},
        CELL: {"toggle_rate": 0, "high_duty": 0.2, "enable_duty": 0.7, "pad_high_duty": 0.9},
    },
}


def toml_value(value) -> str:
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return f'"{value}"'
    return repr(value)


def toml_text(data: dict) -> str:
    lines = [f"{key} = {toml_value(value)}" for key, value in data.items() if not isinstance(value, dict)]

    # Write each table under its dotted name, nested tables after their parent's keys
    def tables(prefix: str, table: dict):
        for key, value in table.items():
            if isinstance(value, dict):
                name = f"{prefix}{key}"
                lines.append(f"[{name}]")
                lines.extend(f"{inner} = {toml_value(item)}" for inner, item in value.items()
                             if not isinstance(item, dict))
                tables(name + ".", value)

    tables("", data)
    return "\n".join(lines) + "\n"


def write(tmp_path, data: dict, name="profile.toml"):
    path = tmp_path / name
    path.write_text(toml_text(data))
    return path


def changed(field: str, value) -> dict:
    """VALID with one dotted field set to value, or removed when value is REMOVE."""
    data = copy.deepcopy(VALID)
    *tables, key = field.split(".")
    table = data
    for name in tables:
        table = table[name]
    if value is REMOVE:
        del table[key]
    else:
        table[key] = value
    return data


def read_changed(tmp_path, field, value):
    print(f"profile with {field} = {'(removed)' if value is REMOVE else repr(value)}")
    return read_profile(write(tmp_path, changed(field, value)))


def test_valid_profile_reads(tmp_path):
    profile = read_profile(write(tmp_path, VALID))
    print(profile)
    assert profile.years == 15 and profile.temperature_c == 85 and profile.activation_energy_mev == 1122
    assert profile.supplies == {"vdd": 1.2, "iovdd": 3.3}
    assert profile.mode == "simulated"
    assert profile.extrapolation is None
    assert profile.pins_of(CELL).high_duty == 0.2
    assert profile.pins_of("sg13g2_IOPadOut4mA").toggle_rate == 1e7


def test_default_profile():
    profile = read_profile(DEFAULT_PROFILE)
    print(profile)
    assert (profile.years, profile.temperature_c, profile.activation_energy_mev) == (15, 85, 1122)
    assert profile.supplies == {"vdd": 1.2, "iovdd": 3.3}
    pins = profile.pins_of("sg13g2_IOPadOut4mA")
    assert (pins.toggle_rate, pins.high_duty, pins.enable_duty, pins.pad_high_duty) == (1e7, 0.5, 1.0, 0.5)
    assert (pins.input_transition_ns, pins.load_pf) == (0.2, 5.0)
    assert profile.mode == "simulated"
    assert profile.extrapolation is None
    for cell in ("sg13g2_IOPadInOut4mA", "sg13g2_IOPadIn"):
        print(f"{cell}: pad toggle rate {profile.pins_of(cell).pad_toggle_rate}")
        assert profile.pins_of(cell).pad_toggle_rate == 0.0


def test_pad_toggle_rate_is_optional(tmp_path):
    """A pin table without pad_toggle_rate holds its received pad static; one with it keeps its own."""
    profile = read_changed(tmp_path, f"pins.{CELL}.pad_toggle_rate", 2.5e6)
    print(profile.pins)
    assert profile.pins["default"].pad_toggle_rate == 0.0
    assert profile.pins[CELL].pad_toggle_rate == 2.5e6
    assert profile.pins[CELL].toggle_rate == 0


@pytest.mark.parametrize("table", ["default", CELL])
@pytest.mark.parametrize("value, passes", [(-0.001, False), (0, True), (1e9, True)])
def test_pad_toggle_rate_bound(tmp_path, table, value, passes):
    field = f"pins.{table}.pad_toggle_rate"
    if passes:
        assert read_changed(tmp_path, field, value).pins[table].pad_toggle_rate == value
    else:
        with pytest.raises(ProfileError, match=rf"profile\.toml: {field.replace('.', '[.]')} is -0\.001, below 0"):
            read_changed(tmp_path, field, value)


@pytest.mark.parametrize("value, message", [("1e6", "is '1e6', not a number"), (False, "is False, not a number"),
                                            (float("inf"), "is inf, not a finite number")])
def test_garbled_pad_toggle_rate_fails(tmp_path, value, message):
    field = f"pins.{CELL}.pad_toggle_rate"
    with pytest.raises(ProfileError, match=rf"profile\.toml: {field.replace('.', '[.]')} {message}"):
        read_changed(tmp_path, field, value)


def test_edge_run_board_defaults(tmp_path):
    """A pin table without input_transition_ns and load_pf gets 0.2 ns and 5 pF."""
    profile = read_profile(write(tmp_path, VALID))
    for table in ("default", CELL):
        pins = profile.pins[table]
        print(table, pins)
        assert (pins.input_transition_ns, pins.load_pf) == (0.2, 5.0)


@pytest.mark.parametrize("field, low, high", [("input_transition_ns", 0.01, 10), ("load_pf", 0.1, 100)])
@pytest.mark.parametrize("table", ["default", CELL])
def test_edge_run_board_bounds(tmp_path, field, low, high, table):
    name = f"pins.{table}.{field}"
    for value, passes in ((low * 0.999, False), (low, True), (high, True), (high * 1.001, False)):
        if passes:
            assert getattr(read_changed(tmp_path, name, value).pins[table], field) == value
        else:
            with pytest.raises(ProfileError, match=rf"profile\.toml: {name.replace('.', '[.]')} is {value!r}, "
                                                   rf"not within {low:g} to {high:g}"):
                read_changed(tmp_path, name, value)


@pytest.mark.parametrize("field, value, message", [
    ("pins.default.load_pf", "5pF", "pins.default.load_pf is '5pF', not a number"),
    ("pins.default.input_transition_ns", True, "pins.default.input_transition_ns is True, not a number"),
    (f"pins.{CELL}.load_pf", float("nan"), f"pins.{CELL}.load_pf is nan, not a finite number"),
])
def test_edge_run_board_wrong_type_fails(tmp_path, field, value, message):
    with pytest.raises(ProfileError, match=rf"profile\.toml: {message.replace('.', '[.]')}"):
        read_changed(tmp_path, field, value)


@pytest.mark.parametrize("field", [
    "years", "temperature_c", "activation_energy_mev", "supplies", "supplies.vdd", "supplies.iovdd",
    "pins", "pins.default", "pins.default.toggle_rate", "pins.default.high_duty", "pins.default.enable_duty",
    "pins.default.pad_high_duty", f"pins.{CELL}.pad_high_duty",
])
def test_missing_field_fails(tmp_path, field):
    with pytest.raises(ProfileError, match=rf"profile\.toml: {field.replace('.', '[.]')} is missing"):
        read_changed(tmp_path, field, REMOVE)


@pytest.mark.parametrize("value, passes", [(-0.001, False), (0, True), (0.001, True)])
def test_years_bound(tmp_path, value, passes):
    if passes:
        assert read_changed(tmp_path, "years", value).years == value
    else:
        with pytest.raises(ProfileError, match=r"profile\.toml: years is -0\.001, below 0"):
            read_changed(tmp_path, "years", value)


@pytest.mark.parametrize("field", ["high_duty", "enable_duty", "pad_high_duty"])
@pytest.mark.parametrize("value, passes", [(-0.001, False), (0, True), (1, True), (1.001, False)])
def test_duty_bounds(tmp_path, field, value, passes):
    for table in ("default", CELL):
        name = f"pins.{table}.{field}"
        if passes:
            assert getattr(read_changed(tmp_path, name, value).pins[table], field) == value
        else:
            with pytest.raises(ProfileError, match=rf"profile\.toml: {name.replace('.', '[.]')} is {value}, "
                                                   r"not within 0 to 1"):
                read_changed(tmp_path, name, value)


@pytest.mark.parametrize("value, passes", [(-0.001, False), (0, True), (1e9, True)])
def test_toggle_rate_bound(tmp_path, value, passes):
    field = "pins.default.toggle_rate"
    if passes:
        assert read_changed(tmp_path, field, value).pins["default"].toggle_rate == value
    else:
        with pytest.raises(ProfileError, match=r"pins\.default\.toggle_rate is -0\.001, below 0"):
            read_changed(tmp_path, field, value)


@pytest.mark.parametrize("value", [-273.15, -300.0])
def test_temperature_at_or_below_absolute_zero_fails(tmp_path, value):
    with pytest.raises(ProfileError, match=r"profile\.toml: temperature_c is .* at or below absolute zero"):
        read_changed(tmp_path, "temperature_c", value)


@pytest.mark.parametrize("value, flagged", [
    (-273.14, True), (-40.01, True), (-40, False), (25, False), (125, False), (125.01, True), (150, True),
])
def test_temperature_flag(tmp_path, value, flagged):
    profile = read_changed(tmp_path, "temperature_c", value)
    print("flag:", profile.extrapolation)
    if flagged:
        assert profile.extrapolation == f"model extrapolation: {value:g} C lies outside -40 to 125 C"
    else:
        assert profile.extrapolation is None


def test_flag_text_at_150_c(tmp_path):
    assert read_changed(tmp_path, "temperature_c", 150).extrapolation == \
        "model extrapolation: 150 C lies outside -40 to 125 C"


@pytest.mark.parametrize("value, passes", [
    (9.999, False), (10, True), (1122, True), (3000, True), (3000.001, False), (-1122, False), (1.122, False),
])
def test_activation_energy_bounds(tmp_path, value, passes):
    if passes:
        assert read_changed(tmp_path, "activation_energy_mev", value).activation_energy_mev == value
    else:
        with pytest.raises(ProfileError, match=rf"profile\.toml: activation_energy_mev is {value}, "
                                               r"not within 10 to 3000"):
            read_changed(tmp_path, "activation_energy_mev", value)


@pytest.mark.parametrize("supply", ["vdd", "iovdd"])
@pytest.mark.parametrize("value, passes", [(-1.2, False), (0, False), (0.001, True)])
def test_supply_must_be_positive(tmp_path, supply, value, passes):
    field = f"supplies.{supply}"
    if passes:
        assert read_changed(tmp_path, field, value).supplies[supply] == value
    else:
        with pytest.raises(ProfileError, match=rf"profile\.toml: supplies\.{supply} is .* not above 0"):
            read_changed(tmp_path, field, value)


@pytest.mark.parametrize("field", ["year", "supplies.vcc", "pins.default.toggles", f"pins.{CELL}.enable",
                                   "pins.default.load_ff", "pins.default.pad_toggles"])
def test_unknown_key_fails(tmp_path, field):
    with pytest.raises(ProfileError, match=rf"profile\.toml: {field.replace('.', '[.]')} is not a known key"):
        read_changed(tmp_path, field, 1)


def test_pin_table_of_unknown_cell_fails(tmp_path):
    path = write(tmp_path, VALID)
    assert read_profile(path, cells=[CELL]).pins_of(CELL).high_duty == 0.2
    with pytest.raises(ProfileError, match=rf"profile\.toml: pins\.{CELL} names no known cell"):
        read_profile(path, cells=["sg13g2_IOPadOut4mA"])


@pytest.mark.parametrize("field, value, message", [
    ("years", "15", "years is '15', not a number"),
    ("temperature_c", True, "temperature_c is True, not a number"),
    ("activation_energy_mev", [1122], r"activation_energy_mev is \[1122\], not a number"),
    ("supplies", 3.3, "supplies is 3.3, not a table"),
    ("supplies.vdd", "1.2V", "supplies.vdd is '1.2V', not a number"),
    ("pins", "all", "pins is 'all', not a table"),
    ("pins.default", 0.5, "pins.default is 0.5, not a table"),
    ("pins.default.high_duty", "half", "pins.default.high_duty is 'half', not a number"),
    ("years", float("nan"), "years is nan, not a finite number"),
    ("temperature_c", float("inf"), "temperature_c is inf, not a finite number"),
])
def test_wrong_type_fails(tmp_path, field, value, message):
    with pytest.raises(ProfileError, match=rf"profile\.toml: {message}"):
        read_changed(tmp_path, field, value)


@pytest.mark.parametrize("mode", ["worst_case", "duty_cycle", "simulated"])
def test_modes(tmp_path, mode):
    assert read_changed(tmp_path, "mode", mode).mode == mode


@pytest.mark.parametrize("mode", ["worst", "Simulated", 3])
def test_unknown_mode_fails(tmp_path, mode):
    with pytest.raises(ProfileError, match=r"profile\.toml: mode is .*, not one of worst_case, duty_cycle, simulated"):
        read_changed(tmp_path, "mode", mode)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ProfileError, match=r"absent\.toml: can't read profile"):
        read_profile(tmp_path / "absent.toml")


def test_binary_file_fails(tmp_path):
    path = tmp_path / "binary.toml"
    path.write_bytes(b"years = \xff\xfe\n")
    with pytest.raises(ProfileError, match=r"binary\.toml: can't read profile \(not UTF-8 text\)"):
        read_profile(path)


@pytest.mark.parametrize("text", ["years = 15\ntemperature_c = \n", "[supplies\nvdd = 1.2\n",
                                  "years = 15\nyears = 16\n"])
def test_garbled_toml_fails(tmp_path, text):
    path = tmp_path / "garbled.toml"
    path.write_text(text)
    print(repr(text))
    with pytest.raises(ProfileError, match=r"garbled\.toml: not valid TOML \(.*line"):
        read_profile(path)
