"""The record of what the design meets only moves forward: `zf unmet` holds the record spec/met.yaml to every
version of it committed before (the records landed: git history), and refuses one that loses what any of them
holds, naming the row or item, the point and the commit; `zf unmet --record` writes no such record.

- unit cases on made-up records (the table and checklist of tests/cases/unmet/): each kind of loss (a met
  row failing at one of its two points, a point no longer measured, a row failing somewhere failing elsewhere
  too, a post-layout or Monte Carlo failure only, an item no longer built, a row or item taken out) refused;
  each kind of gain accepted; several landed records with one holding the loss, in both orders;
- the case ../shared/cases/c-record-ratchet (a committed copy in tests/fixtures/c-record-ratchet, held to the
  same bytes), run with the product's own command on a copy of the tree made a repository: landed.yaml
  committed, then lost.yaml committed over it (a landing that also re-records) is refused, naming
  buf_s22_b1 at ss/125/1.32; gained.yaml and landed.yaml over landed.yaml are accepted;
- `zf unmet --record` on a build that loses writes nothing and exits 1; on a build that gains it writes;
- the landed records that cannot be read stop the command (exit 2): no repository, a shallow clone, no git,
  a garbled committed version;
- the committed record against the history of this repository: every committed version read, none lost.
"""
import json
from pathlib import Path

import pytest
import yaml

from zf import REPO
from zf.errors import ZfError
from zf.signoff import unmet

from patched import as_repository, copy_tree, git, zf
from test_met_record import PROOFS, SIGNOFF, _cli, _met_build, _record
from test_unmet import INSIDE, ITEMS, KINDS, POINTS, _all_inside, _build, _m

CASE = "c-record-ratchet"
FIXTURE = Path(__file__).parent / "fixtures" / CASE
SHARED_CASE = REPO.parent / "shared" / "cases" / CASE
CASE_FILES = ("README.md", "landed.yaml", "lost.yaml", "gained.yaml")
P0, P1 = ("/".join(f"{x:g}" if not isinstance(x, str) else x for x in p) for p in POINTS)   # tt/27/1.2, ss/27/1.2


def _repo(folder: Path, rel: str, versions: list[str]) -> list[str]:
    """A repository of its own in `folder` (its files as they are), each text of `versions` committed in turn
    as the file `rel`: the short commits, oldest first."""
    as_repository(folder, commit=False)
    out = []
    for i, text in enumerate(versions):
        (folder / rel).parent.mkdir(parents=True, exist_ok=True)
        (folder / rel).write_text(text)
        git(folder, "add", "-A")
        git(folder, "commit", "-q", "-m", f"version {i}")
        out.append(git(folder, "rev-parse", "--short", "HEAD"))
    return out


def _rec(rows: dict | None = None, items: dict | None = None) -> dict:
    """A made-up record: every row of the made-up table met, every item built, but for `rows` and `items`
    (row: (fails, missing))."""
    r = {rid: {"fails": [], "missing": []} for rid in INSIDE}
    r.update({rid: {"fails": list(f), "missing": list(m)} for rid, (f, m) in (rows or {}).items()})
    it = {"by_test": True, "by_result": True}
    it.update(items or {})
    return {"rows": r, "items": it, "made": ""}


def _losses(old, new) -> list[tuple]:
    return [(d["kind"], d["id"], d["met_there"], d["lost"]) for d in unmet.lost_against(old, new)]


# ------------------------------------------------------------------ what is lost, what is gained
@pytest.mark.parametrize("point", [P0, P1])
@pytest.mark.parametrize("rid", sorted(INSIDE))
def test_a_met_row_failing_or_unmeasured_at_one_point_is_refused(rid, point):
    assert _losses(_rec(), _rec({rid: ([point], [])})) == [("row", rid, True, [f"fails at {point}"])]
    assert _losses(_rec(), _rec({rid: ([], [point])})) == [("row", rid, True, [f"not measured at {point}"])]
    for kind in ("post", "mismatch"):   # a failure after layout or under mismatch alone
        assert _losses(_rec(), _rec({rid: ([f"{kind} {point}"], [])})) == \
            [("row", rid, True, [f"fails at {kind} {point}"])]


@pytest.mark.parametrize("first,second", [(P0, P1), (P1, P0)])
def test_a_row_failing_at_one_point_failing_at_another_too_is_refused(first, second):
    old = _rec({"k_min": ([first], [])})
    assert _losses(old, _rec({"k_min": ([first, second], [])})) == [("row", "k_min", False, [f"fails at {second}"])]
    assert _losses(old, _rec({"k_min": ([second, first], [])})) == [("row", "k_min", False, [f"fails at {second}"])]
    assert _losses(old, _rec({"k_min": ([], [first])})) == [("row", "k_min", False, [f"not measured at {first}"])]
    # the nominal figure failing where only the post-layout or Monte Carlo one failed is a failure of its own
    for kind in ("post", "mismatch"):
        assert _losses(_rec({"k_min": ([f"{kind} {first}"], [])}), _rec({"k_min": ([first], [])})) == \
            [("row", "k_min", False, [f"fails at {first}"])]


def test_gains_are_accepted():
    """A failure gone, a gap measured (passing or failing), an item built, a row or item new: nothing lost."""
    assert _losses(_rec({"k_max": ([P0], [P1])}), _rec()) == []
    assert _losses(_rec({"k_max": ([], [P1])}), _rec({"k_max": ([P1], [])})) == []
    assert _losses(_rec({"k_max": ([], [P1])}), _rec({"k_max": ([f"post {P1}"], [])})) == []
    assert _losses(_rec(items={"by_test": False}), _rec()) == []
    old = _rec()
    del old["rows"]["k_range"], old["items"]["by_result"]
    assert _losses(old, _rec({"k_range": ([P0], [P1])}, {"by_result": False})) == []
    assert _losses(_rec(), _rec()) == []


def test_an_item_no_longer_built_and_a_row_or_item_taken_out_are_refused():
    assert _losses(_rec(), _rec(items={"by_result": False})) == \
        [("item", "by_result", True, ["built there, not built here"])]
    new = _rec()
    del new["rows"]["k_absmax"], new["items"]["by_test"]
    assert _losses(_rec(), new) == [("row", "k_absmax", True, ["no longer in the record (taken out of the table)"]),
                                    ("item", "by_test", True, ["no longer in the record (taken out of the "
                                                               "checklist)"])]
    old = _rec({"k_max": ([P0], [])}, {"by_test": False})      # taken out while not met or built: still lost
    assert [d[:3] for d in _losses(old, new | {"rows": {**new["rows"], "k_max": {"fails": [P0], "missing": []}}})] \
        == [("row", "k_absmax", True), ("item", "by_test", False)]


@pytest.mark.parametrize("order", [0, 1])
def test_one_landed_record_of_several_holding_the_loss_is_named(order):
    """Three records landed; only one of them (newest or oldest) has k_max met at P1: a record failing there
    is refused at that commit; each loss is named once, at the newest record holding it."""
    met_at_p1 = ("met", _rec({"k_max": ([P0], [])}))
    others = [("fail1", _rec({"k_max": ([P0, P1], [])})), ("fail2", _rec({"k_max": ([P0, P1], [])}))]
    landed = [met_at_p1] + others if order == 0 else others + [met_at_p1]
    new = _rec({"k_max": ([P0, P1], [])})
    (d,) = unmet.forward(new, landed)
    assert (d["commit"], d["id"], d["lost"], d["met_there"]) == ("met", "k_max", [f"fails at {P1}"], False)
    assert unmet.forward(_rec({"k_max": ([P0], [])}), landed) == []
    both = unmet.forward(_rec({"k_max": ([P0, P1], []), "k_min": ([P0], [])}), [("a", _rec()), ("b", _rec())])
    assert [(d["commit"], d["id"], d["lost"]) for d in both] == [("a", "k_max", [f"fails at {P0}", f"fails at {P1}"]),
                                                                 ("a", "k_min", [f"fails at {P0}"])]


# ------------------------------------------------------------------ the case, through the product's command
def test_case_fixture_is_the_shared_case():
    for name in CASE_FILES:
        assert (SHARED_CASE / name).is_file(), f"the case is not beside the repository: {SHARED_CASE / name}"
        assert (FIXTURE / name).read_bytes() == (SHARED_CASE / name).read_bytes(), name


def test_case_c_record_ratchet(tmp_path):
    """A copy of the tree made a repository with landed.yaml committed as spec/met.yaml, then each of the case's
    records committed over it (a landing that also re-records; each over landed.yaml alone), and the copy's
    own `zf unmet` on an
    empty build: lost.yaml refused, naming buf_s22_b1 failing at ss/125/1.32 against the commit of landed.yaml
    and nothing else; gained.yaml and landed.yaml accepted. (The empty build differs from every record:
    the command exits 1 on that whatever the history holds; the refusal is read from what it wrote.)"""
    tree = copy_tree(tmp_path / "tree")
    text = {n: (FIXTURE / f"{n}.yaml").read_text() for n in ("landed", "lost", "gained")}
    (c_landed,) = _repo(tree, "spec/met.yaml", [text["landed"]])
    for name, refused in (("lost", [("buf_s22_b1", True, ["fails at ss/125/1.32"])]), ("gained", []),
                          ("landed", [])):
        (tree / "spec" / "met.yaml").write_text(text[name])
        git(tree, "commit", "-q", "-am", f"the record {name}", "--allow-empty")
        p = zf(tree, "unmet")
        assert p.returncode == 1, p.stdout[-3000:] + p.stderr[-3000:]
        got = json.loads((tree / "build" / "results" / "unmet.json").read_text())["record"]["landed"]
        assert [(d["id"], d["met_there"], d["lost"]) for d in got["refused"]] == refused, name
        assert got["commits"][-1] == c_landed and len(got["commits"]) == (1 if name == "landed" else 2), \
            (name, got["commits"])
        if refused:
            assert all(d["commit"] == c_landed for d in got["refused"])
            assert (f"  REFUSED row buf_s22_b1: met in the record landed at {c_landed}, missed in this one: "
                    f"fails at ss/125/1.32") in p.stdout.splitlines()
        else:
            assert "REFUSED" not in p.stdout and "loses nothing they hold" in p.stdout
        git(tree, "reset", "-q", "--hard", "HEAD~1")       # each record over landed.yaml alone


# ------------------------------------------------------------------ zf unmet --record
def test_record_writes_nothing_that_loses(tmp_path, monkeypatch, capsys):
    """The record of an all-met build committed in a repository of its own; `zf unmet --record` on a build
    just past one limit at one point exits 1, names the row and point, and leaves the record's bytes as they
    were; on a build that only gains (the record committed with a failure the build no longer has) it
    writes."""
    b = _met_build(tmp_path)
    repo = tmp_path / "repo"
    repo.mkdir()
    rec = _record(repo, b)
    (commit,) = _repo(repo, "met.yaml", [rec.read_text()])
    before = rec.read_bytes()
    past = _build(tmp_path / "past", _all_inside(leave_out=("k_max", POINTS[1])) + [_m("k_max", POINTS[1], 10.01)],
                  record=PROOFS, extra=SIGNOFF)
    assert _cli(monkeypatch, past, rec, "--record") == 1
    out = capsys.readouterr().out
    assert f"  REFUSED row k_max: met in the record landed at {commit}, missed in this one: fails at {P1}" in out
    assert "is not written" in out and rec.read_bytes() == before
    saved = json.loads((past / "results" / "unmet.json").read_text())["refused"]
    assert [(d["id"], d["lost"]) for d in saved] == [("k_max", [f"fails at {P1}"])]
    # the committed record fails at P1; a build meeting it there only gains: written
    unmet.write_record(unmet.status(past, KINDS, ITEMS), rec)
    git(repo, "commit", "-q", "-am", "the record failing at P1")
    assert _cli(monkeypatch, b, rec, "--record") == 0
    assert yaml.safe_load(rec.read_text())["rows"]["k_max"] == "met"
    # ... and the committed record that once held k_max met refuses the build past it again
    git(repo, "commit", "-q", "-am", "met again")
    assert _cli(monkeypatch, past, rec, "--record") == 1


def test_holding_refuses_a_committed_record_that_loses(tmp_path, monkeypatch, capsys):
    """`zf unmet` holds the record file as committed now against the versions before it: a record re-written
    from a build that loses, then committed, agrees with that build and is still refused (exit 1)."""
    b = _met_build(tmp_path)
    repo = tmp_path / "repo"
    repo.mkdir()
    rec = _record(repo, b)
    (c0,) = _repo(repo, "met.yaml", [rec.read_text()])
    past = _build(tmp_path / "past", _all_inside(leave_out=("k_min", POINTS[0])) + [_m("k_min", POINTS[0], 4.995)],
                  record=PROOFS, extra=SIGNOFF)
    unmet.write_record(unmet.status(past, KINDS, ITEMS), rec)
    git(repo, "commit", "-q", "-am", "re-recorded")
    assert _cli(monkeypatch, past, rec) == 1
    out = capsys.readouterr().out
    assert "this build meets and misses what it records" in out
    assert f"  REFUSED row k_min: met in the record landed at {c0}, missed in this one: fails at {P0}" in out
    rec_json = json.loads((past / "results" / "unmet.json").read_text())["record"]
    assert rec_json["differences"] == [] and [d["id"] for d in rec_json["landed"]["refused"]] == ["k_min"]
    assert _cli(monkeypatch, b, rec) == 1       # the met build against the refused record: gained, and refused


# ------------------------------------------------------------------ landed records that cannot be read
def _stops(monkeypatch, capsys, tmp_path, rec, msg):
    with pytest.raises(ZfError, match=msg):
        unmet.landed_records(rec)
    b = _met_build(tmp_path / "b")
    assert _cli(monkeypatch, b, rec, repository=False) == 2
    assert capsys.readouterr().err.startswith(f"zf: error: {rec}")
    assert json.loads((b / "results" / "unmet.json").read_text())["record"] is None
    assert _cli(monkeypatch, b, rec, "--record", repository=False) == 2


def test_no_repository_stops_the_command(tmp_path, monkeypatch, capsys):
    outside = tmp_path / "outside"
    outside.mkdir()
    rec = _record(outside, _met_build(tmp_path))
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path))
    _stops(monkeypatch, capsys, tmp_path, rec, "cannot be read: `git rev-parse")


def test_a_shallow_clone_stops_the_command(tmp_path, monkeypatch, capsys):
    src = tmp_path / "src"
    src.mkdir()
    rec = _record(src, _met_build(tmp_path))
    _repo(src, "met.yaml", [rec.read_text(), rec.read_text() + "# again\n"])
    git(tmp_path, "clone", "-q", "--depth", "1", f"file://{src}", "shallow")
    _stops(monkeypatch, capsys, tmp_path, tmp_path / "shallow" / "met.yaml", "shallow")


def test_no_git_stops_the_command(tmp_path, monkeypatch, capsys):
    rec = _record(tmp_path, _met_build(tmp_path))
    empty = tmp_path / "nobin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    _stops(monkeypatch, capsys, tmp_path, rec, "git does not run")


@pytest.mark.parametrize("garbled,msg", [("rows: [unclosed\n", "not YAML"), ("- a list\n", "want a mapping"),
                                         ("rows: {k_max: mett}\nitems: {}\n", "row k_max: 'mett'")])
def test_a_garbled_committed_version_stops_the_command(tmp_path, monkeypatch, capsys, garbled, msg):
    """A version of the record committed garbled cannot be judged: the command stops, naming its commit,
    whatever the file holds now."""
    repo = tmp_path / "repo"
    repo.mkdir()
    rec = _record(repo, _met_build(tmp_path))
    good = rec.read_text()
    commits = _repo(repo, "met.yaml", [good, garbled, good])
    _stops(monkeypatch, capsys, tmp_path, rec, f"at commit {commits[1]}: {msg}")


# ------------------------------------------------------------------ this repository
def test_the_committed_record_loses_nothing_landed_before_it():
    """spec/met.yaml is tracked; every commit of this repository that wrote it (git rev-list) is read as a
    landed record, and the record as it is loses nothing any of them holds."""
    git(REPO, "ls-files", "--error-unmatch", "spec/met.yaml")
    commits = git(REPO, "rev-list", "HEAD", "--", "spec/met.yaml").split()
    landed = unmet.landed_records(unmet.RECORD)
    assert len(commits) >= 1 and [c for c, _ in landed] == [git(REPO, "rev-parse", "--short", c) for c in commits]
    assert unmet.forward(unmet.load_record(unmet.RECORD), landed) == []
