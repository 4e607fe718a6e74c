"""The tile's planted faults, caught by the product's own `zf bench tile` at one PVT point
(`--corner C --temp T --vdd V`: power-up, the chain's S-parameters and IIP3, the currents there) and
`zf check tile`; the committed tile passes the same row at the same point (the session's short bench,
tests/conftest.py, whose currents cover all 45 points).

- vref_no_startup.diff, the bandgap's own patch: without its start-up circuit the reference never leaves
  the zero state, so the tile's power-up never settles (tile_settle). The currents the distribution takes
  from the bandgap (its ibg tap: the LNA's cascode and second stage, the buffer) stay off through the
  power-up, and the state it ends in is not the DC operating point the small-signal benches start from
  (tile_op_match); the gain, read at that operating point, does not show it. At 1798554, tt 27 C 1.2 V:
  VREF 0.3 mV and M1 0.6 uA at the end of the power-up, tile_op_match 0.94 V, s21_b1 as committed.
- tile_bias_open.diff: the distribution's output to the LNA's stage-1 reference left open (the LNA's
  ibias pin no longer reaches its mirror): M1 carries no current and the chain's band-1 gain fails.
- bias_rs_low.diff: the constant-gm generator's gm-setting resistor RS (its rppd and rsil parts) at 0.7 of
  its length: the loop's current rises as RS falls (n UT ln(K) / RS in weak inversion), and the LNA's
  current row fails at its known worst point (ff, 125 C, 1.32 V), where the committed chain holds its
  nominal figure by 0.10 mA (at 1798554: M1's reference 1.53 x, lna_idd 10.20 mA against 7.90 mA).
- buffer_one_replica.diff: the buffer's replica Mb one copy instead of four, at the same ratio per copy: the
  buffer's nominal current moves by less than 1 %, and its spread under the kit's mismatch nearly doubles (a
  quarter of the replica's area; at 1798554, ff 27 C 1.32 V, sigma 0.219 mA against 0.116 mA over 30
  samples). Only the Monte Carlo at the row's worst point sees it: the nominal figure there passes, mean +
  3 sigma fails.

At each point the committed tile exits 1 as well (iip3_b1 fails at every point: zf unmet lists it): the
exit code says the bench ran its checks, and the rows the tests name tell the fault.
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
    assert p.returncode == 1, p.stdout + p.stderr               # its check ran and a row failed (see above)
    assert results(tree, "tile")["points"] == [list(pt)]
    assert row in failing(checked(tree, "tile")), p.stdout
    # the fault shows in the nominal figure (a row under mismatch may fail there on the committed design too:
    # zf unmet lists it), which the committed design meets at the same point
    nominal = lambda rows: [r for r in rows if r["param"] == row and at(r, pt) and not r.get("mismatch")]  # noqa
    assert spec.failed_rows(nominal(results(tree, "tile")["rows"])) == [row]
    ours = nominal(tile_short["rows"])
    assert len(ours) == 1 and spec.failed_rows(ours) == []


def test_a_fault_only_the_mismatch_shows(tmp_path, tile_short):
    """buffer_one_replica.diff: at the buffer's row's worst point the patched tile's nominal current passes
    (the ratio per copy is kept) and the same row under mismatch fails; the committed tile passes both."""
    pt = ("ff", 27.0, 1.32)
    tree = patched(tmp_path, "buffer_one_replica.diff", touches="src/zf/blocks/buffer/__init__.py")
    p = zf(tree, "bench", "tile", "--corner", pt[0], "--temp", f"{pt[1]:g}", "--vdd", f"{pt[2]:g}")
    assert p.returncode == 1, p.stdout + p.stderr
    got = [r for r in results(tree, "tile")["rows"] if r["param"] == "buf_idd" and at(r, pt)]
    nominal = [r for r in got if not r.get("mismatch")]
    mc = [r for r in got if r.get("mismatch")]
    assert len(nominal) == len(mc) == 1
    assert spec.failed_rows(nominal) == [] and spec.failed_rows(mc) == ["buf_idd"]
    ours = [r for r in tile_short["rows"] if r["param"] == "buf_idd" and at(r, pt) and r.get("mismatch")]
    assert len(ours) == 1 and spec.failed_rows(ours) == []
    assert abs(nominal[0]["value"] / next(r["value"] for r in tile_short["rows"] if r["param"] == "buf_idd"
                                          and at(r, pt) and not r.get("mismatch")) - 1) < 0.01
