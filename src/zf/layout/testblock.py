"""Test block that proves the layout and sign-off flow: a common-source RF stage.

    IN --||-- G --+-- M1 (4 x rfnmos 10u/0.13u ng=4, i.e. sg13_lv_nmos w=10u ng=4 m=4 rfmode=1)
        C1    |   R1 (rppd) to VB            drain OUT, source/bulk VSS
              spiral L1 (our octagon) from VDD to OUT, substrate VSS

Everything the LNA needs is exercised: PCells (rfnmos, cmim, rppd) from one klayout
run, finger strapping, via stacks from Metal1 to TopMetal2, our spiral with the kit's
inductor recognition, a closed ptap guard ring around the amplifying devices tied to
VSS, top-level pins, and the spiral keep-out. The schematic comes from the same
parameters as the layout (one source of truth).
"""
from __future__ import annotations

import gdstk

from zf.hand.spiral import Geometry
from zf.layout import pcells as P
from zf.layout import spiral as S
from zf.layout.block import Block
from zf.layout.spiral import L, g

NAME = "cs_stage"
PINS = ("IN", "OUT", "VDD", "VB", "VSS")   # the block's ports in call order
MOS = {"w": "10u", "l": "0.13u", "ng": "4", "rfmode": 1}
M = 4
PITCH = 7.0
CMIM = {"w": "10u", "l": "10u"}
RPPD = {"w": "1u", "l": "5u"}
SPIRAL = Geometry("octagon", 2, 6.0, 2.5, 80.0)
KEEPOUT = 42.0   # spiral marker to the nearest device (the rule script asks for >= rules.SPIRAL_TO_DEVICE_UM)


def _um(v: str) -> float:
    return float(v.rstrip("u"))


def lvs_mos(inst, d, gate, s, b, mos: dict, m: int, model="sg13_lv_nmos") -> str:
    """LVS line of a MOS in the kit's xschem lvs_format (M prefix); rfmode kept as a parameter."""
    rf = f" rfmode={mos['rfmode']}" if "rfmode" in mos else ""
    return f"M{inst} {d} {gate} {s} {b} {model} w={mos['w']} l={mos['l']} ng={mos['ng']} m={m}{rf}"


def schematic(mos=MOS, m=M, cmim=CMIM, rppd=RPPD, geom=SPIRAL) -> str:
    return "\n".join([
        f".SUBCKT {NAME} {' '.join(PINS)}",
        lvs_mos("M1", "OUT", "G", "VSS", "VSS", mos, m),
        f"CC1 IN G cap_cmim w={cmim['w']} l={cmim['l']} m=1",
        f"RR1 G VB VSS rppd w={rppd['w']} l={rppd['l']} b=0 m=1",
        S.lvs_line("L1", "VDD", "OUT", "VSS", geom),
        f".ENDS {NAME}", ""])


def build() -> Block:
    """Build the block (layout and schematic from the parameters above)."""
    devs = P.generate([("rfnmos", MOS), ("cmim", CMIM), ("rppd", RPPD)])
    dn, dc, dr = (devs[P.key("rfnmos", MOS)], devs[P.key("cmim", CMIM)], devs[P.key("rppd", RPPD)])
    top = gdstk.Cell(NAME)
    blk = Block(NAME, top, schematic(), ground="VSS", amplifying=[f"M1.{i}" for i in range(M)], pins=PINS)

    # ---- transistors: M copies in a row, strapped, buses above and below
    h = dn.bbox[3]
    y_vss, y_gate, y_out = -1.6, h + 1.1, h + 2.6
    straps = []
    for i in range(M):
        p = P.place(top, dn, i * PITCH, 0.0)
        blk.devices[f"M1.{i}"] = {"pcell": "rfnmos", "params": MOS, "bbox": p.bbox, "instance": "M1"}
        st = P.strap_rfnmos(top, p, out_top=y_out + 0.3, out_bottom=y_vss - 0.3)
        straps.append((p, st))
        # the source is grounded: tie the PCell's own substrate ring to the source bar
        sx0, _, sx1, _ = st.s[1]
        ty = p.bbox[1] + 0.19
        P.via_stack(top, sx0, ty - 0.15, sx1, ty + 0.15, "Metal1", "Metal3")
    xl = straps[0][1].s[1][0] - 0.5
    xr = straps[-1][1].d[1][2] + 0.5
    blk.route("VSS", "Metal3", gdstk.rectangle((xl, y_vss - 0.3), (xr, y_vss + 0.3), **L("Metal3")))
    blk.route("OUT", "Metal3", gdstk.rectangle((xl, y_out - 0.3), (xr + 14.0, y_out + 0.3), **L("Metal3")))
    gx0 = min(st.g[1][0] for _, st in straps)
    blk.route("G", "Metal2", gdstk.rectangle((-12.0, y_gate - 0.2), (straps[-1][1].g[1][2], y_gate + 0.2),
                                             **L("Metal2")))
    for _, st in straps:  # gate leads reach the gate bus
        x0, _, x1, _ = st.g[1]
        blk.route("G", "Metal2", gdstk.rectangle((x0, y_gate - 0.2), (x1, y_out + 0.3 - 0.5), **L("Metal2")))

    # ---- guard ring (its own cell), tied to VSS
    ring = gdstk.Cell(f"{NAME}_guard")
    rx0, ry0, rx1, ry1 = -4.0, -5.0, xr + 3.5, y_out + 3.0
    P.ptap_ring(ring, rx0, ry0, rx1, ry1, width=1.5)
    top.add(gdstk.Reference(ring))
    # VSS bus down to the ring's bottom side
    cx = 0.5 * (xl + xr)
    blk.route("VSS", "Metal3", gdstk.rectangle((cx - 1.0, ry0 + 0.2), (cx + 1.0, y_vss), **L("Metal3")))
    P.via_stack(top, cx - 1.0, ry0 + 0.1, cx + 1.0, ry0 + 1.4, "Metal1", "Metal3")
    P.pin(top, "VSS", "Metal1", rx0 + 0.2, ry0 + 4.0, rx0 + 1.3, ry0 + 6.0)

    # ---- cmim: bottom plate (Metal5) to G, top plate (TopMetal1) to IN
    cxm, cym = -30.0, 0.0
    pc = P.place(top, dc, cxm, cym)
    blk.devices["C1"] = {"pcell": "cmim", "params": CMIM, "bbox": pc.bbox}
    cb = pc.bbox
    P.box(top, "Metal5", cb[2] - 0.5, y_gate - 1.2, cb[2] + 4.0, y_gate + 1.2)
    P.via_stack(top, cb[2] + 1.5, y_gate - 0.6, cb[2] + 3.5, y_gate + 0.6, "Metal2", "Metal5")
    blk.route("G", "Metal2", gdstk.rectangle((cb[2] + 1.5, y_gate - 0.2), (-12.0, y_gate + 0.2), **L("Metal2")))
    blk.route("IN", "TopMetal1", gdstk.rectangle((cb[0] - 6.0, cym + 2.0), (cb[0] + 2.0, cym + 6.0),
                                                 **L("TopMetal1")))
    P.pin(top, "IN", "TopMetal1", cb[0] - 6.0, cym + 2.0, cb[0] - 3.0, cym + 6.0)

    # ---- rppd: top end to the gate bus, bottom end to the VB pin
    xrp, yrp = -10.5, -14.0
    pr = P.place(top, dr, xrp, yrp)
    blk.devices["R1"] = {"pcell": "rppd", "params": RPPD, "bbox": pr.bbox}
    pins = sorted(pr.pins_on("Metal1"), key=lambda b: b[1])
    bot, tp = pins[0], pins[-1]
    P.via_stack(top, tp[0], tp[1], tp[2], tp[3], "Metal1", "Metal2")
    xg = 0.5 * (tp[0] + tp[2])
    blk.route("G", "Metal2", gdstk.rectangle((xg - 0.3, tp[1]), (xg + 0.3, y_gate), **L("Metal2")))
    P.via_stack(top, bot[0], bot[1], bot[2], bot[3], "Metal1", "Metal2")
    blk.route("VB", "Metal2", gdstk.rectangle((bot[0], bot[1] - 3.0), (bot[2], bot[3]), **L("Metal2")))
    P.pin(top, "VB", "Metal2", bot[0], bot[1] - 3.0, bot[2], bot[1] - 1.5)

    # ---- spiral: LB (outer, TopMetal2) to OUT, LA (inner, TopMetal1) to VDD, substrate VSS
    sl = S.draw(SPIRAL, f"{NAME}_L1")
    (mx0, my0), (mx1, my1) = sl.bbox
    sx = g(rx1 + KEEPOUT - mx0)
    lax, lay_, _, law = sl.ports["LA"]
    lbx, lby, _, lbw = sl.ports["LB"]
    y_route = y_out
    sy = g(y_route + 8.0 - lby)
    top.add(gdstk.Reference(sl.cell, (sx, sy)))
    blk.spirals.append({"name": "L1", "geom": SPIRAL, "x": sx, "y": sy, "la": "VDD", "lb": "OUT", "sub": "VSS",
                        "layout": sl})
    # OUT: Metal3 bus -> via stack to TopMetal2 -> TopMetal2 route to the LB lead
    xv = xr + 10.0
    P.via_stack(top, xv, y_out - 1.0, xv + 3.0, y_out + 1.0, "Metal3", "TopMetal2")
    blk.route("OUT", "TopMetal2", gdstk.rectangle((xv, y_out - 1.5), (sx + lbx + lbw / 2, y_out + 1.5),
                                                  **L("TopMetal2")))
    blk.route("OUT", "TopMetal2", gdstk.rectangle((sx + lbx - lbw / 2, y_out - 1.5), (sx + lbx + lbw / 2, sy + lby),
                                                  **L("TopMetal2")))
    # VDD: TopMetal1 from the LA lead down to the VDD pin (it passes under the TopMetal2 route)
    blk.route("VDD", "TopMetal1", gdstk.rectangle((sx + lax - law / 2, y_out - 12.0), (sx + lax + law / 2, sy + lay_),
                                                  **L("TopMetal1")))
    P.pin(top, "VDD", "TopMetal1", sx + lax - law / 2, y_out - 12.0, sx + lax + law / 2, y_out - 9.0)
    P.pin(top, "OUT", "Metal3", xr + 2.0, y_out - 0.3, xr + 4.0, y_out + 0.3)
    blk.notes.append(f"spiral L1 {SPIRAL} at ({sx}, {sy}); keep-out {KEEPOUT} um from the guard ring")
    return blk
