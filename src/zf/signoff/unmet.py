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
                that fails is listed like any failing value, one that is missing as not measured.
  item          a part of the tile in spec/deliverables.yaml not built yet: an item is built only
                when its proof ran and passed in the same build (every test it names passed in the
                build's test record, tests.json, written by the test run; or the result file it
                names says pass).
  out_of_reach  a row that analysis and three recorded attempts show out of reach (its
                `out_of_reach` entry: the docs section and the best figure). It stays on the list.

The list is empty only when every row is met and every item built. It writes
<build>/results/unmet.json ({"rows": [...]}) and prints one table.
"""
from __future__ import annotations

import json
import math
from pathlib import Path

import yaml

from zf import BUILD, REPO
from zf.errors import ZfError
from zf.signoff import spec

DELIVERABLES = REPO / "spec" / "deliverables.yaml"
TEST_RECORD = "tests.json"      # {nodeid: "passed" | "failed" | ...}, written by the test run into the build


def _pt(p) -> str:
    return "/".join(f"{x:g}" if isinstance(x, float) else str(x) for x in p) if p else "-"


def row_entries(results_dir: Path, spec_path: Path = spec.SPEC) -> list[dict]:
    table = spec.load(spec_path)
    cache: dict[str, list | None] = {}

    def measured(name: str) -> list | None:
        if name not in cache:
            f = results_dir / f"{name}.json"
            cache[name] = spec.read_results(f)["rows"] if f.is_file() else None
        return cache[name]

    out = []
    for r in table["rows"]:
        bench = spec.bench_of(r)
        pre_all, post_all = measured(bench) or [], measured(f"{bench}_post") or []
        base = {"id": r["id"], "block": r["block"], "limit": r["limit"], "requested": r["requested"],
                "unit": r["unit"]}
        oor = r.get("out_of_reach")
        if oor:
            out.append({**base, "kind": "out_of_reach", "what": f"out of reach: best {oor['best']} {r['unit']} "
                        f"(analysis and three attempts: {oor['doc']})", "value": oor["best"], "where": oor["doc"],
                        "margin": spec.margin(r, float(oor["best"]))})
            continue
        pre = [m for m in pre_all if m["param"] == r["id"]]
        ms = [dict(m, _post=False) for m in pre] + [dict(m, _post=True) for m in post_all if m["param"] == r["id"]]
        total = spec.point_count(r, table)
        if not ms:
            why = f"no results of bench {bench} (zf bench {bench})" if measured(bench) is None \
                else f"no measurement in the results of bench {bench}"
            out.append({**base, "kind": "row", "what": f"not measured: {why}; {total} point(s) required",
                        "value": None, "where": "-", "margin": None, "missing": total})
            continue
        scored = [(spec.margin(r, m["value"] if m.get("value") is not None else math.nan), m) for m in ms]
        fails = [(g, m) for g, m in scored if g < 0]
        miss = spec.unmeasured(r, pre, table)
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


def item_entries(build: Path, path: Path = DELIVERABLES) -> list[dict]:
    rec_f = build / TEST_RECORD
    record = json.loads(rec_f.read_text()) if rec_f.is_file() else {}
    out = []
    for it in load_items(path):
        ok, why = proved(it, record, build / "results")
        if not ok:
            out.append({"kind": "item", "id": it["id"], "what": f"{it['what']} (proof: {why})"})
    return out


def collect(build: Path = BUILD, spec_path: Path = spec.SPEC, deliverables: Path = DELIVERABLES) -> list[dict]:
    return row_entries(build / "results", spec_path) + item_entries(build, deliverables)


def _fmt(v, unit="") -> str:
    if v is None:
        return "-"
    if isinstance(v, list):
        return "..".join(f"{x:g}" for x in v)
    return f"{v:.4g}" if isinstance(v, (int, float)) else str(v)


def main(build: Path = BUILD, spec_path: Path = spec.SPEC, deliverables: Path = DELIVERABLES) -> list[dict]:
    entries = collect(build, spec_path, deliverables)
    (build / "results").mkdir(parents=True, exist_ok=True)
    (build / "results" / "unmet.json").write_text(json.dumps({"rows": entries}, indent=1, default=str))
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
    return entries
