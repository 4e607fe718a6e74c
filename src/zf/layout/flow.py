"""Sign-off flow on a Block: DRC, LVS, our layout rules, extraction.

    from zf.layout import flow, testblock
    rep = flow.signoff(testblock.build(), Path("build/testblock"))        # dict, also signoff.json
    flow.signoff(b, d, extract_method="klayout")   # the KLayout estimator instead of Magic, named so
    r = flow.check(b, gds, cir, out_dir, "lvs")    # one check on a GDS and its LVS netlist

DRC and LVS run side by side (two processes).
"""
from __future__ import annotations

import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from zf.errors import ZfError
from zf.layout.block import Block
from zf.signoff import drc, extract, lvs, rules


def _amp_boxes(b: Block):
    return [b.devices[n]["bbox"] for n in b.amplifying if n in b.devices]


def check(b: Block, gds: Path, cir: Path, out_dir: Path, which: str):
    if which == "drc":
        return drc.run(gds, out_dir / "drc", top=b.name)
    if which == "lvs":
        if not b.pins:
            raise ZfError(f"LVS of block {b.name}: the block declares no pins (Block.pins)")
        return lvs.run(gds, cir, out_dir / "lvs", top=b.name, pins=b.pins)
    if which == "rules":
        return rules.run(gds, b.name, b.ground, _amp_boxes(b), out_json=out_dir / "rules.json")
    raise ValueError(which)


def passed(which: str, r) -> bool:
    return {"drc": lambda: r.clean, "lvs": lambda: r.match, "rules": lambda: r.ok}[which]()


def signoff(b: Block, out_dir: Path, checks=("drc", "lvs", "rules", "extract"), extract_rc: bool = False,
            extract_method: str = "magic") -> dict:
    """The report (also <out_dir>/signoff.json): per check pass and summary; rep["pass"] holds when
    every check run passes, the extraction included (it passes when it ran as asked, `asked` and
    `method` name both, and no block port is missing from its netlist). A tool that fails raises ZfError."""
    out_dir = Path(out_dir)
    gds, cir = b.write(out_dir)
    rep = {"block": b.name, "gds": str(gds), "schematic": str(cir), "area_um2": round(b.area_um2(), 1)}
    runs = [c for c in checks if c in ("drc", "lvs", "rules")]
    with ThreadPoolExecutor(2) as ex:
        futs = {c: ex.submit(check, b, gds, cir, out_dir, c) for c in runs}
        res = {c: f.result() for c, f in futs.items()}
    for c, r in res.items():
        rep[c] = {"pass": passed(c, r), "summary": r.summary()}
        if c == "drc":
            rep[c].update(counts=r.counts, seconds=round(r.seconds, 1))
        if c == "lvs":
            rep[c].update(reasons=r.reasons, seconds=round(r.seconds, 1), ports=r.ports)
        if c == "rules":
            rep[c].update(checks=r.checks)
    if "extract" in checks:
        e = extract.run(b, out_dir / "extract", method=extract_method, rc=extract_rc)
        rep["extract"] = {"pass": e.ok, "summary": e.summary(), "asked": e.asked, "method": e.method,
                          "netlist": str(e.netlist), "problems": e.problems, "notes": e.notes}
    rep["pass"] = all(rep[c]["pass"] for c in runs) and rep.get("extract", {}).get("pass", True)
    (out_dir / "signoff.json").write_text(json.dumps(rep, indent=1))
    return rep

