from pathlib import Path

import pytest

from zf import profile
from zf.errors import ZfError

CASES = Path(__file__).parent / "cases" / "profiles"


def test_default_profile_loads():
    p = profile.load()
    assert p.bands_ghz == (2.45, 5.3)
    assert p.lna_current_a == pytest.approx(8e-3)
    assert p.pin_side == "west" and p.pad_pitch_um == pytest.approx(100)


def test_good_case_loads():
    assert profile.load(CASES / "good.yaml").buffer_current_a == pytest.approx(3e-3)


@pytest.mark.parametrize("case, field", [
    ("missing_field", "lna_current"),
    ("wrong_unit", "lna_current"),
    ("band_out_of_range", "bands_ghz"),
    ("current_too_low", "lna_current"),
    ("budget_short", "tile_current_budget"),
    ("unknown_pin_side", "pin_side"),
    ("bands_too_close", "bands_ghz"),
    ("unknown_field", "bandz"),
    ("band_edge_off_grid", "band_edges_ghz"),
    ("band_centre_off_grid", "bands_ghz"),
])
def test_broken_profile_names_field(case, field):
    with pytest.raises(ZfError) as e:
        profile.load(CASES / f"{case}.yaml")
    msg = str(e.value)
    assert f"'{field}'" in msg
    assert "\n" not in msg  # one line


def test_broken_yaml_is_one_line():
    with pytest.raises(ZfError) as e:
        profile.load(CASES / "broken_yaml.yaml")
    assert "YAML" in str(e.value) and "\n" not in str(e.value)


def test_cli_reports_profile_error(capsys):
    from zf.cli import main
    rc = main(["profile", "--chip", str(CASES / "unknown_pin_side.yaml")])
    assert rc == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "pin_side" in err[0]


def test_quantities():
    assert profile.parse_quantity("8mA", "A", "x") == pytest.approx(8e-3)
    assert profile.parse_quantity("100um", "m", "x") == pytest.approx(100e-6)
    assert profile.parse_current("8m") == pytest.approx(8e-3)
    with pytest.raises(ZfError):
        profile.parse_current("40m")


@pytest.mark.parametrize("f_ghz,on", [
    (2.4, True), (2.4 + 0.9e-6, True), (2.4 - 0.9e-6, True), (2.4 + 1.1e-6, False), (2.4 - 1.1e-6, False),
    (2.4125, False), (0.1, True), (20.0, True), (0.075, False), (20.025, False),
])
def test_sweep_grid_holds_band_frequencies_within_1khz(f_ghz, on):
    """A profile's band centres and edges must be points of the S-parameter sweep (0.1 GHz + k x 25 MHz,
    within 1 kHz, inside 0.1-20 GHz): the rows read the centres there and the worst point across each band
    with its edges. 1 kHz either side of a point passes at 0.9 kHz and fails at 1.1 kHz."""
    from zf.bench import sparams
    assert sparams.on_grid(f_ghz) is on


def test_off_grid_edge_names_the_nearest_point():
    with pytest.raises(ZfError, match=r"2.41 GHz is not a point of the S-parameter sweep .* e.g. 2.4$"):
        profile.load(CASES / "band_edge_off_grid.yaml")


GOOD = (CASES / "good.yaml").read_text()


@pytest.mark.parametrize("field, old, new, fragment", [
    ("band_edges_ghz", "[[2.4, 2.5],", "[[2.4, x],", "'x' is not a plain finite number"),
    ("band_edges_ghz", "[[2.4, 2.5],", "[[2.4, null],", "None is not a plain finite number"),
    ("band_edges_ghz", "[[2.4, 2.5],", "[[2.4, [2.5]],", "[2.5] is not a plain finite number"),
    ("band_edges_ghz", "[[2.4, 2.5],", "[[2.4, .nan],", "nan is not a plain finite number"),
    ("band_edges_ghz", "[[2.4, 2.5],", "[[2.4, true],", "True is not a plain finite number"),
    ("bands_ghz", "[2.45, 5.3]", "[true, 5.3]", "plain finite numbers"),
    ("bands_ghz", "[2.45, 5.3]", '["2.45", 5.3]', "plain finite numbers"),
    ("lna_current", "lna_current: 8mA", "lna_current: 8.01mA", "8.01 mA cannot be met"),     # the table's 8 mA
    ("lna_current", "lna_current: 8mA", "lna_current: 2.99mA", "2.99 mA cannot be met"),
    ("lna_current", "lna_current: 8mA", "lna_current: .nan", "got nan"),
    ("buffer_current", "buffer_current: 3mA", "buffer_current: 3.51mA", "3.51 mA is outside 0.833 to 3.5 mA"),
    ("buffer_current", "buffer_current: 3mA", "buffer_current: 0.83mA", "0.83 mA is outside 0.833 to 3.5 mA"),
    ("buffer_current", "buffer_current: 3mA", "buffer_current: .inf", "got inf"),
    ("tile_current_budget", "tile_current_budget: 12mA", "tile_current_budget: .nan", "got nan"),
    ("tile_current_budget", "tile_current_budget: 12mA", "tile_current_budget: 1e999A", "not a finite quantity"),
    ("supply", "supply: 1.2V", "supply: .nan", "got nan"),
    ("name", "name: t", "name: ../x", "'../x' is not a name"),
    ("name", "name: t", "name: 12", "12 is not a name"),
    ("name", "name: t", "name: [a]", "['a'] is not a name"),
    ("pad_pitch", "pad_pitch: 100um", "pad_pitch: 100um\npad_pitch: 90um", "is given twice (again on line 10)"),
])
def test_a_field_off_its_range_or_kind_is_one_line(field, old, new, fragment, tmp_path):
    assert old in GOOD
    p = tmp_path / "p.yaml"
    p.write_text(GOOD.replace(old, new))
    with pytest.raises(ZfError) as e:
        profile.load(p)
    msg = str(e.value)
    assert f"'{field}'" in msg and fragment in msg and "\n" not in msg, msg


@pytest.mark.parametrize("old, new", [
    ("lna_current: 8mA", "lna_current: 3mA"),                 # each end of the LNA's window
    ("buffer_current: 3mA", "buffer_current: 3.5mA"),         # the table's buf_idd limit
    ("buffer_current: 3mA", "buffer_current: 0.84mA"),        # just above two copies of Mf
    ("supply: 1.2V", "supply: 1200mV"),
])
def test_a_field_just_inside_loads(old, new, tmp_path):
    p = tmp_path / "p.yaml"
    p.write_text(GOOD.replace(old, new))
    profile.load(p)


def test_the_windows_are_the_tables():
    from zf.blocks.buffer import Buffer
    from zf.signoff import spec
    assert profile.lna_current_window() == (profile.LNA_I_MIN, spec.row("lna_idd")["limit"])
    b = Buffer()
    assert profile.buffer_current_window() == pytest.approx((2 * b.i_buf_a / b.m_f, spec.row("buf_idd")["limit"]))


@pytest.mark.parametrize("make, fragment", [
    (lambda p: p.mkdir(), "is not a file"),
    (lambda p: p.write_bytes(b"\xff\xfe\x00name"), "not a text file"),
    (lambda p: p.write_text("? [a, b]\n: 1\n"), "the key on line 1 is not a field name"),
])
def test_an_unreadable_profile_is_one_line(make, fragment, tmp_path):
    p = tmp_path / "p.yaml"
    make(p)
    with pytest.raises(ZfError) as e:
        profile.load(p)
    assert fragment in str(e.value) and "\n" not in str(e.value)
