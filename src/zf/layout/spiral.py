"""Draw our octagon spiral (zf.hand.spiral.Geometry) so the kit's LVS extracts it as an inductor.

Shape (all our own drawing, gdstk):
- n turns on TopMetal2, each a regular octagon ring of constant perpendicular width w
  (the 45-degree sides are offset by w, not jogged), turn pitch w + s, flats on the axes.
  The across-flats inner diameter of the innermost turn is din.
- The kit's deck counts turns as separate TopMetal2 pieces and measures w and s with
  width/space checks on TopMetal2, and d from the extent of the core. So every turn is
  its own TopMetal2 piece: turn k is cut open on the bottom flat and a short vertical
  TopMetal1 jumper (TopVia2 arrays at both ends) steps it to turn k+1. The jumpers form a
  staircase on the bottom flat, each one pitch (w + gap) left of the previous one, so
  TopMetal1 never crosses TopMetal1.
- Port LB (outer end, the model's `a`) leaves downwards on TopMetal2; port LA (inner
  end, the model's `b`) leaves downwards on a TopMetal1 underpass that runs under the outer turns left of the
  staircase. Both cross the bottom flat of the IND marker (27/0), where the IND pin
  boxes (27/2) straddle the marker edge, carry the LA/LB texts (27/25), and the text
  `inductor2` (63/0) sits inside the marker. No-fill layers (x/23) cover the marker.
- Outside the marker the leads continue `lead_out` um: that is where routes attach
  (inside the marker the kit does not treat TM1/TM2 as wires).

The schematic side is `lvs_line()`: `L<name> <LA net> <LB net> <sub> inductor w= s= d= nr_r=`
(the kit's xschem lvs_format with the model named as the class the deck extracts;
the deck compares w, s, d within 5%; nr_r is not compared but enters d).
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import gdstk

from zf import kit
from zf.errors import ZfError
from zf.hand.spiral import Geometry

GRID = 0.005
T22 = math.tan(math.pi / 8)
NOFILL = ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")


def g(x: float) -> float:
    """Snap to the kit's 5 nm grid."""
    return round(round(x / GRID) * GRID, 4)


def L(name: str) -> dict:
    a, b = kit.layer(name)
    return {"layer": a, "datatype": b}


def octagon(apothem: float, cx: float = 0.0, cy: float = 0.0, snap: str = "near"):
    """Regular octagon with flats on the axes; the 45-degree sides are exact on the grid.

    snap: how the half-flat a*tan(22.5) goes onto the 5 nm grid: "near", or "down" for the outer
    edge and "up" for the inner edge of a turn, so the 45-degree space between two turns drawn at the
    kit's minimum space never comes out a few nm below it."""
    a = g(apothem)
    hx = a * T22
    h = {"near": g(hx), "down": g(math.floor(hx / GRID + 1e-9) * GRID),
         "up": g(math.ceil(hx / GRID - 1e-9) * GRID)}[snap]
    pts = [(a, -h), (a, h), (h, a), (-h, a), (-a, h), (-a, -h), (-h, -a), (h, -a)]
    return [(cx + x, cy + y) for x, y in pts]


def via_array(x0, y0, x1, y1, via="TopVia2", size=None, space=None, enc=None):
    """Boxes of a via array centred in the box (x0,y0)-(x1,y1) with the kit's size, space, enclosure."""
    r = kit.drc_rules()
    key = {"TopVia2": ("TV2_a", "TV2_b", "TV2_c"), "TopVia1": ("TV1_a", "TV1_b", "TV1_d"),
           "Via1": ("V1_a", "V1_b1", "V1_c1"), "Via2": ("Vn_a", "Vn_b1", "Vn_c1"),
           "Via3": ("Vn_a", "Vn_b1", "Vn_c1"), "Via4": ("Vn_a", "Vn_b1", "Vn_c1"),
           "Cont": ("Cnt_a", "Cnt_b1", "Cnt_c")}[via]
    size = size or r[key[0]]
    space = space or r[key[1]]
    enc = enc if enc is not None else max(r[key[2]], 0.05)
    w, h = x1 - x0, y1 - y0
    nx = max(1, int((w - 2 * enc + space + 1e-9) // (size + space)))
    ny = max(1, int((h - 2 * enc + space + 1e-9) // (size + space)))
    if w < size + 2 * enc - 1e-9 or h < size + 2 * enc - 1e-9:
        raise ZfError(f"{via}: a {w:.3f} x {h:.3f} um landing is too small for one via with enclosure {enc} um")
    sx = g(x0 + (w - (nx * size + (nx - 1) * space)) / 2)
    sy = g(y0 + (h - (ny * size + (ny - 1) * space)) / 2)
    out = []
    for i in range(nx):
        for j in range(ny):
            bx, by = g(sx + i * (size + space)), g(sy + j * (size + space))
            out.append(gdstk.rectangle((bx, by), (g(bx + size), g(by + size)), **L(via)))
    return out


@dataclass
class SpiralLayout:
    cell: gdstk.Cell
    geom: Geometry
    ports: dict            # 'LA' (inner, left) / 'LB' (outer, right) -> (x, y, layer name, width) of the
                           # lead ends outside the marker; the model subckt's a = LB, b = LA
    marker: list           # IND marker polygon points
    bbox: tuple            # ((x0, y0), (x1, y1)) of the marker
    expected: dict = field(default_factory=dict)  # what LVS should extract: w, s, d (um), nr_r


# Clearance of a cut end or jumper landing from the corner where a turn's inner bottom flat meets its
# 45-degree side. 0.5 um keeps every cut end on the straight flat (DRC- and LVS-clean on the LNA's
# spirals at the kit's minimum TopMetal2 space); it was 1.0 um, which refused the LNA's Lp and Ls.
STAIR_EDGE_UM = 0.5


def _place_staircase(n, w, gap, ri, edge=STAIR_EDGE_UM):
    """x of turn 0's cut end so every cut end and landing sits on its turn's straight bottom flat.

    Turn k holds [x0 - k(w+gap) - w, x0 - (k-1)(w+gap)] (turn 0: up to x0 + gap + w for the LB lead);
    the inner flat of turn k spans +-(ri_k tan 22.5 - edge). None if no x0 works.
    """
    lo, hi = -1e9, 1e9
    for k in range(n):
        f = ri[k] * T22 - edge
        a = -k * (w + gap) - w
        b = gap + w if k == 0 else -(k - 1) * (w + gap)
        lo, hi = max(lo, -f - a), min(hi, f - b)
    if lo > hi:
        return None
    return g(0.5 * (lo + hi))


def fits(geom: Geometry) -> bool:
    """True if draw() can lay this geometry out (the jumper staircase fits on the bottom flats)."""
    r = kit.drc_rules()
    n, w, s = geom.turns, g(geom.width_um), g(geom.space_um)
    gap = g(max(s, r["TM1_b"], r["TM2_b"]))
    dout = geom.din_um + 2 * n * w + 2 * (n - 1) * s
    ri = [dout / 2 - k * (w + s) - w for k in range(n)]
    return _place_staircase(n, w, gap, ri) is not None


def draw(geom: Geometry, name: str = "spiral", margin_um: float = 10.0, lead_out_um: float = 3.0) -> SpiralLayout:
    """Draw the spiral centred on (0, 0); ports leave downwards (see the module docstring)."""
    if geom.shape != "octagon":
        raise ZfError(f"layout: only octagon spirals are drawn (got {geom.shape})")
    r = kit.drc_rules()
    n, w, s = geom.turns, g(geom.width_um), g(geom.space_um)
    gap = g(max(s, r["TM1_b"], r["TM2_b"]))
    p = w + s
    dout = g(geom.din_um + 2 * n * w + 2 * (n - 1) * s)
    ro = [g(dout / 2 - k * p) for k in range(n)]
    ri = [g(x - w) for x in ro]
    x0 = _place_staircase(n, w, gap, ri)
    if x0 is None:
        raise ZfError(f"spiral n={n} w={w} s={s} din={geom.din_um}: the turn-to-turn jumpers do not fit on "
                      f"the bottom flats; use a larger din, a narrower trace or fewer turns")
    xe = [g(x0 - k * (w + gap)) for k in range(n)]
    xs0 = g(x0 + gap)  # left edge of turn 0's start (LB lead)
    cell = gdstk.Cell(name)
    tm2, tm1 = L("TopMetal2"), L("TopMetal1")
    ym = -g(dout / 2 + margin_um)       # marker bottom flat
    ylead = g(ym - lead_out_um)         # lead ends (outside the marker)
    for k in range(n):
        right = (xs0 if k == 0 else xe[k - 1] - w)
        cut = gdstk.rectangle((xe[k], -ro[k] - 1), (right, -ri[k] + 1))
        piece = gdstk.boolean(gdstk.Polygon(octagon(ro[k], snap="down")),
                               [gdstk.Polygon(octagon(ri[k], snap="up")), cut], "not", **tm2)
        cell.add(*piece)
        if k < n - 1:  # jumper to turn k+1
            cell.add(gdstk.rectangle((xe[k] - w, -ro[k]), (xe[k], -ri[k + 1]), **tm1))
            cell.add(*via_array(xe[k] - w, -ro[k], xe[k], -ri[k]))
            cell.add(*via_array(xe[k] - w, -ro[k + 1], xe[k], -ri[k + 1]))
    # LB: TopMetal2 lead from turn 0's start down across the marker edge
    cell.add(gdstk.rectangle((xs0, ylead), (xs0 + w, -ri[0]), **tm2))
    # LA: underpass from the innermost end down across the marker edge
    xl = xe[n - 1]
    cell.add(gdstk.rectangle((xl - w, ylead), (xl, -ri[n - 1]), **tm1))
    cell.add(*via_array(xl - w, -ro[n - 1], xl, -ri[n - 1]))
    # recognition
    mk = octagon(dout / 2 + margin_um)
    cell.add(gdstk.Polygon(mk, **L("IND.drawing")))
    for nm in NOFILL:
        cell.add(gdstk.Polygon(mk, **L(f"{nm}.nofill")))
    pin_h = 1.0
    ports = {}
    # The deck orders the two ports by position (left first) and treats them as swappable; the kit's
    # own PCell puts LA on the left. So LA = left lead = inner end (underpass), LB = outer end.
    for lab, (a, b), lay in (("LA", (xl - w, xl), "TopMetal1"), ("LB", (xs0, xs0 + w), "TopMetal2")):
        cell.add(gdstk.rectangle((a, ym - pin_h), (b, ym + pin_h), **L("IND.pin")))
        cell.add(gdstk.Label(lab, ((a + b) / 2, ym), **_text("IND.text")))
        ports[lab] = (g((a + b) / 2), ylead, lay, w)
    cell.add(gdstk.Label("inductor2", (0, 0), **_text("TEXT.drawing")))
    am = g(dout / 2 + margin_um)
    exp = {"w": w, "s": s, "d": g(geom.din_um), "nr_r": n, "turn_apothems": list(zip(ro, ri))}
    return SpiralLayout(cell, geom, ports, mk, ((-am, -am), (am, am)), exp)


def _text(name: str) -> dict:
    a, b = kit.layer(name)
    return {"layer": a, "texttype": b}


def lvs_line(inst: str, la: str, lb: str, sub: str, geom: Geometry) -> str:
    """Schematic (LVS) netlist line of one spiral: nets at port LA (inner end), LB (outer end), substrate.

    The model is `inductor` - the class the deck extracts. The kit's xschem symbol writes
    `inductor2`, which the reader keeps as a separate class that never matches.
    """
    inst = inst if inst.upper().startswith("L") else "L" + inst
    return (f"{inst} {la} {lb} {sub} inductor w={g(geom.width_um):g}u s={g(geom.space_um):g}u "
            f"d={g(geom.din_um):g}u nr_r={geom.turns}")
