"""`zf unmet` on made-up tables and results (tests/cases/unmet/): each kind and side of a limit, one
point of several just past it, a missing point, items proved or not, a row out of reach, and the
worst figure whichever order the measurements come in."""
import json
import math
from pathlib import Path

import pytest
import yaml

from zf.errors import ZfError
from zf.signoff import spec, unmet

from patched import as_repository

CASES = Path(__file__).parent / "cases" / "unmet"
KINDS = CASES / "kinds.yaml"
ITEMS = CASES / "deliverables.yaml"
POINTS = [("tt", 27, 1.2), ("ss", 27, 1.2)]
# a value well inside each row's limit, and the value just past / just inside it (a nudge of 1e-3 of the
# limit): (row, inside, just past, just inside)
CASES_BY_KIND = [
    ("k_max", 8.0, 10.01, 9.99),
    ("k_min", 7.0, 4.995, 5.005),
    ("k_range", 0.6, 0.4995, 0.5005),        # the low side
    ("k_range", 0.6, 0.7005, 0.6995),        # the high side
    ("k_absmax", 2.0, 10.01, 9.99),          # positive
    ("k_absmax", -2.0, -10.01, -9.99),       # negative
]
UNIT = {"k_max": "dB", "k_min": "dB", "k_range": "V", "k_absmax": "%"}
INSIDE = {"k_max": 8.0, "k_min": 7.0, "k_range": 0.6, "k_absmax": 2.0}


def _m(rid, point, value):
    c, t, v = point
    return {"param": rid, "corner": c, "temp": t, "vdd": v, "value": value, "unit": UNIT[rid]}


def _build(tmp_path, rows, record=None, extra=None, short=False):
    b = tmp_path / "build"
    (b / "results").mkdir(parents=True)
    (b / "results" / "blk.json").write_text(json.dumps({"short": short, "rows": rows}))
    for name, text in (extra or {}).items():
        (b / "results" / name).write_text(text)
    if record is not None:
        (b / unmet.TEST_RECORD).write_text(json.dumps(record))
    return b


def _all_inside(leave_out=None):
    return [_m(rid, p, v) for rid, v in INSIDE.items() for p in POINTS if (rid, p) != leave_out]


def _rows(b, spec_path=KINDS):
    return [e for e in unmet.collect(b, spec_path, ITEMS) if e["kind"] != "item"]


def test_all_inside_leaves_the_list_empty(tmp_path):
    b = _build(tmp_path, _all_inside(), record={"tests/x.py::test_a": "passed", "tests/x.py::test_b[p]": "passed"},
               extra={"thing_signoff.json": json.dumps({"pass": True})})
    assert unmet.collect(b, KINDS, ITEMS) == []


@pytest.mark.parametrize("point", POINTS)
@pytest.mark.parametrize("rid,inside,past,just_in", CASES_BY_KIND)
def test_one_point_just_past_lists_exactly_that_row(tmp_path, rid, inside, past, just_in, point):
    """One row at one point just past its limit, the other point and every other row inside: exactly that
    row is listed, with that value and point; just inside, nothing is."""
    rows = _all_inside(leave_out=(rid, point)) + [_m(rid, point, past)]
    got = _rows(_build(tmp_path / "past", rows))
    assert [e["id"] for e in got] == [rid]
    assert got[0]["value"] == past and got[0]["where"].startswith(f"corner={point[0]}") and got[0]["margin"] < 0
    rows = _all_inside(leave_out=(rid, point)) + [_m(rid, point, just_in)]
    assert _rows(_build(tmp_path / "inside", rows)) == []


@pytest.mark.parametrize("point", POINTS)
def test_a_missing_point_is_not_measured_never_met(tmp_path, point):
    got = _rows(_build(tmp_path, _all_inside(leave_out=("k_min", point)), short=True))
    assert [e["id"] for e in got] == ["k_min"]
    assert got[0]["missing"] == 1 and "not measured at 1 of 2 points" in got[0]["what"]
    assert "/".join(str(x) for x in point) in got[0]["what"].replace(".0", "")


def test_a_block_without_results_has_every_row_not_measured(tmp_path):
    b = tmp_path / "build"
    (b / "results").mkdir(parents=True)
    got = _rows(b)
    assert sorted(e["id"] for e in got) == sorted(INSIDE) and all("no results" in e["what"] for e in got)


@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("rid,bad,worse", [("k_max", 11.0, 13.0), ("k_min", 4.0, 2.0), ("k_absmax", -11.0, 14.0),
                                           ("k_range", 0.45, 0.3)])
def test_the_listed_value_is_the_worst_in_either_order(tmp_path, rid, bad, worse, order):
    """Two points fail by different amounts: the entry shows the worse one (least margin), whichever comes
    first; a min taken for a max (or the reverse) would show the other."""
    vals = (bad, worse) if order == 0 else (worse, bad)
    rows = [_m(r, p, v) for r, v in INSIDE.items() for p in POINTS if r != rid]
    rows += [_m(rid, p, v) for p, v in zip(POINTS, vals)]
    (e,) = _rows(_build(tmp_path, rows))
    assert e["value"] == worse and "fails at 2 of 2" in e["what"]


def test_post_layout_failures_count_too(tmp_path):
    post = [_m("k_max", POINTS[0], 10.5)]
    b = _build(tmp_path, _all_inside(), extra={"blk_post.json": json.dumps({"rows": post})})
    (e,) = _rows(b)
    assert e["id"] == "k_max" and e["where"].startswith("post-layout") and "1 post-layout" in e["what"]


@pytest.mark.parametrize("record,listed", [
    ({"tests/x.py::test_a": "passed", "tests/x.py::test_b[p]": "passed"}, []),
    ({"tests/x.py::test_a": "passed", "tests/x.py::test_b[p]": "failed"}, ["by_test"]),   # one of two fails
    ({"tests/x.py::test_a": "failed", "tests/x.py::test_b[p]": "passed"}, ["by_test"]),
    ({"tests/x.py::test_a": "passed"}, ["by_test"]),                                       # one not run
    ({}, ["by_test"]),
])
def test_an_item_is_built_only_when_every_proof_passed_in_this_build(tmp_path, record, listed):
    b = _build(tmp_path, _all_inside(), record=record, extra={"thing_signoff.json": json.dumps({"pass": True})})
    assert [e["id"] for e in unmet.collect(b, KINDS, ITEMS) if e["kind"] == "item"] == listed


@pytest.mark.parametrize("result,listed", [({"pass": True}, []), ({"pass": False}, ["by_result"]),
                                           ({}, ["by_result"]), (None, ["by_result"])])
def test_an_item_proved_by_a_result_file(tmp_path, result, listed):
    rec = {"tests/x.py::test_a": "passed", "tests/x.py::test_b[p]": "passed"}
    extra = {} if result is None else {"thing_signoff.json": json.dumps(result)}
    b = _build(tmp_path, _all_inside(), record=rec, extra=extra)
    assert [e["id"] for e in unmet.collect(b, KINDS, ITEMS) if e["kind"] == "item"] == listed


def test_a_row_out_of_reach_stays_with_its_best_figure(tmp_path):
    t = yaml.safe_load(KINDS.read_text())
    t["rows"][0]["out_of_reach"] = {"doc": "docs/made_up.md#three-attempts", "best": 10.4}
    sp = tmp_path / "spec.yaml"
    sp.write_text(yaml.safe_dump(t))
    got = _rows(_build(tmp_path, _all_inside()), sp)
    assert [(e["kind"], e["id"], e["value"]) for e in got] == [("out_of_reach", "k_max", 10.4)]
    assert got[0]["margin"] == pytest.approx(-0.4)
    t["rows"][0]["out_of_reach"] = {"best": 10.4}                      # no docs section: refused
    sp.write_text(yaml.safe_dump(t))
    with pytest.raises(ZfError, match="out_of_reach needs doc"):
        spec.load(sp)


def test_a_narrowed_row_must_say_why(tmp_path):
    t = yaml.safe_load(KINDS.read_text())
    del t["rows"][1]["conditions_why"]
    sp = tmp_path / "spec.yaml"
    sp.write_text(yaml.safe_dump(t))
    with pytest.raises(ZfError, match="k_min is defined at fewer points"):
        spec.load(sp)


def test_a_span_covers_the_points_inside_it():
    r = {"id": "x", "conditions": {"corners": ["tt"], "temps": "all", "vdd": [1.2]}}
    d = {"corners": ["tt"], "temps_c": [-40, 27, 125], "supply_v": [1.2]}
    sweep = [{"param": "x", "corner": "tt", "temp": "-40..125", "vdd": 1.2, "value": 1.0}]
    assert spec.unmeasured(r, sweep, d) == []
    part = [{"param": "x", "corner": "tt", "temp": "-40..27", "vdd": 1.2, "value": 1.0}]
    assert spec.unmeasured(r, part, d) == [("tt", 125.0, 1.2)]


def test_the_cli_prints_and_writes_the_list(tmp_path, monkeypatch, capsys):
    b = _build(tmp_path, _all_inside(leave_out=("k_max", POINTS[1])) + [_m("k_max", POINTS[1], 12.0)])
    rec = tmp_path / "met.yaml"
    unmet.write_record(unmet.status(b, KINDS, ITEMS), rec)
    as_repository(tmp_path, commit=False)           # a repository where no record has landed
    entries, diffs = unmet.main(b, KINDS, ITEMS, rec)
    assert diffs == []
    out = capsys.readouterr().out
    assert "k_max" in out and "by_test" in out and "by_result" in out
    saved = json.loads((b / "results" / "unmet.json").read_text())["rows"]
    assert [e["id"] for e in saved] == [e["id"] for e in entries] == ["k_max", "by_test", "by_result"]
    assert all({"kind", "id", "what"} <= set(e) for e in saved)
    assert {"value", "where", "limit", "requested", "margin"} <= set(saved[0])
    assert not math.isnan(saved[0]["margin"])


def test_a_row_counts_only_its_own_benchs_figures(tmp_path):
    """k_max held by bench `pins` (its `bench`): the figures of its block's own bench (blk.json) are
    characterisation: one far past the limit lists nothing once pins.json holds the row inside it, and the
    row's points that pins.json lacks are not measured whatever blk.json holds; a figure just past the limit
    in pins.json (or in pins_post.json) lists it."""
    table = yaml.safe_load(KINDS.read_text())
    table["rows"][0]["bench"] = "pins"
    table["rows"].append({"id": "k_pin", "block": "pins", "param": "a second block's row", "unit": "dB",
                          "kind": "max", "requested": 10, "limit": 10, "conditions": {}, "conditions_why":
                          "one figure for the test, at no point"})
    sp = tmp_path / "kinds_bench.yaml"
    sp.write_text(yaml.safe_dump(table))
    blk = [m for m in _all_inside() if m["param"] != "k_max"] + [_m("k_max", p, 50.0) for p in POINTS]
    pin_row = {"param": "k_pin", "value": 1.0, "unit": "dB"}
    inside = [pin_row] + [_m("k_max", p, 8.0) for p in POINTS]
    b = _build(tmp_path / "a", blk, extra={"pins.json": json.dumps({"rows": inside})})
    assert _rows(b, sp) == []
    b = _build(tmp_path / "b", blk, extra={"pins.json": json.dumps({"rows": [pin_row, _m("k_max", POINTS[0], 8.0)]})})
    (e,) = _rows(b, sp)
    assert e["id"] == "k_max" and "not measured at 1 of 2" in e["what"] and "fails" not in e["what"]
    for name, rows in (("pins.json", [pin_row, _m("k_max", POINTS[0], 8.0), _m("k_max", POINTS[1], 10.01)]),
                       ("pins_post.json", [_m("k_max", POINTS[1], 10.01)])):
        extra = {"pins.json": json.dumps({"rows": inside}), name: json.dumps({"rows": rows})}
        (e,) = _rows(_build(tmp_path / name, blk, extra=extra), sp)
        assert e["id"] == "k_max" and e["value"] == 10.01 and "fails at 1 of" in e["what"]
