"""`zf unmet`: the one list of what is not met and what is not built yet.

Three kinds of entry:
  row           a row of spec/spec.yaml whose latest results fail somewhere, or that lacks a
                measurement at a point its `conditions` ask for ("not measured", never met). A row's
                results are those of the bench that holds it (spec.bench_of: its `bench`, else its
                block): the build's results/<bench>.json and <bench>_post.json (post-layout: failures
                count, coverage is the pre-layout results'). Another bench's figures of the row (the
                LNA's own bench between 50 ohm ports) are characterisation and never count; a row
                no file of its bench measures is not measured. A row whose conditions ask for
                mismatch (`mismatch: worst`) also needs a Monte Carlo measurement at each of its worst
                points (its figure: mean +- 3 sigma or the worst sample, spec.mismatch_figure); one
                that fails is listed like any failing value, one that is missing as not measured. A
                Monte Carlo figure from fewer than two samples (or stating none) fails (spec.measured_margin).
  item          a part of the tile in spec/deliverables.yaml not built yet: an item is built only
                when its proof ran and passed in the same build (every test it names passed in the
                build's test record, tests.json, written by the test run; or the result file it
                names says pass).
  out_of_reach  a row that analysis and three recorded attempts show out of reach (its
                `out_of_reach` entry: the docs section and the best figure). It stays on the list.

The list is empty only when every row is met and every item built. It writes
<build>/results/unmet.json ({"rows": [...], "record": {...}}) and prints one table.

The record (spec/met.yaml) says, for every row of the table, where the committed design fails it and
where it is not measured in the build CI makes (`make test`: build/test-run), "met" when nowhere, and for
every item whether it is built. The list is held to it: a measurement that fails now where the record
has none failing, a point not measured now that the record has measured, an item built in the record and
not now, is lost (a row met before and missed now); a failure or a gap the record holds that this build
no longer has, or an item built now that the record lacks, is gained and the record is out of date.
Either makes `zf unmet` exit 1, naming each row and point; `zf unmet --record` writes the record from the
build. A measurement is named by where it was taken: "post" for post-layout, "mismatch" for a Monte Carlo
figure, then corner/temp/vdd.

The record only moves forward. A record re-written from a build that loses a row agrees with that build, so
the record is also held to every version of it committed before (landed_records: the git history of the
file in the repository holding it): what a landed record holds met (a point measured with no failure
there, an item built, a row or item named) and the record no longer holds is refused, named with the
newest commit holding it, and `zf unmet` exits 1; `--record` writes no record that loses. A history that
cannot be read (no repository, a shallow clone, no git, a garbled committed version) stops the command
(exit 2); a record no commit holds has no landed record.
"""
from __future__ import annotations

import json
import subprocess
from pathlib import Path

import yaml

from zf import BUILD, REPO
from zf.errors import ZfError
from zf.signoff import spec

DELIVERABLES = REPO / "spec" / "deliverables.yaml"
RECORD = REPO / "spec" / "met.yaml"
TEST_RECORD = "tests.json"      # {nodeid: "passed" | "failed" | ...}, written by the test run into the build


def _pt(p) -> str:
    return "/".join(f"{x:g}" if isinstance(x, float) else str(x) for x in p) if p else "-"


def _g(x) -> str:
    return f"{x:g}" if isinstance(x, (int, float)) and not isinstance(x, bool) else str(x)


def measurement_key(m: dict, post: bool = False) -> str:
    """Where a measurement was taken, as the record names it: 'post ' for post-layout, 'mismatch ' for a
    Monte Carlo figure, then corner/temp/vdd ('once' for a row of no PVT point). A bench's `extra` is left
    out: it carries figures of the run (a start-up's final value, which of mean + 3 sigma and the worst
    sample won), not where it was taken; measurements that share a point share its key."""
    where = "/".join(_g(m.get(k)) for k in ("corner", "temp", "vdd") if m.get(k) is not None) or "once"
    return ("post " if post else "") + (f"{spec.MISMATCH} " if m.get(spec.MISMATCH) else "") + where


def point_key(p: tuple) -> str:
    """A point a row asks for (spec.unmeasured's form) as the record names it."""
    if not p:
        return "once"
    mc = len(p) > 3 and p[3] == spec.MISMATCH
    return (f"{spec.MISMATCH} " if mc else "") + "/".join(_g(x) for x in p[:3])


def _row_state(r: dict, pre: list[dict], post: list[dict], table: dict) -> dict:
    """A row's measurements (pre-layout, then post-layout) scored, those that fail, the points missing."""
    ms = [dict(m, _post=False) for m in pre] + [dict(m, _post=True) for m in post]
    scored = [(spec.measured_margin(r, m), m) for m in ms]
    return {"scored": scored, "fails": [(g, m) for g, m in scored if g < 0],
            "missing": spec.unmeasured(r, pre, table)}


def _states(results_dir: Path, spec_path: Path) -> tuple[dict, list[dict], dict]:
    table = spec.load(spec_path)
    cache: dict[str, list | None] = {}

    def measured(name: str) -> list | None:
        if name not in cache:
            f = results_dir / f"{name}.json"
            cache[name] = spec.read_results(f)["rows"] if f.is_file() else None
        return cache[name]

    states = {}
    for r in table["rows"]:
        bench = spec.bench_of(r)
        pre_all, post_all = measured(bench), measured(f"{bench}_post") or []
        st = _row_state(r, [m for m in pre_all or [] if m["param"] == r["id"]],
                        [m for m in post_all if m["param"] == r["id"]], table)
        st["bench"], st["no_results"] = bench, pre_all is None
        states[r["id"]] = st
    return table, table["rows"], states


def row_status(results_dir: Path, spec_path: Path = spec.SPEC) -> dict:
    """Every row's failing measurements and missing points, as the record names them:
    {row id: {"fails": {key: the worst value failing there}, "missing": [key, ...]}}."""
    _, _, states = _states(results_dir, spec_path)
    out = {}
    for rid, st in states.items():
        worst: dict[str, tuple] = {}
        for g, m in st["fails"]:
            k = measurement_key(m, m["_post"])
            if k not in worst or g < worst[k][0]:
                worst[k] = (g, m.get("value"))
        out[rid] = {"fails": {k: v for k, (_, v) in sorted(worst.items())},
                    "missing": sorted({point_key(p) for p in st["missing"]})}
    return out


def row_entries(results_dir: Path, spec_path: Path = spec.SPEC) -> list[dict]:
    table, rows, states = _states(results_dir, spec_path)
    out = []
    for r in rows:
        st = states[r["id"]]
        bench = st["bench"]
        base = {"id": r["id"], "block": r["block"], "limit": r["limit"], "requested": r["requested"],
                "unit": r["unit"]}
        oor = r.get("out_of_reach")
        if oor:
            out.append({**base, "kind": "out_of_reach", "what": f"out of reach: best {oor['best']} {r['unit']} "
                        f"(analysis and three attempts: {oor['doc']})", "value": oor["best"], "where": oor["doc"],
                        "margin": spec.margin(r, float(oor["best"]))})
            continue
        scored, fails, miss = st["scored"], st["fails"], st["missing"]
        total = spec.point_count(r, table)
        if not scored:
            why = f"no results of bench {bench} (zf bench {bench})" if st["no_results"] \
                else f"no measurement in the results of bench {bench}"
            out.append({**base, "kind": "row", "what": f"not measured: {why}; {total} point(s) required",
                        "value": None, "where": "-", "margin": None, "missing": total})
            continue
        if not fails and not miss:
            continue
        parts = []
        if fails:
            npost = sum(m["_post"] for _, m in fails)
            parts.append(f"fails at {len(fails)} of {len(scored)} measurements" + (f" ({npost} post-layout)"
                                                                                  if npost else ""))
        if miss:
            ex = ", ".join(_pt(p) for p in miss[:3]) + (", ..." if len(miss) > 3 else "")
            parts.append(f"not measured at {len(miss)} of {total} points ({ex})")
        g, w = min(scored, key=lambda e: e[0])
        out.append({**base, "kind": "row", "what": "; ".join(parts), "value": w.get("value"),
                    "where": ("post-layout " if w["_post"] else "") + spec.condition(w),
                    "margin": g, "missing": len(miss)})
    return out


def load_items(path: Path = DELIVERABLES) -> list[dict]:
    try:
        d = yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as e:
        raise ZfError(f"{path}: cannot read the checklist ({e}); fix the YAML")
    items = d.get("items") if isinstance(d, dict) else None
    if not isinstance(items, list):
        raise ZfError(f"{path}: want a list under 'items'")
    ids = set()
    for it in items:
        if not isinstance(it, dict) or not it.get("id") or not it.get("what") or not isinstance(it.get("proof"), dict):
            raise ZfError(f"{path}: item {it!r} needs id, what and proof (tests: [...] or result: {{file, key}})")
        pr = it["proof"]
        if not (pr.get("tests") or pr.get("result")):
            raise ZfError(f"{path}: item {it['id']}: its proof names no test and no result")
        if it["id"] in ids:
            raise ZfError(f"{path}: item id {it['id']} repeats")
        ids.add(it["id"])
    return items


def proved(it: dict, record: dict, results_dir: Path) -> tuple[bool, str]:
    """(built, why not) from this build's test record and results."""
    pr = it["proof"]
    if pr.get("tests"):
        bad = [t for t in pr["tests"] if record.get(t) != "passed"]
        if not bad:
            return True, ""
        st = record.get(bad[0])
        return False, f"{bad[0]}: {'not run in this build' if st is None else st}"
    f, key = results_dir / pr["result"]["file"], pr["result"].get("key", "pass")
    if not f.is_file():
        return False, f"{pr['result']['file']}: not in this build"
    try:
        ok = json.loads(f.read_text()).get(key) is True
    except ValueError:
        ok = False
    return ok, "" if ok else f"{pr['result']['file']}: {key} is not true"


def item_status(build: Path, path: Path = DELIVERABLES) -> dict:
    """{item id: (built, why not)} from this build's test record and results."""
    rec_f = build / TEST_RECORD
    record = json.loads(rec_f.read_text()) if rec_f.is_file() else {}
    return {it["id"]: (it, *proved(it, record, build / "results")) for it in load_items(path)}


def item_entries(build: Path, path: Path = DELIVERABLES) -> list[dict]:
    return [{"kind": "item", "id": i, "what": f"{it['what']} (proof: {why})"}
            for i, (it, ok, why) in item_status(build, path).items() if not ok]


# ------------------------------------------------------------------ the record of what is met

def status(build: Path, spec_path: Path = spec.SPEC, deliverables: Path = DELIVERABLES) -> dict:
    """What this build meets, in the record's terms: {"rows": {id: {"fails": {key: value}, "missing": [key]}},
    "items": {id: built}}."""
    return {"rows": row_status(build / "results", spec_path),
            "items": {i: ok for i, (_, ok, _) in item_status(build, deliverables).items()}}


def _bad(path: Path, what: str) -> ZfError:
    return ZfError(f"{path}: {what}; write the record with `zf unmet --record` on the build of `make test` "
                   f"(ZF_BUILD=build/test-run)")


def _parse_record(d, path: Path, where: str = "") -> dict:
    """A record's rows and items in status()'s form (fails as keys only), its shape checked; `where` names
    the commit it was read at ('' for the file as it is)."""
    bad = (lambda what: ZfError(f"{path} at commit {where}: {what}; that record cannot be judged")) if where \
        else (lambda what: _bad(path, what))
    if not isinstance(d, dict) or not isinstance(d.get("rows"), dict) or not isinstance(d.get("items"), dict):
        raise bad("want a mapping 'rows' (row id: met, or fails/missing lists) and 'items' "
                  "(item id: built or not built)")
    rows, items = {}, {}
    for rid, v in d["rows"].items():
        if v == "met":
            rows[rid] = {"fails": [], "missing": []}
        elif isinstance(v, dict) and set(v) <= {"fails", "missing"} and v and \
                all(isinstance(v.get(k, []), list) and all(isinstance(x, str) for x in v.get(k, []))
                    for k in ("fails", "missing")):
            rows[rid] = {"fails": list(v.get("fails", [])), "missing": list(v.get("missing", []))}
        else:
            raise bad(f"row {rid}: {v!r} is neither 'met' nor a mapping of 'fails' and 'missing' lists")
    for iid, v in d["items"].items():
        if v not in ("built", "not built"):
            raise bad(f"item {iid}: {v!r} is neither 'built' nor 'not built'")
        items[iid] = v == "built"
    return {"rows": rows, "items": items, "made": d.get("made", "")}


def load_record(path: Path, spec_path: Path = spec.SPEC, deliverables: Path = DELIVERABLES) -> dict:
    """The record, in status()'s form (fails as keys only). It must name every row of the table and every
    item of the checklist, and no other: a row left out of it could be lost unseen."""
    if not path.is_file():
        raise _bad(path, "the record of what the design meets is missing")
    try:
        d = yaml.safe_load(path.read_text())
    except yaml.YAMLError as e:
        raise _bad(path, f"not YAML ({str(e).splitlines()[0]})")
    rec = _parse_record(d, path)
    rows, items = rec["rows"], rec["items"]
    want_rows = [r["id"] for r in spec.load(spec_path)["rows"]]
    want_items = [it["id"] for it in load_items(deliverables)]
    for kind, got, want in (("row", rows, want_rows), ("item", items, want_items)):
        if set(got) - set(want):
            raise _bad(path, f"{kind} {sorted(set(got) - set(want))[0]} is not in the "
                             f"{'table' if kind == 'row' else 'checklist'}")
        if set(want) - set(got):
            raise _bad(path, f"{kind} {[w for w in want if w not in got][0]} is missing from the record")
    return rec


def point_of(key: str) -> str:
    """The point a measurement key was taken at, as a missing point is named: 'post' dropped
    ('post ss/125/1.32' -> 'ss/125/1.32', 'mismatch ff/125/1.32' kept whole)."""
    tok = key.split(" ")
    if tok[0] == "post":
        tok = tok[1:]
    return " ".join(tok[:2]) if tok[0] == spec.MISMATCH else tok[0]


def _lost_keys(was: dict, fails, missing) -> tuple[list[str], list[str]]:
    """Against a row as a record holds it (`was`: its failing measurement keys and missing points): the
    measurements of `fails` failing where it measured that point with no failure there, and the points of
    `missing` it measured."""
    return ([k for k in fails if k not in was["fails"] and point_of(k) not in was["missing"]],
            [k for k in missing if k not in was["missing"]])


def held(now: dict, rec: dict) -> list[dict]:
    """This build against the record: per row or item that differs, what is lost (failing now where the
    record measured it and has it passing; not measured now where the record measured it; an item no
    longer built) and what is gained (the record's failures and gaps this build no longer has, a failure
    at a point the record did not measure among them; an item built now). [] when they agree."""
    out = []
    for rid, st in now["rows"].items():
        r = rec["rows"][rid]
        was_met = not r["fails"] and not r["missing"]
        fails, gaps = _lost_keys(r, st["fails"], st["missing"])
        lost = [f"fails at {k} ({_fmt(st['fails'][k])})" for k in fails] + [f"not measured at {k}" for k in gaps]
        gained = [f"no longer fails at {k}" for k in r["fails"] if k not in st["fails"]] + \
                 [f"measured now at {k}" for k in r["missing"] if k not in st["missing"]]
        if lost or gained:
            out.append({"kind": "row", "id": rid, "met_in_record": was_met, "lost": lost, "gained": gained})
    for iid, ok in now["items"].items():
        if ok != rec["items"][iid]:
            out.append({"kind": "item", "id": iid, "met_in_record": rec["items"][iid],
                        "lost": [] if ok else ["built in the record, not built now"],
                        "gained": ["built now, not in the record"] if ok else []})
    return out


# ------------------------------------------------------------------ the record only moves forward

def as_record(now: dict) -> dict:
    """A build's status (status()) in the record's form: what `zf unmet --record` would write from it."""
    return {"rows": {rid: {"fails": sorted(st["fails"]), "missing": sorted(st["missing"])}
                     for rid, st in now["rows"].items()},
            "items": dict(now["items"]), "made": ""}


def lost_against(old: dict, new: dict) -> list[dict]:
    """What the record `new` loses against an earlier record `old`, per row and item: a measurement failing
    where `old` measured that point with no failure there, a point not measured that `old` measured, an
    item `old` holds as built and `new` does not, a row or item of `old` that `new` no longer names (taken
    out of the table or the checklist). Gains (a failure or gap of `old` gone, a row or item new) are no
    loss. [] when `new` holds everything `old` does."""
    out = []
    for rid, was in old["rows"].items():
        met = not was["fails"] and not was["missing"]
        now = new["rows"].get(rid)
        if now is None:
            out.append({"kind": "row", "id": rid, "met_there": met, "lost": ["no longer in the record (taken "
                                                                             "out of the table)"]})
            continue
        fails, gaps = _lost_keys(was, now["fails"], now["missing"])
        lost = [f"fails at {k}" for k in fails] + [f"not measured at {k}" for k in gaps]
        if lost:
            out.append({"kind": "row", "id": rid, "met_there": met, "lost": lost})
    for iid, built in old["items"].items():
        if iid not in new["items"]:
            out.append({"kind": "item", "id": iid, "met_there": built,
                        "lost": ["no longer in the record (taken out of the checklist)"]})
        elif built and not new["items"][iid]:
            out.append({"kind": "item", "id": iid, "met_there": True, "lost": ["built there, not built here"]})
    return out


def _git(cwd: Path, path: Path, *a: str, may_fail: bool = False) -> str | None:
    """`git A` in `cwd`: its output; a failure stops with a one-line error naming the record `path`, or, with
    `may_fail`, gives None."""
    try:
        p = subprocess.run(["git", *a], cwd=cwd, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except OSError as e:
        raise ZfError(f"{path}: the records landed before it cannot be read: git does not run ({e}); install git")
    if p.returncode != 0 and may_fail:
        return None
    if p.returncode != 0:
        why = (p.stderr.strip().splitlines() or [f"exit {p.returncode}"])[-1]
        raise ZfError(f"{path}: the records landed before it cannot be read: `git {' '.join(a)}` failed ({why}); "
                      f"run zf in a clone of the repository with its whole history")
    return p.stdout


def landed_records(path: Path = RECORD) -> list[tuple[str, dict]]:
    """Every version of the record file `path` committed in the history of the repository that holds it,
    newest first, as (short commit, record): the records landed before this one. A record no commit holds
    (in a repository with no commit yet among them) has none. They cannot be read (a one-line error) outside
    a git repository, without git, in a clone whose history is cut short (shallow), or when a committed
    version is garbled."""
    where = path.parent
    if not where.is_dir():
        raise ZfError(f"{path}: its folder does not exist; the records landed before it cannot be read")
    if _git(where, path, "rev-parse", "--is-shallow-repository").strip() != "false":
        raise ZfError(f"{path}: the records landed before it cannot be read: this clone's history is cut short "
                      f"(shallow); fetch the whole of it (git fetch --unshallow)")
    out = []
    if _git(where, path, "rev-parse", "--verify", "--quiet", "HEAD", may_fail=True) is None:
        return out          # a repository with no commit yet: nothing has landed
    for line in _git(where, path, "log", "--full-history", "--diff-filter=AMCRT", "--format=%H %h", "--",
                     f"./{path.name}").split("\n"):
        if not line.strip():
            continue
        full, short = line.split()
        text = _git(where, path, "show", f"{full}:./{path.name}")
        try:
            d = yaml.safe_load(text)
        except yaml.YAMLError as e:
            raise ZfError(f"{path} at commit {short}: not YAML ({str(e).splitlines()[0]}); that record cannot "
                          f"be judged")
        out.append((short, _parse_record(d, path, short)))
    return out


def forward(new: dict, landed: list[tuple[str, dict]]) -> list[dict]:
    """The record `new` against every record landed before it (landed_records(), newest first): what it
    loses, per record landed, row or item, each loss named once, at the newest record that holds it.
    [] when it loses nothing any of them holds: the record only moves forward."""
    out, seen = [], set()
    for commit, old in landed:
        for d in lost_against(old, new):
            lost = [x for x in d["lost"] if (d["kind"], d["id"], x) not in seen]
            seen.update((d["kind"], d["id"], x) for x in lost)
            if lost:
                out.append({**d, "commit": commit, "lost": lost})
    return out


def _print_refused(refused: list[dict]) -> None:
    for d in refused:
        there = f"the record landed at {d['commit']}"
        what = (f"met in {there}, missed in this one" if d["met_there"] else f"measured in {there}, lost in this "
                f"one") if d["kind"] == "row" else (f"built in {there}" if d["met_there"] else f"named in {there}")
        parts = d["lost"]
        print(f"  REFUSED {d['kind']} {d['id']}: {what}: " + "; ".join(parts[:4])
              + (f"; ... ({len(parts)} in all)" if len(parts) > 4 else ""))


def _made() -> str:
    def git(*a):
        return (_git(REPO, RECORD, *a, may_fail=True) or "").strip()
    head = git("rev-parse", "--short", "HEAD") or "no commit"
    dirty = " with uncommitted changes" if git("status", "--porcelain", "--untracked-files=no") else ""
    try:
        where = BUILD.relative_to(REPO).as_posix()
    except ValueError:
        where = "a build outside the repository"
    return f"`zf unmet --record` on {where} at commit {head}{dirty}"


def write_record(now: dict, path: Path = RECORD) -> None:
    """The record from this build's status (what --record writes)."""
    lines = ["# What the design meets, in the build `make test` makes (build/test-run) on the default profile:",
             "# for every row of spec/spec.yaml the measurements that fail and the points not measured, 'met' when",
             "# there are none; for every item of spec/deliverables.yaml whether it is built. `zf unmet` holds each",
             "# build to it and exits 1 when they differ: a row met here and missed in the build is lost, and so",
             "# is any measurement failing or any point not measured that this record does not hold; a failure",
             "# or a gap this record holds that the build no longer has means the record is out of date.",
             "# Measurements are named by where they were taken: 'post' (post-layout), 'mismatch' (Monte Carlo),",
             "# corner/temp/vdd. Written by `zf unmet --record`; never edited to make a build agree.",
             f"made: {json.dumps(_made())}", "rows:"]
    for rid, st in now["rows"].items():
        if not st["fails"] and not st["missing"]:
            lines.append(f"  {rid}: met")
            continue
        lines.append(f"  {rid}:")
        for k in ("fails", "missing"):
            keys = sorted(st[k])
            if keys:
                lines.append(f"    {k}:")
                lines += [f"      - {json.dumps(x)}" for x in keys]
    lines.append("items:")
    lines += [f"  {iid}: {'built' if ok else 'not built'}" for iid, ok in now["items"].items()]
    path.write_text("\n".join(lines) + "\n")


def collect(build: Path = BUILD, spec_path: Path = spec.SPEC, deliverables: Path = DELIVERABLES) -> list[dict]:
    return row_entries(build / "results", spec_path) + item_entries(build, deliverables)


def _fmt(v, unit="") -> str:
    if v is None:
        return "-"
    if isinstance(v, list):
        return "..".join(f"{x:g}" for x in v)
    return f"{v:.4g}" if isinstance(v, (int, float)) else str(v)


def main(build: Path = BUILD, spec_path: Path = spec.SPEC, deliverables: Path = DELIVERABLES,
         record: Path = RECORD, write: bool = False) -> tuple[list[dict], list[dict]]:
    """Print and write the list, then hold the build to the record (or, `write`, write the record from
    it). Returns the list and the differences from the record ([] when none, or when writing it)."""
    entries = collect(build, spec_path, deliverables)
    out = {"rows": entries}
    (build / "results").mkdir(parents=True, exist_ok=True)
    print(f"zf unmet: {len(entries)} entries ({sum(e['kind'] == 'row' for e in entries)} rows, "
          f"{sum(e['kind'] == 'item' for e in entries)} items, "
          f"{sum(e['kind'] == 'out_of_reach' for e in entries)} out of reach) from {build}")
    if entries:
        print(f"{'kind':<12} {'id':<22} {'value':>10} {'limit':>12} {'requested':>10} {'margin':>9}  where / what")
    for e in entries:
        if e["kind"] == "item":
            print(f"{'item':<12} {e['id']:<26} {e['what']}")
            continue
        mg = "-" if e.get("margin") is None else f"{e['margin']:+.3g}"
        print(f"{e['kind']:<12} {e['id']:<22} {_fmt(e['value']):>10} {_fmt(e['limit']):>12} "
              f"{_fmt(e['requested']):>10} {mg:>9}  {e['where']}: {e['what']}")
    if not entries:
        print("nothing unmet: every row is met at every point its conditions ask for, every item is built")
    now = status(build, spec_path, deliverables)
    name = f"{record.parent.name}/{record.name}"

    def landed_or_stop() -> list[tuple[str, dict]]:
        """The records landed before this one; when they cannot be read, the list is written with no record
        judged and the command stops (exit 2)."""
        try:
            return landed_records(record)
        except ZfError:
            (build / "results" / "unmet.json").write_text(json.dumps({**out, "record": None}, indent=1,
                                                                     default=str))
            raise

    def say_landed(landed, refused, whose: str) -> None:
        if not landed:
            print(f"held to the records of {name} landed before it: none (no commit of the repository holds one)")
        elif not refused:
            print(f"held to the {len(landed)} record(s) of {name} landed before it (git log, newest "
                  f"{landed[0][0]}): {whose} loses nothing they hold")
        else:
            print(f"held to the {len(landed)} record(s) of {name} landed before it (git log, newest "
                  f"{landed[0][0]}): REFUSED: {whose} loses what they hold at {len(refused)} row(s) or item(s) "
                  f"(the record only moves forward: a row once met stays met)")
            _print_refused(refused)

    if write:
        landed = landed_or_stop()
        refused = forward(as_record(now), landed)
        (build / "results" / "unmet.json").write_text(json.dumps({**out, "record": None, "refused": refused},
                                                                 indent=1, default=str))
        say_landed(landed, refused, "this build")
        if refused:
            print(f"the record {name} is not written: mend the design where it loses, then record again")
            return entries, refused
        write_record(now, record)
        print(f"wrote the record {record.name}: {sum(not s['fails'] and not s['missing'] for s in now['rows'].values())}"
              f" of {len(now['rows'])} rows met, {sum(now['items'].values())} of {len(now['items'])} items built")
        return entries, []
    try:
        rec = load_record(record, spec_path, deliverables)
    except ZfError:
        (build / "results" / "unmet.json").write_text(json.dumps({**out, "record": None}, indent=1, default=str))
        raise
    landed = landed_or_stop()
    refused = forward(rec, landed)
    diffs = held(now, rec)
    (build / "results" / "unmet.json").write_text(json.dumps({**out, "record": {
        "made": rec["made"], "differences": diffs,
        "landed": {"commits": [c for c, _ in landed], "refused": refused}}}, indent=1, default=str))
    lost = [d for d in diffs if d["lost"]]
    gained = [d for d in diffs if d["gained"] and not d["lost"]]
    print(f"held to the record {name} ({rec['made']}): "
          + ("this build meets and misses what it records" if not diffs else
             f"{len(lost)} lost, {len(gained)} gained only"))
    for d in diffs:
        what = ("LOST   " if d["lost"] else "GAINED ") + f"{d['kind']} {d['id']}"
        if d["kind"] == "row":
            what += ": met in the record, missed now" if d["met_in_record"] and d["lost"] else \
                (": the record is out of date" if not d["lost"] else ": missed where the record has it met")
        parts = d["lost"] + d["gained"]
        print(f"  {what}: " + "; ".join(parts[:4]) + (f"; ... ({len(parts)} in all)" if len(parts) > 4 else ""))
    if gained:
        print("  a gain is no failure of the design: once this build is the one to keep, `zf unmet --record` on "
              "it writes the record anew")
    say_landed(landed, refused, "the record")
    return entries, diffs + refused
