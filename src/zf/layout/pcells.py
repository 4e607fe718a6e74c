"""Kit PCells (SG13_dev) made in one `klayout -zz` run per batch, and our wiring helpers.

- generate(specs) -> {key: Device}: each spec is (pcell, params) with kit parameter names and
  string values with units ('10u'); the cells come back as gdstk cells (static copies of
  the PCell variants) together with their terminal shapes. Results are cached under
  build/pcells by a hash of the request.
- Wiring (all on the kit's rules, read from the DRC deck's JSON through zf.kit):
  wire() paths on a metal, box(), via_stack() between any two metals, pin() (pin shape on
  <metal>.pin plus text on <metal>.text at top level), ptap_ring()/ntap_ring() closed
  substrate/well tie rings we draw ourselves, strap_rfnmos()/strap_nmos() finger strapping.
"""
from __future__ import annotations

import hashlib
import json
import os
import threading
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from zf import BUILD as _BUILD, kit
from zf.errors import ZfError
from zf.layout.spiral import L, _text, g, via_array

BUILD = _BUILD / "pcells"

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")  # VIAS[i] joins METALS[i] and METALS[i+1]

_KLAYOUT_SCRIPT = r"""
import json, pya
spec = json.load(open(SPEC))
ly = pya.Layout(); ly.technology_name = "sg13g2"; ly.dbu = 0.001
lib = pya.Library.library_by_name("SG13_dev")
if lib is None:
    raise SystemExit("LIBRARY NOT LOADED: KLayout started without the kit's SG13_dev PCell library")
decl_names = lib.layout().pcell_names()
info = {}
for key, (pcell, params) in spec.items():
    if pcell not in decl_names:
        raise SystemExit("unknown PCell " + pcell)
    decl = lib.layout().pcell_declaration(pcell)
    known = [p.name for p in decl.get_parameters()]
    bad = [k for k in params if k not in known]
    if bad:
        raise SystemExit("PCell %s has no parameter %s (has %s)" % (pcell, bad, known))
    c = ly.create_cell(pcell, "SG13_dev", params)
    wrapper = ly.create_cell(key)
    wrapper.insert(pya.CellInstArray(c.cell_index(), pya.Trans()))
    wrapper.flatten(True)
    info[key] = {"bbox": [wrapper.bbox().left * 1e-3, wrapper.bbox().bottom * 1e-3,
                          wrapper.bbox().right * 1e-3, wrapper.bbox().top * 1e-3]}
for ci in list(ly.each_cell()):
    pass
ly.cleanup()
keep = [ly.cell(k).cell_index() for k in spec]
opt = pya.SaveLayoutOptions(); opt.format = "GDS2"
opt.clear_cells()
for k in keep:
    opt.add_cell(k)
ly.write(OUT, opt)
json.dump(info, open(OUT + ".json", "w"))
"""


@dataclass
class Device:
    key: str
    pcell: str
    params: dict
    cell: gdstk.Cell
    bbox: tuple
    pins: list = field(default_factory=list)   # (layer name, (x0,y0,x1,y1)) of the *.pin shapes
    labels: list = field(default_factory=list)  # (text, (x,y)) of TEXT labels


def _spec_key(pcell: str, params: dict) -> str:
    s = pcell + "_" + "_".join(f"{k}{v}" for k, v in sorted(params.items()))
    return "".join(c if c.isalnum() else "p" if c == "." else "_" for c in s)[:80]


def generate(specs: list, build_dir: Path | None = None) -> dict:
    """specs: [(pcell, {param: value})]; returns {key: Device}, key from _spec_key (also Device.key)."""
    build_dir = Path(build_dir or BUILD)
    build_dir.mkdir(parents=True, exist_ok=True)
    req = {_spec_key(p, prm): (p, {k: v for k, v in prm.items()}) for p, prm in specs}
    h = hashlib.sha1(json.dumps(req, sort_keys=True).encode()).hexdigest()[:12]
    out = build_dir / f"pcells_{h}.gds"
    if not out.is_file() or not Path(str(out) + ".json").is_file():
        # Each worker (process and thread) writes its own files and renames them into place: two
        # workers that ask for the same cells never read or overwrite each other's half-written files.
        tag = f"pcells_{h}.{os.getpid()}_{threading.get_ident()}"
        spec_f = build_dir / f"{tag}.spec.json"
        spec_f.write_text(json.dumps(req))
        tmp = build_dir / f"{tag}.gds"
        script = build_dir / f"{tag}.py"
        script.write_text(f"SPEC = {str(spec_f)!r}\nOUT = {str(tmp)!r}\n" + _KLAYOUT_SCRIPT)
        p = kit.run_klayout(script, build_dir / f"{tag}.tmp", pcells=True)
        log = (p.stdout + p.stderr).strip()
        if p.returncode != 0 or not tmp.is_file():
            msg = [ln for ln in log.splitlines() if ln.strip()]
            raise ZfError(f"PCell generation failed ({script}): " + (" | ".join(msg[-3:]) if msg
                                                                     else f"klayout returned {p.returncode}"))
        os.replace(tmp, out)
        os.replace(str(tmp) + ".json", str(out) + ".json")
        for f in (spec_f, script):
            f.unlink()
    info = json.loads(Path(str(out) + ".json").read_text())
    lib = gdstk.read_gds(str(out))
    cells = {c.name: c for c in lib.cells}
    res = {}
    pin_layers = {kit.layer(f"{m}.pin"): m for m in METALS}
    text_layer = kit.layer("TEXT.drawing")
    for key, (pcell, prm) in req.items():
        c = cells[key]
        pins = []
        for poly in c.polygons:
            m = pin_layers.get((poly.layer, poly.datatype))
            if m:
                (x0, y0), (x1, y1) = poly.bounding_box()
                pins.append((m, (x0, y0, x1, y1)))
        labels = [(lb.text, tuple(lb.origin)) for lb in c.labels if (lb.layer, lb.texttype) == text_layer]
        res[key] = Device(key, pcell, prm, c, tuple(info[key]["bbox"]), pins, labels)
    return res


def key(pcell: str, params: dict) -> str:
    return _spec_key(pcell, params)


# ---------------------------------------------------------------- placement and wiring
@dataclass
class Placed:
    dev: Device
    x: float
    y: float

    def box(self, b):
        return (g(b[0] + self.x), g(b[1] + self.y), g(b[2] + self.x), g(b[3] + self.y))

    @property
    def bbox(self):
        return self.box(self.dev.bbox)

    def pins_on(self, metal: str):
        return [self.box(b) for m, b in self.dev.pins if m == metal]


def place(top: gdstk.Cell, dev: Device, x: float, y: float, lib_cells: set | None = None) -> Placed:
    """Place a device cell with its origin at (x, y) (grid-snapped)."""
    top.add(gdstk.Reference(dev.cell, (g(x), g(y))))
    return Placed(dev, g(x), g(y))


def box(cell: gdstk.Cell, layer: str, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((g(min(x0, x1)), g(min(y0, y1))), (g(max(x0, x1)), g(max(y0, y1))), **L(layer)))


def min_width(metal: str) -> float:
    r = kit.drc_rules()
    return {"Metal1": r["M1_a"], "TopMetal1": r["TM1_a"], "TopMetal2": r["TM2_a"]}.get(metal, r["Mn_a"])


def min_space(metal: str) -> float:
    r = kit.drc_rules()
    return {"Metal1": r["M1_b"], "TopMetal1": r["TM1_b"], "TopMetal2": r["TM2_b"]}.get(metal, r["Mn_b"])


def wire(cell: gdstk.Cell, metal: str, points, width: float):
    """Manhattan wire: a rectangle per segment (width >= the metal's minimum), square ends
    extended by half the width so corners are filled."""
    width = max(width, min_width(metal))
    h = width / 2
    for (xa, ya), (xb, yb) in zip(points[:-1], points[1:]):
        if abs(xa - xb) > 1e-9 and abs(ya - yb) > 1e-9:
            raise ZfError("wire(): segments must be horizontal or vertical")
        box(cell, metal, min(xa, xb) - h, min(ya, yb) - h, max(xa, xb) + h, max(ya, yb) + h)


def via_stack(cell: gdstk.Cell, x0, y0, x1, y1, bottom: str, top: str):
    """Metal boxes on every level from bottom to top over (x0,y0)-(x1,y1), with via arrays between.

    The box is grown where a level needs more room (TopVia2 needs 1.9 um, TopVia1 1.26 um)."""
    i, j = METALS.index(bottom), METALS.index(top)
    if i > j:
        i, j = j, i
    cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
    for k in range(i, j + 1):
        m = METALS[k]
        need = min_width(m)
        w = max(x1 - x0, need)
        h = max(y1 - y0, need)
        if k < j:
            w, h = max(w, _via_need(VIAS[k])), max(h, _via_need(VIAS[k]))
        if k > i:
            w, h = max(w, _via_need(VIAS[k - 1])), max(h, _via_need(VIAS[k - 1]))
        box(cell, m, cx - w / 2, cy - h / 2, cx + w / 2, cy + h / 2)
    for k in range(i, j):
        v = VIAS[k]
        w = max(x1 - x0, _via_need(v))
        h = max(y1 - y0, _via_need(v))
        cell.add(*via_array(g(cx - w / 2), g(cy - h / 2), g(cx + w / 2), g(cy + h / 2), via=v, enc=_via_enc(v)))


def _via_enc(v: str) -> float:
    r = kit.drc_rules()
    return {"Via1": r["V1_c1"], "Via2": r["Vn_c1"], "Via3": r["Vn_c1"], "Via4": r["Vn_c1"],
            "TopVia1": max(r["TV1_c"], r["TV1_d"]), "TopVia2": max(r["TV2_c"], r["TV2_d"])}[v]


def _via_need(v: str) -> float:
    r = kit.drc_rules()
    size = {"Via1": r["V1_a"], "Via2": r["Vn_a"], "Via3": r["Vn_a"], "Via4": r["Vn_a"],
            "TopVia1": r["TV1_a"], "TopVia2": r["TV2_a"]}[v]
    return g(size + 2 * _via_enc(v) + 0.01)


def pin(cell: gdstk.Cell, net: str, metal: str, x0, y0, x1, y1):
    """A top-level pin: the pin shape on <metal>.pin and the net name as text on <metal>.text."""
    box(cell, f"{metal}.pin", x0, y0, x1, y1)
    cell.add(gdstk.Label(net, (g((x0 + x1) / 2), g((y0 + y1) / 2)), **_text(f"{metal}.text")))


def _tap_ring(cell, x0, y0, x1, y1, width, implant):
    """Closed ring of Activ + implant + contacts + Metal1 with outer edge (x0,y0)-(x1,y1)."""
    r = kit.drc_rules()
    w = g(width)
    sides = [(x0, y0, x1, y0 + w), (x0, y1 - w, x1, y1), (x0, y0 + w, x0 + w, y1 - w), (x1 - w, y0 + w, x1, y1 - w)]
    outer = gdstk.rectangle((x0, y0), (x1, y1))
    inner = gdstk.rectangle((x0 + w, y0 + w), (x1 - w, y1 - w))
    ring = gdstk.boolean(outer, inner, "not")
    ext = r.get("pSD_c", 0.03) if implant == "pSD" else r.get("nSD_d", 0.03)
    ext = max(ext, 0.03)
    for layer, grow in (("Activ", 0.0), ("Metal1", 0.0), (implant, ext)):
        o = gdstk.rectangle((g(x0 - grow), g(y0 - grow)), (g(x1 + grow), g(y1 + grow)))
        i = gdstk.rectangle((g(x0 + w + grow), g(y0 + w + grow)), (g(x1 - w - grow), g(y1 - w - grow)))
        cell.add(*gdstk.boolean(o, i, "not", **L(layer)))
    # contacts along each side (corners belong to the horizontal sides)
    for sx0, sy0, sx1, sy1 in sides:
        cell.add(*via_array(g(sx0), g(sy0), g(sx1), g(sy1), via="Cont", space=0.2, enc=0.08))
    return ring


def ptap_ring(cell: gdstk.Cell, x0, y0, x1, y1, width: float = 1.5):
    """Substrate guard ring (p+ tie, our own shapes) whose outer edge is the box (x0,y0)-(x1,y1)."""
    return _tap_ring(cell, g(x0), g(y0), g(x1), g(y1), width, "pSD")


def ntap_ring(cell: gdstk.Cell, x0, y0, x1, y1, width: float = 1.5, nwell_enc: float = 0.31):
    """N-well tie ring (n+ in NWell) with outer edge (x0,y0)-(x1,y1); the NWell covers the ring
    and its inside (for pmos). The n+ implant is the default where pSD is absent."""
    box(cell, "NWell", x0 - nwell_enc, y0 - nwell_enc, x1 + nwell_enc, y1 + nwell_enc)
    return _tap_ring(cell, g(x0), g(y0), g(x1), g(y1), width, "nSD")


# ---------------------------------------------------------------- finger strapping
@dataclass
class Strapped:
    """Terminal access of a strapped transistor: each value is (metal, (x0,y0,x1,y1))."""
    d: tuple
    g: tuple
    s: tuple
    tie: tuple | None = None


def strap_rfnmos(cell: gdstk.Cell, p: Placed, out_top: float, out_bottom: float) -> Strapped:
    """Strap an rfnmos (ng fingers): the PCell puts source/drain stripes on Metal2 (alternately
    S, D, S, ... from the bottom), the gate on its Metal1 gate ring and the substrate tie on the
    outer Metal1 ring. We add a Metal3 source bar (Via2 on the S stripes) running down to
    y=out_bottom, a Metal3 drain bar (Via2 on the D stripes) running up to y=out_top, and a
    Metal2 gate lead from a Via1 on the left gate-ring side up to y=out_top."""
    m2 = sorted((b for b in _shapes(p, "Metal2")), key=lambda b: b[1])
    if len(m2) < 2:
        raise ZfError(f"strap_rfnmos: {p.dev.key} has no Metal2 source/drain stripes")
    sx0, sx1 = m2[0][0], m2[0][2]
    span = sx1 - sx0
    bw = 0.5
    s_bar = (g(sx0 + 0.1), g(sx0 + 0.1 + bw))
    d_bar = (g(sx1 - 0.1 - bw), g(sx1 - 0.1))
    if d_bar[0] - s_bar[1] < min_space("Metal3"):
        raise ZfError(f"strap_rfnmos: stripes of {p.dev.key} ({span:.2f} um) too short for two Metal3 bars; use a wider finger")
    for i, b in enumerate(m2):
        x0, x1 = (s_bar if i % 2 == 0 else d_bar)
        _via_on(cell, "Via2", x0, b[1], x1, b[3])
    bb = p.bbox
    box(cell, "Metal3", s_bar[0], out_bottom, s_bar[1], m2[-1][3])
    box(cell, "Metal3", d_bar[0], m2[1][1], d_bar[1], out_top)
    # gate: the left side of the Metal1 gate ring, just right of the outer tie ring
    gx0 = m2[0][0] - 0.48
    gx1 = gx0 + 0.3
    gy = g(m2[-1][3] - 0.2)
    _via_on(cell, "Via1", gx0, gy - 0.2, gx1, gy)
    box(cell, "Metal2", gx0 + 0.05, gy - 0.25, gx1 - 0.05, out_top)
    return Strapped(("Metal3", (d_bar[0], out_top - 0.5, d_bar[1], out_top)),
                    ("Metal2", (gx0 + 0.05, out_top - 0.5, gx1 - 0.05, out_top)),
                    ("Metal3", (s_bar[0], out_bottom, s_bar[1], out_bottom + 0.5)),
                    ("Metal1", (bb[0] + 0.03, bb[1] + 0.03, bb[2] - 0.03, bb[1] + 0.35)))


def _shapes(p: Placed, layer: str):
    ld = kit.layer(layer)
    return [p.box((*poly.bounding_box()[0], *poly.bounding_box()[1])) for poly in p.dev.cell.polygons
            if (poly.layer, poly.datatype) == ld]


def _via_on(cell, via, x0, y0, x1, y1):
    """One via centred in the box; the box is assumed to be the landing on both metals."""
    r = kit.drc_rules()
    size = r["V1_a"] if via == "Via1" else r["Vn_a"]
    cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
    cell.add(gdstk.rectangle((g(cx - size / 2), g(cy - size / 2)), (g(cx - size / 2) + size, g(cy - size / 2) + size),
                             **L(via)))


def strap_nmos(cell: gdstk.Cell, p: Placed, metal_sd: str = "Metal2") -> Strapped:
    """Strap a plain nmos/pmos PCell with ng fingers: vertical Metal1 S/D strips alternate S, D, S
    from the left; gates are bare poly strips. We add a poly bar over the gate tops with contacts
    and a Metal1 gate strap above, a Metal2 source bus below (Via1 on the S strips) and a Metal2
    drain bus above the gate strap (Via1 on the D strips, reached with Metal2 risers)."""
    r = kit.drc_rules()
    m1 = sorted((b for b in _shapes(p, "Metal1")), key=lambda b: b[0])
    poly = sorted((b for b in _shapes(p, "GatPoly")), key=lambda b: b[0])
    act = max(_shapes(p, "Activ"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    if len(m1) < 2 or not poly:
        raise ZfError(f"strap_nmos: {p.dev.key} does not look like a MOS PCell")
    ytop_poly = max(b[3] for b in poly)
    # gate: poly bar above the gate ends, contacts on it, Metal1 bar over it
    pb0, pb1 = g(ytop_poly), g(ytop_poly + 0.36)
    box(cell, "GatPoly", poly[0][0] - 0.1, pb0 - 0.01, poly[-1][2] + 0.1, pb1)
    for b in poly:
        cx = (b[0] + b[2]) / 2
        cell.add(gdstk.rectangle((g(cx - 0.08), g(pb0 + 0.1)), (g(cx + 0.08), g(pb0 + 0.26)), **L("Cont")))
    box(cell, "Metal1", poly[0][0] - 0.02, pb0 + 0.03, poly[-1][2] + 0.02, pb1 - 0.03 + 0.06)
    # source (even strips) to a Metal2 bus below the device; drain (odd) to a Metal2 bus above the gate
    ybot = g(act[1] - 0.6)
    ytop = g(pb1 + 0.6)
    xs = [(b[0], b[2]) for b in m1]
    hw = 0.5 * (r["V1_a"] + 2 * r["V1_c1"])  # Metal1 pad and Metal2 riser half-width around a Via1
    for i, (x0, x1) in enumerate(xs):
        c = 0.5 * (x0 + x1)
        vy = (act[1] + 0.05, act[1] + 0.35) if i % 2 == 0 else (act[3] - 0.35, act[3] - 0.05)
        _via_on(cell, "Via1", c - hw, vy[0], c + hw, vy[1])
        box(cell, "Metal1", c - hw, vy[0], c + hw, vy[1])
        if i % 2 == 0:
            box(cell, "Metal2", c - hw, ybot, c + hw, vy[1])
        else:
            box(cell, "Metal2", c - hw, vy[0], c + hw, ytop)
    box(cell, "Metal2", xs[0][0] - 0.1, ybot - 0.3, xs[-1][1] + 0.1, ybot)
    box(cell, "Metal2", xs[1][0] - 0.1, ytop, (xs[-1][1] if len(xs) % 2 == 0 else xs[-2][1]) + 0.1, ytop + 0.3)
    return Strapped(("Metal2", (xs[1][0], ytop, xs[1][1], ytop + 0.3)),
                    ("Metal1", (poly[0][0], pb0 + 0.03, poly[-1][2], pb1 + 0.03)),
                    ("Metal2", (xs[0][0], ybot - 0.3, xs[0][1], ybot)))
