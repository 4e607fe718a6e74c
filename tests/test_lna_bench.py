"""The LNA's short bench against the spec table (its planted faults: tests/faults)."""
import json

import pytest

from conftest import check_follows_figures
from zf import RESULTS
from zf.bench import fanout
from zf.blocks.lna import bench
from zf.signoff import spec


@pytest.fixture(scope="module")
def short_run(lna_short):
    return lna_short


def test_short_bench_covers_every_row_and_point(short_run):
    rows = json.loads((RESULTS / "lna.json").read_text())["rows"]
    ids = {r["param"] for r in rows}
    assert {r["id"] for r in spec.rows("lna")} <= ids
    assert {(r["corner"], r["temp"], r["vdd"]) for r in rows} == set(fanout.short_points("lna"))


def test_short_bench_check_follows_its_figures(short_run):
    """`zf check lna` on the short bench: the LNA's rows hold at the tile's pins, so every figure of its own
    bench (between 50 ohm ports) is characterisation, printed with its margin, gating nothing."""
    chk = check_follows_figures("lna")
    assert {o["param"] for o in chk["rows"]} == {r["id"] for r in spec.rows("lna")}
    assert all(o["pass"] and o["note"] == "characterisation (held by zf bench tile)" for o in chk["rows"])
    assert not [o for o in chk["rows"] if o.get("note") in ("not measured", "missing")]


def test_short_bench_figures_are_physical(short_run):
    d, out = short_run
    pts = {(p["corner"], p["temp"], p["vdd"]): p for p in out["detail"]["points"]}
    typ, slow, fast = pts[fanout.TYPICAL], pts[("ss", 125.0, 1.08)], pts[("ff", -40.0, 1.32)]
    # hot slow corner is noisier and has less gain than typical; the cold fast one the reverse
    assert slow["nf_b1"] > typ["nf_b1"] > fast["nf_b1"]
    assert slow["s21_b1"] < typ["s21_b1"]
    # at typical the IIP3 comes from the small-signal region: IM3 rises ~3 dB per dB of input
    assert 2.5 < typ["iip3_b1_slope"] < 3.5
    assert 2.5 < typ["iip3_b2_slope"] < 3.5
    # NF never below NFmin, and the two-tone gain agrees with S21 within 1 dB
    assert typ["nf_b1"] >= typ["nfmin_b1"] - 1e-6
    assert abs(typ["iip3_b1_gain_tran"] - typ["s21_b1"]) < 1.0
    # unconditionally stable from 0.1 to 20 GHz at every point (the cascoded second stage)
    assert all(p["mu_min"] >= 1.0 for p in pts.values())
    # noise split of the typical point adds up to the total
    ns = out["detail"]["noise_split"]
    total = sum(v["share_of_added"][0] for v in ns["groups"].values())
    assert total == pytest.approx(1.0, abs=1e-6)
    # the NF beside the split is the table's; the split's own F (same temperature, source at 290 K) agrees
    assert ns["nf_db"] == pytest.approx([typ["nf_b1"], typ["nf_b2"]], abs=1e-12)
    assert all(abs(x) < bench.NF_AGREE_DB for x in ns["nf_split_minus_bench_db"])
    assert (RESULTS / "lna_s11.png").exists()


def test_bench_rows_asked():
    """`zf bench lna --rows`: the rows named are known ones; without them the whole bench runs."""
    from zf.errors import ZfError
    assert bench.bench_rows(None) is None and bench.bench_rows("s11_b1, nf_b1") == ["s11_b1", "nf_b1"]
    with pytest.raises(ZfError, match="'s11' is not a row of the LNA"):
        bench.bench_rows("s11_b1,s11")


def test_small_signal_figures_are_the_independent_readings(short_run):
    """The LNA bench's S11 (worst across each band), S12 (worst across both), S21 at the centres, mu (least over
    0.1-20 GHz) rows, and its detail's S22 across each band and S21 least in band, at every point of the
    short bench, and each row's worst over them, against the same circuit read with explicit 50 ohm ports
    driven by AC both ways and its own extraction (tests/sp_indep.py: port_decks). 0.02 dB, 0.1 % of mu."""
    import sp_indep
    from zf.blocks.lna import sim
    d, out = short_run
    pts = [(p["corner"], p["temp"], p["vdd"]) for p in out["detail"]["points"]]
    at = sim.on_chain(d, pts)
    decks = [sim.sp_deck(at[p], f"sp_{fanout.tag(p)}", *p, meta={"corner": p[0], "temp": p[1], "vdd": p[2]})
             for p in pts]
    indep = sp_indep.read_decks(decks, tag="lna")
    assert set(indep) == set(pts)
    ids = ("s11_b1", "s11_b2", "s12", "s21_b1", "s21_b2", "lna_mu_min")
    rows = json.loads((RESULTS / "lna.json").read_text())["rows"]
    assert sp_indep.compare(rows, indep, ids) == []
    assert sp_indep.compare_detail(out["detail"]["points"], indep) == []
