"""The record of what the design meets (spec/met.yaml) and `zf unmet` holding a build to it, on made-up
tables and results (tests/cases/unmet/): a row met in the record and missed at one point of several, at
each kind and side of a limit (just past and just inside), a point no longer measured, a post-layout and a
Monte Carlo figure, a row that already fails somewhere failing somewhere else too, failures and items gained,
the command's exit codes, and a record that is missing, garbled or names other rows than the table."""
import json
from pathlib import Path

import pytest
import yaml

from zf import cli
from zf.errors import ZfError
from zf.signoff import unmet

from patched import as_repository
from test_unmet import CASES_BY_KIND, INSIDE, ITEMS, KINDS, POINTS, _all_inside, _build, _m

PROOFS = {"tests/x.py::test_a": "passed", "tests/x.py::test_b[p]": "passed"}
SIGNOFF = {"thing_signoff.json": json.dumps({"pass": True})}


def _record(tmp_path, b, spec_path=KINDS) -> Path:
    """The record written from build `b` (what `zf unmet --record` writes)."""
    rec = tmp_path / "met.yaml"
    unmet.write_record(unmet.status(b, spec_path, ITEMS), rec)
    return rec


def _held(b, rec, spec_path=KINDS) -> list[dict]:
    return unmet.held(unmet.status(b, spec_path, ITEMS), unmet.load_record(rec, spec_path, ITEMS))


def _met_build(tmp_path):
    return _build(tmp_path / "rec", _all_inside(), record=PROOFS, extra=SIGNOFF)


def test_a_build_agrees_with_the_record_written_from_it(tmp_path):
    """The record of an all-met build says met and built everywhere, and holds that build with no
    difference; so does the record of a build that fails and lacks points, held to that build."""
    b = _met_build(tmp_path)
    rec = _record(tmp_path, b)
    d = yaml.safe_load(rec.read_text())
    assert d["rows"] == {r: "met" for r in INSIDE} and d["items"] == {"by_test": "built", "by_result": "built"}
    assert _held(b, rec) == []
    rows = _all_inside(leave_out=("k_min", POINTS[0])) + [_m("k_max", POINTS[1], 12.0)]
    b2 = _build(tmp_path / "b2", [m for m in rows if not (m["param"] == "k_max" and m["corner"] == "ss"
                                                             and m["value"] == 8.0)])
    rec2 = _record(tmp_path / "b2", b2)
    d2 = yaml.safe_load(rec2.read_text())
    assert d2["rows"]["k_max"] == {"fails": ["ss/27/1.2"]} and d2["rows"]["k_min"] == {"missing": ["tt/27/1.2"]}
    assert d2["items"] == {"by_test": "not built", "by_result": "not built"}
    assert _held(b2, rec2) == []


@pytest.mark.parametrize("point", POINTS)
@pytest.mark.parametrize("rid,inside,past,just_in", CASES_BY_KIND)
def test_a_met_row_just_past_at_one_point_is_lost(tmp_path, rid, inside, past, just_in, point):
    """One row the record holds as met, just past its limit at one of its two points, every other row and
    point inside: exactly that row is lost, met in the record, failing at that point with that value;
    just inside, nothing differs."""
    rec = _record(tmp_path, _met_build(tmp_path))
    rows = _all_inside(leave_out=(rid, point)) + [_m(rid, point, past)]
    (d,) = _held(_build(tmp_path / "past", rows, record=PROOFS, extra=SIGNOFF), rec)
    c, t, v = point
    assert d["id"] == rid and d["met_in_record"] and d["gained"] == []
    assert d["lost"] == [f"fails at {c}/{t:g}/{v:g} ({past:.4g})"]
    rows = _all_inside(leave_out=(rid, point)) + [_m(rid, point, just_in)]
    assert _held(_build(tmp_path / "inside", rows, record=PROOFS, extra=SIGNOFF), rec) == []


@pytest.mark.parametrize("point", POINTS)
def test_a_point_no_longer_measured_is_lost(tmp_path, point):
    rec = _record(tmp_path, _met_build(tmp_path))
    b = _build(tmp_path / "b", _all_inside(leave_out=("k_range", point)), record=PROOFS, extra=SIGNOFF, short=True)
    (d,) = _held(b, rec)
    c, t, v = point
    assert d["id"] == "k_range" and d["lost"] == [f"not measured at {c}/{t:g}/{v:g}"]


def test_results_gone_lose_every_row_measured_there(tmp_path):
    rec = _record(tmp_path, _met_build(tmp_path))
    b = tmp_path / "empty"
    (b / "results").mkdir(parents=True)
    got = {d["id"]: d for d in _held(b, rec)}
    assert set(got) == set(INSIDE) | {"by_test", "by_result"}
    assert all(len(got[r]["lost"]) == 2 and got[r]["lost"][0].startswith("not measured at") for r in INSIDE)


def test_a_post_layout_failure_of_a_met_row_is_lost(tmp_path):
    rec = _record(tmp_path, _met_build(tmp_path))
    extra = dict(SIGNOFF, **{"blk_post.json": json.dumps({"rows": [_m("k_min", POINTS[1], 4.99)]})})
    (d,) = _held(_build(tmp_path / "b", _all_inside(), record=PROOFS, extra=extra), rec)
    assert d["id"] == "k_min" and d["lost"] == ["fails at post ss/27/1.2 (4.99)"]


def test_a_monte_carlo_figure_is_a_measurement_of_its_own(tmp_path):
    """A row that must hold under mismatch at its worst point: the record of a build where its Monte Carlo
    figure fails holds that failure; the nominal figure failing at the same point as well is lost, and the
    Monte Carlo figure passing is gained."""
    t = yaml.safe_load(KINDS.read_text())
    t["rows"][0]["conditions"]["mismatch"] = "worst"
    t["rows"][0]["worst"] = [["ss", 27, 1.2]]
    sp = tmp_path / "kinds_mc.yaml"
    sp.write_text(yaml.safe_dump(t))
    mc = lambda v: dict(_m("k_max", POINTS[1], v), mismatch={"samples": 30})
    b = _build(tmp_path / "rec", _all_inside() + [mc(10.5)], record=PROOFS, extra=SIGNOFF)
    rec = _record(tmp_path, b, sp)
    assert yaml.safe_load(rec.read_text())["rows"]["k_max"] == {"fails": ["mismatch ss/27/1.2"]}
    assert _held(b, rec, sp) == []
    nominal_past = [m for m in _all_inside() if not (m["param"] == "k_max" and m["corner"] == "ss")]
    b2 = _build(tmp_path / "b2", nominal_past + [_m("k_max", POINTS[1], 10.2), mc(10.5)], record=PROOFS,
                extra=SIGNOFF)
    (d,) = _held(b2, rec, sp)
    assert d["id"] == "k_max" and not d["met_in_record"] and d["lost"] == ["fails at ss/27/1.2 (10.2)"]
    b3 = _build(tmp_path / "b3", _all_inside() + [mc(9.9)], record=PROOFS, extra=SIGNOFF)
    (d,) = _held(b3, rec, sp)
    assert d["lost"] == [] and d["gained"] == ["no longer fails at mismatch ss/27/1.2"]
    b4 = _build(tmp_path / "b4", _all_inside(), record=PROOFS, extra=SIGNOFF)
    (d,) = _held(b4, rec, sp)
    assert d["lost"] == ["not measured at mismatch ss/27/1.2"]


@pytest.mark.parametrize("order", [0, 1])
def test_a_row_failing_at_one_point_lost_at_another(tmp_path, order):
    """A row the record holds failing at one point: failing at the other too is lost (that point only),
    whichever point comes first in the results; failing only at the other is lost there and gained at the
    first; passing at both is gained only."""
    base = [m for m in _all_inside() if m["param"] != "k_min"]
    both = [_m("k_min", POINTS[0], 4.0), _m("k_min", POINTS[1], 4.5)]
    b = _build(tmp_path / "rec", base + [both[0], _m("k_min", POINTS[1], 7.0)], record=PROOFS, extra=SIGNOFF)
    rec = _record(tmp_path, b)
    (d,) = _held(_build(tmp_path / "b", base + (both if order == 0 else both[::-1]), record=PROOFS,
                        extra=SIGNOFF), rec)
    assert d["id"] == "k_min" and not d["met_in_record"]
    assert d["lost"] == ["fails at ss/27/1.2 (4.5)"] and d["gained"] == []
    (d,) = _held(_build(tmp_path / "c", base + [_m("k_min", POINTS[0], 7.0), both[1]], record=PROOFS,
                        extra=SIGNOFF), rec)
    assert d["lost"] == ["fails at ss/27/1.2 (4.5)"] and d["gained"] == ["no longer fails at tt/27/1.2"]
    (d,) = _held(_build(tmp_path / "d", _all_inside(), record=PROOFS, extra=SIGNOFF), rec)
    assert d["lost"] == [] and d["gained"] == ["no longer fails at tt/27/1.2"]


def test_a_point_the_record_did_not_measure_is_gained_whatever_it_reads(tmp_path):
    """A point the record has not measured, measured now: failing or passing, the record is out of date
    there (gained, measured now), and nothing is lost; a post-layout figure failing at it likewise."""
    rec = _record(tmp_path, _build(tmp_path / "rec", _all_inside(leave_out=("k_max", POINTS[1])), record=PROOFS,
                                   extra=SIGNOFF))
    for v in (12.0, 8.0):
        (d,) = _held(_build(tmp_path / f"b{v:g}", _all_inside(leave_out=("k_max", POINTS[1])) +
                            [_m("k_max", POINTS[1], v)], record=PROOFS, extra=SIGNOFF), rec)
        assert d["id"] == "k_max" and d["lost"] == [] and d["gained"] == ["measured now at ss/27/1.2"]
    extra = dict(SIGNOFF, **{"blk_post.json": json.dumps({"rows": [_m("k_max", POINTS[1], 12.0)]})})
    assert _held(_build(tmp_path / "post", _all_inside(leave_out=("k_max", POINTS[1])), record=PROOFS,
                        extra=extra), rec) == []


@pytest.mark.parametrize("key,point", [("ss/125/1.32", "ss/125/1.32"), ("post ss/125/1.32", "ss/125/1.32"),
                                       ("mismatch ff/125/1.32", "mismatch ff/125/1.32"),
                                       ("post mismatch ff/125/1.32", "mismatch ff/125/1.32"),
                                       ("tt/-40..125/1.2", "tt/-40..125/1.2"), ("once", "once")])
def test_a_measurement_is_named_by_its_point(key, point):
    assert unmet.point_of(key) == point


@pytest.mark.parametrize("order", [0, 1])
def test_measurements_sharing_a_point_share_a_key_named_with_the_worst(tmp_path, order):
    """Two measurements of one row at one point (a bench's ramps, each with its own `extra` of figures):
    one key, without the extra; failing, it shows the worse value whichever comes first; a Monte Carlo
    figure at the same point keeps a key of its own."""
    a = dict(_m("k_max", POINTS[0], 11.0), extra="ramp=1us final=0.59V")
    b = dict(_m("k_max", POINTS[0], 13.0), extra="ramp=100us final=0.60V")
    mc = dict(_m("k_max", POINTS[0], 12.0), extra="mismatch x30: worst sample", mismatch={"samples": 30})
    rows = [m for m in _all_inside() if m["param"] != "k_max"] + [_m("k_max", POINTS[1], 8.0)]
    rows += ([a, b] if order == 0 else [b, a]) + [mc]
    st = unmet.row_status(_build(tmp_path, rows) / "results", KINDS)["k_max"]
    assert st == {"fails": {"mismatch tt/27/1.2": 12.0, "tt/27/1.2": 13.0}, "missing": []}


@pytest.mark.parametrize("proofs,lost", [({"tests/x.py::test_a": "passed", "tests/x.py::test_b[p]": "failed"},
                                          "by_test"), (PROOFS, None)])
def test_an_item_built_in_the_record_and_not_now_is_lost(tmp_path, proofs, lost):
    rec = _record(tmp_path, _met_build(tmp_path))
    got = _held(_build(tmp_path / "b", _all_inside(), record=proofs, extra=SIGNOFF), rec)
    assert [(d["id"], d["lost"]) for d in got] == ([(lost, ["built in the record, not built now"])] if lost else [])


def test_an_item_built_now_and_not_in_the_record_is_gained(tmp_path):
    rec = _record(tmp_path, _build(tmp_path / "rec", _all_inside(), record=PROOFS))
    (d,) = _held(_met_build(tmp_path / "now"), rec)
    assert d["id"] == "by_result" and d["lost"] == [] and d["gained"] == ["built now, not in the record"]


MAIN = unmet.main


def _cli(monkeypatch, b, rec, *args, repository=True):
    """`zf unmet ARGS` on build `b`, the made-up table and checklist, the record `rec` (with `repository`, its
    folder made a repository of its own with no commit if it is none: no record has landed before it;
    tests/test_met_forward.py holds the records landed)."""
    if repository and not (rec.parent / ".git").exists():
        as_repository(rec.parent, commit=False)
    monkeypatch.setattr(unmet, "main", lambda write=False: MAIN(b, KINDS, ITEMS, rec, write))
    return cli.main(["unmet", *args])


def test_the_command_exits_1_on_a_difference_and_names_the_row(tmp_path, monkeypatch, capsys):
    b = _met_build(tmp_path)
    rec = tmp_path / "rec.yaml"
    assert _cli(monkeypatch, b, rec, "--record") == 0 and rec.is_file()
    assert "made: " in rec.read_text()
    assert _cli(monkeypatch, b, rec) == 0
    assert "this build meets and misses what it records" in capsys.readouterr().out
    past = _build(tmp_path / "past", _all_inside(leave_out=("k_max", POINTS[0])) + [_m("k_max", POINTS[0], 10.01)],
                  record=PROOFS, extra=SIGNOFF)
    assert _cli(monkeypatch, past, rec) == 1
    out = capsys.readouterr().out
    assert "LOST   row k_max: met in the record, missed now: fails at tt/27/1.2 (10.01)" in out
    saved = json.loads((past / "results" / "unmet.json").read_text())["record"]["differences"]
    assert [d["id"] for d in saved] == ["k_max"]
    gained = _build(tmp_path / "gained", _all_inside(), record=PROOFS)    # by_result's proof gone: lost
    assert _cli(monkeypatch, gained, rec) == 1
    assert "LOST   item by_result" in capsys.readouterr().out


GARBLED = [
    (None, "the record of what the design meets is missing"),
    ("rows: [unclosed\n", "not YAML"),
    ("- a list\n", "want a mapping 'rows'"),
    ("rows: {}\n", "want a mapping 'rows'"),
    ("rows: {k_max: met, k_min: met, k_range: met, k_absmax: mett}\nitems: {by_test: built, by_result: built}\n",
     "row k_absmax: 'mett' is neither"),
    ("rows: {k_max: met, k_min: met, k_range: met, k_absmax: {fails: ss/27/1.2}}\n"
     "items: {by_test: built, by_result: built}\n", "row k_absmax"),
    ("rows: {k_max: met, k_min: met, k_range: met, k_absmax: {}}\nitems: {by_test: built, by_result: built}\n",
     "row k_absmax"),
    ("rows: {k_max: met, k_min: met, k_range: met}\nitems: {by_test: built, by_result: built}\n",
     "row k_absmax is missing from the record"),
    ("rows: {k_max: met, k_min: met, k_range: met, k_absmax: met, k_other: met}\n"
     "items: {by_test: built, by_result: built}\n", "row k_other is not in the table"),
    ("rows: {k_max: met, k_min: met, k_range: met, k_absmax: met}\nitems: {by_test: built}\n",
     "item by_result is missing from the record"),
    ("rows: {k_max: met, k_min: met, k_range: met, k_absmax: met}\nitems: {by_test: built, by_result: yes}\n",
     "item by_result: True is neither"),
]


@pytest.mark.parametrize("text,msg", GARBLED)
def test_a_record_missing_or_garbled_stops_the_command(tmp_path, monkeypatch, capsys, text, msg):
    """No difference can be judged without the record: the command prints the list, then one line naming
    the record and the fix, and exits 2; the written list says no record was read."""
    b = _met_build(tmp_path)
    rec = tmp_path / "met.yaml"
    if text is not None:
        rec.write_text(text)
    with pytest.raises(ZfError, match=msg):
        unmet.load_record(rec, KINDS, ITEMS)
    assert _cli(monkeypatch, b, rec) == 2
    err = capsys.readouterr().err
    assert err.startswith(f"zf: error: {rec}") and "zf unmet --record" in err
    assert json.loads((b / "results" / "unmet.json").read_text())["record"] is None


def test_the_committed_record_names_every_row_and_item():
    """spec/met.yaml reads, names exactly the table's rows and the checklist's items, and was written from
    the build of `make test` (build/test-run) on a committed tree, which its `made` line names."""
    rec = unmet.load_record(unmet.RECORD)
    assert rec["made"].startswith("`zf unmet --record` on build/test-run at commit ")
    assert "uncommitted" not in rec["made"]
