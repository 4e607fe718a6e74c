"""LVS with the kit's deck (run_lvs.py, deep mode); pass/fail from the log and the LVS database;
the block's port order; and the deck's own parameter tolerances, read from the deck.

run_lvs.py exits 0 on a mismatch, so the verdict is read from its log ("Netlists match"
vs "Netlists don't match"; the deck runs in strict port mode: a top-level pin matched to a
differently named net is an error) AND from the lvsdb cross-reference (every circuit,
device, net and pin pair must be a match). An extracted top circuit with no devices is
a failure. --ignore_top_ports_mismatch is never used.

Port order. KLayout pairs subcircuit pins by net, never by position, so a schematic whose
`.SUBCKT` line lists two ports swapped still matches, while every netlist called by position
(the post-layout netlist, the benches' `X1 ...` lines) would be rewired. With `pins` (the block's
declared ports, zf.layout.block.Block.pins) run() also requires:
- the schematic's `.SUBCKT <top>` line to list exactly the declared pins in the declared order;
- the extracted circuit's subcircuit line (<top>_extracted.cir the deck writes) to hold exactly
  the declared pins, each once. KLayout numbers a layout's pins in its own net order (the test
  block, declared IN OUT VDD VB VSS, comes out VSS VB VDD IN OUT), so that line's order is no call
  order: with the schematic line in the declared order and every pin pair matched by name,
  position i of the block is the layout pin named pins[i]. Whatever is called by position takes
  the declared order (zf.signoff.extract, zf.blocks.lna.postlayout), never the extracted line's.
Each difference is a reason naming the ports and their positions.

Tolerances (deck_tolerances): KLayout compares every primary parameter of a device pair exactly
(within a rounding guard of 1e-6 relative) except those the class's RBA::EqualDeviceParameters gives
a tolerance (absolute, plus relative of the mean of both values). In the kit's deck only the spiral
inductor (w, s, d: 5 %; rule_decks/custom_devices.lvs:85-87, class DeviceCustomInd) and the diode
(A, P: 1 %) carry one; the MOS class of the schematic reader (rule_decks/custom_reader.lvs:377,
create_mos: RBA::DeviceClassMOS4Transistor) and the poly resistor class (custom_devices.lvs:50,
class DeviceCustomRes) carry none. One 5 nm grid step of a MOS W or L or of a resistor's w or l is
past it; the spiral's turn count nr_r is compared exactly.
"""
from __future__ import annotations

import functools
import itertools
import json
import re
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
         "devices": [], "nets": [], "pins": [], "subcircuits": [], "paired": []}
    for dp in x.each_device_pair(cp):
        st = str(dp.status())
        d1, d2 = dp.first(), dp.second()
        if st != "Match":
            c["devices"].append({"layout": nm(d1), "schematic": nm(d2), "status": st,
                                 "class": (d1 or d2).device_class().name,
                                 "layout_params": params(d1), "schematic_params": params(d2)})
        elif d1 is not None and d2 is not None:
            c["paired"].append({"layout": nm(d1), "schematic": nm(d2), "class": d1.device_class().name,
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


# ------------------------------------------------------------------ the deck's tolerances
# KLayout's default parameter compare (every primary parameter a class's EqualDeviceParameters does not
# list, all of them where it has none): equal within this relative rounding guard (KLayout,
# dbDeviceClass.cc, default_relative_tolerance).
KLAYOUT_ROUNDING_GUARD = 1e-6


@dataclass(frozen=True)
class Tolerance:
    """How far the deck lets one parameter of a device pair differ: |a - b| <= absolute +
    relative * (|a| + |b|) / 2 (RBA::EqualDeviceParameters; relative applies to the mean of both
    values), plus KLayout's rounding guard where the class has no EqualDeviceParameters."""
    absolute: float
    relative: float
    source: str            # deck file:line, relative to the kit's lvs folder
    guard: float = 0.0

    def allows(self, a: float, b: float) -> bool:
        return abs(a - b) <= self.absolute + (self.relative + self.guard) * 0.5 * (abs(a) + abs(b))

    def upper_edge(self, a: float) -> float:
        """The largest b > a (a > 0) the deck still pairs with a."""
        r = self.relative + self.guard
        return (a * (1 + r / 2) + self.absolute) / (1 - r / 2)


@dataclass(frozen=True)
class DeviceTolerances:
    kind: str               # "mos", "res" (poly resistors), "inductor"
    models: tuple           # device class names the deck gives this kind (lower case)
    device_class: str       # the deck's device class
    source: str             # where the deck makes or defines that class (file:line)
    params: dict            # parameter -> Tolerance, every parameter the deck compares


def _deck_dir() -> Path:
    return kit.lvs_script().parent


def _deck_lines(lvs_dir: Path) -> list:
    files = [lvs_dir / "sg13g2.lvs"] + sorted((lvs_dir / "rule_decks").glob("*.lvs"))
    out = []
    for f in files:
        if not f.is_file():
            raise ZfError(f"LVS deck: {f} missing")
        rel = f.relative_to(lvs_dir).as_posix()
        out += [(rel, i, ln) for i, ln in enumerate(f.read_text().splitlines(), 1)]
    return out


_NUM = r"([-+]?[\d.]+(?:[eE][-+]?\d+)?)"


@functools.lru_cache(maxsize=4)
def deck_tolerances(lvs_dir: str | None = None) -> dict:
    """{kind: DeviceTolerances} for "mos", "res" and "inductor", read from the kit's LVS deck
    (sg13g2.lvs and rule_decks/*.lvs). Raises ZfError when the deck sets a tolerance in a form this
    reader does not know (so a changed deck cannot read as exact), or a class it expects is gone."""
    d = Path(lvs_dir) if lvs_dir else _deck_dir()
    lines = _deck_lines(d)
    classes, cur = {}, None
    for rel, i, ln in lines:
        code = ln.split("#", 1)[0] if ln.lstrip().startswith("#") else ln
        m = re.match(r"^class\s+(\w+)\s*<\s*([\w:]+)", code)
        if m:
            cur = classes[m.group(1)] = {"base": m.group(2), "source": f"{rel}:{i}", "equal": {}, "params": {}}
            continue
        if cur is not None and re.match(r"^end\b", code):
            cur = None
            continue
        eq = re.search(rf"EqualDeviceParameters(?:::|\.)new\(\s*parameter_id\('(\w+)'\)\s*,\s*{_NUM}\s*,\s*{_NUM}\s*\)",
                       code)
        if eq:
            if cur is None:
                raise ZfError(f"LVS deck {rel}:{i}: EqualDeviceParameters outside a device class; "
                              f"zf.signoff.lvs.deck_tolerances does not read this form")
            cur["equal"][eq.group(1)] = Tolerance(float(eq.group(2)), float(eq.group(3)), f"{rel}:{i}")
            continue
        if re.search(r"EqualDeviceParameters|equal_parameters\s*=|\btolerance\s*\(", code) and not (
                cur is not None and re.search(r"^\s*(self\.)?equal_parameters\s*=\s*\w+\s*$", code)):
            raise ZfError(f"LVS deck {rel}:{i}: a parameter tolerance in a form zf.signoff.lvs.deck_tolerances "
                          f"does not read: {ln.strip()}")
        if cur is None:
            continue
        a = re.search(r"\badd_parameters\(([^)]*)\)", code)
        if a:
            for n in re.findall(r"'(\w+)'", a.group(1)):
                cur["params"][n] = True
        pd = re.search(r"DeviceParameterDefinition\.new\('(\w+)'(?:\s*,\s*'[^']*'\s*,\s*[^,]+,\s*(true|false))?",
                       code)
        if pd:
            cur["params"][pd.group(1)] = pd.group(2) != "false"
        en = re.search(r"\benable_parameter\('(\w+)'\s*,\s*(true|false)\)", code)
        if en:
            cur["params"][en.group(1)] = en.group(2) == "true"

    def find(pattern, what):
        for rel, i, ln in lines:
            if not ln.lstrip().startswith("#") and re.search(pattern, ln):
                return rel, i, ln
        raise ZfError(f"LVS deck in {d}: {what} not found; zf.signoff.lvs.deck_tolerances needs reading again")

    def names(pattern, what):
        rel, i, ln = find(pattern, what)
        return tuple(n.lower() for n in re.findall(r"'(\w+)'", re.search(pattern, ln).group(1)))

    def kind(k, cls, models, made_at):
        if cls not in classes:
            raise ZfError(f"LVS deck in {d}: class {cls} not found")
        c = classes[cls]
        src = f"{c['source']} (class {cls}: no tolerance for it, KLayout's exact compare)"
        prm = {n: Tolerance(0.0, 0.0, src, KLAYOUT_ROUNDING_GUARD) for n, primary in c["params"].items() if primary}
        prm.update(c["equal"])
        return DeviceTolerances(k, models, cls, made_at, prm)

    out = {}
    # MOS: the schematic reader's create_mos makes a plain RBA::DeviceClassMOS4Transistor (its primary
    # parameters are L and W; AS/AD/PS/PD are not primary) and the deck gives it no tolerance.
    rel, i, _ = find(r"mos_class\s*=\s*RBA::DeviceClassMOS4Transistor\.new", "create_mos (the schematic MOS class)")
    src = f"{rel}:{i} (RBA::DeviceClassMOS4Transistor: no tolerance, KLayout's exact compare)"
    prim = ["L", "W"]
    at = next(k for k, x in enumerate(lines) if x[0] == rel and x[1] == i)
    for _, _, ln in lines[at + 1:]:
        if re.match(r"^\s*end\b", ln):
            break
        pd = re.search(r"DeviceParameterDefinition\.new\('(\w+)'(?:\s*,\s*'[^']*'\s*,\s*[^,]+,\s*(true|false))?", ln)
        if pd and pd.group(2) != "false":
            prim.append(pd.group(1))
    mos = tuple(sorted({n.lower() for _, _, ln in lines for n in re.findall(r"\bmos4\('(\w+)'\)", ln)}))
    out["mos"] = DeviceTolerances("mos", mos, "RBA::DeviceClassMOS4Transistor", f"{rel}:{i}",
                                  {p: Tolerance(0.0, 0.0, src, KLAYOUT_ROUNDING_GUARD) for p in prim})
    rel, i, _ = find(r"\bDeviceCustomRes\.new\(model", "the poly resistor class of the schematic reader")
    out["res"] = kind("res", "DeviceCustomRes", names(r"RES_DEV\s*=\s*\[([^\]]*)\]", "RES_DEV"), f"{rel}:{i}")
    rel, i, _ = find(r"when 'L' then DeviceCustomInd\.new", "the inductor class of the schematic reader")
    ind = tuple(sorted({n.lower() for _, _, ln in lines
                        for n in re.findall(r"GeneralNTerminalExtractor\.new\('(ind\w*)'", ln)}))
    out["inductor"] = kind("inductor", "DeviceCustomInd", ind, f"{rel}:{i}")
    return out


def tolerance_for(device_class: str, param: str) -> Tolerance | None:
    """The deck's tolerance of `param` on a device of class (model) `device_class`: None when the deck
    does not compare that parameter of a class deck_tolerances reads; KLayout's exact compare for a
    class it does not read."""
    for t in deck_tolerances().values():
        if device_class.lower() in t.models:
            return next((v for k, v in t.params.items() if k.lower() == param.lower()), None)
    return Tolerance(0.0, 0.0, "KLayout's default compare", KLAYOUT_ROUNDING_GUARD)


# ------------------------------------------------------------------ port order
def subckt_ports(text: str, name: str | None = None) -> list | None:
    """The ports of `.SUBCKT <name>` (the first subcircuit if name is None) in `text`, in the
    order of the line (continuation lines `+` joined); None when there is no such line."""
    joined = re.sub(r"\n\+", " ", text)
    for m in re.finditer(r"^\s*\.subckt\s+(\S+)(.*)$", joined, re.M | re.I):
        if name is None or m.group(1).lower() == name.lower():
            return [t for t in m.group(2).split() if "=" not in t]
    return None


def order_problem(declared, line, what: str) -> str | None:
    """A reason when the ports of a subcircuit line (`what` names it) are not the declared pins in their
    order (SPICE names compare case-insensitively), naming each position that differs; None when they are."""
    declared, line = list(declared), list(line)
    if [x.upper() for x in line] == [x.upper() for x in declared]:
        return None
    diff = [f"{i + 1}: {a or '(none)'} declared, {b or '(none)'} in the line"
            for i, (a, b) in enumerate(itertools.zip_longest(declared, line)) if (a or "").upper() != (b or "").upper()]
    return (f"port order: {what} ({' '.join(line)}) is not the block's declared pins ({' '.join(declared)}); "
            f"ports differ at position " + "; ".join(diff))


def port_order_problems(declared, schematic, extracted, top: str) -> list:
    """Reasons (empty when none): the schematic's .SUBCKT line not in the declared order, the
    extracted circuit's subcircuit line not holding exactly the declared pins."""
    declared = list(declared)
    out = []
    up = lambda xs: [x.upper() for x in xs]  # noqa: E731  (SPICE names are case-insensitive)
    if schematic is None:
        out.append(f"port order: the schematic has no .SUBCKT {top} line")
    else:
        bad = order_problem(declared, schematic, f"the schematic's .SUBCKT {top} line")
        if bad:
            out.append(bad)
    if extracted is None:
        out.append(f"port order: no extracted subcircuit {top} to compare with the declared pins")
    else:
        dup = sorted({x for x in up(extracted) if up(extracted).count(x) > 1})
        missing = [p for p in declared if p.upper() not in up(extracted)]
        extra = [p for p in extracted if p.upper() not in up(declared)]
        if missing or extra or dup:
            out.append(f"ports: the extracted subcircuit {top} ({' '.join(extracted)}) does not hold exactly the "
                       f"declared pins ({' '.join(declared)}): missing {missing}, extra {extra}, twice {dup}")
    return out


# ------------------------------------------------------------------ the run
@dataclass
class LvsResult:
    gds: str
    netlist: str
    run_dir: str
    log_match: bool = False
    db: dict = field(default_factory=dict)
    seconds: float = 0.0
    reasons: list = field(default_factory=list)
    ports: dict = field(default_factory=dict)   # declared, schematic, extracted (when pins were given)

    @property
    def match(self) -> bool:
        return not self.reasons

    def property_errors(self) -> list:
        """Reasons that name a device property mismatch (e.g. 'W=(36, 40)')."""
        return [r for r in self.reasons if "property mismatch" in r]

    def port_errors(self) -> list:
        """Reasons about the block's ports (their order on the schematic line, the extracted set)."""
        return [r for r in self.reasons if r.startswith(("port order", "ports:"))]

    def unmatched_devices(self) -> list:
        return [d for c in self.db.get("circuits", []) for d in c["devices"] if not (d["layout"] and d["schematic"])]

    def unmatched_nets(self) -> list:
        return [n for c in self.db.get("circuits", []) for n in c["nets"]]

    def paired(self, schematic_device: str) -> dict:
        """The matched pair of the schematic device (name as the deck gives it, e.g. 'LG' for
        `LLG ...`): {"layout", "schematic", "class", "layout_params", "schematic_params"}."""
        hits = [p for c in self.db.get("circuits", []) for p in c.get("paired", [])
                if (p["schematic"] or "").upper() == schematic_device.upper()]
        if len(hits) != 1:
            raise ZfError(f"LVS {self.run_dir}: {len(hits)} matched pairs of schematic device {schematic_device}")
        return hits[0]

    def summary(self) -> str:
        if self.match:
            return f"LVS match ({self.seconds:.0f} s)"
        return f"LVS FAIL ({self.seconds:.0f} s): " + "; ".join(self.reasons)


def run(gds: Path, netlist: Path, run_dir: Path, top: str | None = None, pins=None) -> LvsResult:
    """The kit's LVS of `gds` against the schematic `netlist`; with `pins` (the block's declared
    ports, in call order) also the port-order check of the module docstring."""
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
    p = subprocess.run(cmd, cwd=run_dir, env=kit.klayout_env(run_dir / "klayout_tmp"), stdin=subprocess.DEVNULL,
                       capture_output=True, text=True)
    log = p.stdout + p.stderr
    (run_dir / "run_lvs.out").write_text(log)
    res = LvsResult(str(gds), str(netlist), str(run_dir), seconds=time.time() - t0)
    res.log_match = "Netlists match" in log and "Netlists don't match" not in log
    r = subprocess.run([kit.python_exe(), "-c", _READ_LVSDB, str(run_dir)], stdin=subprocess.DEVNULL,
                       capture_output=True, text=True)
    if r.returncode != 0:
        raise ZfError(f"LVS: could not read the LVS database in {run_dir}: {r.stderr.strip().splitlines()[-1:]}")
    res.db = json.loads(r.stdout)
    if not res.log_match:
        res.reasons.append("the deck's log does not say 'Netlists match'")
    if pins is not None:
        sch = subckt_ports(netlist.read_text(), top)
        ext_files = sorted(run_dir.glob(f"{top or '*'}_extracted.cir"))
        ext = subckt_ports(ext_files[0].read_text(), top) if ext_files else None
        res.ports = {"declared": list(pins), "schematic": sch, "extracted": ext}
        res.reasons += port_order_problems(pins, sch, ext, top or "(top)")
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
                diff = {}
                for k, v in d["schematic_params"].items():
                    a = d["layout_params"].get(k)
                    if k.upper() in _NOT_COMPARED or not isinstance(a, (int, float)) or not isinstance(v, (int, float)):
                        continue
                    tol = tolerance_for(d["class"], k)
                    if tol is not None and not tol.allows(a, v):
                        diff[k] = (a, v)
                if diff:
                    res.reasons.append(f"device {d['class']} {d['layout']}<->{d['schematic']} property mismatch "
                                       f"(layout, schematic) past the deck's tolerance: {_fmt(diff)}")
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


def _fmt(diff: dict) -> str:
    # enough digits that one 5 nm step of a 20 um length shows (20, 20.005)
    return ", ".join(f"{k}=({a:.7g}, {b:.7g})" for k, (a, b) in diff.items())
