"""Constant-gm bias generator (beta multiplier) for the LNA.

    vdd ──┬──────────────┬──────────── (distribution PMOS, gate vgp: zf.blocks.biasdist)
         MPA (diode)    MPB            PMOS 1:1 mirror, gates vgp
          │ nga          │ ngb
         MNA (diode)    MNB (K x MNA)  sg13_lv_nmos at L = 0.13 um, the LNA M1's current density
          │              │ ns
         vss            RS = rppd + rhigh in series (TC compensation) ── vss
    start-up: RSU (rppd) pulls nsu up; MSS (gate nga) pulls it down when the loop runs;
              MSK (gate nsu) pulls vgp down while the loop is off.

gm(MNA) = 2 (1 - 1/sqrt(K)) / RS in the square-law limit: the current is whatever makes the
device's gm equal a resistor's conductance, so a copy of the current into a device of the same
type, length and current density (the LNA's M1, through the LNA's diode-connected bias device)
has a gm that tracks 1/RS, not the mobility or the threshold.
RS temperature: the kit's rppd has tc1 = +170 ppm/K (resistors_mod.lib), so a plain rppd RS
would make gm fall ~2.8 % from -40 to 125 C; in series with RS we put a short rhigh
(tc1 = -2300 ppm/K) sized to cancel it (rhigh/rppd ~ 0.074 for zero first-order TC; the
value is set by simulation of the whole chain, including the short-channel departure from
the square law).
Pins: vdd vgp vss (vgp: the PMOS gate line for the distribution mirrors).
"""
from __future__ import annotations

import copy
import re
from dataclasses import dataclass, field

from zf import kit

SUBCKT = "zf_cgm"


def _u(x):
    return f"{x:.6g}u"


@dataclass
class BiasDesign:
    wa_um: float = 1.35         # MNA width (L 0.13 um); MNB = K x MNA
    k: int = 4
    l_um: float = kit.NMOS_LMIN_UM
    rs_rppd_l_um: float = 28.7  # RS rppd part, w = 2 um (~3.7 kohm)
    rs_rhigh_l_um: float = 0.6  # RS rhigh part, w = 2 um (set by simulation of the chain)
    rs_w_um: float = 2.0
    wp_um: float = 20.0         # PMOS mirror (each), L = 1 um
    lp_um: float = 1.0
    cg_um: float = 20.0         # cap_cmim vgp-vdd (square side)
    startup: bool = True

    def copy(self):
        return copy.deepcopy(self)


def design() -> BiasDesign:
    return BiasDesign()


def subckt(d: BiasDesign | None = None, name: str = SUBCKT) -> str:
    d = d or design()
    N, P = kit.NMOS, kit.PMOS
    L = [f".subckt {name} vdd vgp vss",
         f"XMPA nga vgp vdd vdd {P} w={_u(d.wp_um)} l={_u(d.lp_um)} ng=2",
         f"XMPB vgp vgp vdd vdd {P} w={_u(d.wp_um)} l={_u(d.lp_um)} ng=2",
         f"XMNA nga nga vss vss {N} w={_u(d.wa_um)} l={_u(d.l_um)} ng=1",
         f"XMNB vgp nga ns vss {N} w={_u(d.wa_um)} l={_u(d.l_um)} ng=1 m={d.k}",
         f"XRS1 ns nr vss {kit.RPPD} w={_u(d.rs_w_um)} l={_u(d.rs_rppd_l_um)}",
         f"XRS2 nr vss vss {kit.RHIGH} w={_u(d.rs_w_um)} l={_u(d.rs_rhigh_l_um)}",
         f"XCG vdd vgp {kit.CMIM} w={_u(d.cg_um)} l={_u(d.cg_um)}"]
    if d.startup:
        L += [f"XRSU vdd nsu vss {kit.RPPD} w=0.5u l=400u",
              f"XMSS nsu nga vss vss {N} w=2u l=1u ng=1",
              f"XMSK vgp nsu vss vss {N} w=1u l=0.5u ng=1"]
    L.append(f".ends {name}")
    return "\n".join(L) + "\n"
