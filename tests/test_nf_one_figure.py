"""One noise figure: the NF printed beside the LNA's noise split is the sp bench's (the table's), and the
split's own F = total / source agrees with it, because the split runs at the bench point's own
temperature with only the source resistor at 290 K. A split with the whole circuit at 290 K (devices
and spirals 10 K cooler than the benched point) would read lower by more than the tolerance."""
import pytest

from zf import profile
from zf.bench import fanout, noisesplit, sparams
from zf.blocks.lna import bench
from zf.bench.runner import run_deck
from zf.blocks.lna import design, sim

HOT = ("tt", 125.0, 1.2)
T0_C = sparams.T0 - 273.15          # 16.85 C: the whole circuit at 290 K


def test_source_resistor_held_at_t0():
    assert noisesplit.source_lines(27.0)[1] == "Rs src in 50 dtemp=-10.15"
    assert noisesplit.source_lines(T0_C)[1] == "Rs src in 50 dtemp=0"
    assert noisesplit.source_lines(-40.0)[1] == "Rs src in 50 dtemp=56.85"


@pytest.fixture(scope="module")
def runs():
    """Per point: the sp bench's deck at the two band centres only (lin 3: both ends and the midpoint;
    the figures at a frequency do not depend on the grid) and the noise split at the point."""
    d = design.for_profile(profile.load())
    f1, f2 = (b * 1e9 for b in d.bands_ghz)
    out = {"design": d}
    for p in (fanout.TYPICAL, HOT):
        c, t, v = p
        name = f"sp_centres_{fanout.tag(p)}"
        sp = sparams.parse(run_deck(sim.sp_deck(d, name, c, t, v, f1, f2, 3), group="nf_one"))
        out[p] = (sp, sim.noise_split(d, group="nf_one", corner=c, temp=t, vdd=v))
    # the whole circuit at 290 K, source included (dtemp 0): the split as it would be off its point
    out["t0"] = sim.noise_split(d, group="nf_one", corner="tt", temp=T0_C, vdd=fanout.TYPICAL[2])
    return out


@pytest.mark.parametrize("point", [fanout.TYPICAL, HOT], ids=["typical", "hot"])
def test_split_f_is_the_bench_nf(runs, point):
    d = runs["design"]
    sp, ns = runs[point]
    s = bench.noise_summary(ns, d, sp)
    assert s["f_ghz"] == pytest.approx(list(d.bands_ghz))
    # the NF beside the split is the table's figure, exactly
    m = sparams.metrics(sp, d.bands_ghz, d.band_edges_ghz)
    assert s["nf_db"] == pytest.approx([m["nf_b1"], m["nf_b2"]], abs=1e-12)
    # and the split's own F agrees with it at both band centres
    assert all(abs(x) < bench.NF_AGREE_DB for x in s["nf_split_minus_bench_db"]), s["nf_split_minus_bench_db"]
    # the shares add up to the added noise
    total = [sum(g["share_of_added"][i] for g in s["groups"].values()) for i in (0, 1)]
    assert total == pytest.approx([1.0, 1.0], abs=1e-6)


def test_split_with_the_circuit_at_290k_is_off_the_bench_nf(runs):
    """The check above would catch a split run with its devices at 290 K: cooler, it reads lower."""
    d = runs["design"]
    sp, _ = runs[fanout.TYPICAL]
    s = bench.noise_summary(runs["t0"], d, sp)
    assert all(x < -bench.NF_AGREE_DB for x in s["nf_split_minus_bench_db"]), s["nf_split_minus_bench_db"]
