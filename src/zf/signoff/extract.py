"""Post-layout netlist of a Block with our spiral model: Magic C or R+C, or, asked by name, the
KLayout area/perimeter estimator.

method="magic" (the sign-off's): Magic (the kit's magicrc) sees a spiral as plain metal that shorts
its two ports, so the spiral cells are taken out of the copy Magic reads, and their lead ends get
the net names as labels. Magic extracts the kit devices and the parasitic C and, with rc=True, the
R of the routing through extresist. Each spiral comes back as our model subckt (zf.hand.spiral.build
at its drawn geometry, ports a = LB outer end, b = LA inner end, sub = the block's ground) plus the
coupling of its metal to other nets' metal inside its marker (parallel-plate estimate over the kit's
stack; with the keep-out it is normally 0).

method="klayout": each net's capacitance to the substrate from area and perimeter per metal layer
(klayout.db; heights and permittivity from the kit's ITF through zf.kit.stack()); the netlist is the
LVS-matched schematic plus those capacitors and the spiral models. C only (rc=True is refused).

Port order: the netlist's `.subckt` line lists the block's declared pins (Block.pins) in their
order, never the order of Magic's or any extracted subcircuit line (those follow the extractor's own
net numbering); the benches call the block by position, so they get the declared order.

A method runs as asked or raises ZfError: Magic missing, failing, crashing or writing no subckt, and
R+C failing, are errors naming the run folder and magic.log; nothing falls back to another method.
The netlist's header line, Extracted.method and Extracted.summary() name the method that ran;
Extracted.ok is False when that is not the method asked or a block port is missing from the
extracted netlist, so a report built on it cannot read PASS.
"""
from __future__ import annotations

import json
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from zf import kit
from zf.errors import ZfError
from zf.hand import spiral as model
from zf.layout.block import Block
from zf.layout.spiral import _text

EPS0 = 8.854e-12
FRINGE_PER_UM = 0.04e-15 / 1.0  # F per um of edge (lateral fringe, order of kit M1-M5 fringe values)


KLAYOUT = "klayout estimator"   # the method name of method="klayout" in reports and the netlist header


def method_name(method: str, rc: bool = False) -> str:
    """The name a report gives the extraction run(method, rc) performs."""
    if method == "magic":
        return "magic R+C" if rc else "magic C"
    if method == "klayout":
        if rc:
            raise ZfError("extraction method 'klayout' gives C only; rc=True (R+C) needs method 'magic'")
        return KLAYOUT
    raise ZfError(f"extraction method '{method}': choose 'magic' or 'klayout'")


@dataclass
class Extracted:
    asked: str                  # method_name() of the method asked
    method: str                 # the method that ran
    netlist: Path
    notes: list
    problems: list = field(default_factory=list)   # findings that fail the extraction (ports missing)

    @property
    def ok(self) -> bool:
        return self.method == self.asked and not self.problems

    def summary(self) -> str:
        """The method that ran (and the one asked where they differ), the netlist, problems, notes."""
        head = self.method if self.method == self.asked else f"{self.method} (asked {self.asked})"
        return f"{head} -> {self.netlist}" + "".join("; " + n for n in self.problems + self.notes)


def _layout_without_spirals(b: Block, out: Path) -> Path:
    top = b.top.copy(b.name)
    spiral_cells = {sp["layout"].cell.name for sp in b.spirals}
    for ref in list(top.references):
        if ref.cell.name in spiral_cells:
            top.remove(ref)
    for sp in b.spirals:
        for port, net in (("LA", sp["la"]), ("LB", sp["lb"])):
            x, y, metal, _ = sp["layout"].ports[port]
            top.add(gdstk.Label(net, (sp["x"] + x, sp["y"] + y + 0.3), **_text(f"{metal}.text")))
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(top, *top.dependencies(True))
    lib.write_gds(str(out))
    return out


def _magic(gds: Path, top: str, run: Path, rc: bool) -> Path:
    what = f"Magic {'R+C (extresist)' if rc else 'C'} extraction of {top}"
    flat = f"{top}_flat"
    lines = ["crashbackups stop", f"gds read {gds.name}", f"load {top}", "select top cell", f"flatten {flat}",
             f"load {flat}", "select top cell", "extract path .", "extract all"]
    if rc:
        lines += ["extract do resistance", "extract all", "ext2sim labels on", "ext2sim", "extresist all",
                  "ext2spice extresist on"]
    lines += ["ext2spice lvs", "ext2spice cthresh 0.01", "ext2spice rthresh 0", f"ext2spice -o {flat}.spice",
              "quit -noprompt"]
    (run / "extract.tcl").write_text("\n".join(lines) + "\n")
    if shutil.which("magic") is None:
        raise ZfError(f"{what}: magic is not on PATH; install Magic (run folder {run})")
    p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), "extract.tcl"], cwd=run,
                       env=kit.magic_env(run), stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = run / "magic.log"
    log.write_text(p.stdout + p.stderr)
    out = run / f"{flat}.spice"
    if p.returncode != 0:
        how = f"killed by signal {-p.returncode}" if p.returncode < 0 else f"exit {p.returncode}"
        raise ZfError(f"{what} failed ({how}); see {log}")
    if not out.is_file() or not re.search(r"^\.subckt\s", out.read_text(), re.M | re.I):
        raise ZfError(f"{what} wrote no subckt to {out.name}; see {log}")
    return out


def ports(b: Block) -> list:
    """The post-layout netlist's port order: the block's declared pins."""
    if not b.pins:
        raise ZfError(f"extraction of {b.name}: the block declares no pins (Block.pins), so the post-layout "
                      f"netlist would have no port order")
    return list(b.pins)


def _spiral_lines(b: Block, couplings: dict) -> tuple[list, list]:
    inst, subs = [], []
    for sp in b.spirals:
        m = model.build(sp["geom"])
        sub = f"zf_spiral_{b.name}_{sp['name']}"
        subs.append(m.subckt(sub))
        inst.append(f"X{sp['name']} {sp['lb']} {sp['la']} {sp['sub']} {sub}")
        for net, c in couplings.get(sp["name"], {}).items():
            if c > 0:
                inst.append(f"Ccpl_{sp['name']}_{net} {sp['lb']} {net} {c:.4g}")
    return inst, subs


_KL_SCRIPT = r"""
import sys, json
import klayout.db as db
cfg = json.loads(sys.argv[1])
ly = db.Layout(); ly.read(cfg["gds"])
top = ly.top_cell()
l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
lay = {}
seq = cfg["seq"]
for n in seq:
    a, b = cfg["layers"][n]
    lay[n] = l2n.make_polygon_layer(ly.layer(a, b), n)
for n in seq:
    l2n.connect(lay[n])
for a, b in zip(seq[:-1], seq[1:]):
    l2n.connect(lay[a], lay[b])
for m in cfg["metals"]:
    a, b = cfg["layers"][m + ".text"]
    t = l2n.make_text_layer(ly.layer(a, b), m + "_t")
    l2n.connect(lay[m], t)
l2n.extract_netlist()
out = {}
c = l2n.netlist().circuit_by_name(top.name)
for net in c.each_net():
    tot = 0.0
    for m, (h, er) in cfg["metals"].items():
        r = l2n.shapes_of_net(net, lay[m], True)
        r.merge()
        a = r.area() * ly.dbu ** 2
        p = r.perimeter() * ly.dbu
        tot += 8.854e-12 * er * a * 1e-12 / (h * 1e-6) + cfg["fringe"] * p
    out[net.expanded_name()] = tot
print(json.dumps(out))
"""


def _klayout_caps(gds: Path) -> dict:
    st = kit.stack()
    metals = {}
    for m in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"):
        metals[m] = (max(st.metal(m).z_bottom_um, 0.1), st.eps_ox)
    seq = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1",
           "TopMetal1", "TopVia2", "TopMetal2"]
    layers = {n: kit.layer(n) for n in seq}
    layers.update({m + ".text": kit.layer(m + ".text") for m in metals})
    cfg = {"gds": str(gds), "seq": seq, "metals": metals, "layers": layers, "fringe": FRINGE_PER_UM}
    p = subprocess.run([kit.python_exe(), "-c", _KL_SCRIPT, json.dumps(cfg)], stdin=subprocess.DEVNULL,
                       capture_output=True, text=True)
    log = gds.parent / "klayout_estimator.log"
    log.write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise ZfError(f"KLayout C estimator failed: {(p.stderr.strip().splitlines() or ['?'])[-1]}; see {log}")
    return json.loads(p.stdout)


def run(b: Block, out_dir: Path, method: str = "magic", rc: bool = False) -> Extracted:
    """Write <out_dir>/<name>_post.spice with `method` ('magic': C, or R+C with rc=True; 'klayout':
    the area/perimeter estimator, C only). A method that fails raises ZfError; none stands in for another."""
    asked = method_name(method, rc)
    out_dir = Path(out_dir).resolve()
    if out_dir.exists():
        shutil.rmtree(out_dir)
    out_dir.mkdir(parents=True)
    gds = _layout_without_spirals(b, out_dir / f"{b.name}_nospiral.gds")
    pins = ports(b)
    notes, problems = [], []
    couplings = {sp["name"]: {} for sp in b.spirals}  # keep-out: nothing of another net under a spiral
    inst, subs = _spiral_lines(b, couplings)
    if method == "magic":
        sp = _magic(gds, b.name, out_dir, rc)
        text = sp.read_text()
        m = re.search(r"^\.subckt\s+\S+\s*(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
        if not m:
            raise ZfError(f"{asked} of {b.name}: no .subckt ... .ends in {sp}; see {out_dir / 'magic.log'}")
        body = _merge_mos([ln for ln in m.group(2).strip().splitlines() if ln.strip()], b.schematic, notes)
        body = _drop_floating(body, pins, notes)
        missing = [p for p in pins if not re.search(rf"(^|\s){re.escape(p)}(\s|$)", m.group(2))]
        if missing:
            problems.append(f"ports not found in the Magic netlist: {missing}")
    else:
        caps = _klayout_caps(gds)
        sch = re.search(rf"^\.SUBCKT\s+{re.escape(b.name)}.*?$(.*?)^\.ENDS", b.schematic, re.M | re.S | re.I)
        if not sch:
            raise ZfError(f"{asked} of {b.name}: the block's schematic has no .SUBCKT {b.name} ... .ENDS")
        spiral_names = {f"L{sp['name']}" if not sp['name'].upper().startswith("L") else sp["name"] for sp in b.spirals}
        body = [_sim_line(ln) for ln in sch.group(1).strip().splitlines()
                if ln.strip() and ln.split()[0] not in spiral_names]
        for i, (net, c) in enumerate(sorted(caps.items())):
            nm = net.split(",")[0]
            if nm and nm != b.ground and c > 1e-18 and not nm.startswith("$"):
                body.append(f"Cpar{i} {nm} {b.ground} {c:.4g}")
        notes.append("net C from the KLayout area/perimeter estimator; devices from the LVS-matched schematic")
    out = out_dir / f"{b.name}_post.spice"
    txt = [f"* post-layout netlist of {b.name}: method = {asked}",
           "* spirals: zf spiral model at the drawn geometry (a = LB outer end, b = LA inner end)"]
    txt += [f"* problem: {n}" for n in problems] + [f"* note: {n}" for n in notes]
    txt += subs
    txt += [f".subckt {b.name} {' '.join(pins)}"] + body + inst + [f".ends {b.name}", ""]
    out.write_text("\n".join(txt))
    return Extracted(asked, asked, out, notes, problems)


def _drop_floating(lines: list, ports: list, notes: list) -> list:
    """Drop nets that only parasitic capacitors touch (Magic marks them **FLOATING, e.g. the body of an
    rhigh): with no DC path they make the simulator's matrix singular. Their capacitors go with them."""
    dev_nets = set(ports)
    for ln in lines:
        t = ln.split()
        if t and t[0][0].upper() != "C":
            dev_nets.update(x for x in t[1:] if "=" not in x)
    out, dropped = [], set()
    for ln in lines:
        t = ln.split()
        if t and t[0][0].upper() == "C" and not {t[1], t[2]} <= dev_nets | {"0"}:
            dropped.update({t[1], t[2]} - dev_nets)
            continue
        out.append(ln)
    if dropped:
        notes.append(f"{len(dropped)} floating net(s) touched only by parasitic C dropped: {sorted(dropped)[:4]}")
    return out


def _um_val(v: str) -> float:
    v = v.strip().lower()
    mult = {"u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}
    return float(v[:-1]) * mult[v[-1]] if v[-1] in mult else float(v) * 1e6


def _merge_mos(lines: list, schematic: str, notes: list) -> list:
    """Magic writes one sg13_lv_* device per finger without rfmode. Fingers with the same gate,
    bulk, {drain, source} and L are merged back, and where the LVS-matched schematic has a device
    of that model, L and total width, its instance form (w, ng, m, rfmode) is used, so the gate
    resistance model (rfmode) of the design is kept in the post-layout netlist."""
    sch = []
    for ln in schematic.splitlines():
        t = ln.split()
        if t and t[0][0].upper() == "M" and len(t) > 5:
            kv = dict(x.split("=", 1) for x in t[6:] if "=" in x)
            tot = _um_val(kv["w"]) * int(kv.get("m", "1"))
            sch.append((t[5], round(_um_val(kv["l"]), 4), round(tot, 4), kv, [n.lower() for n in t[1:5]]))
    groups, order, rest = {}, [], []
    for ln in lines:
        t = ln.split()
        if len(t) > 5 and t[5].startswith(("sg13_lv_", "sg13_hv_")):
            kv = dict(x.split("=", 1) for x in t[6:] if "=" in x)
            key = (t[5], t[2], t[4], frozenset((t[1], t[3])), round(_um_val(kv["l"]), 4))
            if key not in groups:
                groups[key] = [t[1], t[3], 0.0, 0]
                order.append(key)
            groups[key][2] += _um_val(kv["w"])
            groups[key][3] += 1
        else:
            rest.append(ln)
    out = []
    for i, key in enumerate(order):
        model_, gnet, bnet, _, l_um = key
        d, s_, wtot, nf = groups[key]
        # same model, L and total width; among several (e.g. two devices of equal total W), the one whose
        # schematic nets (d, g, s, b) agree with the extracted names in most places
        cands = [(mo, l2, tot, kv, nets) for (mo, l2, tot, kv, nets) in sch
                 if mo == model_ and l2 == l_um and abs(tot - wtot) < 1e-3]
        ext = [n.lower() for n in (d, gnet, s_, bnet)]
        def score(c):
            flip = [c[4][2], c[4][1], c[4][0], c[4][3]]          # source and drain may be swapped
            return max(sum(a == b for a, b in zip(ext, c[4])), sum(a == b for a, b in zip(ext, flip)))
        match = max(cands, key=score)[3] if cands else None
        if match:
            extra = " ".join(f"{k}={v}" for k, v in match.items() if k not in ("w", "l"))
            out.append(f"XM{i} {d} {gnet} {s_} {bnet} {model_} w={match['w']} l={match['l']} {extra}")
        else:
            out.append(f"XM{i} {d} {gnet} {s_} {bnet} {model_} w={wtot:g}u l={l_um:g}u ng={nf}")
            notes.append(f"{model_} {wtot:g}u/{l_um:g}u ({nf} fingers) has no schematic twin: rfmode left at 0")
    return out + rest


def _sim_line(ln: str) -> str:
    """LVS-form device line (M/C/R prefix) -> simulation form (X prefix, the kit's subckts)."""
    t = ln.split()
    if t and t[0][0].upper() in "MCRQ" and not t[0].upper().startswith("X"):
        t[0] = "X" + t[0]
    return " ".join(t)
