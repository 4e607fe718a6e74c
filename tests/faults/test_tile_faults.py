"""The tile's planted faults, caught by the product's own `zf bench tile` at one PVT point
(`--corner C --temp T --vdd V`: power-up, the chain's S-parameters and IIP3, the currents there) and
`zf check tile`; the committed tile passes the same row at the same point (the session's short bench,
tests/conftest.py, whose currents cover all 45 points).

- vref_no_startup.diff, the bandgap's own patch: without its start-up circuit the reference never leaves
  the zero state, so the tile's power-up never settles (tile_settle). The LNA's bias comes from the
  constant-gm generator (its own start-up), not from VREF: a dead bandgap shows as a reference that never
  settles and an operating point the transient did not reach, not as lost gain.
- tile_bias_open.diff: the distribution's output to the LNA's stage-1 reference left open (the LNA's
  ibias pin no longer reaches its mirror): M1 carries no current and the chain's band-1 gain fails.
- bias_rs_low.diff: the constant-gm generator's gm-setting resistor RS (its rppd and rsil parts) at 0.7 of
  its length: in weak inversion the loop's current is n UT ln(K) / RS, so M1's reference rises 1 / 0.7 and
  the LNA's current row fails at its known worst point (ff, 125 C, 1.32 V), where the committed chain holds
  it by 0.1 mA.
"""
import pytest

from patched import TYPICAL, at, checked, failing, patched, results, zf
from zf.signoff import spec

# name: patch, the file it changes, the row that must fail, the point where it must
FAULTS = {"no_startup": ("vref_no_startup.diff", "src/zf/blocks/vref/__init__.py", "tile_settle", TYPICAL),
          "bias_open": ("tile_bias_open.diff", "src/zf/blocks/tile/__init__.py", "s21_b1", TYPICAL),
          "rs_low": ("bias_rs_low.diff", "src/zf/blocks/bias/__init__.py", "lna_idd", ("ff", 125.0, 1.32))}


@pytest.mark.parametrize("name", list(FAULTS))
def test_tile_fault_is_caught(tmp_path, tile_short, name):
    patch, path, row, pt = FAULTS[name]
    tree = patched(tmp_path, patch, touches=path)
    p = zf(tree, "bench", "tile", "--corner", pt[0], "--temp", f"{pt[1]:g}", "--vdd", f"{pt[2]:g}")
    assert p.returncode == 1, p.stdout + p.stderr               # its own check fails
    assert results(tree, "tile")["points"] == [list(pt)]
    assert row in failing(checked(tree, "tile")), p.stdout
    ours = [r for r in tile_short["rows"] if r["param"] == row and at(r, pt)]
    assert len(ours) == 1 and spec.failed_rows(ours) == []
