"""LVS (schematic) netlist of the LNA, generated from the same LnaDesign as the bench netlist.

The bench netlist (netlist.block) and this one share the nets and instances, and
zf.signoff.netmatch holds them to that device by device each time netlist.block or
netlist.bench_block writes a text (netlist.same_as_lvs); the differences are only the forms the
kit's LVS deck reads:
- MOS: `M<inst> d g s b sg13_lv_nmos w=<one copy> l= ng= m=<copies> [rfmode=1]`: the deck
  multiplies w by m and compares rfmode (rfnmos cells give 1, nmos cells 0);
- cap_cmim `C<inst> a b cap_cmim w= l= m=1`; rppd/rhigh `R<inst> a b <sub> <kind> w= l= b=0 m=1`;
- each spiral `L<inst> <LA> <LB> <sub> inductor w= s= d= nr_r=` (zf.layout.spiral.lvs_line),
  LA = inner end (the model's b), LB = outer end (the model's a);
- each antenna guard (netlist.ANTENNA_GUARDS) an nmos `M<inst> <net> <net> <net> vss sg13_lv_nmos ...`.

The top cell and the .SUBCKT are both NAME; pins in the bench order (netlist.PINS), so the
post-layout netlist drops into the bench subckt call unchanged.
"""
from __future__ import annotations

from zf.blocks.lna import netlist
from zf.blocks.lna.design import LnaDesign
from zf.layout import spiral as S

NAME = "lna"
PINS = netlist.PINS          # vdd vss rfin rfout ibias ibias2 vcas
GROUND = "vss"

# Spiral connections (LB = outer end = the model's `a`, LA = inner end = `b`), as netlist.block wires
# them: X<L> a b sub.
SPIRAL_NETS = {"lg": ("nin", "na"), "lp": ("na", "g1"), "ls": ("s1", "vss"), "ld1": ("vdd", "d1"),
               "ld2": ("vdd", "d3")}
# MOS (d, g, s, b) and passives (a, b) per instance, the nets of netlist.block.
MOS_NETS = {"m1": ("dm1", "g1", "s1", "vss"), "m2": ("d1", "vcas", "dm1", "vss"), "m3": ("dm3", "g3", "vss", "vss"),
            "m4": ("d3", "g4", "dm3", "vss"),
            "mb1": ("nb1", "ibias", "vss", "vss"), "mb2": ("nb2", "ibias2", "vss", "vss"),
            "mb1c": ("ibias", "vcas", "nb1", "vss"), "mb2c": ("ibias2", "vcas", "nb2", "vss"),
            "mbc": ("vcas", "vcas", "ncs", "vss"), "mbx": ("ncs", "ncs", "vss", "vss")}
# caps as (top plate TopMetal1, bottom plate Metal5): the deck's cap_cmim is polarised (first pin = top plate)
CAP_NETS = {"cin": ("nin", "rfin"), "cp": ("g1", "na"), "cc": ("d1", "g3"), "cout": ("d3", "rfout"),
            "cb1": ("ibias", "vss"), "cb2": ("ibias2", "vss"), "cdec": ("vdd", "vss"), "ccas": ("vcas", "vss"),
            "cg4": ("g4", "vss")}
GUARD_NETS = netlist.ANTENNA_GUARDS     # {inst: the gate net an antenna guard sits on}
RES_NETS = {"rb1": ("ibias", "g1"), "rb2": ("ibias2", "g3"), "rd1": ("vdd", "d1"), "rd2": ("vdd", "d3"),
            "rg4": ("vcas", "g4")}


def _u(x: float) -> str:
    return f"{x:.6g}u"


def mos_params(m) -> dict:
    """Kit PCell parameters of ONE copy (strings with units), rfnmos if rfmode=1 else nmos."""
    p = {"w": _u(m.w_um), "l": _u(m.l_um), "ng": str(int(m.ng))}
    if m.rfmode:
        p["rfmode"] = 1
    return p


def mos_line(inst: str, nets, m) -> str:
    rf = " rfmode=1" if m.rfmode else ""
    return (f"M{inst} {' '.join(nets)} sg13_lv_nmos w={_u(m.w_um)} l={_u(m.l_um)} ng={int(m.ng)} "
            f"m={int(m.m)}{rf}")


def text(d: LnaDesign, name: str = NAME) -> str:
    L = [f"* LVS netlist of the LNA for chip '{d.chip}' (generated from LnaDesign by zf.blocks.lna.lvs_netlist)",
         f".SUBCKT {name} {' '.join(PINS)}"]
    for k, nets in MOS_NETS.items():
        L.append(mos_line(k.upper(), nets, getattr(d, k)))
    for k, (a, b) in CAP_NETS.items():
        c = getattr(d, k)
        if c is not None:
            L.append(f"C{k.upper()} {a} {b} {c.kind} w={_u(c.w_um)} l={_u(c.l_um)} m=1")
    for k, (a, b) in RES_NETS.items():
        r = getattr(d, k)
        if r is not None:
            L.append(f"R{k.upper()} {a} {b} {GROUND} {r.kind} w={_u(r.w_um)} l={_u(r.l_um)} b=0 m=1")
    for k, n in GUARD_NETS.items():
        L.append(mos_line(k.upper(), (n, n, n, GROUND), netlist.guard_mos()))
    for k, (lb, la) in SPIRAL_NETS.items():
        L.append(S.lvs_line(f"L{k.upper()}", la, lb, GROUND, getattr(d, k).geometry()))
    L.append(f".ENDS {name}")
    return "\n".join(L) + "\n"
