"""LVS with the kit's deck (run_lvs.py, deep mode); pass/fail from the log and the LVS database.

run_lvs.py exits 0 on a mismatch, so the verdict is read from its log ("Netlists match"
vs "Netlists don't match"; the deck runs in strict port mode: a top-level pin matched to a
differently named net is an error) AND from the lvsdb cross-reference (every circuit,
device, net and pin pair must be a match). An extracted top circuit with no devices is
a failure. --ignore_top_ports_mismatch is never used.
"""
from __future__ import annotations

import json
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from zf import kit
from zf.errors import ZfError

_READ_LVSDB = r"""
import sys, json, glob
import klayout.db as db
f = glob.glob(sys.argv[1] + "/*.lvsdb")
if not f:
    print(json.dumps({"lvsdb": None})); sys.exit(0)
l = db.LayoutVsSchematic(); l.read(f[0])
x = l.xref()
def nm(o):
    return o.expanded_name() if o is not None else None
def params(d):
    if d is None: return {}
    c = d.device_class()
    return {p.name: d.parameter(p.id()) for p in c.parameter_definitions()}
out = {"lvsdb": f[0], "circuits": []}
out["layout_top_devices"] = sum(1 for c in l.netlist().each_circuit() for _ in c.each_device())
for cp in x.each_circuit_pair():
    a, b = cp.first(), cp.second()
    c = {"layout": a.name if a else None, "schematic": b.name if b else None, "status": str(cp.status()),
         "devices": [], "nets": [], "pins": [], "subcircuits": []}
    for dp in x.each_device_pair(cp):
        st = str(dp.status())
        if st != "Match":
            d1, d2 = dp.first(), dp.second()
            c["devices"].append({"layout": nm(d1), "schematic": nm(d2), "status": st,
                                 "class": (d1 or d2).device_class().name,
                                 "layout_params": params(d1), "schematic_params": params(d2)})
    for np_ in x.each_net_pair(cp):
        st = str(np_.status())
        if st != "Match":
            c["nets"].append({"layout": nm(np_.first()), "schematic": nm(np_.second()), "status": st})
    for pp in x.each_pin_pair(cp):
        a1, b1 = pp.first(), pp.second()
        st = str(pp.status())
        if st != "Match" or (a1 and b1 and a1.expanded_name().split(",")[0].upper() not in
                             [s.upper() for s in b1.expanded_name().split(",")]):
            c["pins"].append({"layout": nm(a1), "schematic": nm(b1), "status": st})
    for sp in x.each_subcircuit_pair(cp):
        st = str(sp.status())
        if st != "Match":
            c["subcircuits"].append({"layout": nm(sp.first()), "schematic": nm(sp.second()), "status": st})
    out["circuits"].append(c)
print(json.dumps(out))
"""


@dataclass
class LvsResult:
    gds: str
    netlist: str
    run_dir: str
    log_match: bool = False
    db: dict = field(default_factory=dict)
    seconds: float = 0.0
    reasons: list = field(default_factory=list)

    @property
    def match(self) -> bool:
        return not self.reasons

    def property_errors(self) -> list:
        """Reasons that name a device property mismatch (e.g. 'W=(36, 40)')."""
        return [r for r in self.reasons if "property mismatch" in r]

    def unmatched_devices(self) -> list:
        return [d for c in self.db.get("circuits", []) for d in c["devices"] if not (d["layout"] and d["schematic"])]

    def unmatched_nets(self) -> list:
        return [n for c in self.db.get("circuits", []) for n in c["nets"]]

    def summary(self) -> str:
        if self.match:
            return f"LVS match ({self.seconds:.0f} s)"
        return f"LVS FAIL ({self.seconds:.0f} s): " + "; ".join(self.reasons)


def run(gds: Path, netlist: Path, run_dir: Path, top: str | None = None) -> LvsResult:
    gds, netlist, run_dir = Path(gds).resolve(), Path(netlist).resolve(), Path(run_dir).resolve()
    for f in (gds, netlist):
        if not f.is_file():
            raise ZfError(f"LVS: missing input {f}")
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    cmd = [kit.python_exe(), str(kit.lvs_script()), f"--layout={gds}", f"--netlist={netlist}",
           f"--run_dir={run_dir}", "--run_mode=deep"]
    if top:
        cmd.append(f"--topcell={top}")
    t0 = time.time()
    p = subprocess.run(cmd, cwd=run_dir, capture_output=True, text=True)
    log = p.stdout + p.stderr
    (run_dir / "run_lvs.out").write_text(log)
    res = LvsResult(str(gds), str(netlist), str(run_dir), seconds=time.time() - t0)
    res.log_match = "Netlists match" in log and "Netlists don't match" not in log
    r = subprocess.run([kit.python_exe(), "-c", _READ_LVSDB, str(run_dir)], capture_output=True, text=True)
    if r.returncode != 0:
        raise ZfError(f"LVS: could not read the LVS database in {run_dir}: {r.stderr.strip().splitlines()[-1:]}")
    res.db = json.loads(r.stdout)
    if not res.log_match:
        res.reasons.append("the deck's log does not say 'Netlists match'")
    if not res.db.get("lvsdb"):
        res.reasons.append("no LVS database written (see run_lvs.out)")
        return res
    if res.db.get("layout_top_devices", 0) == 0:
        res.reasons.append("the extracted layout has no devices")
    for c in res.db["circuits"]:
        if c["status"] != "Match":
            res.reasons.append(f"circuit {c['layout']}/{c['schematic']}: {c['status']}")
        for d in c["devices"]:
            if d["layout"] and d["schematic"]:
                diff = {k: (d["layout_params"].get(k), v) for k, v in d["schematic_params"].items()
                        if k.upper() not in _NOT_COMPARED and _differs(d["layout_params"].get(k), v)}
                if diff:
                    res.reasons.append(f"device {d['class']} {d['layout']}<->{d['schematic']} property mismatch "
                                       f"(layout, schematic): {_fmt(diff)}")
                else:
                    res.reasons.append(f"device {d['class']} {d['layout']}<->{d['schematic']} paired but its "
                                       f"terminals connect differently")
            else:
                side = "layout only" if d["layout"] else "schematic only"
                res.reasons.append(f"device {d['class']} {d['layout'] or d['schematic']} unmatched ({side})")
        for n in c["nets"]:
            res.reasons.append(f"net {n['layout']}<->{n['schematic']} {n['status']}")
        for pn in c["pins"]:
            res.reasons.append(f"pin {pn['layout']}<->{pn['schematic']} {pn['status']}")
        for s in c["subcircuits"]:
            res.reasons.append(f"subcircuit {s['layout']}<->{s['schematic']} {s['status']}")
    return res


# Geometry parameters the kit's deck extracts but does not compare (and the schematic leaves 0).
_NOT_COMPARED = {"AS", "AD", "PS", "PD", "A", "P", "M"}


def _differs(a, b) -> bool:
    if isinstance(a, (int, float)) and isinstance(b, (int, float)):
        return abs(a - b) > 1e-6 * max(abs(a), abs(b), 1e-12)
    return a != b


def _fmt(diff: dict) -> str:
    return ", ".join(f"{k}=({a:.4g}, {b:.4g})" if isinstance(a, float) and isinstance(b, float) else f"{k}=({a}, {b})"
                     for k, (a, b) in diff.items())
