"""The LNA's planted faults: each a patch of its committed design (design_sensor_hub.yaml), caught at the
tile's pins, where the LNA's rows hold, by the product's own bench at the typical point (`zf bench tile
--corner tt --temp 27 --vdd 1.2`: power-up, the chain's S-parameters, noise and IIP3, the currents) and
`zf check tile`; the committed design passes the same rows at the same point (the session's tile short
bench, tests/conftest.py).

- lna_m1_quarter.diff: M1 at a quarter of its width (each of its 12 copies 5 um wide instead of 20 um), its
  bias mirror and reference current unchanged: NF and S11 of band 1 fail.
- lna_cp_dropped.diff: Cp of the Lp||Cp gate tank removed: the 2.45 GHz match (s11_b1) fails.
- lna_load2_half_turns.diff: the stage-2 load spiral Ld2 at half its turns (4 -> 2; the same width, space
  and inner diameter): the gain of band 1 (s21_b1) fails.

What each patch changes is said in its own first lines.
"""
import pytest

from patched import TYPICAL, at, checked, failing, patched, results, zf
from zf.signoff import spec

DESIGN = "src/zf/blocks/lna/design_sensor_hub.yaml"
FAULTS = {"m1_quarter": ("lna_m1_quarter.diff", ("nf_b1", "s11_b1")),
          "cp_dropped": ("lna_cp_dropped.diff", ("s11_b1",)),
          "load2_half_turns": ("lna_load2_half_turns.diff", ("s21_b1",))}


@pytest.mark.parametrize("name", list(FAULTS))
def test_lna_fault_is_caught(tmp_path, tile_short, name):
    patch, rows = FAULTS[name]
    tree = patched(tmp_path, patch, touches=DESIGN)
    p = zf(tree, "bench", "tile", "--corner", "tt", "--temp", "27", "--vdd", "1.2")
    assert p.returncode == 1, p.stdout + p.stderr    # its check ran and a row failed (so does the committed
    #                                                  tile's iip3_b1: the rows below tell the fault)
    assert results(tree, "tile")["points"] == [list(TYPICAL)]
    assert set(rows) <= failing(checked(tree, "tile")), p.stdout
    # the committed design passes the same rows at the same point
    ours = [r for r in tile_short["rows"] if r["param"] in rows and at(r, TYPICAL)]
    assert sorted(r["param"] for r in ours) == sorted(rows) and spec.failed_rows(ours) == []
