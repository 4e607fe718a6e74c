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
