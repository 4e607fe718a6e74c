"""Constant-gm bias and bias distribution."""
import pytest

from conftest import check_follows_figures
from zf import profile
from zf.blocks import biasdist


def test_distribution_currents_follow_the_profile():
    prof = profile.load()
    t = biasdist.targets(prof)
    c = biasdist.currents(prof)
    assert set(c) == {"lna1", "lna2", "buf", "cas"}
    for k in c:
        assert c[k] == pytest.approx(t[k], rel=0.01)
    from zf.blocks import buffer
    assert t["buf"] == pytest.approx(prof.buffer_current_a / buffer.MIRROR)


def test_bias_bench_covers_every_point_and_the_check_follows_it(bias_ci):
    assert bias_ci[0] == 0
    chk = check_follows_figures("bias")
    assert not [r for r in chk["rows"] if r.get("note")]          # gm over temperature at every corner and supply
    assert len([r for r in bias_ci[1]["rows"] if r["param"] == "gm_tempvar"]) == 5 * 3


def test_bias_current_barely_moves_with_supply(bias_ci, tile_short):
    """The cascoded generator (MNT on MNB, its gate on the diode MCG) holds its own current within 2.5 % for a
    +-10 % supply at every corner and temperature; without the cascode the same bench sees about 4 %.
    M1's own figure, from the bias bench (the LNA's bias path alone), agrees with the tile's DC sweep (the
    whole chain and the whole LNA) at the same point."""
    import copy
    from zf.blocks import bias
    from zf.blocks.bias import bench
    o = bias_ci[1]
    w = o["supply"]["worst"]
    assert abs(w["i_gen_pct"]["i_gen_pct"]) < 2.5, w["i_gen_pct"]
    m = w["id_m1_pct"]
    split = {(e["corner"], e["temp"], e["vdd"]): e["i_m1"] for e in tile_short["currents"]}
    c, t = m["corner"], float(m["temp"])
    tile_pct = (split[(c, t, float(m["vdd"]))] / split[(c, t, 1.2)] - 1) * 100
    assert abs(tile_pct - m["id_m1_pct"]) < 1.5, (tile_pct, m)
    # the same bench sees the generator without its cascode: the check can fail
    bare = copy.deepcopy(bias.design())
    bare.wt_um = 0.0
    o_bare = bench.run(bd=bare, corners=("ss",), quiet=True)
    assert abs(o_bare["supply"]["worst"]["i_gen_pct"]["i_gen_pct"]) > 3.0


def test_bias_generator_starts_from_every_ramp(bias_ci):
    """From VDD = 0 (1 and 100 us ramps, no nodeset) the generator, through the distribution, brings
    M1 to the current of its DC operating point at every corner, -40 and 125 C, and all three
    supplies. Without its start-up circuit it stays at zero in some of them: the check can fail
    (tests/faults/test_bias_faults.py)."""
    runs = bias_ci[1]["startup"]
    assert len(runs) == 60 and all(e["ok"] for e in runs), [e for e in runs if not e["ok"]][:3]


def _lna_design_does_not_load(monkeypatch):
    """Planted: the LNA's committed design file cannot be read."""
    from zf.blocks.lna import design
    from zf.errors import ZfError

    def load(path):
        raise ZfError(f"{path.name}: planted unreadable LNA design")
    monkeypatch.setattr(design.LnaDesign, "load", staticmethod(load))


def test_bias_path_needs_the_lna_design(monkeypatch):
    """The LNA's devices in the bias bench (M1, M2, the mirrors, the cascode-gate stack) come from the LNA's design, which names its source; a
    design that does not load stops the bench with its own error, no stand-in sizes."""
    from zf.blocks import bias
    from zf.blocks.bias import bench
    from zf.errors import ZfError
    assert bench.lna_bias_path()[-1] == "zf.blocks.lna design (zf.blocks.lna.tune)"
    bd, dd = bias.design(), biasdist.design()
    _lna_design_does_not_load(monkeypatch)
    with pytest.raises(ZfError, match="design_sensor_hub.yaml: planted unreadable LNA design"):
        bench.lna_bias_path()
    with pytest.raises(ZfError, match="planted unreadable LNA design"):
        bench.deck(bd, dd, "planted", "tt")


def test_distribution_targets_need_the_lna_design(monkeypatch):
    """The LNA's reference currents come from its design; one that does not load is an error, no
    stand-in split of the LNA current."""
    from zf.errors import ZfError
    prof = profile.load()
    _lna_design_does_not_load(monkeypatch)
    with pytest.raises(ZfError, match="planted unreadable LNA design"):
        biasdist.targets(prof)
    with pytest.raises(ZfError, match="planted unreadable LNA design"):
        biasdist.design(prof)
