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
