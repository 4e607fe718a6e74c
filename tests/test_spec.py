import json
from pathlib import Path

import pytest

from zf.signoff import spec

# The user's table: every row must stay, with the user's figure (`requested`).
USER_TABLE = {
    "lna_idd": 8e-3, "s21_b1": 12, "s21_b2": 8, "nf_b1": 4.5, "nf_b2": 5.5, "s11_b1": -10, "s11_b2": -10,
    "s12": -25, "iip3_b1": -10, "vref": 0.6, "vref_spread": 2, "vref_tc": 60, "psrr_1k": 40,
    "startup": 20e-6, "iref": 60e-6, "gm_tempvar": 10, "tile_w": 1000, "tile_h": 900,
}


def test_every_user_row_stays_with_the_users_figure():
    rows = {r["id"]: r for r in spec.rows()}
    for rid, req in USER_TABLE.items():
        assert rid in rows, rid
        assert rows[rid]["requested"] == pytest.approx(req)


def test_revised_rows_have_reason_and_are_not_looser():
    for r in spec.rows():
        if r["requested"] is None:
            # rows beyond the user's table say why they are there, in a sentence of their own
            assert len(r.get("reason", "").split()) >= 5, r["id"]
            continue
        if r["limit"] != r["requested"]:
            assert r.get("reason")
            if r["kind"] == "max":
                assert r["limit"] <= r["requested"], r["id"]
            if r["kind"] == "min":
                assert r["limit"] >= r["requested"], r["id"]


SMALL = Path(__file__).parent / "cases" / "spec" / "two_rows.yaml"


def _write(tmp_path, block, rows):
    (tmp_path / f"{block}.json").write_text(json.dumps({"rows": rows}))


def _row(param, value, unit):
    return {"param": param, "corner": "tt", "temp": 27, "vdd": 1.2, "value": value, "unit": unit}


def test_check_passes_in_limit(tmp_path):
    _write(tmp_path, "tile", [_row("tile_w", 950, "um"), _row("tile_h", 880, "um")])
    assert spec.check("tile", tmp_path, spec_path=SMALL)
    out = json.loads((tmp_path / "tile_check.json").read_text())
    assert all(r["pass"] for r in out["rows"])
    assert out["rows"][0]["margin"] == pytest.approx(50)


def test_check_fails_on_planted_out_of_limit_value(tmp_path):
    _write(tmp_path, "tile", [_row("tile_w", 950, "um"), _row("tile_h", 901, "um")])
    assert not spec.check("tile", tmp_path, spec_path=SMALL)
    out = json.loads((tmp_path / "tile_check.json").read_text())
    bad = [r for r in out["rows"] if not r["pass"]]
    assert [r["param"] for r in bad] == ["tile_h"] and bad[0]["requested"] == 900


def test_check_fails_on_missing_row(tmp_path):
    """A full run without a row fails; a short bench (or a post-layout one) without it passes what it measured
    and prints the row as missing, which `zf unmet` lists as not measured."""
    _write(tmp_path, "tile", [_row("tile_w", 950, "um")])
    assert not spec.check("tile", tmp_path, spec_path=SMALL)
    (tmp_path / "tile.json").write_text(json.dumps({"short": True, "rows": [_row("tile_w", 950, "um")]}))
    assert spec.check("tile", tmp_path, spec_path=SMALL)
    out = json.loads((tmp_path / "tile_check.json").read_text())["rows"]
    assert [(o["param"], o.get("note")) for o in out] == [("tile_w", None), ("tile_h", "missing")]
    (tmp_path / "tile.json").write_text(json.dumps({"short": True, "rows": [_row("tile_w", 1001, "um")]}))
    assert not spec.check("tile", tmp_path, spec_path=SMALL)


def test_check_cli_exit_code(tmp_path, monkeypatch):
    from zf import cli
    _write(tmp_path, "tile", [_row("tile_w", 1200, "um"), _row("tile_h", 800, "um")])
    monkeypatch.setattr(spec, "RESULTS", tmp_path)
    monkeypatch.setattr(spec.check, "__defaults__", (tmp_path, False, SMALL))
    assert cli.main(["check", "tile"]) == 1


def test_margin_kinds():
    assert spec.margin({"kind": "range", "limit": [0.588, 0.612]}, 0.6) == pytest.approx(0.012)
    assert spec.margin({"kind": "absmax", "limit": 10}, -12) == pytest.approx(-2)
    assert spec.margin({"kind": "min", "limit": 12}, 15) == pytest.approx(3)


def test_short_sets_run_every_rows_stated_worst_point():
    """A short bench runs typical plus the known worst points of the rows it holds or characterises, as the
    table states them; the tile's short RF set those of the rows it measures only there (power-up, two-tone),
    every other row it holds being measured at all 45 points in every run."""
    from zf.bench import fanout
    from zf.blocks.tile import bench as tile_bench
    for block in ("lna", "buffer"):
        pts = fanout.short_points(block)
        assert pts[0] == fanout.TYPICAL and len(set(pts)) == len(pts)
        for r in spec.rows(block):
            for c, t, v in r.get("worst") or []:
                assert (c, float(t), float(v)) in pts, (block, r["id"])
    pts = tile_bench.SHORT
    assert pts[0] == fanout.TYPICAL and len(set(pts)) == len(pts)
    for rid in tile_bench.RF_SET_ROWS:
        assert spec.bench_of(spec.row(rid)) == "tile"
        for c, t, v in spec.row(rid)["worst"]:
            assert (c, float(t), float(v)) in pts, rid
    # `zf bench lna --short` runs the LNA's set
    assert fanout.points(short=True) == list(fanout.short_points("lna"))


def test_the_lnas_and_the_buffers_rows_hold_at_the_tiles_pins(tmp_path):
    """Where each row is measured: the user's LNA rows and the buffer's at the tile's pins (the tile's
    bench), one row per figure with the user's id; the reference's and the bias generator's at their own
    benches. A bench no block of the table names is refused."""
    from zf.errors import ZfError
    at_tile = {"lna_idd", "s21_b1", "s21_b2", "nf_b1", "nf_b2", "s11_b1", "s11_b2", "s12", "iip3_b1",
               "lna_mu_min", "buf_s22_b1", "buf_s22_b2", "buf_idd", "tile_idd", "tile_settle", "tile_op_match",
               "tile_w", "tile_h"}
    assert {r["id"] for r in spec.rows() if spec.bench_of(r) == "tile"} == at_tile
    assert not [r["id"] for r in spec.rows() if r["id"].startswith("chain_")]
    assert {r["id"] for r in spec.bench_rows("lna")} == set() and {r["id"] for r in spec.bench_rows("buffer")} == set()
    assert {spec.bench_of(r) for r in spec.rows("vref")} == {"vref"} and spec.bench_of(spec.row("gm_tempvar")) == "bias"
    bad = tmp_path / "spec.yaml"
    bad.write_text(spec.SPEC.read_text().replace("    bench: tile\n", "    bench: nobench\n", 1))
    with pytest.raises(ZfError, match="bench 'nobench' is no block of the table"):
        spec.load(bad)


def test_a_worst_point_off_the_table_is_refused(tmp_path):
    from zf.errors import ZfError
    bad = tmp_path / "spec.yaml"
    bad.write_text(SMALL.read_text().replace("  kind: max", "  kind: max\n  worst: [[xx, 27, 1.2]]", 1))
    with pytest.raises(ZfError, match="worst point"):
        spec.load(bad)


KINDS = Path(__file__).parent / "cases" / "unmet" / "kinds.yaml"


def _kinds_rows(without_ss_min=False):
    vals = {"k_max": (8.0, "dB"), "k_min": (7.0, "dB"), "k_range": (0.6, "V"), "k_absmax": (2.0, "%")}
    return [{"param": rid, "corner": c, "temp": 27, "vdd": 1.2, "value": v, "unit": u}
            for rid, (v, u) in vals.items() for c in ("tt", "ss") if not (without_ss_min and rid == "k_min" and c == "ss")]


@pytest.mark.parametrize("short", [False, True])
def test_check_holds_every_point_the_conditions_ask_for(tmp_path, short):
    """A row measured at one of its two points: a full run fails the check; a short bench (which says so
    in its results) passes what it measured and prints the other point as not measured, never met."""
    (tmp_path / "blk.json").write_text(json.dumps({"short": short, "rows": _kinds_rows(without_ss_min=True)}))
    assert spec.check("blk", tmp_path, spec_path=KINDS) is short
    out = json.loads((tmp_path / "blk_check.json").read_text())
    nm = [r for r in out["rows"] if r.get("note") == "not measured"]
    assert [(r["param"], r["points"]) for r in nm] == [("k_min", [["ss", 27.0, 1.2]])]
    (tmp_path / "blk.json").write_text(json.dumps({"short": short, "rows": _kinds_rows()}))
    assert spec.check("blk", tmp_path, spec_path=KINDS)


def test_rows_ask_the_whole_table_unless_they_say_why():
    d = spec.load()
    whole = len(d["corners"]) * len(d["temps_c"]) * len(d["supply_v"])
    for r in d["rows"]:
        pts = spec.required_points(r, d)
        if pts is None or len(pts) < whole:
            assert len(r.get("conditions_why", "").split()) >= 5, r["id"]
    # the rows once narrowed ask every corner, temperature and supply
    for rid in ("gm_tempvar", "startup", "s21_b1", "s21_b2", "nf_b1", "nf_b2", "s11_b1", "s11_b2", "s12", "iip3_b1",
                "lna_mu_min", "buf_s22_b1", "buf_s22_b2", "tile_idd", "tile_settle", "tile_op_match"):
        assert len(spec.required_points(spec.row(rid), d)) == whole, rid


def test_another_benchs_figures_are_characterisation(tmp_path):
    """A row held by the tile's bench, measured by the LNA's own: `zf check lna` prints it with its margin as
    characterisation and passes whatever it holds (a value just past the limit, on either side of the
    limit's sense); `zf check tile` with the same value fails."""
    lim_nf, lim_s21 = spec.row("nf_b1")["limit"], spec.row("s21_b1")["limit"]
    rows = [{"param": "nf_b1", "corner": "tt", "temp": 27, "vdd": 1.2, "value": lim_nf + 0.01, "unit": "dB"},
            {"param": "s21_b1", "corner": "tt", "temp": 27, "vdd": 1.2, "value": lim_s21 - 0.01, "unit": "dB"}]
    for name in ("lna", "tile"):
        (tmp_path / f"{name}.json").write_text(json.dumps({"short": True, "rows": rows}))
    assert spec.check("lna", tmp_path) is True
    out = json.loads((tmp_path / "lna_check.json").read_text())["rows"]
    assert [(o["param"], o["pass"], o["margin"] < 0) for o in out] == [("nf_b1", True, True), ("s21_b1", True, True)]
    assert all(o["note"] == "characterisation (held by zf bench tile)" for o in out)
    assert spec.check("tile", tmp_path) is False
    out = json.loads((tmp_path / "tile_check.json").read_text())["rows"]
    assert {o["param"] for o in out if not o["pass"] and o.get("note") is None} == {"nf_b1", "s21_b1"}


@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("rid,worse,better", [("nf_b1", 4.4, 4.1), ("s21_b1", 12.5, 14.0), ("gm_tempvar", -9.0, 3.0),
                                              ("vref", 0.611, 0.6)])
def test_worst_entry_is_the_least_margin_in_either_order(rid, worse, better, order):
    """The worst-case table takes, per row, the value of least margin (the largest NF, the smallest S21, the
    largest magnitude, the one nearest a window's edge) whichever comes first, and counts the failing ones."""
    pts = [("tt", 27.0, 1.2), ("ss", 125.0, 1.08)]
    vals = (worse, better) if order == 0 else (better, worse)
    ms = [{"param": rid, "corner": c, "temp": t, "vdd": v, "value": x} for (c, t, v), x in zip(pts, vals)]
    (e,) = spec.worst_entries(ms, [spec.row(rid)])
    assert e["worst"] == worse and (e["corner"], e["temp"]) == pts[order][:2] and e["n"] == 2
    assert e["failing"] == 0 and e["margin"] == pytest.approx(spec.margin(spec.row(rid), worse))
    ms[order]["value"] = {"max": 1e3, "min": -1e3, "absmax": 1e3, "range": 1e3}[spec.row(rid)["kind"]]
    (e,) = spec.worst_entries(ms, [spec.row(rid)])
    assert e["failing"] == 1 and e["margin"] < 0
    assert f"| {rid} |" in spec.worst_markdown([e])
