"""The specification table (spec/spec.yaml): print it, and hold measured results against it.

`zf check BLOCK` reads build/results/BLOCK.json - {"rows": [{param, corner, temp,
vdd, value, unit}, ...]} where `param` is a spec row id - and writes
build/results/BLOCK_check.json. It fails on any value outside its limit, on any spec
row of the block that has no measurement at all, and on any PVT point a row's
`conditions` ask for that has no measurement - unless the results file states that
a short bench made it (`"short": true`): then those points are printed as not
measured (never met), and `zf unmet` lists the row until a full run covers them.

A measurement covers a point when its corner, temperature and supply are the
point's; a temperature or supply given as a span "lo..hi" (a figure over a sweep,
like the box TC) covers every table value inside it.

A Monte Carlo figure (a row whose conditions say `mc: true`, or a measurement carrying `mismatch`) states
how many samples gave it (`samples`, or the mismatch statistics' `samples`); one that states fewer than
MC_LEAST, or none, fails wherever it is judged (measured_margin): a sigma needs two samples.
"""
from __future__ import annotations

import copy
import json
import math
from pathlib import Path

import yaml

from zf import REPO, RESULTS
from zf.errors import ZfError

SPEC = REPO / "spec" / "spec.yaml"


_LOADED: dict = {}       # (path, text) -> the table as parsed and checked; load() hands out copies


def load(path: Path = SPEC) -> dict:
    """The table in `path`, checked (a one-line ZfError naming the row and field otherwise). The file is read
    every time; the same text is parsed and checked once per process, and each caller gets its own copy."""
    text = Path(path).read_text()
    key = (str(Path(path).resolve()), text)
    if key not in _LOADED:
        if len(_LOADED) >= 64:
            _LOADED.clear()
        _LOADED[key] = _parse(path, text)
    return copy.deepcopy(_LOADED[key])


def _parse(path: Path, text: str) -> dict:
    d = yaml.safe_load(text)
    ids = [r["id"] for r in d["rows"]]
    if len(ids) != len(set(ids)):
        raise ZfError(f"{path}: spec row ids repeat")
    blocks = {r.get("block") for r in d["rows"]}
    for r in d["rows"]:
        for k in ("id", "block", "param", "unit", "kind", "requested", "limit", "conditions"):
            if k not in r:
                raise ZfError(f"{path}: spec row {r.get('id', '?')} lacks '{k}'")
        if r["kind"] not in ("max", "min", "range", "absmax"):
            raise ZfError(f"{path}: spec row {r['id']}: kind '{r['kind']}' unknown")
        if r["limit"] != r["requested"] and not r.get("reason"):  # revised or added rows carry a reason
            raise ZfError(f"{path}: spec row {r['id']} differs from the user's figure without a written reason")
        cond = r["conditions"] or {}
        for k, table in (("corners", d["corners"]), ("temps", d["temps_c"]), ("vdd", d["supply_v"])):
            v = cond.get(k, "all")
            if v != "all" and (not isinstance(v, list) or any(x not in table for x in v)):
                raise ZfError(f"{path}: spec row {r['id']}: conditions {k} {v} is neither 'all' nor a list of the "
                              f"table's {k} {table}")
        narrowed = not cond or any(cond.get(k, "all") != "all" for k in ("corners", "temps", "vdd"))
        if narrowed and not r.get("conditions_why"):
            raise ZfError(f"{path}: spec row {r['id']} is defined at fewer points than the whole table; say why "
                          f"in conditions_why, or make its conditions all")
        if r.get("bench", r["block"]) not in blocks:
            raise ZfError(f"{path}: spec row {r['id']}: bench '{r['bench']}' is no block of the table "
                          f"({', '.join(sorted(blocks))}); name the bench whose results hold the row")
        mm = cond.get("mismatch")
        if mm is not None and (mm != "worst" or not r.get("worst")):
            raise ZfError(f"{path}: spec row {r['id']}: conditions mismatch '{mm}': write `mismatch: worst` (the row "
                          f"under the kit's mismatch at each of its `worst` points), and give the row a `worst` list")
        oor = r.get("out_of_reach")
        if oor is not None and not (isinstance(oor, dict) and oor.get("doc") and "best" in oor):
            raise ZfError(f"{path}: spec row {r['id']}: out_of_reach needs doc (docs/<file>.md#<section> with the "
                          f"three attempts) and best (the best figure reached)")
        for p in r.get("worst") or []:
            ok = (isinstance(p, list) and len(p) == 3 and p[0] in d["corners"] and p[1] in d["temps_c"]
                  and p[2] in d["supply_v"])
            if not ok:
                raise ZfError(f"{path}: spec row {r['id']}: worst point {p} is not [corner, temp, vdd] of the table; "
                              f"write e.g. [ss, 125, 1.08]")
    return d


def rows(block: str | None = None, path: Path = SPEC) -> list[dict]:
    return [r for r in load(path)["rows"] if block is None or r["block"] == block]


def blocks(path: Path = SPEC) -> list[str]:
    """The table's blocks, in table order."""
    return list(dict.fromkeys(r["block"] for r in load(path)["rows"]))


def block_arg(block: str, what: str = "block") -> str:
    """A block named on the command line: one of the table's, or a one-line error listing them."""
    known = blocks()
    if block not in known:
        raise ZfError(f"{what} '{block}' is not a block of the table; give one of {', '.join(known)}")
    return block


def rows_arg(s: str, known, whose: str) -> list[str]:
    """A --rows list: row ids, each one of `known`, each once; a one-line error names the first that is not."""
    from zf.args import comma_list
    try:
        parts = comma_list(s)
    except ValueError:
        raise ZfError(f"--rows: '{s}' is not a comma list of row ids; use some of {','.join(known)}")
    bad = [x for x in parts if x not in known]
    if bad:
        raise ZfError(f"--rows: '{bad[0]}' is not a row of {whose}; use some of {','.join(known)}")
    return list(dict.fromkeys(parts))


def bench_of(r: dict) -> str:
    """The bench whose results hold the row (results/<bench>.json): its `bench`, else its block's own."""
    return r.get("bench") or r["block"]


def bench_rows(bench: str, path: Path = SPEC) -> list[dict]:
    """The rows the bench `bench` holds (bench_of)."""
    return [r for r in load(path)["rows"] if bench_of(r) == bench]


def row(rid: str) -> dict:
    for r in load()["rows"]:
        if r["id"] == rid:
            return r
    raise ZfError(f"no spec row '{rid}'")


def worst_points(bench: str, path: Path = SPEC, ids=None) -> list[tuple]:
    """The known worst PVT points of the rows a bench holds, or that belong to its block (a block's own bench
    that only characterises it runs where the block's rows are worst): each row's `worst`, [[corner, temp,
    vdd], ...], read from the last full run of the bench that holds it and written into the table, in table
    order, each once; `ids`: of these rows only. A short bench runs these, so each row is measured where it
    is closest to its limit."""
    pts = []
    for r in load(path)["rows"]:
        if bench_of(r) != bench and r["block"] != bench:
            continue
        if ids is not None and r["id"] not in ids:
            continue
        for c, t, v in r.get("worst") or []:
            p = (str(c), float(t), float(v))
            if p not in pts:
                pts.append(p)
    return pts


def required_points(r: dict, d: dict | None = None) -> list[tuple] | None:
    """The (corner, temp, vdd) points a row's conditions ask for; None for a row measured once, at no
    PVT point (conditions {})."""
    cond = r.get("conditions") or {}
    if not cond:
        return None
    d = d or load()
    pick = lambda k, table: table if cond.get(k, "all") == "all" else cond[k]
    return [(c, float(t), float(v)) for c in pick("corners", d["corners"]) for t in pick("temps", d["temps_c"])
            for v in pick("vdd", d["supply_v"])]


def _covers(x, want: float) -> bool:
    """A measured temperature or supply: a number, or a span 'lo..hi' of a sweep."""
    if x is None:
        return False
    if isinstance(x, str) and ".." in x:
        lo, hi = (float(p) for p in x.split(".."))
        return lo - 1e-9 <= want <= hi + 1e-9
    try:
        return abs(float(x) - want) < 1e-9
    except (TypeError, ValueError):
        return False


def covers(m: dict, point: tuple) -> bool:
    c, t, v = point
    return m.get("corner") == c and _covers(m.get("temp"), t) and _covers(m.get("vdd"), v)


MISMATCH = "mismatch"


def mismatch_points(r: dict) -> list[tuple]:
    """The points where a row must also hold under the kit's mismatch (conditions `mismatch: worst`: each of
    its `worst` points, the corner with every library's mismatch section); [] for other rows."""
    if (r.get("conditions") or {}).get("mismatch") != "worst":
        return []
    return [(str(c), float(t), float(v)) for c, t, v in r.get("worst") or []]


def unmeasured(r: dict, measured: list[dict], d: dict | None = None) -> list[tuple]:
    """The points the row asks for that no measurement of it covers ([] when all are covered; for a
    row of no PVT point, [()] when it has no measurement at all). A point is covered by a measurement
    without mismatch; each mismatch point of the row (mismatch_points) by a Monte Carlo measurement of
    it (one carrying `mismatch`), and is listed as (corner, temp, vdd, "mismatch") while it has none."""
    ms = [m for m in measured if m["param"] == r["id"] and m.get("value") is not None]
    nominal, mc = [m for m in ms if not m.get(MISMATCH)], [m for m in ms if m.get(MISMATCH)]
    pts = required_points(r, d)
    miss_mc = [(*p, MISMATCH) for p in mismatch_points(r) if not any(covers(m, p) for m in mc)]
    if pts is None:
        return ([] if nominal else [()]) + miss_mc
    return [p for p in pts if not any(covers(m, p) for m in nominal)] + miss_mc


def point_count(r: dict, d: dict | None = None) -> int:
    """How many points the row asks for: its PVT points (1 for a row of none) and its mismatch points."""
    return len(required_points(r, d) or [()]) + len(mismatch_points(r))


# A sample standard deviation divides by n - 1: fewer than two samples give no sigma, so no spread.
MC_LEAST = 2


def mc_refusal(n, none: bool = True) -> str | None:
    """Why `n` is no Monte Carlo sample count and what to give instead (beginning with `n`), or None when it
    is one: 0 where `none` (no Monte Carlo), else MC_LEAST and more."""
    fix = f"0 (no Monte Carlo) or a whole number >= {MC_LEAST}" if none else f"a whole number >= {MC_LEAST}"
    if isinstance(n, bool) or not isinstance(n, int) or n < 0:
        return f"{n} is out of range; give {fix}"
    if n >= MC_LEAST or (n == 0 and none):
        return None
    return (f"{n}: a Monte Carlo needs {MC_LEAST} or more samples for a sigma (a sample standard deviation "
            f"divides by n - 1); give {fix}")


def mc_count(n: int, what: str, none: bool = True) -> int:
    """A Monte Carlo sample count `n` as given (`what` names the option); ZfError (mc_refusal) otherwise,
    before any deck runs."""
    why = mc_refusal(n, none)
    if why:
        raise ZfError(f"{what} {why}")
    return n


def sample_sigma(values, what: str) -> tuple[float, float]:
    """(mean, sample standard deviation) of `values`; ZfError (naming `what`) for fewer than MC_LEAST."""
    x = [float(v) for v in values]
    if len(x) < MC_LEAST:
        raise ZfError(f"{what}: {len(x)} Monte Carlo sample(s); a sigma needs {MC_LEAST} or more")
    mean = sum(x) / len(x)
    return mean, math.sqrt(sum((v - mean) ** 2 for v in x) / (len(x) - 1))


def mc_too_few(r: dict, m: dict) -> str | None:
    """Why the measurement `m` of row `r` is no Monte Carlo figure, or None when it is one or need not be: a
    row whose conditions say `mc: true` (its `samples`) or a measurement carrying MISMATCH (its statistics'
    `samples`) must state MC_LEAST samples or more."""
    if m.get(MISMATCH):
        stats = m[MISMATCH]
        n, where = (stats.get("samples") if isinstance(stats, dict) else None), f"{MISMATCH} samples"
    elif (r.get("conditions") or {}).get("mc"):
        n, where = m.get("samples"), "samples"
    else:
        return None
    if isinstance(n, bool) or not isinstance(n, int):
        return f"a Monte Carlo figure stating no sample count ({where}: {n!r})"
    if n < MC_LEAST:
        return f"a Monte Carlo figure from {n} sample(s); a sigma needs {MC_LEAST} or more"
    return None


def measured_margin(r: dict, m: dict) -> float:
    """The margin of measurement `m` of row `r` (margin): -inf for a value not given and for a Monte Carlo
    figure from too few samples (mc_too_few)."""
    if mc_too_few(r, m):
        return -math.inf
    v = m.get("value")
    return margin(r, v if v is not None else math.nan)


def mismatch_figure(r: dict, values) -> dict:
    """A row's figure from Monte Carlo samples of mismatch at one point (the table's 3-sigma convention, as
    its VREF spread row): for a max row the greater of mean + 3 sigma and the greatest sample, for a min row
    the lesser of mean - 3 sigma and the least sample. A sample that is not a finite number (a run that did
    not reach its operating point) makes the figure fail: +inf for a max row, -inf for a min row."""
    k = r["kind"]
    if k not in ("max", "min"):
        raise ZfError(f"spec row {r['id']}: a mismatch figure is defined for max and min rows, not '{k}'")
    x = [float(v) for v in values]
    if len(x) < MC_LEAST:
        raise ZfError(f"spec row {r['id']}: {len(x)} Monte Carlo sample(s); a sigma needs two or more")
    bad = sum(not math.isfinite(v) for v in x)
    ok = [v for v in x if math.isfinite(v)]
    mean = sum(ok) / len(ok) if ok else math.nan
    sigma = math.sqrt(sum((v - mean) ** 2 for v in ok) / (len(ok) - 1)) if len(ok) > 1 else math.nan
    if k == "max":
        fig = math.inf if bad else max(mean + 3 * sigma, max(ok))
    else:
        fig = -math.inf if bad else min(mean - 3 * sigma, min(ok))
    return {"value": fig, "mean": mean, "sigma": sigma, "samples": len(x), "failed_samples": bad,
            "least": min(ok) if ok else math.nan, "greatest": max(ok) if ok else math.nan,
            "past_limit": sum(margin(r, v) < 0 for v in ok)}


def supplies(path: Path = SPEC) -> tuple:
    """The table's supplies (V), lowest first."""
    return tuple(sorted(float(v) for v in load(path)["supply_v"]))


def nf_limits(bands_ghz=None) -> tuple:
    return (float(row("nf_b1")["limit"]), float(row("nf_b2")["limit"]))


def margin(r: dict, value: float) -> float:
    """Signed margin: positive passes, in the row's unit."""
    lim = r["limit"]
    k = r["kind"]
    if value is None or (isinstance(value, float) and math.isnan(value)):
        return -math.inf
    if k == "max":
        return float(lim) - value
    if k == "min":
        return value - float(lim)
    if k == "absmax":
        return float(lim) - abs(value)
    lo, hi = lim
    return min(value - lo, hi - value)


def worst_entries(measured: list[dict], rows_: list[dict]) -> list[dict]:
    """Per spec row of `rows_` that `measured` holds: its worst value (the least margin, whichever the row's
    kind), where, the margin, and how many of its measurements fail (the worst-case table of a bench)."""
    out = []
    for r in rows_:
        ms = [m for m in measured if m["param"] == r["id"] and m.get("value") is not None]
        if not ms:
            continue
        w = min(ms, key=lambda m: measured_margin(r, m))
        out.append({"param": r["id"], "limit": fmt_limit(r), "unit": r["unit"], "worst": w["value"],
                    "corner": w.get("corner"), "temp": w.get("temp"), "vdd": w.get("vdd"), "extra": w.get("extra"),
                    "margin": measured_margin(r, w), "n": len(ms),
                    "failing": sum(measured_margin(r, m) < 0 for m in ms)})
    return out


def worst_markdown(entries: list[dict]) -> str:
    """worst_entries as a markdown table (currents in mA, times in us)."""
    scale = {"A": (1e3, "mA"), "s": (1e6, "us")}
    table = {r["id"]: r for r in load()["rows"]}
    out = ["| row | limit | worst | where | margin | points failing |", "|---|---|---|---|---|---|"]
    for w in entries:
        k, u = scale.get(w["unit"], (1.0, "" if w["unit"] == "-" else w["unit"]))
        r = table[w["param"]]
        lim = fmt_limit({**r, "limit": [x * k for x in r["limit"]] if isinstance(r["limit"], list)
                         else r["limit"] * k})
        where = f"{w['corner']} {w['temp']:g} C {w['vdd']:g} V" if w.get("corner") else "-"
        if w.get("extra"):
            where += f" ({w['extra']})"
        out.append(f"| {w['param']} | {lim} {u} | {w['worst'] * k:.4g} {u} | {where} | {w['margin'] * k:+.3g} | "
                   f"{w['failing']} of {w['n']} |")
    return "\n".join(out) + "\n"


def failed_rows(measured: list[dict]) -> list[str]:
    """Spec row ids among measured rows ({param, value, ...}) that miss their limit."""
    rows = {r["id"]: r for r in load()["rows"]}
    return sorted({m["param"] for m in measured if measured_margin(rows[m["param"]], m) < 0})


def fmt_limit(r: dict) -> str:
    lim = r["limit"]
    sym = {"max": "<=", "min": ">=", "absmax": "|x| <="}.get(r["kind"])
    if r["kind"] == "range":
        return f"{lim[0]:g}..{lim[1]:g}"
    return f"{sym} {lim:g}"


def fmt_requested(r: dict) -> str:
    b = r["requested"]
    if b is None:
        return "(none)"
    if r["kind"] == "range":
        return f"{b:g}"
    sym = {"max": "<=", "min": ">=", "absmax": "+-"}[r["kind"]]
    return f"{sym} {b:g}"


def print_table(block: str | None = None) -> None:
    if block is not None:
        block_arg(block)
    d = load()
    print(f"NF convention: {d['nf_convention']}")
    print(f"{'id':<12} {'block':<6} {'unit':<6} {'requested':>10} {'ours':>14}  note / parameter")
    for r in d["rows"]:
        if block and r["block"] != block:
            continue
        tag = "ADDED" if r["requested"] is None else "REVISED"
        note = f"{tag}: " + " ".join(r["reason"].split())[:90] + "..." if r.get("reason") else r["param"]
        print(f"{r['id']:<12} {r['block']:<6} {r['unit']:<6} {fmt_requested(r):>10} {fmt_limit(r):>14}  {note}")


def condition(m: dict) -> str:
    parts = [f"{k}={m[k]}" for k in ("corner", "temp", "vdd") if k in m and m[k] is not None]
    if m.get("extra"):
        parts.append(str(m["extra"]))
    return " ".join(parts) or "-"


def read_results(src: Path) -> dict:
    """A results file: {"rows": [...], "short": bool (a short bench: not every point was run)}."""
    try:
        d = json.loads(src.read_text())
        d["rows"]
    except (ValueError, KeyError, TypeError):
        raise ZfError(f"{src}: not a results file (want {{'rows': [{{param, corner, temp, vdd, value, unit}}]}})")
    return d


def check(block: str, results_dir: Path = RESULTS, post: bool = False, spec_path: Path = SPEC) -> bool:
    """The rows the bench `block` holds (bench_of) against their limits: a failing value or a missing row
    fails. A row held by another bench that this bench also measures (the LNA's own bench measures the rows
    the tile's pins hold) is printed as characterisation, with its margin, and gates nothing."""
    name = f"{block}_post" if post else block
    src = results_dir / f"{name}.json"
    if not src.exists():
        raise ZfError(f"no results for {name}: {src} is missing; run `zf bench {block}` first")
    res = read_results(src)
    measured, short = res["rows"], bool(res.get("short")) or post
    table = load(spec_path)
    spec_rows = {r["id"]: r for r in table["rows"]}
    held = [r for r in spec_rows.values() if bench_of(r) == block]
    out = []
    unknown = sorted({m["param"] for m in measured} - set(spec_rows))
    if unknown:
        raise ZfError(f"{src}: parameter '{unknown[0]}' is not a spec row id; see `zf spec`")
    for r in held + [spec_rows[p] for p in sorted({m["param"] for m in measured})
                     if bench_of(spec_rows[p]) != block]:
        ours = bench_of(r) == block
        ms = [m for m in measured if m["param"] == r["id"]]
        if not ms:
            if ours:     # a short bench's row it never measured is not measured (never met), as its points are
                out.append({"param": r["id"], "condition": "-", "value": None, "limit": r["limit"],
                            "requested": r["requested"], "margin": None, "pass": short, "unit": r["unit"],
                            "note": "missing"})
            continue
        for m in ms:
            if m.get("unit") not in (None, r["unit"]):
                raise ZfError(f"{src}: {r['id']} given in {m['unit']}, the spec row is in {r['unit']}")
            v = m["value"]
            mg = measured_margin(r, m)
            o = {"param": r["id"], "condition": condition(m), "value": v, "limit": r["limit"],
                 "requested": r["requested"], "margin": mg, "pass": bool(mg >= 0) or not ours, "unit": r["unit"]}
            few = mc_too_few(r, m)
            if few:
                o["note"] = few
            if not ours:
                o["note"] = f"characterisation (held by zf bench {bench_of(r)})" + (f"; {few}" if few else "")
            out.append(o)
        if ours:
            miss = unmeasured(r, measured, table)
            if miss:
                total = point_count(r, table)
                out.append({"param": r["id"], "condition": f"{len(miss)} of {total} points",
                            "value": None, "limit": r["limit"], "requested": r["requested"], "margin": None,
                            "pass": short, "unit": r["unit"], "note": "not measured",
                            "points": [list(p) for p in miss]})
    ok = all(o["pass"] for o in out)
    (results_dir / f"{name}_check.json").write_text(json.dumps({"block": block, "post": post, "short": short,
                                                                 "pass": ok, "rows": out}, indent=1))
    print(f"{'param':<12} {'condition':<34} {'value':>11} {'ours':>14} {'requested':>10} {'margin':>10}  unit")
    for o in out:
        r = spec_rows[o["param"]]
        val = ("NOT MEASURED" if o.get("note") == "not measured" else "MISSING") if o["value"] is None \
            else f"{o['value']:.4g}"
        mg = "-" if o["margin"] is None else f"{o['margin']:+.3g}"
        if (o.get("note") or "").startswith("characterisation"):
            flag = "  (characterisation: outside its limit)" if o["margin"] < 0 else "  (characterisation)"
        else:
            flag = "" if o["pass"] and o.get("note") not in ("not measured", "missing") else \
                ("  (short bench)" if o["pass"] else "  FAIL")
            if o.get("note") not in (None, "not measured", "missing"):
                flag += f" ({o['note']})"
        print(f"{o['param']:<12} {o['condition'][:50]:<34} {val:>11} {fmt_limit(r):>14} {fmt_requested(r):>10} "
              f"{mg:>10}  {r['unit']}{flag}")
    nfail = sum(not o["pass"] for o in out)
    nmiss = sum(o.get("note") in ("not measured", "missing") for o in out)
    nchar = sum((o.get("note") or "").startswith("characterisation") for o in out)
    print(f"{name}: {len(out) - nfail - nchar - (nmiss if short else 0)} passed, {nfail} failed"
          + (f", {nchar} characterisation values (rows held by another bench: they gate nothing)" if nchar else "")
          + (f", {nmiss} rows not measured at every point their conditions ask for (a short bench: not met; "
             f"see `zf unmet`)" if short and nmiss else ""))
    return ok
