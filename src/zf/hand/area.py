"""Lg || Cp area saving (the reference paper's Table 1), recomputed for our spirals and bands.

Without Cp the gate needs a plain spiral of the tank's reactance at the lower
band, Lg1 = Lp / (1 - w1^2 Lp Cp). With Cp the spiral is Lp (smaller) plus a
cap_cmim of Cp. Each spiral is charged its drawn outer square plus a keep-out
ring (the paper's 50 um from any other part); the cmim its plate area (the
kit's MIM density). Report only.
"""
from __future__ import annotations


from zf import kit
from zf.hand import match, spiral

KEEPOUT_UM = 50.0


def spiral_area_mm2(m: spiral.Model) -> float:
    return (m.geom.dout_um + 2 * KEEPOUT_UM) ** 2 * 1e-6


def saving(net: match.InputNet, f1: float, f2: float, dout_max_um: float = 600.0) -> dict:
    lg1 = match.equivalent_single_L(net, f1)
    s1 = spiral.solve(lg1, f1, dout_max_um, srf_min=1.5 * f1)
    s2 = spiral.solve(net.Lp, f1, dout_max_um, srf_min=2 * f2)
    a_cp = net.Cp / kit.mim_cap_per_um2() * 1e-6
    a1 = spiral_area_mm2(s1)
    a2 = spiral_area_mm2(s2)
    return {
        "Lg1_alone_nH": lg1 * 1e9, "Lg1_dout_um": s1.geom.dout_um, "Lg1_area_mm2": a1,
        "Lg1_Q_f1": float(s1.q(f1)),
        "Lp_nH": net.Lp * 1e9, "Lp_dout_um": s2.geom.dout_um, "Lp_area_mm2": a2,
        "Lp_Q_f1": float(s2.q(f1)),
        "Cp_pF": net.Cp * 1e12, "Cp_area_mm2": a_cp,
        "sum_with_cp_mm2": a2 + a_cp,
        "saved_percent": 100 * (1 - (a2 + a_cp) / a1),
        "keepout_um": KEEPOUT_UM,
        "note": "areas include a 50 um keep-out ring around each spiral, as the paper's Table 1 does",
    }


def print_saving(s: dict) -> None:
    print("Lg||Cp area saving (paper Table 1, our spirals):")
    print(f"  {'':<26}{'Lg alone':>12}{'Lp || Cp':>12}")
    print(f"  {'inductance (nH)':<26}{s['Lg1_alone_nH']:>12.2f}{s['Lp_nH']:>12.2f}")
    print(f"  {'spiral outer size (um)':<26}{s['Lg1_dout_um']:>12.0f}{s['Lp_dout_um']:>12.0f}")
    print(f"  {'area incl. keep-out (mm2)':<26}{s['Lg1_area_mm2']:>12.4f}{s['Lp_area_mm2']:>12.4f}")
    print(f"  {'area of Cp (mm2)':<26}{0:>12.4f}{s['Cp_area_mm2']:>12.4f}")
    print(f"  {'sum (mm2)':<26}{s['Lg1_area_mm2']:>12.4f}{s['sum_with_cp_mm2']:>12.4f}")
    print(f"  {'saved (%)':<26}{0:>12.0f}{s['saved_percent']:>12.0f}")


