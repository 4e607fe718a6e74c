"""Tile at schematic level: power-up through the whole chain, RF at the reached operating point, the
command line's points (its planted faults: tests/faults)."""
import itertools
import json
import shutil

import pytest

from conftest import check_follows_figures
from zf import RESULTS, profile
from zf.blocks import tile
from zf.blocks.buffer import bench as buffer_bench
from zf.blocks.tile import bench
from zf.signoff import spec, unmet


def test_tile_netlist_has_no_ideal_element():
    from zf.blocks.lna import netlist as lna_netlist
    text = tile.netlist()
    body = text[text.index(f".subckt {tile.SUBCKT}"):]
    for line in body.splitlines()[1:-1]:
        assert line.split()[0][0].upper() == "X", line   # only subckt instances of our blocks
    assert lna_netlist.foreign_elements(text) == []      # and the LNA inside it: kit devices and spirals only


@pytest.fixture(scope="module")
def short_run(tile_short):
    """`zf bench tile --short` (the session's run, tests/conftest.py)."""
    return tile_short


def test_powerup_settles_and_small_signal_matches_transient(short_run):
    """Every power-up (1 us and 100 us ramps) reaches the started state, and the small-signal operating
    point is the state the transient reached: the figures the settle and operating-point rows hold are
    there for every point, physical, and agree with the detail they come from. (Whether they meet
    their limits is the unmet list's to say.)"""
    pts = {tuple(p) for p in bench.SHORT}
    rows = {(m["param"], m["corner"], m["temp"], m["vdd"]): m["value"] for m in short_run["rows"]
            if m["param"] in ("tile_settle", "tile_op_match")}
    assert {(c, t, v) for _, c, t, v in rows} == pts
    for d in (e for e in short_run["detail"] if e["rf_set"]):
        key = (d["corner"], d["temp"], d["vdd"])
        assert 0.5 < d["vref"] < 0.7                               # started, not the zero state
        assert 0 <= rows[("tile_settle",) + key] == max(d["settle_s"].values()) < bench.RAMPS[-1] + 1e-3
        assert rows[("tile_op_match",) + key] == max(d["op_diff_v"], d["ramp_state_diff_v"]) < 0.05
        assert d["i_m1"] > 0


def _expected_unmet(measured: list, short_points) -> set:
    """The rows the list must hold when these are the only results, computed here from them and the table
    alone: a value outside its limit (plain comparisons), or a point of the table's grid the row asks for
    and lacks (every row of the table; only the rows the tile's bench holds have figures here)."""
    d = spec.load()
    out = set()
    for r in spec.rows():
        # a row counts the tile's figures only if the tile's bench holds it (spec.bench_of)
        ms = [m for m in measured if m["param"] == r["id"]] if spec.bench_of(r) == "tile" else []
        lim, k = r["limit"], r["kind"]
        bad = [m for m in ms if (k == "max" and m["value"] > lim) or (k == "min" and m["value"] < lim)
               or (k == "absmax" and abs(m["value"]) > lim) or (k == "range" and not lim[0] <= m["value"] <= lim[1])]
        cond = r["conditions"]
        if cond:
            grid = set(itertools.product(d["corners"], map(float, d["temps_c"]), map(float, d["supply_v"])))
            have = {(m["corner"], float(m["temp"]), float(m["vdd"])) for m in ms if not m.get("mismatch")}
            lacks = bool(grid - have)
        else:
            lacks = not ms
        if cond and cond.get("mismatch") == "worst":     # and each worst point under mismatch
            have_mc = {(m["corner"], float(m["temp"]), float(m["vdd"])) for m in ms if m.get("mismatch")}
            lacks = lacks or any((c, float(t), float(v)) not in have_mc for c, t, v in r["worst"])
        if bad or lacks:
            out.add(r["id"])
    return out


def test_the_unmet_list_is_exact_on_the_tiles_short_bench(short_run, tmp_path):
    """Every row that fails at a short point of the tile's bench, or lacks a point its conditions ask for,
    is listed and no other; when the results change (the failing values brought inside their limits),
    the list follows them and keeps no stale entry."""
    res = tmp_path / "build" / "results"
    res.mkdir(parents=True)
    shutil.copy(RESULTS / "tile.json", res / "tile.json")
    measured = json.loads((res / "tile.json").read_text())["rows"]
    got = {e["id"]: e for e in unmet.row_entries(res)}
    assert set(got) == _expected_unmet(measured, bench.SHORT)
    failing = set(spec.failed_rows(measured))
    assert all("fails" in got[f]["what"] for f in failing)
    rows = {r["id"]: r for r in spec.rows()}
    fixed = []
    for m in measured:                      # every value put just inside its limit
        r = rows[m["param"]]
        if spec.margin(r, m["value"]) < 0:
            lim = r["limit"]
            m = dict(m, value={"max": lim - 1e-9 * abs(lim), "min": lim + 1e-9 * abs(lim), "absmax": 0.0,
                               "range": (lim[0] + lim[1]) / 2 if isinstance(lim, list) else lim}[r["kind"]])
        fixed.append(m)
    (res / "tile.json").write_text(json.dumps({"short": True, "rows": fixed}))
    after = {e["id"]: e for e in unmet.row_entries(res)}
    assert set(after) == _expected_unmet(fixed, bench.SHORT)
    assert all("fails" not in e["what"] for e in after.values())


def test_currents_cover_every_pvt_point_and_match_the_blocks_at_typical(short_run):
    """The DC sweep reads each block's current through the bench-only ammeters at all 45 points; at
    typical the distribution hands the LNA its design's three reference currents and the buffer the
    current its design was made for (so the ammeters sit on the right pins), the LNA's current is its own
    bench's on those references (an independent operating point), and the parts add up to the tile's supply."""
    from zf.bench.runner import run_deck
    from zf.blocks import buffer
    from zf.blocks.lna import design, netlist, sim
    split = short_run["currents"]
    assert len({(e["corner"], e["temp"], e["vdd"]) for e in split}) == 45
    typ = next(e for e in split if (e["corner"], e["temp"], e["vdd"]) == ("tt", 27.0, 1.2))
    d = design.for_profile(profile.load())
    refs = netlist.ref_currents(d)
    for pin, key in (("ibias", "ib1"), ("ibias2", "ib2"), ("vcas", "icas")):
        assert abs(typ[key] / refs[pin] - 1) < 0.02, (pin, typ[key], refs[pin])
    r = run_deck(sim.op_deck(d, "lna_typ_op", "tt", 27.0, 1.2), group="tile_typ_check")
    lna_typ = r.values["idd"] + sum(refs.values())
    assert abs(typ["lna"] / lna_typ - 1) < 0.03, (typ["lna"], lna_typ)
    assert abs(typ["buf"] / buffer.for_profile(profile.load()).i_buf_a - 1) < 0.05, typ["buf"]
    # the rest (bandgap, constant-gm generator, the buffer's reference) is the reference budget
    assert 0 < typ["rest"] < 0.5e-3
    for e in split:
        assert abs(e["tile"] - e["lna"] - e["buf"] - e["rest"]) < 1e-12


def test_command_line_points():
    """`zf bench tile`: the short set or the full grid (all 45 points), narrowed by --corner/--temp/--vdd; the
    currents and small-signal figures at every point of the table's grid the lists allow (all 45 without
    them); a list that leaves no point is an error."""
    from zf.blocks.tile.cli import tile_points
    from zf.errors import ZfError
    assert tile_points(True) == (list(bench.SHORT), bench.fanout.points())
    assert len(tile_points(True)[1]) == 45 and len(tile_points(False)[0]) == 45
    assert tile_points(False)[0] == bench.full_points() == bench.fanout.points()
    assert tile_points(False, "tt", "27", "1.2") == ([("tt", 27.0, 1.2)], [("tt", 27.0, 1.2)])
    pts, cur = tile_points(True, "ff")
    assert pts == [p for p in bench.SHORT if p[0] == "ff"] and pts and len(cur) == 9
    assert [p[0] for p in tile_points(False, "ss,sf")[0]] == ["ss"] * 9 + ["sf"] * 9
    with pytest.raises(ZfError, match="no PVT point left"):
        tile_points(True, "sf", "27")
    with pytest.raises(ZfError, match="--corner"):
        tile_points(True, "xx")


def test_small_signal_rows_at_every_point(short_run):
    """Every row the tile's bench holds but the power-up and two-tone ones is measured at all 45 points in the
    short run; those at the short RF set."""
    rows = short_run["rows"]
    for rid in list(bench.SP_ROWS) + ["lna_idd", "buf_idd", "tile_idd"]:
        assert len({(m["corner"], m["temp"], m["vdd"]) for m in rows if m["param"] == rid}) == 45, rid
    for rid in bench.RF_SET_ROWS:
        assert {(m["corner"], m["temp"], m["vdd"]) for m in rows if m["param"] == rid} == set(bench.SHORT), rid


def test_small_signal_at_a_dc_operating_point_is_the_power_ups(short_run):
    """The small-signal figures the sweep takes at a DC operating point (the bandgap's running-state nodeset,
    current_decks) are those of the deck at the state the power-up reached, at typical: an independent
    operating point and deck, the same S21, NF, S11, S22 and mu."""
    from zf.bench import sparams
    from zf.bench.runner import run_many
    (r,) = run_many(bench.current_decks(profile.load(), None, [bench.fanout.TYPICAL], [bench.fanout.TYPICAL],
                                        tag="indep"), group="tile_indep", quiet=True)
    prof = profile.load()
    m = sparams.metrics(sparams.parse(r), prof.bands_ghz, prof.band_edges_ghz)
    typ = next(e for e in short_run["detail"] if e["rf_set"] and (e["corner"], e["temp"], e["vdd"]) ==
               bench.fanout.TYPICAL)
    for k in ("s21_b1", "s21_b2", "nf_b1", "nf_b2", "s11_b1", "s11_b2", "s22_b1", "s22_b2"):
        assert abs(m[k] - typ[k]) < 0.02, (k, m[k], typ[k])
    assert abs(m["mu_min"] - typ["mu_min"]) < 1e-3


def test_the_tables_bands_are_the_default_profiles():
    """The independent reading takes the bands from the table's text; on the default profile they are the
    profile's bands, so the reading and the bench look at the same frequencies."""
    import sp_indep
    centres, edges = sp_indep.bands_from_table()
    prof = profile.load()
    assert tuple(centres) == tuple(prof.bands_ghz) and tuple(edges) == tuple(prof.band_edges_ghz)


def test_small_signal_rows_are_the_independent_readings(short_run):
    """Every small-signal row of the tile's bench (S11 and S22 worst across each band, S12 worst across both,
    S21 at the centres, mu least over 0.1-20 GHz) and the detail's S21 least in band, at all 45 points, and
    each row's worst over the 45, against an independent deck: explicit 50 ohm ports driven by AC both ways,
    2.5 MHz steps, its own extraction (tests/sp_indep.py). 0.02 dB, 0.1 % of mu."""
    import sp_indep
    indep = sp_indep.read(sp_indep.grid(), tag="tile")
    assert len(indep) == 45
    assert sp_indep.compare(short_run["rows"], indep) == []
    assert sp_indep.compare_detail(short_run["detail"], indep) == []


def test_bias_nodes_are_the_nodes_the_netlist_holds():
    """The power-up reads the bias nodes its netlist holds: every one of the committed tile; of a netlist
    whose bandgap names no nx and ny, all but those two (ngspice stops on a node it does not have)."""
    text = tile.netlist(bench=True)
    assert bench.bias_nodes(text) == bench.BIAS_NODES == bench.bias_nodes()
    fewer = "\n".join(ln for ln in text.splitlines() if not {"nx", "ny"} & set(ln.split()))
    assert bench.bias_nodes(fewer) == tuple(n for n in bench.BIAS_NODES if n not in ("xt.xref.nx", "xt.xref.ny"))
    # a tile node: the distribution's output to the LNA's stage-1 reference, named otherwise
    assert "xt.ib_lna1" not in bench.bias_nodes(text.replace(" ib_lna1 ", " ib_x "))
    # a block's pin is named by the tile's node it is tied to, never through the block (ngspice has no
    # xt.xlna.vcas); a node inside the block is
    subs = bench._subckts(text)
    assert not bench._holds(subs, "xt.xlna.vcas") and bench._holds(subs, "xt.ib_cas")
    assert bench._holds(subs, "xt.xlna.g4")


def test_buffer_short_bench_is_characterisation():
    """The buffer's own bench (50 ohm source) holds no row: its rows are the tile's, at RFOUT. `zf check
    buffer` prints its figures as characterisation and gates nothing."""
    buffer_bench.bench(profile.load(), short=True)
    chk = check_follows_figures("buffer")
    assert chk["rows"] and all(o["note"].startswith("characterisation") for o in chk["rows"])
    assert {o["param"] for o in chk["rows"]} == {r["id"] for r in spec.rows("buffer")}


def test_extremes_are_least_then_greatest_in_either_order():
    from zf.blocks.tile import bench
    a, b = {"k": 1.0, "n": "a"}, {"k": 2.0, "n": "b"}
    for order in ([a, b], [b, a]):
        lo, hi = bench.extremes(order, "k")
        assert (lo["n"], hi["n"]) == ("a", "b")


def test_m1_report_beside_the_lnas_own_bench(short_run, lna_short):
    """At every one of the 45 points M1's current as the chain sets it stands beside the LNA's design point
    (its design's references from ideal sources); at typical they agree (the distribution was sized for
    the LNA's design). At the NF rows' known worst points the LNA is benched on the chain's reference
    currents; an independent operating point of the LNA's own bench on those same currents gives M1 the
    chain's current (the tile's ammeters and the report read the same bias), and `zf bench lna` (which
    drives its pins from the chain through its own path, sim.on_chain) reads the same NF there."""
    from zf.bench.runner import run_deck
    from zf.blocks.lna import design, sim
    from zf.signoff import spec
    rep = short_run["bias"]
    assert len({(e["corner"], e["temp"], e["vdd"]) for e in rep["m1"]}) == 45
    typ = next(e for e in rep["m1"] if (e["corner"], e["temp"], e["vdd"]) == ("tt", 27.0, 1.2))
    assert abs(typ["ratio"] - 1) < 0.03, typ
    worst = {tuple(w) for rid in ("nf_b1", "nf_b2") for w in spec.row(rid)["worst"]}
    assert {(e["corner"], e["temp"], e["vdd"]) for e in rep["nf"]} == {(c, float(t), float(v)) for c, t, v in worst}
    d = design.for_profile(profile.load())
    lna_rows = lna_short[1]["rows"]
    for e in rep["nf"]:
        dc = d.copy()
        dc.ibias_a, dc.ibias2_a, dc.icas_a = e["ib1"], e["ib2"], e["icas"]
        r = run_deck(sim.op_deck(dc, f"chk_{e['corner']}_{e['temp']:g}".replace("-", "m"), e["corner"], e["temp"],
                                 e["vdd"]), group="tile_m1_check")
        assert abs(abs(r.values["im1"]) / e["i_m1_chain"] - 1) < 0.01, (e["corner"], r.values["im1"])
        for rid in ("nf_b1", "nf_b2"):
            (row,) = [x for x in lna_rows if x["param"] == rid and (x["corner"], x["temp"], x["vdd"]) ==
                      (e["corner"], e["temp"], e["vdd"])]
            assert abs(row["value"] - e["chain"][rid]) < 0.01, (rid, row["value"], e["chain"][rid])


def test_spiral_r_scaling_touches_only_the_spirals_series_r():
    """The sensitivity's netlist: every spiral's metal ladder (Ra, Rb*, Rdc) times k, nothing else: the
    substrate resistors, the inductances, the route resistors and the devices as they were; and the LNA's
    own bench reads a lower S21 and higher NF at typical with it (lossier spirals)."""
    from zf.blocks.lna import design, netlist
    d = design.for_profile(profile.load())
    text = netlist.bench_block(d)
    out = bench.scale_spiral_r(text, 1.5)
    a, b = text.split("\n"), out.split("\n")
    assert len(a) == len(b)
    changed = [(x, y) for x, y in zip(a, b) if x != y]
    n_series = sum(len(m.ladder[1]) + 1 if m.ladder else 1 for m in d.spiral_models().values())
    assert len(changed) == n_series
    for x, y in changed:
        assert x.split()[0] in ("Ra", "Rdc") or x.split()[0].startswith("Rb")
        assert float(y.split()[3]) == pytest.approx(1.5 * float(x.split()[3]), rel=1e-5)
        assert x.split()[4:] == y.split()[4:]            # the metal TC stays
    assert not any(x.startswith(("Rsi", "Rroute")) for x, _ in changed)
    assert bench.scale_spiral_r(text, 1.0) == text


def test_chain_nf_and_iip3_agree_with_independent_analyses(short_run):
    """At typical: the chain's NF from the sp deck equals the .noise analysis' own F (its generators summed,
    the source at 290 K) within 0.05 dB in both bands, and the generators add up to the total; the two-tone's
    fundamental gain is the S21 at the tones within 1 dB and its IM3 rises 3 dB per dB of input (2.7-3.3),
    so the IIP3 comes from the small-signal region."""
    typ = next(e for e in short_run["detail"] if e["rf_set"] and (e["corner"], e["temp"], e["vdd"]) ==
               bench.fanout.TYPICAL)
    ns = bench.noise_split()
    assert ns["f"] == pytest.approx([b * 1e9 for b in profile.load().bands_ghz])
    assert abs(ns["F_db"][0] - typ["nf_b1"]) < 0.05 and abs(ns["F_db"][1] - typ["nf_b2"]) < 0.05, (ns["F_db"], typ)
    assert ns["sum_check"] == pytest.approx([1.0, 1.0], abs=1e-6)
    assert abs(typ["iip3_gain_db"] - typ["s21_b1"]) < 1.0
    assert 2.7 < typ["iip3_slope"] < 3.3
