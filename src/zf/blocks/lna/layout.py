"""The whole LNA laid out from its LnaDesign: spirals, kit devices, guard rings, routing, pins.

Everything is generated from `LnaDesign` (design.for_profile): spiral geometries, the rfnmos
copies of M1/M2/M3/M4 (m copies of w/ng each), the wide-swing bias mirrors and the cascode-gate
stack, every cmim/rppd/rhigh.
The LVS netlist comes from the same object (lvs_netlist.text). Nothing is retyped; the netlist the
benches simulate is held to the LVS netlist device by device (netlist.same_as_lvs).

Floorplan (x right, y up; all positions computed from the spiral sizes and device counts):

    +-----------------+  +-----------------+  +-------------+
    |       Lg        |  |       Lp        |  |     Ld1     |   top row, leads point down
    +-----------------+  +-----------------+  +-------------+
      tracks: na, nin, vdd (C), d1 (D) on TopMetal2 in the keep-out band
    +-----+   Cin        Cp     Cc  Rd1
    |     |  Ccas                                  Rg4 Cg4          Cout  |vdd  +-------+
    | Ls  |=s1=[stage 1: M1 row + M2 row in a ptap ring]              Cdec  |spine|  Ld2  |
    +-----+    [bias ring] Cb1 Cb2 [stage 2: M3 row + M4 row in a ring]     |     |       |
    ==================== vss bus (TopMetal2) ==============================  +-------+
      pins: vss (TM2 bus), vdd / rfout (TM1), ibias / ibias2 / vcas (Metal3) on the bottom edge;
      rfin (TM2) on the left edge.

Cascode gates: M2's gate bus (vcas) leaves stage 1 on the left and rises on TopMetal1 straight onto
Ccas, which sits just above the stage-1 ring (its RF ground: a short, wide run); M4's gate bus (g4)
climbs out of the stage-2 ring on its right to Cg4, which sits just above that ring, with Rg4 from
vcas beside it. The bias ring holds three groups of stacked pairs (Mb1 under Mb1c, Mb2 under Mb2c,
Mbx under Mbc: each cascode's source bus is its lower device's drain bus).

Routing discipline: long routes use TopMetal2 for horizontal and TopMetal1 for vertical runs,
joined by TopVia2 arrays at the corners, so different nets cross only on different layers.
Bias nets (ibias, ibias2, vcas) use Metal3 (vertical) and Metal4 (horizontal) under the top metals.

Current-carrying widths (route_width): DC limits we use, conservative figures for this
stack (not read from the kit, whose process-spec PDF has no text layer here): Metal1-Metal5
1 mA/um, TopMetal1 (2 um Al) 4 mA/um, TopMetal2 (3 um Al) 6 mA/um, at a safety factor of 1.5
on the net's DC current; RF routes are never narrower than RF_MIN_UM (series R and L).

Ground strategy: one vss bus on TopMetal2 along the bottom edge (the vss pin) under all three
guard rings, which sit on it through Metal1-to-TopMetal2 via stacks along their bottom sides.
M1's guard ring and the Ls return are joined at ONE point: the Ls LA lead (TopMetal1) drops
onto the bus at the stage-1 ring's bottom-left via stack, so the RF ground of M1's
degeneration loop and of its substrate ring is the same node. Stage 2 returns its source
current through its own source bus straight down to the vss bus; the decoupling caps put
their vss plates on the bus next to the stage they serve; the cascode-gate caps reach it by their own
Metal5 straps (Ccas onto the Ls return's foot, the stage-1 ground point; Cg4 beside stage 2): no
circuit current flows in the two stages' guard rings, and removing one changes no connection (the
bias ring does return its mirrors' DC source currents). Spiral keep-out: no device within
zf.signoff.rules.SPIRAL_TO_DEVICE_UM of a spiral's IND marker, markers at least
SPIRAL_TO_SPIRAL_UM apart; only TopMetal routes pass through the keep-out band.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import gdstk

from zf import BUILD
from zf.blocks.lna import lvs_netlist as LV
from zf.blocks.lna.design import LnaDesign
from zf.errors import ZfError
from zf.hand.spiral import Geometry
from zf.layout import pcells as P
from zf.layout import spiral as S
from zf.layout.block import Block
from zf.layout.spiral import L, g
from zf.signoff import netmatch, rules

NAME = LV.NAME
OUT = BUILD / "lna"


def _tile_limits() -> tuple[float, float]:
    from zf.signoff import spec
    lim = {r["id"]: r["limit"] for r in spec.rows("tile")}
    return float(lim["tile_w"]), float(lim["tile_h"])


# The LNA's share of the tile (rows tile_w x tile_h): the full width, and the height less a strip for
# the bandgap, constant-gm bias, distribution and buffer (about 60 transistors, 8 small MIM caps and
# the bandgap's npn array: 1000 x 180 um is 4x their device area, room for their own rings and routes).
RESERVE_H_UM = 180.0
MAX_W_UM = _tile_limits()[0]
MAX_H_UM = _tile_limits()[1] - RESERVE_H_UM

# current density (mA/um) used to size DC-carrying routes, and the safety factor on the current
J_MA_PER_UM = {"Metal1": 1.0, "Metal2": 1.0, "Metal3": 1.0, "Metal4": 1.0, "Metal5": 1.0,
               "TopMetal1": 4.0, "TopMetal2": 6.0}
J_SAFETY = 1.5
RF_MIN_UM = 6.0          # RF routes on the top metals
KO_SS = rules.SPIRAL_TO_SPIRAL_UM + 4.0
KO_SD = rules.SPIRAL_TO_DEVICE_UM + 4.0
PITCH_RF = 7.0           # rfnmos copy pitch (cell 4.78 um wide)
RING_W = 1.5             # guard-ring width (GR.1 wants >= 1 um)
TRACK = 8.0              # top-metal track width
TRACK_SP = 6.0           # TopMetal2 space between parallel tracks (TM2_bR is 5 um for wide long runs)
VSS_BUS_H = 14.0         # vss bus height (TopMetal2)


def route_width(metal: str, i_a: float, rf: bool = False) -> float:
    """Width (um) for a DC current i_a on metal: J_SAFETY * I / J, at least the kit minimum (and RF_MIN_UM on RF)."""
    w = J_SAFETY * i_a * 1e3 / J_MA_PER_UM[metal]
    w = max(w, P.min_width(metal), RF_MIN_UM if rf else 0.0)
    return g(math.ceil(w * 2) / 2)


def min_fitting_din(geom: Geometry, step: float = 0.5) -> float:
    """Smallest din (on a step grid) at which spiral.draw can lay the geometry out (same turns, w, s)."""
    din = geom.din_um
    while not S.fits(Geometry(geom.shape, geom.turns, geom.width_um, geom.space_um, din)):
        din = round(din + step, 3)
        if din > 1000:
            raise ZfError("no din up to 1 mm fits")
    return din


def check_spirals(d: LnaDesign) -> list[str]:
    """Spirals of the design that spiral.draw cannot lay out, with the smallest din that would fit."""
    bad = []
    for k in LV.SPIRAL_NETS:
        geo = getattr(d, k).geometry()
        if not S.fits(geo):
            bad.append(f"{k}: n={geo.turns} w={geo.width_um:g} s={geo.space_um:g} din={geo.din_um:g} um does not "
                       f"fit the jumper staircase; the smallest din that fits is {min_fitting_din(geo):g} um")
    return bad


def check_devices(d: LnaDesign) -> list[str]:
    """Devices of the design the kit's PCells cannot draw as the LVS netlist states them: a MOS finger
    (w / ng) off the layout grid (the PCell snaps it and the deck compares W to 1e-6), a MIM cap above
    the kit's per-device area (rule Mim_g)."""
    from zf import kit
    bad = []
    for k in LV.MOS_NETS:
        m = getattr(d, k)
        f = m.w_um / m.ng
        if abs(f / S.GRID - round(f / S.GRID)) > 1e-6:
            bad.append(f"{k}: w={m.w_um:g} um over ng={m.ng} is a {f:g} um finger, off the {S.GRID * 1e3:g} nm grid "
                       f"the PCell draws it on")
    amax = kit.drc_rules()["Mim_g"]
    for k in LV.CAP_NETS:
        c = getattr(d, k)
        if c is not None and c.w_um * c.l_um > amax:
            bad.append(f"{k}: {c.w_um:g} x {c.l_um:g} um is {c.w_um * c.l_um:.0f} um2 of MIM, above the kit's "
                       f"{amax:g} um2 per device (Mim_g)")
    return bad


# ------------------------------------------------------------------ small drawing helpers
def rect(cell, layer, x0, y0, x1, y1):
    P.box(cell, layer, x0, y0, x1, y1)


class Router:
    """Records route shapes per net in the Block (route_rl estimates the routes' series R and L from them)."""

    def __init__(self, blk: Block):
        self.b = blk

    def seg(self, net, metal, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        return self.b.route(net, metal, gdstk.rectangle((g(x0), g(y0)), (g(x1), g(y1)), **L(metal)))

    def h(self, net, y, xa, xb, w=TRACK, metal="TopMetal2"):
        """Horizontal run centred on y from xa to xb (ends extended by w/2)."""
        xa, xb = sorted((xa, xb))
        return self.seg(net, metal, xa - w / 2, y - w / 2, xb + w / 2, y + w / 2)

    def v(self, net, x, ya, yb, w=TRACK, metal="TopMetal1"):
        ya, yb = sorted((ya, yb))
        return self.seg(net, metal, x - w / 2, ya - w / 2, x + w / 2, yb + w / 2)

    def corner(self, x, y, w=TRACK):
        """TopVia2 array joining a TopMetal1 and a TopMetal2 run that overlap in a w x w square at (x, y)."""
        top = self.b.top
        top.add(*S.via_array(g(x - w / 2), g(y - w / 2), g(x + w / 2), g(y + w / 2), via="TopVia2"))

    def stack(self, x, y, bottom, topm, w=2.0, h=None):
        h = h or w
        P.via_stack(self.b.top, g(x - w / 2), g(y - h / 2), g(x + w / 2), g(y + h / 2), bottom, topm)


@dataclass
class Row:
    """A row of strapped rfnmos copies with buses: source bus (Metal3) below, gate bus (Metal2) and
    drain bus (Metal3) above, and a Metal1 strip joining the copies' substrate tie rings."""
    x0: float
    x1: float
    y_src: tuple      # (y0, y1) of the source bus
    y_gate: float     # centre of the gate bus (0.4 um high)
    y_drn: tuple      # (y0, y1) of the drain bus
    y_tie: tuple      # (y0, y1) of the tie strip
    top: float        # highest shape of the row


def mos_row(blk: Block, dev: P.Device, inst: str, n: int, x0: float, y0: float, src_w: float, drn_w: float,
            params: dict, pitch: float = PITCH_RF) -> Row:
    top = blk.top
    h = dev.bbox[3]
    ys = (g(y0 - 1.0 - src_w), g(y0 - 1.0))
    y_gate = g(y0 + h + 1.1)
    yd = (g(y0 + h + 2.3), g(y0 + h + 2.3 + drn_w))
    for i in range(n):
        p = P.place(top, dev, x0 + i * pitch, y0)
        blk.devices[f"{inst}.{i}"] = {"pcell": dev.pcell, "params": params, "bbox": p.bbox, "instance": inst}
        P.strap_rfnmos(top, p, out_top=yd[0] + 0.5, out_bottom=ys[0])
    x1 = x0 + (n - 1) * pitch + dev.bbox[2]
    # tie strip over the bottom side of every copy's own tie ring
    yt = (g(y0 - 0.6), g(y0 + 0.25))
    rect(top, "Metal1", x0, yt[0], x1, yt[1])
    # buses
    rect(top, "Metal3", x0, ys[0], x1, ys[1])
    rect(top, "Metal2", x0 - 0.2, y_gate - 0.2, x1, y_gate + 0.2)
    rect(top, "Metal3", x0, yd[0], x1, yd[1])
    return Row(g(x0), g(x1), ys, y_gate, yd, yt, yd[1])


def guard_ring(blk: Block, name: str, x0, y0, x1, y1) -> gdstk.Reference:
    """A closed ptap ring, its own cell <NAME>_<name>, placed in the top cell."""
    ring = gdstk.Cell(f"{NAME}_{name}")
    P.ptap_ring(ring, x0, y0, x1, y1, width=RING_W)
    ref = gdstk.Reference(ring)
    blk.top.add(ref)
    return ref


def ring_to_bus(blk: Block, r: Router, xs, y_ring_bot, y_bus):
    """Metal1 straps at xs from the ring's bottom side down to the vss bus with Metal1-TopMetal2 stacks."""
    for x in xs:
        rect(blk.top, "Metal1", x - 1.0, y_bus, x + 1.0, y_ring_bot + RING_W)
        r.stack(x, y_bus, "Metal1", "TopMetal2", w=2.0)


def cap_plates(p: P.Placed):
    """(MIM box, bottom-plate Metal5 box, top-plate TopMetal1 box) of a placed cmim."""
    bb = p.bbox
    mim = (bb[0] + 0.6, bb[1] + 0.6, bb[2] - 0.6, bb[3] - 0.6)
    return mim, bb, (mim[0] - 0.01, mim[1] - 0.01, mim[2] + 0.01, mim[3] + 0.01)


def cap_bottom_tab(blk: Block, p: P.Placed, side: str, length: float = 7.0, width: float = 6.0, at=None):
    """Metal5 tab from the bottom plate out of `side` ('left','right','bottom','top'); returns the
    tab end centre where a via stack can go (>= 3 um clear of the top plate)."""
    _, m5, _ = cap_plates(p)
    cx, cy = (m5[0] + m5[2]) / 2, (m5[1] + m5[3]) / 2
    if side in ("left", "right"):
        yc = at if at is not None else cy
        xe = m5[0] - length if side == "left" else m5[2] + length
        rect(blk.top, "Metal5", min(xe, m5[0] if side == "left" else m5[2]), yc - width / 2,
             max(xe, m5[0] if side == "left" else m5[2]), yc + width / 2)
        return (g(xe + (width / 2 if side == "left" else -width / 2)), g(yc))
    xc = at if at is not None else cx
    ye = m5[1] - length if side == "bottom" else m5[3] + length
    rect(blk.top, "Metal5", xc - width / 2, min(ye, m5[1] if side == "bottom" else m5[3]), xc + width / 2,
         max(ye, m5[1] if side == "bottom" else m5[3]))
    return (g(xc), g(ye + (width / 2 if side == "bottom" else -width / 2)))


# ------------------------------------------------------------------ the build
def build(d: LnaDesign) -> Block:
    """Lay the LNA out (layout and LVS netlist from the same design)."""
    bad = check_spirals(d) + check_devices(d)
    if bad:
        raise ZfError("LNA layout: " + "; ".join(bad) + " (the design object must change: zf.blocks.lna.design)")
    top = gdstk.Cell(NAME)
    blk = Block(NAME, top, LV.text(d), ground=LV.GROUND, pins=LV.PINS)
    r = Router(blk)

    # ---- currents (from the design: mirror reference x ratio)
    i1 = d.ibias_a * d.mirror1_ratio
    i3 = d.ibias2_a * d.mirror2_ratio
    i_tot = d.lna_current_a
    w_s1 = route_width("Metal3", i1)           # stage-1 source/drain buses
    w_s3 = route_width("Metal3", i3)
    w_vdd = max(TRACK, route_width("TopMetal2", i_tot, rf=True))
    w_tm = TRACK
    blk.notes.append(f"currents: I(M1)={i1*1e3:.2f} mA, I(M3)={i3*1e3:.2f} mA, total {i_tot*1e3:.2f} mA; "
                     f"stage-1 buses {w_s1} um Metal3, stage-2 {w_s3} um Metal3, vdd/vss top metal {w_vdd} um")

    # ---- devices (one klayout run)
    mp = {k: LV.mos_params(getattr(d, k)) for k in LV.MOS_NETS}
    specs = [("rfnmos" if getattr(d, k).rfmode else "nmos", mp[k]) for k in LV.MOS_NETS]
    caps = {k: getattr(d, k) for k in LV.CAP_NETS if getattr(d, k) is not None}
    ress = {k: getattr(d, k) for k in LV.RES_NETS if getattr(d, k) is not None}
    for k, c in caps.items():
        if c.kind != "cap_cmim":
            raise ZfError(f"LNA layout: {k} is a {c.kind}; only cap_cmim is laid out")
        specs.append(("cmim", {"w": LV._u(c.w_um), "l": LV._u(c.l_um)}))
    for k, rr in ress.items():
        specs.append((rr.kind, {"w": LV._u(rr.w_um), "l": LV._u(rr.l_um)}))
    guard = ("nmos", LV.mos_params(LV.netlist.guard_mos()))
    specs.append(guard)
    devs = P.generate(specs)
    dv = {k: devs[P.key(p, prm)] for k, (p, prm) in zip(list(LV.MOS_NETS), specs[:len(LV.MOS_NETS)])}
    for k, c in caps.items():
        dv[k] = devs[P.key("cmim", {"w": LV._u(c.w_um), "l": LV._u(c.l_um)})]
    for k, rr in ress.items():
        dv[k] = devs[P.key(rr.kind, {"w": LV._u(rr.w_um), "l": LV._u(rr.l_um)})]
    for k in LV.GUARD_NETS:
        dv[k] = devs[P.key(*guard)]
    for k in ("m1", "m2", "m3"):
        if dv[k].pcell != "rfnmos":
            raise ZfError(f"LNA layout: {k} must be an rfmode=1 device (rfnmos copies)")

    # ---- spirals
    sl = {k: S.draw(getattr(d, k).geometry(), f"{NAME}_{k}") for k in LV.SPIRAL_NETS}
    A = {k: sl[k].bbox[1][0] for k in sl}                 # half marker size
    sl["ls"] = rotated(sl["ls"], 90, f"{NAME}_ls_r")
    # Ld2 is mirrored as well as turned, so its LA lead is the lower one like Ls's: the deck orders an
    # inductor's two ports by position, and an unmirrored -90 turn would swap LA and LB.
    sl["ld2"] = rotated(sl["ld2"], 90, f"{NAME}_ld2_r", reflect=True)

    # ---- stage-1 row geometry (relative), to know its height
    n1, n2, n3 = d.m1.m, d.m2.m, d.m3.m
    h1, h2, h3 = dv["m1"].bbox[3], dv["m2"].bbox[3], dv["m3"].bbox[3]
    # stage 1 inner stack height: src bus, M1 row, gate, dm1 bus, M2 row, gate, d1 bus
    # M2 copies spread over M1's span, so the dm1 bus between them carries only about one copy's current
    pitch2 = g(max(PITCH_RF, (n1 - 1) * PITCH_RF / max(1, n2 - 1))) if n2 > 1 else PITCH_RF
    w_dm = route_width("Metal3", i1 / max(1, min(n1, n2)))
    st1_h = (1.0 + w_s1) + h1 + 2.3 + w_dm + 1.0 + h2 + 2.3 + w_s1
    st1_w = max((n1 - 1) * PITCH_RF, (n2 - 1) * pitch2) + PITCH_RF
    M_IN = 3.5   # ring inner edge to contents
    ring1_w = st1_w + 2 * (M_IN + RING_W)
    ring1_h = st1_h + 2 * (M_IN + RING_W)
    ring3_w = n3 * PITCH_RF + 2 * (M_IN + RING_W)

    # ---- floorplan
    # Ls: leads point right; LB (s1) lead y = stage-1 source bus centre
    lb_ls = sl["ls"].ports["LB"]
    la_ls = sl["ls"].ports["LA"]
    xa0 = g(2 * A["ls"] + KO_SD)                            # device area left edge
    y_bus = VSS_BUS_H / 2                                   # vss bus centre
    # stage 1 sits above the bias/decoupling row (lower band height LOWER_H)
    LOWER_H = 62.0
    y1_ring0 = max(LOWER_H, 2 * A["ls"] - (A["ls"] + lb_ls[1]) + 0.0)
    y_s1_c = y1_ring0 + RING_W + M_IN + w_s1 / 2
    cy_ls = g(max(A["ls"], y_s1_c - lb_ls[1]))
    y_s1_c = cy_ls + lb_ls[1]
    y1_ring0 = g(y_s1_c - w_s1 / 2 - M_IN - RING_W)
    x1_ring0 = xa0
    # stage 2 ring (lower band), bias ring and Cb caps left of it
    # device-area contents decide the width
    cb_w = max(dv[k].bbox[2] - dv[k].bbox[0] for k in ("cb1", "cb2") if k in dv)
    x_bias0 = xa0 + 10
    x_cb1 = g(bias_ring_x1(d, dv, x_bias0) + CB_GAP)
    x_cb2 = g(x_cb1 + cb_w + CB_GAP)
    # the three stage-1 exits (d1, vdd, g1 verticals, 14 um pitch) and the g3 vertical fit in 56 um
    x3_ring0 = g(max(x_cb2 + cb_w + 30, x1_ring0 + ring1_w + 56))
    x3_ring1 = x3_ring0 + ring3_w
    x_g3v = g(x3_ring0 - 8)          # g3 leaves stage 2 on the left; Rb2 sits under its vertical
    # right of stage 2: d3 vertical, one column with Cdec (bottom, on the vss bus) and Cout above it,
    # the rfout drop right of that column, then the vdd spine
    cout_w = dv["cout"].bbox[2] - dv["cout"].bbox[0]
    cdec_w = dv["cdec"].bbox[2] - dv["cdec"].bbox[0]
    # the g1 drop from Lp's LA lead (TopMetal1) comes down at x_lpla: the column stays right of it
    x_lpla = 2 * A["lg"] + KO_SS + A["lp"] + sl["lp"].ports["LA"][0]
    x_d3v = g(max(x3_ring1 + 6, x_lpla + TRACK + 8))
    x_cout = x_cdec = x_d3v + 12
    x_rfout = g(x_cout + max(cout_w, cdec_w) + 4 + RF_MIN_UM / 2)
    x_spine = g(x_rfout + RF_MIN_UM / 2 + 6 + w_vdd / 2)
    # Cc (d1 -> g3) and Rd1 sit at the top of the device area, right of the Lp LB drop and the stage-1
    # exits: the vdd spine must pass right of both (Cc's top plate is TopMetal1, like the spine)
    x_lplb = 2 * A["lg"] + KO_SS + A["lp"] + sl["lp"].ports["LB"][0]
    x_g1v_ = g(x1_ring0 + ring1_w + 6 + 2 * (TRACK + 6))           # the stage-1 g1 exit (below)
    x_cc = g(max(x_lplb + 5.0 / 2 + 4 + 6, x_g1v_ + 20, x3_ring0))  # clear of the na drop and Cp tab
    x_rd1 = g(x_cc + (dv["cc"].bbox[2] - dv["cc"].bbox[0]) + 14)
    rd1_w = (dv["rd1"].bbox[2] - dv["rd1"].bbox[0]) if "rd1" in dv else 0.0
    x_spine = g(max(x_spine, x_rd1 + rd1_w + 14 + w_vdd / 2))
    xa1 = x_spine + w_vdd / 2 + 4
    W_top = 2 * A["lg"] + KO_SS + 2 * A["lp"] + KO_SS + 2 * A["ld1"]
    W = g(max(W_top, xa1 + KO_SD + 2 * A["ld2"]))
    xa1 = W - KO_SD - 2 * A["ld2"]
    # heights: top row bottom YT above Ld2 + two tracks, above the device area + keep-out
    cap_top_h = max(dv[k].bbox[3] - dv[k].bbox[1] for k in ("cin", "cc") if k in dv)
    da_top_need = y1_ring0 + ring1_h + 60 + cap_top_h
    YT = g(max(da_top_need + 3 + 2 + 4 * TRACK + 3 * TRACK_SP + 4, da_top_need + KO_SD,
                 2 * A["ld2"] + 4 * (TRACK + TRACK_SP) + 6, cy_ls + A["ls"] + KO_SS))
    y_lead0 = YT - 3.0
    da_top = g(min(YT - KO_SD, y_lead0 - 2 - 4 * TRACK - 3 * TRACK_SP - 4))   # below the four top tracks
    H = g(YT + max(2 * A[k] for k in ("lg", "lp", "ld1")))

    # ---- place spirals
    cx = {"lg": A["lg"], "lp": 2 * A["lg"] + KO_SS + A["lp"],
          "ld1": 2 * A["lg"] + KO_SS + 2 * A["lp"] + KO_SS + A["ld1"]}
    pos = {k: (g(cx[k]), g(YT + A[k])) for k in ("lg", "lp", "ld1")}
    pos["ls"] = (g(A["ls"]), cy_ls)
    pos["ld2"] = (g(W - A["ld2"]), g(A["ld2"]))
    for k in ("lg", "lp", "ld1", "ls", "ld2"):
        x, y = pos[k]
        top.add(gdstk.Reference(sl[k].cell, (x, y)))
        lb, la = LV.SPIRAL_NETS[k]
        blk.spirals.append({"name": k.upper(), "geom": getattr(d, k).geometry(), "x": x, "y": y, "la": la, "lb": lb,
                            "sub": LV.GROUND, "layout": sl[k]})

    def port(k, lab):
        px, py, metal, w = sl[k].ports[lab]
        return g(pos[k][0] + px), g(pos[k][1] + py), metal, w

    # ---- vss bus along the bottom (TopMetal2) and its pin
    x_bus0 = g(2 * A["ls"] + 6)
    r.seg("vss", "TopMetal2", x_bus0, 0, xa1, VSS_BUS_H)
    P.pin(top, "vss", "TopMetal2", x_bus0, 0, x_bus0 + 10, 4)

    # ================= stage 1 ==================
    sx0 = x1_ring0 + RING_W + M_IN
    sy_src1 = y1_ring0 + RING_W + M_IN + w_s1 + 1.0     # M1 row origin y
    row1 = mos_row(blk, dv["m1"], "M1", n1, sx0, sy_src1, w_s1, w_dm, mp["m1"])
    # M2 row: its source bus IS the M1 drain bus (dm1)
    sy2 = g(row1.y_drn[0] + 1.0 + w_dm)
    row2 = mos_row(blk, dv["m2"], "M2", n2, sx0, sy2, w_dm, w_s1, mp["m2"], pitch=pitch2)
    ring1 = (x1_ring0, y1_ring0, g(x1_ring0 + ring1_w), g(row2.y_drn[1] + M_IN + RING_W))
    guard_ring(blk, "guard1", *ring1)
    blk.amplifying += [f"M1.{i}" for i in range(n1)] + [f"M2.{i}" for i in range(n2)]
    # tie strips to the ring's vertical sides
    for rw in (row1, row2):
        rect(top, "Metal1", ring1[0] + 0.2, rw.y_tie[0], ring1[2] - 0.2, rw.y_tie[1])
    # ring to the vss bus; the Ls LA return lands on the same (leftmost) stack
    ring1_straps = (ring1[0] + 3, ring1[2] - 3)
    ring_to_bus(blk, r, ring1_straps, ring1[1], y_bus)
    # s1: source bus out of the ring's left side to the Ls LB lead
    lbx, lby, _, lbw = port("ls", "LB")
    x_s1 = ring1[0] - 16.0
    rect(top, "Metal3", x_s1 - 3, row1.y_src[0], row1.x0 + 1, row1.y_src[1])
    r.stack(x_s1, (row1.y_src[0] + row1.y_src[1]) / 2, "Metal3", "TopMetal2", w=4.0, h=max(w_s1, 2.0))
    r.h("s1", lby, lbx, x_s1, w=max(lbw, w_s1))
    # Ls LA (vss, TopMetal1) down to the bus at the ring's bottom-left strap
    lax, lay_, _, law = port("ls", "LA")
    x_ret = ring1[0] + 3
    r.h("vss", lay_, lax, x_ret - 6, w=law, metal="TopMetal1")
    r.v("vss", x_ret - 6, lay_, y_bus, w=w_vdd)
    r.h("vss", y_bus, x_ret - 6, x_ret, w=w_vdd, metal="TopMetal1")
    r.corner(x_ret - 6, y_bus, w=w_vdd)
    # exits on the right: d1 drain bus (M3) and g1 = M1 gates (M2), on the columns they have always had
    # (the one between them is free since M2's gate left the supply)
    xr = ring1[2]
    x_d1v, x_g1v = g(xr + 6), g(xr + 6 + 2 * (w_tm + 6))
    yd1 = (row2.y_drn[0] + row2.y_drn[1]) / 2
    rect(top, "Metal3", row2.x1 - 1, row2.y_drn[0], x_d1v, row2.y_drn[1])
    r.stack(x_d1v, yd1, "Metal3", "TopMetal1", w=w_tm, h=max(2.0, w_s1))
    rect(top, "Metal2", row1.x1 - 1, row1.y_gate - 0.2, x_g1v, row1.y_gate + 0.2)
    r.stack(x_g1v, row1.y_gate, "Metal2", "TopMetal1", w=w_tm, h=2.0)
    # M2's gate = vcas, whose RF ground is Ccas: the gate bus leaves on the left, past the ring's left side
    # (the right side carries d1 and g1), to a Metal2-TopMetal1 stack; Ccas sits just above the ring, its
    # top plate reached by a short, wide TopMetal1 run. vcas goes on down from the stack on Metal4 to its
    # line along the bias row (Y_VC).
    x_vcl = g(ring1[0] - 6.0)
    rect(top, "Metal2", x_vcl, row2.y_gate - 0.2, row2.x0, row2.y_gate + 0.2)
    rect(top, "Metal2", x_vcl, row2.y_gate - 0.5, ring1[0] - 0.5, row2.y_gate + 0.5)
    r.stack(x_vcl, row2.y_gate, "Metal2", "TopMetal1", w=2.0, h=2.0)
    bb = dv["ccas"].bbox
    p_cas = P.place(top, dv["ccas"], xa0 + 1.0 - bb[0], ring1[3] + 5.0 - bb[1])
    blk.devices["CCAS"] = {"pcell": "cmim", "params": {}, "bbox": p_cas.bbox}
    _, cas_m5, cas_tp = cap_plates(p_cas)
    w_cas = 6.0
    y_cas = g(cas_tp[1] + w_cas / 2 + 1.0)
    r.v("vcas", x_vcl, row2.y_gate, y_cas, w=w_cas)
    r.h("vcas", y_cas, x_vcl, cas_tp[0] + w_cas, w=w_cas, metal="TopMetal1")
    # Ccas's bottom plate: its own Metal5 strap down the ring's left side (beside vcas's stack, under the
    # Ls return) onto the Ls return's foot on the vss bus, the stage's ground point. Not onto the guard
    # ring: a ring is a substrate collector and carries no circuit current.
    xs0, xs1 = g(x_vcl + 1.5), g(ring1[0] + 1.0)
    rect(top, "Metal5", xs0, y_bus - 2.5, xs1, cas_m5[1] + 6.0)
    rect(top, "Metal5", xs0, cas_m5[1], cas_m5[0] + 6.0, cas_m5[1] + 6.0)
    r.stack((xs0 + xs1) / 2, y_bus, "Metal5", "TopMetal1", w=xs1 - xs0, h=5.0)

    # ================= top tracks ==================
    lgla, lglb = port("lg", "LA"), port("lg", "LB")
    lpla, lplb = port("lp", "LA"), port("lp", "LB")
    l1la, l1lb = port("ld1", "LA"), port("ld1", "LB")
    y_lead = lgla[1]
    t_na = g(y_lead - 2 - TRACK / 2)
    t_nin = g(t_na - TRACK - TRACK_SP)
    t_vdd = g(t_nin - TRACK - TRACK_SP)
    t_d1 = g(t_vdd - TRACK - TRACK_SP)
    if t_d1 - TRACK / 2 < 2 * A["ld2"] + 2:
        raise ZfError("LNA floorplan: the d1 track runs into the Ld2 marker")
    # na: Lg LA (TM1) -> track (TM2) -> Lp LB (TM2 lead)
    r.v("na", lgla[0], y_lead, t_na, w=lgla[3])
    r.corner(lgla[0], t_na, w=min(lgla[3], TRACK))
    r.h("na", t_na, lgla[0], lplb[0], w=TRACK)
    # TopMetal2 joins to a lead go 1 um into the lead: the extraction copy labels the net there
    r.seg("na", "TopMetal2", lplb[0] - lplb[3] / 2, t_na, lplb[0] + lplb[3] / 2, y_lead + 1.0)
    # nin: Lg LB (TM2 lead) -> TM1 down to the nin track -> TM2 to Cin
    y_nc = y_lead + TRACK / 2                       # nin corner on the lead's end (na track 2 um below)
    r.seg("nin", "TopMetal2", lglb[0] - lglb[3] / 2, y_lead, lglb[0] + lglb[3] / 2, y_lead + TRACK)
    r.corner(lglb[0], y_nc, w=min(lglb[3], TRACK))
    r.v("nin", lglb[0], y_nc, t_nin, w=TRACK)
    r.corner(lglb[0], t_nin)
    # ================= input caps: Cin (under the nin track), Cp (under Lp LA) ==================
    cin_bb = dv["cin"].bbox
    cin_x = g(max(xa0 + 8, lglb[0] + 20))
    cin_y = g(da_top - cin_bb[3])
    p_cin = P.place(top, dv["cin"], cin_x - cin_bb[0], cin_y)
    blk.devices["CIN"] = {"pcell": "cmim", "params": {}, "bbox": p_cin.bbox}
    _, cin_m5, cin_tp = cap_plates(p_cin)
    x_cin_c = g((cin_tp[0] + cin_tp[2]) / 2)
    r.h("nin", t_nin, lglb[0], x_cin_c)
    r.corner(x_cin_c, t_nin)
    r.v("nin", x_cin_c, t_nin, cin_tp[3] - TRACK / 2)
    # rfin: Cin bottom plate tab left -> TM2 to the left edge pin
    tx, ty = cap_bottom_tab(blk, p_cin, "left", length=8.0, width=6.0)
    r.stack(tx, ty, "Metal5", "TopMetal2", w=5.0)
    r.h("rfin", ty, RF_MIN_UM / 2, tx, w=RF_MIN_UM)
    P.pin(top, "rfin", "TopMetal2", 0, ty - 3, 3, ty + 3)
    # Cp under Lp's LA lead (g1), bottom plate (na) tab right to the na drop (Lp LB x)
    if "cp" in dv:
        cp_bb = dv["cp"].bbox
        cp_x = g(lpla[0] - (cp_bb[2] - cp_bb[0]) / 2 - cp_bb[0])
        cp_y = g(da_top - cp_bb[3])
        p_cp = P.place(top, dv["cp"], cp_x, cp_y)
        blk.devices["CP"] = {"pcell": "cmim", "params": {}, "bbox": p_cp.bbox}
        _, cp_m5, cp_tp = cap_plates(p_cp)
        r.v("g1", lpla[0], y_lead, cp_tp[1] + 3, w=min(TRACK, cp_tp[2] - cp_tp[0]))
        tx, ty = cap_bottom_tab(blk, p_cp, "right", length=lplb[0] - cp_m5[2] + 3, width=5.0)
        r.stack(lplb[0], ty, "Metal5", "TopMetal1", w=5.0)
        r.corner(lplb[0], t_na)
        r.v("na", lplb[0], t_na, ty, w=5.0)
        y_g1_from = cp_tp[1] + 3
    else:
        r.corner(lplb[0], t_na)
        y_g1_from = y_lead
        r.v("g1", lpla[0], y_lead, y_g1_from)
    # g1 down to its track and over to the stage-1 gate exit
    t_g1 = g(ring1[3] + 14)
    r.v("g1", lpla[0], y_g1_from, t_g1)
    r.corner(lpla[0], t_g1)
    r.h("g1", t_g1, x_g1v, lpla[0])
    r.corner(x_g1v, t_g1)
    r.v("g1", x_g1v, t_g1, row1.y_gate)
    # d1 up to the d1 track
    r.v("d1", x_d1v, yd1, t_d1, w=w_tm)
    r.corner(x_d1v, t_d1)
    # Ld1: LA = d1 (TM1 lead down to the d1 track), LB = vdd (TM2 lead -> TM1 down to the vdd track)
    r.h("d1", t_d1, x_d1v, l1la[0])
    r.corner(l1la[0], t_d1)
    r.v("d1", l1la[0], y_lead, t_d1, w=l1la[3])
    r.seg("vdd", "TopMetal2", l1lb[0] - l1lb[3] / 2, t_na - TRACK / 2, l1lb[0] + l1lb[3] / 2, y_lead + 1.0)
    r.corner(l1lb[0], t_na)
    r.v("vdd", l1lb[0], t_na, t_vdd)
    r.corner(l1lb[0], t_vdd)
    vdd_users = [l1lb[0], x_spine]      # the vdd track runs from its leftmost user (Rd1, below) to Ld1
    # vdd spine: from the vdd track down to the bottom edge pin
    r.corner(x_spine, t_vdd, w=w_vdd)
    r.v("vdd", x_spine, t_vdd, 0 + w_vdd / 2, w=w_vdd)
    P.pin(top, "vdd", "TopMetal1", x_spine - w_vdd / 2, 0, x_spine + w_vdd / 2, 3)

    # ================= Cc (d1 -> g3) and Rd1 (vdd - d1) ==================
    cc_bb = dv["cc"].bbox
    assert abs(lplb[0] - x_lplb) < 0.01 and x_g1v == x_g1v_   # the early estimates the spine was placed by
    cc_y = g(da_top - cc_bb[3])
    p_cc = P.place(top, dv["cc"], x_cc - cc_bb[0], cc_y)
    blk.devices["CC"] = {"pcell": "cmim", "params": {}, "bbox": p_cc.bbox}
    _, cc_m5, cc_tp = cap_plates(p_cc)
    x_ccd = g(cc_tp[0] + TRACK / 2 + 1)
    r.corner(x_ccd, t_d1)
    r.v("d1", x_ccd, t_d1, cc_tp[3] - TRACK / 2)
    # Rd1 right of Cc: top pin -> vdd track, bottom pin -> d1 (TM2 stub to the Cc drop)
    if "rd1" in dv:
        rb = dv["rd1"].bbox
        x_rd1 = g(cc_m5[2] + 14)
        y_rd1 = g(da_top - rb[3] - 2)
        p_rd1 = P.place(top, dv["rd1"], x_rd1 - rb[0], y_rd1)
        blk.devices["RD1"] = {"pcell": dv["rd1"].pcell, "params": {}, "bbox": p_rd1.bbox}
        pins = sorted(p_rd1.pins_on("Metal1"), key=lambda b: b[1])
        bot, tp = pins[0], pins[-1]
        xr1 = g((tp[0] + tp[2]) / 2)
        yt = g(tp[3] + 3.0)
        rect(top, "Metal1", tp[0], tp[1], tp[2], yt + 0.5)
        r.stack(xr1, yt, "Metal1", "TopMetal1", w=2.0)
        r.v("vdd", xr1, yt, t_vdd, w=2.0)
        r.corner(xr1, t_vdd, w=2.0)
        vdd_users.append(xr1)
        yb = g(bot[1] - 4)
        rect(top, "Metal1", bot[0], yb, bot[2], bot[3])
        r.stack(xr1, yb, "Metal1", "TopMetal2", w=2.0)
        r.h("d1", yb, x_ccd, xr1, w=2.0)
        r.corner(x_ccd, yb, w=2.0)
        r.v("d1", x_ccd, cc_tp[3] - TRACK / 2, yb, w=TRACK)
    r.h("vdd", t_vdd, min(vdd_users), max(vdd_users), w=w_vdd)
    # g3: Cc bottom-plate tab (left) -> TM1 down to the stage-2 gate exit
    # ================= stage 2 ==================
    # M3 row, and its cascode M4 above it (the dm3 bus between them is M3's drain and M4's source bus,
    # M4 copies spread over M3's span as M2 over M1)
    y3_ring0 = 2.0
    sx3 = x3_ring0 + RING_W + M_IN
    sy3 = y3_ring0 + RING_W + M_IN + w_s3 + 1.0
    n4 = d.m4.m
    pitch4 = g(max(PITCH_RF, (n3 - 1) * PITCH_RF / max(1, n4 - 1))) if n4 > 1 else PITCH_RF
    w_dm3 = route_width("Metal3", i3 / max(1, min(n3, n4)))
    row3 = mos_row(blk, dv["m3"], "M3", n3, sx3, sy3, w_s3, w_dm3, mp["m3"])
    sy4 = g(row3.y_drn[0] + 1.0 + w_dm3)
    row4 = mos_row(blk, dv["m4"], "M4", n4, sx3, sy4, w_dm3, w_s3, mp["m4"], pitch=pitch4)
    ring3 = (g(x3_ring0), g(y3_ring0), g(x3_ring1), g(row4.y_drn[1] + M_IN + RING_W))
    guard_ring(blk, "guard3", *ring3)
    blk.amplifying += [f"M3.{i}" for i in range(n3)] + [f"M4.{i}" for i in range(n4)]
    for rw in (row3, row4):
        rect(top, "Metal1", ring3[0] + 0.2, rw.y_tie[0], ring3[2] - 0.2, rw.y_tie[1])
    # source bus = vss: stacks down onto the vss bus (the ring's bottom side already sits on it)
    for xs in (row3.x0 + 2, (row3.x0 + row3.x1) / 2, row3.x1 - 2):
        r.stack(xs, (row3.y_src[0] + row3.y_src[1]) / 2, "Metal3", "TopMetal2", w=2.0, h=max(2.0, w_s3))
    # ring bottom side over the bus: stacks along it
    for i in range(4):
        x = ring3[0] + 4 + i * (ring3[2] - ring3[0] - 8) / 3
        r.stack(x, ring3[1] + RING_W / 2, "Metal1", "TopMetal2", w=2.0, h=1.5)
    # exits right: d3 (M4 drain bus) up the d3 vertical; g3 (M3 gate bus) left
    yd3 = (row4.y_drn[0] + row4.y_drn[1]) / 2
    rect(top, "Metal3", row4.x1 - 1, row4.y_drn[0], x_d3v, row4.y_drn[1])
    r.stack(x_d3v, yd3, "Metal3", "TopMetal1", w=w_tm, h=2.0)
    # M4's gate g4, whose RF ground is Cg4: the gate bus runs on past the last copy to a Metal2 riser that
    # climbs inside the ring (under the d3 bus) and out over its top side; Cg4 sits just above the ring,
    # its top plate joined to the riser by TopMetal1; Rg4 (from vcas) stands left of it
    x_r4 = g(min(row4.x1 + 2.5, ring3[2] - RING_W - 1.0))
    if x_r4 - 0.3 < row4.x1 + 1.0:
        raise ZfError("LNA floorplan: no room for M4's gate riser between the last M4 copy and the ring")
    y_r4 = g(ring3[3] + 3.0)
    rect(top, "Metal2", row4.x1 - 1, row4.y_gate - 0.2, x_r4 + 0.3, row4.y_gate + 0.2)
    r.v("g4", x_r4, row4.y_gate, y_r4, w=0.6, metal="Metal2")
    r.stack(x_r4, y_r4, "Metal2", "TopMetal1", w=2.0, h=2.0)
    bb = dv["cg4"].bbox
    p_g4 = P.place(top, dv["cg4"], x_r4 - 4.0 - bb[2], ring3[3] + 5.0 - bb[1])
    blk.devices["CG4"] = {"pcell": "cmim", "params": {}, "bbox": p_g4.bbox}
    _, g4_m5, g4_tp = cap_plates(p_g4)
    if g4_m5[0] < x3_ring0 + 2:
        raise ZfError("LNA floorplan: Cg4 is wider than the stage-2 ring it sits on")
    r.seg("g4", "TopMetal1", g4_tp[2] - 4.0, y_r4 - 1.0, x_r4 + 1.0, g4_tp[1] + 4.0)
    # Cg4's bottom plate: its own Metal5 strap left along just above the ring and down along its left side
    # onto the vss bus, not onto the guard ring (see Ccas); kept clear of the g3 vertical beside it
    xs0 = g(x3_ring0 - 2.0)
    rect(top, "Metal5", xs0, y_bus - 1.5, xs0 + 3.0, g4_m5[1] + 3.0)
    rect(top, "Metal5", xs0, g4_m5[1] - 3.5, g4_m5[0] + 6.0, g4_m5[1] + 3.0)
    r.stack(xs0 + 1.5, y_bus, "Metal5", "TopMetal2", w=3.0, h=3.0)
    # Rg4: its foot (vcas) on a Metal1-Metal4 stack just over the ring, its head (g4) by TopMetal1 onto
    # Cg4's top plate
    bb = dv["rg4"].bbox
    x_rg4 = g(g4_m5[0] - 6.0)
    if x_rg4 - 2.0 < x3_ring0:
        raise ZfError("LNA floorplan: no room for Rg4 left of Cg4 over the stage-2 ring")
    p_rg = P.place(top, dv["rg4"], x_rg4 - (bb[0] + bb[2]) / 2, y_r4 + 3.0 - bb[1])
    blk.devices["RG4"] = {"pcell": dv["rg4"].pcell, "params": {}, "bbox": p_rg.bbox}
    pins = sorted(p_rg.pins_on("Metal1"), key=lambda b: b[1])
    foot, head = pins[0], pins[-1]
    rect(top, "Metal1", foot[0], y_r4 - 0.5, foot[2], foot[3])
    r.stack(x_rg4, y_r4, "Metal1", "Metal4", w=1.0, h=1.0)
    y_hd = g(head[3] + 3.0)
    rect(top, "Metal1", head[0], head[1], head[2], y_hd + 0.5)
    r.stack(x_rg4, y_hd, "Metal1", "TopMetal1", w=2.0, h=2.0)
    r.h("g4", y_hd, x_rg4, g4_tp[0] + 4.0, w=2.0, metal="TopMetal1")
    rect(top, "Metal2", x_g3v, row3.y_gate - 0.2, row3.x0 + 1, row3.y_gate + 0.2)
    # 2 um wide: it sits in the band of the Metal4 bias lines (Y_IB, Y_IB2) and beside Rb2's drop
    r.stack(x_g3v, row3.y_gate, "Metal2", "TopMetal1", w=2.0, h=2.0)
    # g3 up to the Cc bottom plate: tab down from Cc, stack to TopMetal1
    tx, ty = cap_bottom_tab(blk, p_cc, "bottom", length=8.0, width=6.0, at=cc_m5[0] + 6)
    r.stack(tx, ty, "Metal5", "TopMetal2", w=5.0)
    t_g3 = g(ty)
    r.h("g3", t_g3, tx, x_g3v)
    r.corner(x_g3v, t_g3)
    r.v("g3", x_g3v, t_g3, row3.y_gate)
    # d3: up to the Ld2 LA lead (TM1 lead pointing left) via a TM2 track
    l2la, l2lb = port("ld2", "LA"), port("ld2", "LB")
    r.v("d3", x_d3v, yd3, l2la[1])
    r.corner(x_d3v, l2la[1])
    r.h("d3", l2la[1], x_d3v, l2la[0] - 4, w=min(TRACK, l2la[3]))
    r.seg("d3", "TopMetal1", l2la[0] - 6, l2la[1] - l2la[3] / 2, l2la[0] + 1, l2la[1] + l2la[3] / 2)
    r.corner(l2la[0] - 3, l2la[1], w=min(TRACK, l2la[3]))
    # Ld2 LB = vdd: TM2 lead to the spine
    r.h("vdd", l2lb[1], x_spine, l2lb[0], w=min(w_vdd, l2lb[3]))
    r.corner(x_spine, l2lb[1], w=min(w_vdd, l2lb[3]))

    # remember a few coordinates for the later sections
    blk.notes.append(f"floorplan: block {W:.0f} x {H:.0f} um; device area x {xa0:.0f}-{xa1:.0f}, y 0-{da_top:.0f}; "
                     f"top spiral row from y {YT:.0f}")
    blk._fp = dict(W=W, H=H, xa0=xa0, xa1=xa1, da_top=da_top, YT=YT, x_spine=x_spine, w_vdd=w_vdd, y_bus=y_bus,
                   x_cout=x_cout, x_cdec=x_cdec, x_rfout=x_rfout, x_bias0=x_bias0, x_cb1=x_cb1, x_cb2=x_cb2, x_d3v=x_d3v,
                   x_g1v=x_g1v, x_g3v=x_g3v, ring1=ring1, ring3=ring3, l2la=l2la, l2lb=l2lb, t_g1=t_g1,
                   row1_gate=row1.y_gate, row3_gate=row3.y_gate, ring1_straps=ring1_straps,
                   x_vcas_l=x_vcl, y_vcas_l=row2.y_gate, x_vcas_r=g(x3_ring0 - 2.5), x_rg4=x_rg4, y_rg4=y_r4)
    _build_rest(d, blk, r, dv, mp)
    return blk


Y_IB, Y_IB2 = VSS_BUS_H + 4.0, VSS_BUS_H + 7.0     # Metal4 lines of ibias and ibias2
Y_VC = VSS_BUS_H + 10.0                              # Metal4 line of vcas
LOW_Y = VSS_BUS_H + 12.0                             # bottom of the bias ring and the Cb caps

# The bias row: one guard ring holding three groups, left to right, each a row of stacked pairs (the
# bottom device with its cascode right above it, the bottom's drain bus and the top's source bus one
# Metal2 bar): M1's wide-swing mirror (Mb1 under Mb1c, pin ibias), M3's (Mb2 under Mb2c, pin ibias2),
# and the cascode-gate stack (Mbx under Mbc, both diodes, pin vcas).
BIAS_GROUPS = (("mb1", "mb1c", "ibias"), ("mb2", "mb2c", "ibias2"), ("mbx", "mbc", "vcas"))
BIAS_COL_GAP = 1.2     # between the copies of a group (Metal1 gate bars and Metal2 buses run across)
BIAS_RISER = 1.2       # left of a column: a Metal2 riser from a gate strap up to a drain bus
BIAS_EXIT = (1.0, 2.6)  # right of a group: the Metal3 drops of its top drains and of its top gates (vcas)
BIAS_GROUP_GAP = 5.0   # a group's last column to the next group's first (its exits and the next riser)
BIAS_MARGIN = 3.5      # ring inner edge to contents
CB_GAP = 6.0           # bias ring to Cb1, Cb1 to Cb2


def bias_plan(d: LnaDesign, dv: dict, x0: float) -> tuple[list, float]:
    """Columns of the bias row from x0 (the ring's inner edge plus its margin): per group (bottom key,
    top key, pin net, [column x], x of the top drains' drop, x of the top gates' drop or None), and the
    right end of the row's shapes."""
    groups, x = [], x0 + BIAS_RISER
    for kb, kt, net in BIAS_GROUPS:
        mb, mt = getattr(d, kb), getattr(d, kt)
        if int(mb.m) != int(mt.m):
            raise ZfError(f"LNA layout: {kt} stacks on {kb} copy by copy; their copy counts differ ({mt.m}, {mb.m})")
        diode = net == "vcas"
        wcol = max(dv[kb].bbox[2] - dv[kb].bbox[0], dv[kt].bbox[2] - dv[kt].bbox[0])
        pitch = wcol + BIAS_COL_GAP + (BIAS_RISER if diode else 0.0)    # diodes: a riser per column
        xs = [g(x + i * pitch) for i in range(int(mb.m))]
        right = xs[-1] + wcol
        e1 = g(right + BIAS_EXIT[0])
        e2 = None if diode else g(right + BIAS_EXIT[1])
        groups.append((kb, kt, net, xs, e1, e2))
        x = right + BIAS_GROUP_GAP
    return groups, g(max(e for grp in groups for e in grp[4:] if e is not None) + 0.5)


def bias_ring_x1(d: LnaDesign, dv: dict, x_ring0: float) -> float:
    """Right outer edge of the bias ring whose left outer edge is x_ring0."""
    _, x_end = bias_plan(d, dv, x_ring0 + RING_W + BIAS_MARGIN)
    return g(x_end + BIAS_MARGIN + RING_W)


def _gate_to_drain(top, x_col: float, gate: tuple, drain: tuple) -> None:
    """A Metal1 gate strap (box `gate`) joined to a Metal2 drain bus above it (box `drain`): Metal1 from
    the strap out to a Via1 left of the column at x_col, a Metal2 riser up to the bus, Metal2 across."""
    gx0, gy0, gx1, gy1 = gate
    dx0, dy0, dx1, dy1 = drain
    xr = g(x_col - 0.9)
    rect(top, "Metal1", xr - 0.25, gy0, gx0 + 0.1, gy1)
    top.add(*S.via_array(g(xr - 0.25), g(gy0), g(xr + 0.25), g(gy1), via="Via1", enc=0.05))
    rect(top, "Metal2", xr - 0.25, gy0, xr + 0.25, dy1)
    rect(top, "Metal2", xr - 0.25, dy0, dx1, dy1)


def _bias_row(d, blk, r, dv, mp) -> dict:
    """The bias ring and its three groups (BIAS_GROUPS); returns {pin net: x of its Metal3 drop}."""
    top, fp = blk.top, blk._fp
    y_bus = fp["y_bus"]
    xb = fp["x_bias0"] + RING_W + BIAS_MARGIN
    yb = LOW_Y + RING_W + BIAS_MARGIN + 1.0
    groups, x_end = bias_plan(d, dv, xb)
    cols_all, drops = [], {}
    for kb, kt, net, xs, e1, e2 in groups:
        cols = []
        for i, x in enumerate(xs):
            pb = P.place(top, dv[kb], x - dv[kb].bbox[0], yb)
            sb = P.strap_nmos(top, pb)
            # the cascode's source bus lands on the bottom device's drain bus (strap_nmos puts the source
            # bus 0.6 um under the Activ, 0.3 um high)
            pt = P.place(top, dv[kt], x - dv[kt].bbox[0], sb.d[1][1] + 0.9)
            st = P.strap_nmos(top, pt)
            for k, pl in ((kb, pb), (kt, pt)):
                blk.devices[f"{k.upper()}.{i}"] = {"pcell": dv[k].pcell, "params": mp[k], "bbox": pl.bbox,
                                                 "instance": k.upper()}
            cols.append((pb, sb, pt, st))
            if net == "vcas":        # Mbx and Mbc are diodes
                _gate_to_drain(top, x, sb.g[1], sb.d[1])
                _gate_to_drain(top, x, st.g[1], st.d[1])
        if net != "vcas":            # the mirror's gates on its reference (the cascode's drain)
            _gate_to_drain(top, xs[0], cols[0][1].g[1], cols[0][3].d[1])
        (_, sb0, pt0, st0), (_, sb1, pt1, st1) = cols[0], cols[-1]
        if len(cols) > 1:            # the copies joined: internal node, bottom gates, top gates
            rect(top, "Metal2", pt0.bbox[0] - 0.03, sb0.d[1][1], pt1.bbox[2] + 0.03, sb0.d[1][3])
            rect(top, "Metal1", sb0.g[1][0], sb0.g[1][1], sb1.g[1][2], sb0.g[1][3])
            rect(top, "Metal1", st0.g[1][0], st0.g[1][1], st1.g[1][2], st0.g[1][3])
        # the top drains (the pin net) across the copies and out to their drop
        dy0, dy1 = st0.d[1][1], st0.d[1][3]
        rect(top, "Metal2", st0.d[1][0] - 0.1, dy0, e1 + 0.3, dy1)
        r.stack(e1, (dy0 + dy1) / 2, "Metal2", "Metal3", w=0.6, h=0.6)
        drops[net] = (e1, (dy0 + dy1) / 2)
        if e2 is not None:           # the top gates (vcas) out to their own drop
            gy0, gy1 = st0.g[1][1], st0.g[1][3]
            rect(top, "Metal1", st1.g[1][2] - 0.1, gy0, e2 + 0.4, gy1)
            r.stack(e2, (gy0 + gy1) / 2, "Metal1", "Metal3", w=0.8, h=0.8)
            r.v("vcas", e2, (gy0 + gy1) / 2, Y_VC, w=0.6, metal="Metal3")
            r.stack(e2, Y_VC, "Metal3", "Metal4", w=0.6, h=0.6)
        cols_all += cols
    yd_top = max(st.d[1][3] for _, _, _, st in cols_all)
    ringb = (g(fp["x_bias0"]), g(LOW_Y), g(x_end + BIAS_MARGIN + RING_W), g(yd_top + 3.0 + RING_W))
    guard_ring(blk, "guard_bias", *ringb)
    # sources of the bottom devices: Metal2 down to the ring's bottom side (Via1 onto the ring's Metal1)
    for _, sb, _, _ in cols_all:
        sx0, sy0, sx1, sy1 = sb.s[1]
        xc = g((sx0 + sx1) / 2)
        rect(top, "Metal2", xc - 0.3, ringb[1] + 0.2, xc + 0.3, sy1)
        top.add(*S.via_array(g(xc - 0.3), g(ringb[1] + 0.3), g(xc + 0.3), g(ringb[1] + RING_W - 0.3),
                             via="Via1", enc=0.05))
    # ring on the bus, at its left end (the pins' drops are at the right ends of the groups)
    ring_to_bus(blk, r, (ringb[0] + 2.5,), ringb[1], y_bus)
    # each pin net's drop: Metal3 from its top drains down to the bottom edge, onto its Metal4 line
    x_pin = {}
    for net, yl in (("ibias", Y_IB), ("ibias2", Y_IB2), ("vcas", Y_VC)):
        xs, dy = drops[net]
        r.v(net, xs, dy, 0.5, w=1.0, metal="Metal3")
        r.stack(xs, yl, "Metal3", "Metal4", w=1.0, h=0.6)
        P.pin(top, net, "Metal3", xs - 0.5, 0, xs + 0.5, 2.0)
        x_pin[net] = xs
    return x_pin


def _build_rest(d, blk, r, dv, mp):
    top, fp = blk.top, blk._fp
    y_bus = fp["y_bus"]
    # ================= bias ring: the two wide-swing mirrors and the cascode-gate stack ==================
    x_pin = _bias_row(d, blk, r, dv, mp)
    # vcas: its Metal4 line from M2's gate exit (left of stage 1, where Ccas is) along the bias row to the
    # foot of Rg4 (above stage 2)
    x_vl, x_vr = fp["x_vcas_l"], fp["x_vcas_r"]
    r.v("vcas", x_vl, fp["y_vcas_l"], Y_VC, w=0.6, metal="Metal4")
    r.h("vcas", Y_VC, x_vl, x_vr, w=0.6, metal="Metal4")
    r.v("vcas", x_vr, Y_VC, fp["y_rg4"], w=0.6, metal="Metal4")
    r.h("vcas", fp["y_rg4"], x_vr, fp["x_rg4"], w=0.6, metal="Metal4")
    # ================= Cb1, Cb2: top plate (TM1) tab down to its Metal4 line; bottom plate to the bus
    cb_x = {"cb1": fp["x_cb1"], "cb2": fp["x_cb2"]}
    cb_stack = {}
    for k, net, yl in (("cb1", "ibias", Y_IB), ("cb2", "ibias2", Y_IB2)):
        if k not in dv:
            continue
        bb = dv[k].bbox
        p = P.place(top, dv[k], cb_x[k] - bb[0], LOW_Y - bb[1])
        blk.devices[k.upper()] = {"pcell": "cmim", "params": {}, "bbox": p.bbox}
        mim, m5, tp = cap_plates(p)
        # vss: Metal5 tab from the bottom plate down to the bus, near the left edge; its stack on the bus
        # stays clear of the stage-1 ring's straps to the bus (Cb1 and Cb2 sit under that ring) and its
        # tab clear of the top plate's own tab (right part, below)
        straps, x_sig = fp["ring1_straps"], tp[2] - 4.0
        cands = [m5[0] + 3.5] + [x + dx for x in straps for dx in (5.5, -5.5)]
        ok = [x for x in cands if m5[0] + 2.5 <= x <= m5[2] - 2.5 and abs(x - x_sig) >= 5.0
              and all(abs(x - xs_) >= 5.5 for xs_ in straps)]
        if not ok:
            raise ZfError(f"LNA floorplan: no place for {k}'s vss tab clear of the stage-1 ring's straps")
        tx, ty = cap_bottom_tab(blk, p, "bottom", length=m5[1] - y_bus + 2.5, width=5.0, at=ok[0])
        r.stack(tx, y_bus, "Metal5", "TopMetal2", w=5.0)
        # signal: TopMetal1 tab from the top plate down (right part) to a TopMetal1 -> Metal4 stack
        xt = g(tp[2] - 4.0)
        rect(top, "TopMetal1", xt - 2.0, yl - 1.5, xt + 2.0, tp[1] + 2.0)
        r.stack(xt, yl, "Metal4", "TopMetal1", w=2.0)
        cb_stack[net] = xt
    # ================= Rb1 (ibias - g1) under the g1 exit, Rb2 (ibias2 - g3) under the g3 vertical
    for k, net, gnet, xv, yl, ytop in (("rb1", "ibias", "g1", fp["x_g1v"], Y_IB, fp["row1_gate"]),
                                       ("rb2", "ibias2", "g3", fp["x_g3v"], Y_IB2, None)):
        if k not in dv:
            continue
        bb = dv[k].bbox
        h = bb[3] - bb[1]
        if ytop is None:      # Rb2: above the g3 exit, under the g3 vertical
            y0 = fp["row3_gate"] + 5.0 - bb[1]
        else:                 # Rb1: below the stage-1 gate exit
            y0 = ytop - 4.0 - bb[3]
        p = P.place(top, dv[k], xv - (bb[0] + bb[2]) / 2, y0)
        blk.devices[k.upper()] = {"pcell": dv[k].pcell, "params": {}, "bbox": p.bbox}
        pins = sorted(p.pins_on("Metal1"), key=lambda b: b[1])
        bot, tp = pins[0], pins[-1]
        # gate side: Metal1 -> TopMetal1 onto the gate net's vertical (extended over the resistor)
        r.stack(xv, (tp[1] + tp[3]) / 2, "Metal1", "TopMetal1", w=2.0)
        # the gate net's antenna guard (netlist.ANTENNA_GUARDS), joined to the resistor's head on Metal1: its n+
        # in the p-substrate 3 um right of the stage-1 guard ring (LU.b: n+ within 20 um of a substrate tie)
        for kg, guarded in LV.GUARD_NETS.items():
            if guarded == gnet:
                yc = (tp[1] + tp[3]) / 2
                pg = antenna_guard(top, dv[kg], fp["ring1"][2] + 3.0, yc)
                if pg.bbox[2] + 3.0 > p.bbox[0]:
                    raise ZfError(f"LNA floorplan: no room for {kg} between the stage-1 ring and {k}")
                blk.devices[kg.upper()] = {"pcell": "nmos", "params": dict(dv[kg].params), "bbox": pg.bbox,
                                           "instance": kg.upper()}
                rect(top, "Metal1", pg.bbox[2] - 0.3, yc - 0.25, xv, yc + 0.25)
        if ytop is not None:
            r.v(gnet, xv, fp["row1_gate"], (tp[1] + tp[3]) / 2, w=2.0)
        # bias side: Metal1 -> Metal3, Metal3 down to the line, Metal3 -> Metal4. Rb2's drop runs 3 um left
        # of the g3 vertical: it passes the stage-2 gate exit, whose Metal2->TopMetal1 stack holds Metal3
        xm = xv if ytop is not None else g(xv - 3.0)
        yb = g(bot[1] - 2.0)
        rect(top, "Metal1", min(bot[0], xm - 0.5), yb - 0.5, max(bot[2], xm + 0.5), bot[3])
        r.stack(xm, yb, "Metal1", "Metal3", w=1.0)
        r.v(net, xm, yb, yl, w=0.6, metal="Metal3")
        r.stack(xm, yl, "Metal3", "Metal4", w=0.6, h=0.6)
    # Metal4 lines: from the mirror drop to the farthest user
    for net, yl, users in (("ibias", Y_IB, [x_pin["ibias"], cb_stack.get("ibias", x_pin["ibias"]), fp["x_g1v"]]),
                           ("ibias2", Y_IB2, [x_pin["ibias2"], cb_stack.get("ibias2", x_pin["ibias2"]),
                                              fp["x_g3v"] - 3.0])):
        r.h(net, yl, min(users), max(users), w=0.6, metal="Metal4")
    # ================= Cdec (vdd - vss) at the bottom of the column, Cout (d3 - rfout) above it,
    # Rd2 (vdd - d3) above Cout
    l2la, l2lb = fp["l2la"], fp["l2lb"]
    x_spine, w_vdd = fp["x_spine"], fp["w_vdd"]
    # Cdec: bottom plate (vss) tab down to the bus; top plate (vdd) TopMetal2 stub across the rfout drop
    # to the spine (TopVia2 at both ends)
    bb = dv["cdec"].bbox
    p = P.place(top, dv["cdec"], fp["x_cdec"] - bb[0], LOW_Y + 6 - bb[1])
    blk.devices["CDEC"] = {"pcell": "cmim", "params": {}, "bbox": p.bbox}
    mim, m5, tp = cap_plates(p)
    tx, ty = cap_bottom_tab(blk, p, "bottom", length=m5[1] - y_bus + 2.5, width=6.0, at=m5[0] + 4)
    r.stack(tx, y_bus, "Metal5", "TopMetal2", w=6.0)
    yv = g((tp[1] + tp[3]) / 2)
    r.h("vdd", yv, tp[2] - 5, x_spine, w=TRACK)
    r.corner(tp[2] - 5, yv)
    r.corner(x_spine, yv)
    cdec_top = m5[3]
    # Cout above Cdec; d3 onto its top plate (TopMetal2 stub from the d3 vertical, TopVia2 on the plate)
    bb = dv["cout"].bbox
    p = P.place(top, dv["cout"], fp["x_cout"] - bb[0], cdec_top + 8 - bb[1])
    blk.devices["COUT"] = {"pcell": "cmim", "params": {}, "bbox": p.bbox}
    mim, m5, tp = cap_plates(p)
    if tp[1] + TRACK / 2 + 1 <= l2la[1] <= tp[3] - TRACK / 2 - 1:
        yc = l2la[1]                             # the d3 track to Ld2 already crosses the plate
    else:
        yc = g((tp[1] + tp[3]) / 2)
        r.v("d3", fp["x_d3v"], l2la[1], yc)      # the d3 vertical, on up to Cout's height
        r.h("d3", yc, fp["x_d3v"], tp[0] + 6)
        r.corner(fp["x_d3v"], yc)
    r.corner(tp[0] + 6, yc)
    # rfout: bottom plate tab right, TopMetal1 down beside the column to the bottom edge pin
    # (it crosses the Cdec stub and the vss bus on TopMetal2)
    xo = fp["x_rfout"]
    tx, ty = cap_bottom_tab(blk, p, "right", length=xo + RF_MIN_UM / 2 - m5[2], width=RF_MIN_UM, at=m5[1] + 6)
    r.stack(xo, ty, "Metal5", "TopMetal1", w=RF_MIN_UM)
    r.v("rfout", xo, ty, RF_MIN_UM / 2, w=RF_MIN_UM)
    P.pin(top, "rfout", "TopMetal1", xo - 3, 0, xo + 3, 3)
    # Rd2 above Cdec, left of the spine: bottom pin -> vdd (TM1 stub to the spine), top pin -> d3 track
    if "rd2" in dv:
        bb = dv["rd2"].bbox
        xr2 = g(x_spine - w_vdd / 2 - 8)
        y0 = g(max(tp[3] + 6, l2lb[1] + 8) - bb[1])
        p = P.place(top, dv["rd2"], xr2 - (bb[0] + bb[2]) / 2, y0)
        blk.devices["RD2"] = {"pcell": dv["rd2"].pcell, "params": {}, "bbox": p.bbox}
        pins = sorted(p.pins_on("Metal1"), key=lambda b: b[1])
        bot, tpn = pins[0], pins[-1]
        yb2, yt2 = g(bot[1] - 3.0), g(tpn[3] + 3.0)
        rect(top, "Metal1", bot[0], yb2 - 0.5, bot[2], bot[3])
        rect(top, "Metal1", tpn[0], tpn[1], tpn[2], yt2 + 0.5)
        r.stack(xr2, yb2, "Metal1", "TopMetal1", w=2.0)
        r.seg("vdd", "TopMetal1", xr2 - 1, yb2 - 1, x_spine, yb2 + 1)
        r.stack(xr2, yt2, "Metal1", "TopMetal2", w=2.0)
        r.v("d3", xr2, yt2, l2la[1], w=2.0, metal="TopMetal2")


def antenna_guard(top, dev: P.Device, x0: float, yc: float) -> P.Placed:
    """Place a one-finger nmos (an antenna guard, netlist.ANTENNA_GUARDS) with its left edge at x0 and join
    its source, drain and gate: a poly bar over the gate's top end with one contact, and one Metal1 plate
    over the tops of the source and drain strips and that contact, centred on y = yc."""
    m1 = sorted(P._shapes(P.Placed(dev, 0.0, 0.0), "Metal1"), key=lambda b: b[0])
    poly = [b for b in P._shapes(P.Placed(dev, 0.0, 0.0), "GatPoly")]
    if dev.pcell != "nmos" or len(m1) != 2 or len(poly) != 1:
        raise ZfError(f"antenna guard: {dev.key} is not a one-finger nmos")
    pb = poly[0]
    y_act = max(b[3] for b in m1)                      # top of the source/drain strips (= the active's)
    pb0, pb1 = pb[3] - 0.01, pb[3] + 0.35               # poly bar above the gate's end
    plate = (m1[0][0], y_act - 0.25, m1[1][2], pb1 - 0.03)
    p = P.place(top, dev, x0 - dev.bbox[0], yc - (plate[1] + plate[3]) / 2)
    cx = p.x + (pb[0] + pb[2]) / 2
    P.box(top, "GatPoly", p.x + pb[0] - 0.1, p.y + pb0, p.x + pb[2] + 0.1, p.y + pb1)
    P.box(top, "Cont", cx - 0.08, p.y + pb0 + 0.1, cx + 0.08, p.y + pb0 + 0.26)
    P.box(top, "Metal1", *p.box(plate))
    return p


def rotated(sl: S.SpiralLayout, angle_deg: int, name: str, reflect: bool = False) -> S.SpiralLayout:
    """A copy of the spiral cell turned by a multiple of 90 degrees about its centre (after a reflection
    y -> -y if reflect, as GDS applies them), with the ports transformed the same way."""
    a = math.radians(angle_deg)
    c = sl.cell.copy(name, rotation=a, x_reflection=reflect)
    ca, sa = round(math.cos(a)), round(math.sin(a))
    fy = -1 if reflect else 1
    ports = {}
    for lab, (x, y, m, w) in sl.ports.items():
        ports[lab] = (g(ca * x - sa * fy * y), g(sa * x + ca * fy * y), m, w)
    mk = [(ca * x - sa * fy * y, sa * x + ca * fy * y) for x, y in sl.marker]
    return S.SpiralLayout(c, sl.geom, ports, mk, sl.bbox, sl.expected)


_PNG_SCRIPT = r"""
import pya
lv = pya.LayoutView()
lv.set_config("background-color", "#ffffff")
lv.set_config("grid-visible", "false")
lv.set_config("text-visible", "true")
lv.load_layout(GDS, True)
lv.load_layer_props(LYP)
lv.max_hier()
lv.zoom_fit()
lv.save_image(PNG, WIDTH, HEIGHT)
"""


# Route series R and L (zf.hand.route): each RF net's route runs from the device named here (its
# near end) to the rest of the net (spirals, caps). Supply and ground nets are trees closed on-block
# by Cdec and the vss bus, and the bias nets carry DC: they get no series element.
ROUTE_ANCHORS = {"rfin": "XCin", "nin": "XLg", "na": "XLg", "g1": "XM1", "s1": "XM1", "d1": "XM2",
                 "g3": "XM3", "d3": "XM4", "rfout": "XCout"}


def route_rl(b: Block, d: LnaDesign, skin: str = "perimeter") -> list:
    """[[net, instance, R ohm, L pH]] of the block's RF routes at the upper band centre (the skin
    effect raises R with frequency, so this is the higher R of the two bands)."""
    from zf.hand import route
    out = []
    for net, inst in ROUTE_ANCHORS.items():
        shapes = []
        for metal, poly in b.routes.get(net, []):
            (x0, y0), (x1, y1) = poly.bounding_box()
            shapes.append((metal, (x0, y0, x1, y1)))
        if shapes:
            e = route.net_rl(shapes, max(d.bands_ghz) * 1e9, skin)
            out.append([net, inst, round(e["r_ohm"], 4), round(e["l_h"] * 1e12, 2)])
    return out


def render_png(gds, png, width: int = 1400) -> None:
    """PNG of the layout with the kit's layer colours (klayout -zz, pya.LayoutView)."""
    from pathlib import Path
    from zf import kit
    gds, png = Path(gds).resolve(), Path(png).resolve()
    lay = gdstk.read_rawcells(str(gds))  # noqa: F841  (fails early on a broken file)
    (x0, y0), (x1, y1) = gdstk.read_gds(str(gds)).top_level()[0].bounding_box()
    height = int(width * (y1 - y0) / max(x1 - x0, 1)) + 1
    script = png.with_suffix(".py")
    script.write_text(f"GDS = {str(gds)!r}\nPNG = {str(png)!r}\nLYP = {str(kit.lyp_file())!r}\n"
                      f"WIDTH = {width}\nHEIGHT = {height}\n" + _PNG_SCRIPT)
    p = kit.run_klayout(script, png.parent / f"{png.stem}.tmp")
    if p.returncode != 0 or not png.is_file():
        raise ZfError(f"layout PNG: klayout failed: {(p.stdout + p.stderr).strip()[-300:]}")


# ------------------------------------------------------------------ commands: gds, signoff
def design_for(chip=None) -> LnaDesign:
    from zf import profile
    from zf.blocks.lna import design
    return design.for_profile(profile.load(chip))


def write_gds(d: LnaDesign, out_dir=OUT, png: bool = True) -> tuple:
    """build/lna/lna.gds, lna_lvs.cir (the LVS netlist from the same design) and lna.png."""
    from pathlib import Path
    out_dir = Path(out_dir)
    b = build(d)
    gds, cir = b.write(out_dir)
    lvs_cir = out_dir / f"{NAME}_lvs.cir"
    lvs_cir.write_text(b.schematic)
    pngf = out_dir / f"{NAME}.png"
    if png:
        render_png(gds, pngf)
    return b, gds, lvs_cir, pngf


def post_connectivity(b: Block, netlist_path) -> list[str]:
    """Problems of an extracted netlist a bench would not notice: a spiral port net that reaches no
    kit device (the lead is open in the extraction copy), or a pin missing."""
    import re
    from pathlib import Path
    text = Path(netlist_path).read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(b.name)}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        return [f"no subckt {b.name} in {netlist_path}"]
    body = m.group(2).splitlines()
    dev_nets = set()
    for ln in body:
        t = ln.split()
        if t and t[0][0].upper() == "X" and not t[-1].startswith("zf_spiral_"):
            dev_nets.update(x for x in t[1:] if "=" not in x)
    bad = []
    for sp in b.spirals:
        for net in (sp["la"], sp["lb"]):
            if net not in dev_nets:
                bad.append(f"spiral {sp['name']} net {net} reaches no device in the extracted netlist")
    for p in b.pins:
        if p not in m.group(1).split():
            bad.append(f"pin {p} missing from the extracted subckt")
    return bad


def signoff(d: LnaDesign, out_dir=OUT, rebench: bool = True, quiet: bool = False, write_results: bool = True,
            pre_points: list | None = None) -> dict:
    """DRC, LVS, our rules, Magic extraction (C) plus the routes' R and L (zf.hand.route) -> post-layout
    netlist -> re-bench in the tile at its short RF set, where the LNA's rows hold (pre_points:
    postlayout.run's); writes <out_dir>/signoff.json and build/results/lna_signoff.json (and
    tile_post.json if rebench)."""
    import json
    from pathlib import Path
    from zf import RESULTS
    from zf.layout import flow
    out_dir = Path(out_dir)
    b = build(d)
    rep = flow.signoff(b, out_dir, extract_method="magic", extract_rc=False)
    (x0, y0), (x1, y1) = b.top.bounding_box()
    rep["size_um"] = [round(x1 - x0, 1), round(y1 - y0, 1)]
    rep["notes"] = b.notes
    rep["extract"]["why"] = ("Magic C: Magic R+C (extresist) runs on this layout but splits every finger's terminals "
                             "onto resistor nodes, so the 400-odd extracted fingers can no longer be merged back into the "
                             "schematic's rfmode=1 instance form (the kit's gate-resistance model); C only keeps it")
    conn = post_connectivity(b, rep["extract"]["netlist"])
    rep["extract"]["connectivity"] = conn or "every spiral port net reaches a kit device; all pins present"
    # flow's verdict (ran as asked, no port missing) and the connectivity both
    rep["extract"]["pass"] = rep["extract"]["pass"] and not conn
    if conn:
        rep["extract"]["summary"] += "; " + "; ".join(conn)
    rep["pass"] = rep["pass"] and not conn
    from zf.blocks.lna import netlist as NL
    # LVS held the layout to b.schematic; the benches simulate netlist.bench_block: the two must be one
    # circuit device by device (zf.signoff.netmatch), or every figure belongs to another circuit
    try:
        NL.bench_block(d)
        n_dev = len(netmatch.subckts(b.schematic)[b.name.lower()][1])
        rep["lvs"]["simulated"] = f"the benched netlist is the LVS netlist device by device ({n_dev} devices)"
    except ZfError as e:
        rep["lvs"]["simulated"] = str(e)
        rep["lvs"]["pass"] = rep["pass"] = False
        rebench = False
    rep["lvs"]["summary"] += "; " + rep["lvs"]["simulated"]
    from zf.blocks.lna import postlayout as PL
    if not conn:
        # the wiring capacitors on schematic nets, for `zf tune lna --wiring` (tuning for the layout)
        wc = PL.wiring_caps(Path(rep["extract"]["netlist"]).read_text(), b.name, d)
        (out_dir / "wiring_c.json").write_text(json.dumps({"method": rep["extract"]["method"], "wiring_c": wc},
                                                         indent=1))
        rep["extract"]["wiring_c_total_ff"] = round(sum(c for _, _, c in wc), 1)
        # the routes' series R and L (zf.hand.route; Magic gives neither in a form the rfmode devices
        # survive), on schematic names for the tuner and inserted into the post-layout netlist
        rl = route_rl(b, d)
        (out_dir / "wiring_rl.json").write_text(json.dumps({"method": "zf.hand.route (perimeter skin, partial "
                                                                      "self-inductance, segments in series)",
                                                            "wiring_rl": rl}, indent=1))
        ext = Path(rep["extract"]["netlist"])
        txt = ext.read_text()
        with_rl = ext.with_name(ext.stem + "_routes.spice")
        with_rl.write_text(NL.series_routes(txt, b.name, PL.post_routes(txt, b.name, d, rl), 1.0,
                                            "zf.hand.route on the drawn route shapes"))
        rep["extract"]["routes"] = {"netlist": str(with_rl), "rl": rl,
                                    "total_l_ph": round(sum(x[3] for x in rl), 1)}
        rep["extract"]["method"] += " + route R/L estimate"
    if rebench:
        from zf.signoff import spec
        post = rep["extract"].get("routes", {}).get("netlist", rep["extract"]["netlist"])
        cmp = PL.run(d, post, b.name, quiet=quiet, pre_points=pre_points, pins=b.pins)
        rep["rebench"] = {"points": cmp["points"], "table": PL.table(cmp)}
        rep["check_post"] = spec.check("tile", post=True)
    summary = {"block": "lna", "chip": d.chip, "drc_violations": sum(rep["drc"].get("counts", {}).values()),
               "drc": rep["drc"]["summary"], "lvs": rep["lvs"]["summary"], "lvs_match": rep["lvs"]["pass"],
               "rules": rep["rules"]["summary"], "extraction_asked": rep["extract"]["asked"],
               "extraction_method": rep["extract"]["method"], "extraction_pass": rep["extract"]["pass"],
               "extraction_why": rep["extract"]["why"], "area_um2": rep["area_um2"], "size_um": rep["size_um"],
               "pass": rep["pass"], "post_check_pass": rep.get("check_post")}
    rep["summary"] = summary
    if write_results:
        RESULTS.mkdir(parents=True, exist_ok=True)
        (RESULTS / "lna_signoff.json").write_text(json.dumps(summary, indent=1))
    (out_dir / "signoff.json").write_text(json.dumps(rep, indent=1, default=str))
    return rep


def cmd_gds(a) -> int:
    d = design_for(a.chip)
    b, gds, cir, png = write_gds(d)
    (x0, y0), (x1, y1) = b.top.bounding_box()
    print(f"wrote {gds}, the LVS netlist {cir} and {png}: LNA for chip '{d.chip}', "
          f"{x1 - x0:.0f} x {y1 - y0:.0f} um ({b.area_um2() / 1e6:.3f} mm2)")
    return 0


def cmd_signoff(a) -> int:
    from pathlib import Path
    d = design_for(a.chip)
    rep = signoff(d, OUT, rebench=not a.no_rebench)
    for c in ("drc", "lvs", "rules", "extract"):
        ok_c = rep[c].get("pass", True)
        print(f"{c.upper():7s} {'PASS' if ok_c else 'FAIL'}  {rep[c].get('summary', rep[c].get('method'))}")
    print(f"extraction: {rep['extract']['method']} -> {rep['extract']['netlist']}; {rep['extract']['connectivity']}")
    if "routes" in rep["extract"]:
        rt = rep["extract"]["routes"]
        print(f"routes: {rt['total_l_ph']:.0f} pH in {len(rt['rl'])} RF routes (zf.hand.route) -> {rt['netlist']}")
    print(f"block {rep['size_um'][0]:.0f} x {rep['size_um'][1]:.0f} um, {rep['area_um2'] / 1e6:.3f} mm2")
    ok = rep["pass"]
    if "rebench" in rep:
        print("pre- vs post-layout at the tile's pins (bare schematic LNA / schematic + wiring estimate, as "
              "benched / extracted):")
        print(rep["rebench"]["table"])
        print(f"zf check tile --post: {'PASS' if rep['check_post'] else 'FAIL'} (build/results/tile_post_check.json)")
        ok = ok and rep["check_post"] is True          # the post-layout check gates the sign-off as DRC does
    print(f"report: {Path(OUT) / 'signoff.json'}, build/results/lna_signoff.json")
    return 0 if ok else 1

