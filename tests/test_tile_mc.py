"""The tile under the kit's mismatch: the rows that must hold there (spec.yaml conditions `mismatch: worst`),
their Monte Carlo at the rows' worst points in `zf bench tile`, the figure judged (mean +- 3 sigma or the
worst sample), the coverage `zf check` and `zf unmet` hold it to, and the case of the tile's current rows
at ff, 125 C, 1.32 V (30 samples, seeds 1-30)."""
import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest
import yaml

from zf import RESULTS, kit, profile
from zf.bench.runner import Deck, Result
from zf.blocks import tile
from zf.blocks.tile import bench
from zf.errors import ZfError
from zf.signoff import spec, unmet

MAX_ROW = {"id": "x_max", "kind": "max", "limit": 10.0, "unit": "A"}
MIN_ROW = {"id": "x_min", "kind": "min", "limit": 0.0, "unit": "dB"}
CASE_POINT = ("ff", 125.0, 1.32)          # the case of the current rows: lna_idd's stated worst point
CASE_ROWS = ("lna_idd", "buf_idd", "tile_idd")


# ---------------------------------------------------------------- the figure judged
def test_mismatch_figure_is_mean_plus_3_sigma_for_a_max_row_in_either_order():
    x = [1.0, 2.0, 3.0, 4.0, 5.0]
    want = np.mean(x) + 3 * np.std(x, ddof=1)
    for order in (x, x[::-1], [3.0, 5.0, 1.0, 4.0, 2.0]):
        f = spec.mismatch_figure(MAX_ROW, order)
        assert f["value"] == pytest.approx(want)
        assert (f["least"], f["greatest"], f["samples"]) == (1.0, 5.0, 5)
        assert f["sigma"] == pytest.approx(np.std(x, ddof=1))


def test_mismatch_figure_is_mean_minus_3_sigma_for_a_min_row_in_either_order():
    x = [1.0, 2.0, 3.0, 4.0, 5.0]
    want = np.mean(x) - 3 * np.std(x, ddof=1)
    for order in (x, x[::-1]):
        assert spec.mismatch_figure(MIN_ROW, order)["value"] == pytest.approx(want)
    # the same samples: the max row's figure lies above every sample, the min row's below
    assert spec.mismatch_figure(MIN_ROW, x)["value"] < min(x) < max(x) < spec.mismatch_figure(MAX_ROW, x)["value"]


def test_a_sample_beyond_mean_plus_3_sigma_is_the_figure_on_either_side():
    """One sample far out of many close ones: the mean + 3 sigma of the set lies inside it, the sample
    itself is the figure (no sample past the limit may pass), for a max row above and a min row below."""
    hi = [1.0] * 20 + [1.01] * 20 + [9.9]
    f = spec.mismatch_figure(MAX_ROW, hi)
    assert np.mean(hi) + 3 * np.std(hi, ddof=1) < 9.9 and f["value"] == 9.9
    assert spec.margin(MAX_ROW, f["value"]) > 0 and f["past_limit"] == 0
    f = spec.mismatch_figure(MAX_ROW, hi[:-1] + [10.1])      # that one sample just past the limit: fails
    assert spec.margin(MAX_ROW, f["value"]) < 0 and f["past_limit"] == 1
    lo = [5.0] * 20 + [5.01] * 20 + [0.1]
    assert spec.mismatch_figure(MIN_ROW, lo)["value"] == 0.1
    f = spec.mismatch_figure(MIN_ROW, lo[:-1] + [-0.1])
    assert spec.margin(MIN_ROW, f["value"]) < 0 and f["past_limit"] == 1


def test_mismatch_figure_just_past_the_limit_fails_and_just_inside_passes():
    base = np.array([-1.0, 1.0] * 10)                       # mean 0, sigma s
    s = np.std(base, ddof=1)
    for shift, ok in ((10.0 - 3 * s - 1e-6, True), (10.0 - 3 * s + 1e-6, False)):
        f = spec.mismatch_figure(MAX_ROW, list(base + shift))
        assert (spec.margin(MAX_ROW, f["value"]) >= 0) is ok
    for shift, ok in ((3 * s + 1e-6, True), (3 * s - 1e-6, False)):
        f = spec.mismatch_figure(MIN_ROW, list(base + shift))
        assert (spec.margin(MIN_ROW, f["value"]) >= 0) is ok


def test_a_sample_that_did_not_run_fails_the_row_and_too_few_samples_are_refused():
    f = spec.mismatch_figure(MAX_ROW, [1.0, 2.0, math.nan, 1.5])
    assert f["value"] == math.inf and f["failed_samples"] == 1
    assert spec.mismatch_figure(MIN_ROW, [1.0, math.nan, 2.0])["value"] == -math.inf
    with pytest.raises(ZfError, match="two or more"):
        spec.mismatch_figure(MAX_ROW, [1.0])
    with pytest.raises(ZfError, match="max and min rows"):
        spec.mismatch_figure({"id": "r", "kind": "range", "limit": [0, 1]}, [0.5, 0.6])
    with pytest.raises(ZfError, match="2 or more samples"):
        bench.mc_seeds(1, 1)
    assert bench.mc_seeds(3, 5) == [5, 6, 7]


# ---------------------------------------------------------------- the table and the coverage
def test_every_current_and_nf_row_the_tile_holds_must_hold_under_mismatch_at_its_worst_points():
    """The table: the tile's current rows and the NF rows carry `mismatch: worst`, each with its worst points;
    the bench's plan is exactly those points and rows, read from spec/spec.yaml."""
    table = yaml.safe_load(spec.SPEC.read_text())
    want = {}
    for r in table["rows"]:
        if (r["conditions"] or {}).get("mismatch") == "worst":
            for c, t, v in r["worst"]:
                want.setdefault((c, float(t), float(v)), []).append(r["id"])
    assert {i for ids in want.values() for i in ids} >= {"lna_idd", "buf_idd", "tile_idd", "nf_b1", "nf_b2"}
    assert bench.mc_plan() == want
    assert CASE_POINT in want and {"lna_idd", "tile_idd"} <= set(want[CASE_POINT])


def _spec_with(tmp_path: Path, **changes) -> Path:
    d = yaml.safe_load(spec.SPEC.read_text())
    for r in d["rows"]:
        if r["id"] in changes:
            changes[r["id"]](r)
    p = tmp_path / "spec.yaml"
    p.write_text(yaml.safe_dump(d))
    return p


def test_the_table_refuses_a_mismatch_condition_it_cannot_place(tmp_path):
    def other(r):
        r["conditions"]["mismatch"] = "all"

    def no_worst(r):
        r.pop("worst")
    with pytest.raises(ZfError, match="mismatch"):
        spec.load(_spec_with(tmp_path, lna_idd=other))
    with pytest.raises(ZfError, match="mismatch"):
        spec.load(_spec_with(tmp_path, lna_idd=no_worst))


def test_a_mismatch_point_is_covered_only_by_a_monte_carlo_measurement():
    r = spec.row("lna_idd")
    d = spec.load()
    grid = spec.required_points(r, d)
    nominal = [{"param": "lna_idd", "corner": c, "temp": t, "vdd": v, "value": 1e-3} for c, t, v in grid]
    assert spec.unmeasured(r, nominal, d) == [(*CASE_POINT, "mismatch")]
    mc = dict(nominal[0], corner="ff", temp=125.0, vdd=1.32, mismatch={"samples": 30})
    assert spec.unmeasured(r, nominal + [mc], d) == []
    # a Monte Carlo measurement covers no nominal point
    without = [m for m in nominal if (m["corner"], m["temp"], m["vdd"]) != CASE_POINT]
    assert spec.unmeasured(r, without + [mc], d) == [CASE_POINT]
    # a row without the condition asks for no Monte Carlo
    assert spec.mismatch_points(spec.row("s11_b1")) == []


# ---------------------------------------------------------------- the bench
def _fake_result(meta: dict, values: dict) -> Result:
    return Result(Deck("fake", "", (), meta), values, Path("."), "", 0.0)


def test_samples_that_did_not_start_are_kept_and_fail_their_rows():
    seeds = [1, 2, 3]
    vals = {}
    for s_, vr in zip(seeds, (0.6, 0.0, 0.6)):           # sample 2 in the zero state
        vals.update({f"itot_{s_}": 10e-3, f"vref_{s_}": vr, f"vp_lna_{s_}": 6e-3, f"vp_ib1_{s_}": 1e-4,
                     f"vp_ib2_{s_}": 1e-4, f"vp_cas_{s_}": 1e-5, f"vp_buf_{s_}": 2.8e-3})
    res = [_fake_result({"corner": "ff", "temp": 125.0, "vdd": 1.32, "seeds": seeds, "sp": False}, vals)]
    samples = bench.mc_samples(res, profile.load())
    e = samples[CASE_POINT]
    assert e["seeds"] == seeds and math.isnan(e["lna_idd"][1]) and e["lna_idd"][0] == pytest.approx(6.21e-3)
    rows = bench.mc_rows(samples, {CASE_POINT: ["lna_idd"]})
    got = {m["param"]: m for m in rows}
    assert set(got) == {"lna_idd"}
    assert got["lna_idd"]["value"] == math.inf and got["lna_idd"]["mismatch"]["failed_samples"] == 1
    # a value missing from a deck's log is an error, not a zero
    del vals["vp_buf_3"]
    with pytest.raises(ZfError, match="sample 3 reports no vp_buf"):
        bench.mc_samples([_fake_result(res[0].deck.meta, vals)], profile.load())


def test_the_monte_carlo_decks_are_the_cases_procedure():
    """Each library from its corner-plus-mismatch section, every device of the tile its own instance (the
    bandgap's diodes not merged), sample k drawn by `setseed k`, `reset`, the temperature set after the reset
    (reset restores the options), then the operating point; seeds 1-30 by default."""
    prof = profile.load()
    plan = bench.mc_plan()
    decks = bench.mc_decks(prof, plan, bench.mc_seeds(bench.MC_SAMPLES, bench.MC_SEED))
    case = [dk for dk in decks if (dk.meta["corner"], dk.meta["temp"], dk.meta["vdd"]) == CASE_POINT]
    assert sorted(s_ for dk in case for s_ in dk.meta["seeds"]) == list(range(1, 31))
    libs = kit.Corner("ff", mismatch=True).lib_lines()
    assert len(libs) == 4 and all(ln.endswith("_mismatch") for ln in libs)
    npn = lambda text: sum(ln.startswith("X") and f" {kit.NPN} " in f" {ln} " for ln in text.splitlines())  # noqa
    unmerged = tile.netlist(prof, bench=True, probes=True, mismatch=True)
    assert npn(unmerged) == npn(tile.netlist(prof)) > npn(tile.netlist(prof, bench=True))
    for dk in case:
        assert all(ln in dk.text for ln in libs) and unmerged in dk.text
        lines = dk.text.splitlines()
        for s_ in dk.meta["seeds"]:
            k = lines.index(f"setseed {s_}")
            assert lines[k + 1:k + 4] == ["reset", "option temp=125.0", "op"]


@pytest.fixture(scope="module")
def mc(tile_short):
    """The session's `zf bench tile --short` (tests/conftest.py): its Monte Carlo as written."""
    return json.loads((RESULTS / "tile_mc.json").read_text())


def _samples(mc_json, point):
    return next(e for e in mc_json["samples"] if (e["corner"], e["temp"], e["vdd"]) == point)


def test_every_planned_row_is_judged_from_its_samples(mc, tile_short):
    """Each planned row at its worst point has 30 samples, seeds 1-30, and its figure is the samples' own mean
    +- 3 sigma or worst sample (numpy here); the same measurement stands in tile.json for `zf check` and
    `zf unmet`."""
    table = {r["id"]: r for r in spec.rows()}
    written = [m for m in json.loads((RESULTS / "tile.json").read_text())["rows"] if m.get("mismatch")]
    assert written == mc["rows"] == tile_short["mc"]
    for p, ids in bench.mc_plan().items():
        e = _samples(mc, p)
        assert e["seeds"] == list(range(1, 31))
        for rid in ids:
            (m,) = [m for m in mc["rows"] if m["param"] == rid and (m["corner"], m["temp"], m["vdd"]) == p]
            x = np.array(e[rid], float)
            assert len(x) == 30 and np.isfinite(x).all()
            want = (max(x.mean() + 3 * x.std(ddof=1), x.max()) if table[rid]["kind"] == "max"
                    else min(x.mean() - 3 * x.std(ddof=1), x.min()))
            assert m["value"] == pytest.approx(want, rel=1e-9)
            assert m["mismatch"]["past_limit"] == int(sum(spec.margin(table[rid], v) < 0 for v in x))


def test_the_monte_carlo_sits_at_its_corner_and_spreads_as_the_kits_coefficients_say(mc):
    """Independent readings of the same point: each planned row's mean under mismatch lies within 3 % (currents)
    or 0.1 dB (NF) of the point's nominal figure from the 45-point sweep (a sample set at another temperature
    or corner would not: ngspice's reset restores the temperature option), and the LNA's and the buffer's
    current sigma at ff, 125 C, 1.32 V are the hand estimate's (zf.hand.mismatch: the kit's Pelgrom
    coefficients over the mirror devices' areas, times gm / I at the operating point) within 0.7-1.6."""
    from zf.bench.runner import out, run_deck
    from zf.blocks import buffer, vref
    from zf.blocks.lna import design
    from zf.hand import mismatch as HM
    nominal = {(n["param"], n["corner"], n["temp"], n["vdd"]): n["value"] for n in mc["nominal"]}
    for p, ids in bench.mc_plan().items():
        e = _samples(mc, p)
        for rid in ids:
            mean, nom = float(np.mean(e[rid])), nominal[(rid, *p)]
            if rid.startswith("nf"):
                assert abs(mean - nom) < 0.1, (rid, p, mean, nom)
            else:
                assert abs(mean / nom - 1) < 0.03, (rid, p, mean, nom)
    prof = profile.load()
    d, b = design.for_profile(prof), buffer.for_profile(prof)
    c, t, v = CASE_POINT
    devs = {"m1": "xt.xlna.xm1", "m3": "xt.xlna.xm3", "mf": "xt.xbuf.xmf"}
    lines = [*kit.Corner(c).lib_lines(), tile.netlist(prof, bench=True, probes=True), f"Vdd vdd 0 {v}",
             "Xt vdd 0 rfin rfout vref zf_tile", "Rin rfin 0 50", "Rout rfout 0 50", vref.nodesets("xt.xref", v),
             ".control", f"option temp={t}", "op"]
    for k, inst in devs.items():
        lines += [out(f"gm_{k}", kit.op_param(inst, kit.NMOS, "gm")), out(f"id_{k}", kit.op_param(inst, kit.NMOS, "ids"))]
    x = run_deck(Deck("mc_hand_op", "\n".join(lines + [".endc", ".end"]) + "\n",
                      tuple(f"{a}_{k}" for k in devs for a in ("gm", "id"))), group="test_tile_mc").values
    co = kit.mos_mismatch()
    s1 = HM.mirror_sigma(co, x["gm_m1"] / x["id_m1"], (d.mb1.w_um, d.mb1.l_um, d.mb1.m), (d.m1.w_um, d.m1.l_um, d.m1.m))
    s3 = HM.mirror_sigma(co, x["gm_m3"] / x["id_m3"], (d.mb2.w_um, d.mb2.l_um, d.mb2.m), (d.m3.w_um, d.m3.l_um, d.m3.m))
    sf = HM.mirror_sigma(co, x["gm_mf"] / x["id_mf"], (b.wb_um, b.l_um, buffer.M_B), (b.wf_copy_um, b.l_um, b.m_f))
    hand = {"lna_idd": math.hypot(s1 * x["id_m1"], s3 * x["id_m3"]), "buf_idd": sf * x["id_mf"]}
    e = _samples(mc, CASE_POINT)
    for rid, h in hand.items():
        ratio = float(np.std(e[rid], ddof=1)) / h
        assert 0.7 < ratio < 1.6, (rid, ratio, h)


def test_the_case_of_the_current_rows_runs_and_its_miss_is_on_the_list(mc, tmp_path):
    """The case: ff, 125 C, 1.32 V, every library with its mismatch section, 30 samples (seeds 1-30), the
    LNA's, the buffer's and the tile's current. Its expected answer per row (mean + 3 sigma within the limit
    and no sample past it) is computed here from the samples; a row for which it does not hold is on
    `zf unmet` as failing at that point under mismatch, and one for which it holds is not listed for it."""
    e = _samples(mc, CASE_POINT)
    assert e["seeds"] == list(range(1, 31))
    res = tmp_path / "results"
    res.mkdir()
    shutil.copy(RESULTS / "tile.json", res / "tile.json")
    entries = {x["id"]: x for x in unmet.row_entries(res)}
    measured = json.loads((res / "tile.json").read_text())["rows"]
    for rid in CASE_ROWS:
        lim = spec.row(rid)["limit"]
        x = np.array(e[rid], float)
        met = bool(x.mean() + 3 * x.std(ddof=1) <= lim and (x <= lim).all())
        (m,) = [m for m in measured if m["param"] == rid and m.get("mismatch")
                and (m["corner"], m["temp"], m["vdd"]) == CASE_POINT]
        assert (spec.margin(spec.row(rid), m["value"]) >= 0) is met, (rid, m["value"])
        if not met:
            assert rid in entries and "fails" in entries[rid]["what"], rid


def test_the_list_names_a_row_whose_monte_carlo_is_missing_or_fails_at_one_point(mc, tmp_path):
    """Planted results: the tile's own, with one row's Monte Carlo measurement removed (the row is listed as
    not measured under mismatch at that point), then with every value inside its limit but one Monte Carlo
    measurement just past it (that row alone is listed, failing). (Every row under mismatch is a max row; the
    min side of the figure is the unit tests' above.)"""
    res = tmp_path / "results"
    res.mkdir()
    rows = json.loads((RESULTS / "tile.json").read_text())["rows"]
    table = {r["id"]: r for r in spec.rows()}

    def inside(m):
        r = table[m["param"]]
        lim = r["limit"]
        if spec.margin(r, m["value"]) >= 0:
            return m
        return dict(m, value={"max": lim - 1e-9 * abs(lim), "min": lim + 1e-9 * abs(lim)}[r["kind"]])

    clean = [inside(m) for m in rows]

    def listed(rs):
        (res / "tile.json").write_text(json.dumps({"short": True, "rows": rs}))
        return {x["id"]: x for x in unmet.row_entries(res) if x["kind"] == "row"}

    base = set(listed(clean))
    for rid in ("lna_idd", "nf_b2"):
        p = tuple(spec.mismatch_points(table[rid])[0])
        dropped = [m for m in clean if not (m["param"] == rid and m.get("mismatch")
                                            and (m["corner"], m["temp"], m["vdd"]) == p)]
        got = listed(dropped)
        assert rid in got and rid not in base and "mismatch" in got[rid]["what"], got.get(rid)
        lim = table[rid]["limit"]
        past = [dict(m, value=lim * (1 + 1e-6)) if (m["param"] == rid and m.get("mismatch")
                                                   and (m["corner"], m["temp"], m["vdd"]) == p) else m
                for m in clean]
        got = listed(past)
        assert set(got) - base == {rid} and "fails at 1 of" in got[rid]["what"], got.get(rid)
