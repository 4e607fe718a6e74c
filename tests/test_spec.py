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
    _write(tmp_path, "tile", [_row("tile_w", 950, "um")])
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
    """A short bench runs typical plus each of its rows' known worst points, as the table states them."""
    from zf.bench import fanout
    for block in ("lna", "buffer", "tile"):
        pts = fanout.short_points(block)
        assert pts[0] == fanout.TYPICAL and len(set(pts)) == len(pts)
        for r in spec.rows(block):
            for c, t, v in r.get("worst") or []:
                assert (c, float(t), float(v)) in pts, (block, r["id"])
    # the post-layout re-bench and `zf bench lna --short` run the same set
    assert fanout.points(short=True) == list(fanout.short_points("lna"))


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
    for rid in ("gm_tempvar", "startup", "chain_s21_b1", "chain_s21_b2", "chain_nf_b1", "chain_nf_b2", "chain_s11",
                "chain_s22", "chain_s12", "chain_iip3_b1", "tile_idd", "tile_settle", "tile_op_match"):
        assert len(spec.required_points(spec.row(rid), d)) == whole, rid
