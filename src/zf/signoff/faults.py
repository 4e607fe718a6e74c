"""Planted faults: named changes to a generated design, benched and checked like a real change.

A fault is a function LnaDesign -> LnaDesign (applied to a copy of the committed
design, exactly where a designer's edit would land), plus the spec rows it must
make fail. `zf fault lna NAME` benches the faulty design at the typical point
(S-parameters, noise and the two-tone IIP3: the full per-point bench), writes
build/results/lna_fault_NAME.json (never lna.json), runs `zf check` on it and
exits 0 only if every expected row failed.
"""
from __future__ import annotations

import json
from dataclasses import dataclass
from typing import Callable

from zf import RESULTS
from zf.errors import ZfError


@dataclass
class Fault:
    name: str
    what: str
    apply: Callable
    must_fail: tuple           # spec row ids; each must fail
    points: tuple = (("tt", 27.0, 1.2),)


def _m1_quarter_width(d):
    d = d.copy()
    if d.m1.m % 4 == 0:
        d.m1.m //= 4
    else:
        d.m1.w_um = d.m1.w_um / 4
    return d


def _cp_dropped(d):
    d = d.copy()
    d.cp = None
    return d


def _load2_half_turns(d):
    d = d.copy()
    d.ld2.turns = max(1, d.ld2.turns // 2)   # same width, space and inner diameter
    return d


LNA_FAULTS = {f.name: f for f in (
    Fault("m1_quarter", "M1 at a quarter of its width (a quarter of the copies, or of each copy when m is not divisible by 4; same bias reference)",
          _m1_quarter_width, ("nf_b1", "s11_b1")),
    Fault("cp_dropped", "Cp of the Lp||Cp gate tank removed", _cp_dropped, ("s11_b1",)),
    Fault("load2_half_turns", "stage-2 load spiral Ld2 at half its turns (same width, space, inner diameter)",
          _load2_half_turns, ("s21_b1",)),
)}


def run_fault(name: str, chip=None, quiet=False) -> dict:
    """Bench the faulty design; returns {caught, failed, must_fail, rows}."""
    import shutil
    from zf import profile
    from zf.blocks.lna import bench
    from zf.blocks.lna import design
    from zf.signoff import spec
    if name not in LNA_FAULTS:
        raise ZfError(f"fault '{name}' unknown; `zf fault lna --list` lists them")
    f = LNA_FAULTS[name]
    d = f.apply(design.for_profile(profile.load(chip)))
    rname = f"lna_fault_{name}"
    out = bench.run(d, list(f.points), name=rname, group=f"fault_{name}", with_p1db=False, plots=False,
                    noise=False, quiet=quiet)
    print(f"fault {name}: {f.what}")
    # the very check `zf check lna` runs, on a copy in its own folder (lna.json is never touched)
    cdir = RESULTS / "faults" / name
    cdir.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(RESULTS / f"{rname}.json", cdir / "lna.json")
    spec.check("lna", results_dir=cdir)
    res = json.loads((cdir / "lna_check.json").read_text())["rows"]
    failed = sorted({r["param"] for r in res if not r["pass"]})
    caught = all(m in failed for m in f.must_fail)
    summary = {"fault": name, "what": f.what, "must_fail": list(f.must_fail), "failed": failed, "caught": caught}
    (RESULTS / f"{rname}_summary.json").write_text(json.dumps(summary, indent=1))
    return summary


def cli(a) -> int:
    if a.list or not a.name:
        for f in LNA_FAULTS.values():
            print(f"{f.name:<18} must fail {','.join(f.must_fail):<16} {f.what}")
        return 0
    s = run_fault(a.name, a.chip)
    print(f"fault {s['fault']}: failed rows {', '.join(s['failed']) or 'none'}; expected {', '.join(s['must_fail'])}"
          f" -> {'CAUGHT' if s['caught'] else 'NOT CAUGHT'}")
    return 0 if s["caught"] else 1
