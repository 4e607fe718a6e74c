"""Planted faults of the bandgap: each is a change to the design object; `zf fault vref NAME`
benches the faulty copy with the same benches, holds it with the same spec check and
reports whether the check caught it (exit 0 caught, 1 missed).

Results go to build/results/vref_fault_NAME.json (never over vref.json).
"""
from __future__ import annotations

import json
from dataclasses import dataclass
from typing import Callable

from zf import RESULTS
from zf.blocks import vref as V
from zf.errors import ZfError


@dataclass(frozen=True)
class Fault:
    name: str
    what: str
    must_fail: str                 # spec row that has to fail
    apply: Callable[[V.VrefDesign], None]
    bench: dict                    # which benches to run (bench.run keyword arguments)


def _skew(d):
    d.r2_skew = 1.2


def _nostart(d):
    d.startup = False


def _rz_short(d):
    d.rz = None


FAULTS = {
    "r2_ratio_skew": Fault("r2_ratio_skew", "both R2 resistors 20 % high (R2/R1 and R2/R3 ratios skewed)",
                           "vref_tc", _skew, {"do_psrr": False, "do_startup": False, "do_loop": False}),
    "no_startup": Fault("no_startup", "start-up circuit (RS, MS3, MS2, the inverter and MSO) removed", "startup", _nostart,
                        {"do_psrr": False, "do_tc": False, "do_loop": False}),
    "rz_shorted": Fault("rz_shorted", "Miller zero resistor Rz shorted (Cc straight from o1 onto vg)", "vref_pm",
                        _rz_short, {"do_psrr": False, "do_tc": False, "do_startup": False}),
}


def run_fault(name: str, corners=("tt",), quiet=False) -> dict:
    from zf.blocks.vref import bench
    from zf.signoff import spec
    if name not in FAULTS:
        raise ZfError(f"unknown vref fault '{name}'; known: {', '.join(FAULTS)}")
    f = FAULTS[name]
    d = V.design()
    f.apply(d)
    o = bench.run(d, corners=corners, group=f"vref_fault_{name}", quiet=quiet, **f.bench)
    o["fault"] = {"name": name, "what": f.what, "must_fail": f.must_fail}
    out = bench.write(o, f"vref_fault_{name}")
    failed = spec.failed_rows(o["rows"])
    caught = f.must_fail in failed
    res = {"fault": name, "caught": caught, "failed_rows": failed, "results": str(out)}
    (RESULTS / f"vref_fault_{name}_check.json").write_text(json.dumps(res, indent=1))
    return res


def main(a) -> int:
    if a.list or not a.name:
        for f in FAULTS.values():
            print(f"{f.name:16s} {f.what}; must fail: {f.must_fail}")
        return 0
    corners = tuple(a.corner.split(",")) if getattr(a, "corner", None) else ("tt",)
    r = run_fault(a.name, corners)
    print(f"fault {a.name}: rows failing: {', '.join(r['failed_rows']) or 'none'} -> "
          f"{'CAUGHT' if r['caught'] else 'MISSED'} (wrote {r['results']})")
    return 0 if r["caught"] else 1
