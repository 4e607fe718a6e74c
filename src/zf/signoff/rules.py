"""Our own layout rules (klayout.db), for what R-C extraction and the kit's deck do not see.

GR.1  Every gate of an amplifying device (MOS gate = GatPoly over Activ, HBT emitter window)
      lies inside the hole of a closed p+ substrate guard ring: Activ and pSD outside
      NWell, at least GUARD_MIN_WIDTH_UM wide everywhere (the thin tie rings that the kit's
      rfnmos cells carry do not count: they are not a block-level collector).
GR.2  That ring carries contacts and its net is the ground net (by connectivity from the
      ring diffusion up through the metal stack to the top-level pin text).
SP.1  IND markers (our spirals) are at least SPIRAL_TO_SPIRAL_UM apart.
SP.2  No device layer (Activ, GatPoly, NWell, MIM, PolyRes, EmWind) within SPIRAL_TO_DEVICE_UM
      of an IND marker, nor inside one.

Numbers: the spiral drawer puts the IND marker 10 um outside the outer turn, so 30 um
between markers is 50 um turn-to-turn (the reference paper's keep-out) and 40 um from the
marker to a device is 50 um from the metal. Eddy currents in diffusion and guard rings near
a spiral lower its Q and couple substrate noise into it; below ~5 x the TM2-substrate height
(about 10 um) the coupling falls slowly, so 50 um is kept as a margin, not a necessity.
"""
from __future__ import annotations

import json
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from zf import kit
from zf.errors import ZfError

GUARD_MIN_WIDTH_UM = 1.0
SPIRAL_TO_SPIRAL_UM = 30.0
SPIRAL_TO_DEVICE_UM = 40.0

_SCRIPT = r"""
import sys, json
import klayout.db as db
cfg = json.loads(sys.argv[1])
ly = db.Layout(); ly.read(cfg["gds"])
top = ly.cell(cfg["top"]) if cfg["top"] else ly.top_cell()
L = cfg["layers"]
def li(name):
    a, b = L[name]
    return ly.layer(a, b)
def reg(name):
    return db.Region(top.begin_shapes_rec(li(name)))
um = 1.0 / ly.dbu
out = []
activ, psd, nwell, gat, cont = reg("Activ"), reg("pSD"), reg("NWell"), reg("GatPoly"), reg("Cont")
emw = reg("EmWind")
gates = (gat & activ) + emw
# amplifying devices: gates within the given boxes (all gates if none given)
if cfg["amp_boxes"]:
    boxes = db.Region()
    for b in cfg["amp_boxes"]:
        boxes.insert(db.Box(*(int(round(v * um)) for v in b)))
    gates = gates & boxes
gates.merge()
w = int(round(cfg["guard_min"] * um))
ring = ((activ & psd) - nwell).merged()
wide = ring.sized(-w // 2).sized(w // 2) & ring
holes = db.Region()
closed = db.Region()
for p in wide.merged().each():
    if p.holes() > 0:
        closed.insert(p)
        for h in range(p.holes()):
            holes.insert(db.Polygon(list(p.each_point_hole(h))))
outside = gates.not_inside(holes)
n_gates = gates.count()
out.append({"rule": "GR.1", "ok": n_gates > 0 and outside.is_empty(),
            "detail": "%d gate regions checked, %d not inside a closed p+ guard ring >= %g um wide"
                      % (n_gates, outside.count(), cfg["guard_min"])
                      + ("; no amplifying device found" if n_gates == 0 else ""),
            "where": [[e.left / um, e.bottom / um, e.right / um, e.top / um] for e in
                      [p.bbox() for p in outside.each()]][:10]})
# GR.2: connectivity of the ring to the ground pin
if not closed.is_empty():
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    la = l2n.make_polygon_layer(li("Activ"), "activ")
    lp = l2n.make_polygon_layer(li("pSD"), "psd")
    ln = l2n.make_polygon_layer(li("NWell"), "nwell")
    ringr = (la & lp) - ln
    l2n.register(ringr, "ring")
    lay = {}
    seq = ["Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
           "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]
    for n in seq:
        lay[n] = l2n.make_polygon_layer(li(n), n)
    l2n.connect(ringr)
    l2n.connect(ringr, lay["Cont"])
    for n in seq:
        l2n.connect(lay[n])
    for a, b in zip(seq[:-1], seq[1:]):
        l2n.connect(lay[a], lay[b])
    for m in ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]:
        t = l2n.make_text_layer(li(m + ".text"), m + "_t")
        l2n.connect(lay[m], t)
    l2n.extract_netlist()
    names = []
    ok = True
    for p in closed.each():
        e = p.each_edge().__next__()
        pt = db.Point((e.p1.x + e.p2.x) // 2, (e.p1.y + e.p2.y) // 2)
        # a point just inside the ring polygon
        best = None
        for dx, dy in ((0, 1), (0, -1), (1, 0), (-1, 0)):
            q = db.Point(pt.x + dx * 10, pt.y + dy * 10)
            if p.inside(q):
                best = q; break
        net = l2n.probe_net(ringr, best or pt)
        nm = net.expanded_name() if net else ""
        names.append(nm)
        has_cont = not (db.Region(p) & cont).is_empty()
        if not has_cont or cfg["ground"].upper() not in [s.upper() for s in nm.split(",")]:
            ok = False
    out.append({"rule": "GR.2", "ok": ok, "detail": "guard ring nets: %s (must be %s, with contacts)"
                % (names, cfg["ground"])})
else:
    out.append({"rule": "GR.2", "ok": False, "detail": "no closed guard ring found"})
ind = reg("IND").merged()
sp = ind.space_check(int(cfg["sp_sp"] * um), False, db.Metrics.Euclidian)
out.append({"rule": "SP.1", "ok": sp.is_empty(), "detail": "%d spirals, %d marker pairs closer than %g um"
            % (ind.count(), sp.count(), cfg["sp_sp"])})
dev = (activ + gat + nwell + reg("MIM") + reg("PolyRes") + emw).merged()
near = ind.separation_check(dev, int(cfg["sp_dev"] * um), False, db.Metrics.Euclidian)
inside = dev & ind
out.append({"rule": "SP.2", "ok": near.is_empty() and inside.is_empty(),
            "detail": "%d device edges closer than %g um to a spiral marker, %d device shapes inside one"
            % (near.count(), cfg["sp_dev"], inside.count())})
print(json.dumps(out))
"""


@dataclass
class RulesResult:
    checks: list = field(default_factory=list)

    @property
    def ok(self) -> bool:
        return bool(self.checks) and all(c["ok"] for c in self.checks)

    def failed(self) -> list:
        return [c for c in self.checks if not c["ok"]]

    def summary(self) -> str:
        if self.ok:
            return "layout rules pass (" + ", ".join(c["rule"] for c in self.checks) + ")"
        return "layout rules FAIL: " + "; ".join(f"{c['rule']}: {c['detail']}" for c in self.failed())


_LAYERS = ("Activ", "pSD", "NWell", "GatPoly", "Cont", "EmWind", "IND", "MIM", "PolyRes",
           "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1",
           "TopMetal1", "TopVia2", "TopMetal2")


def run(gds: Path, top: str | None = None, ground: str = "VSS", amp_boxes: list | None = None,
        out_json: Path | None = None) -> RulesResult:
    """Check gds; amp_boxes: [(x0,y0,x1,y1)] um around the amplifying devices (None: every gate)."""
    layers = {n: kit.layer(n) for n in _LAYERS}
    for m in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"):
        layers[m + ".text"] = kit.layer(m + ".text")
    cfg = {"gds": str(Path(gds).resolve()), "top": top, "ground": ground, "amp_boxes": amp_boxes or [],
           "guard_min": GUARD_MIN_WIDTH_UM, "sp_sp": SPIRAL_TO_SPIRAL_UM, "sp_dev": SPIRAL_TO_DEVICE_UM,
           "layers": layers}
    p = subprocess.run([kit.python_exe(), "-c", _SCRIPT, json.dumps(cfg)], stdin=subprocess.DEVNULL,
                       capture_output=True, text=True)
    if p.returncode != 0:
        raise ZfError(f"layout rules: the klayout.db script failed: {(p.stderr.strip().splitlines() or ['?'])[-1]}")
    res = RulesResult(json.loads(p.stdout))
    if out_json:
        Path(out_json).write_text(json.dumps(res.checks, indent=1))
    return res
