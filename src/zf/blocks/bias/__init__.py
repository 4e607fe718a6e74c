"""Constant-gm bias generator (beta multiplier) for the LNA.

    vdd ──┬──────────────┬──────────── (distribution PMOS, gate vgp: zf.blocks.biasdist)
         MPA (diode)    MPB            PMOS 1:1 mirror, gates vgp
          │ nga          │ ngb
          │             MNT (K copies, gate nga): self-cascode of MNB
          │              │ nbd
         MNA (diode)    MNB (K x MNA)  sg13_lv_nmos at L = 0.13 um, the LNA M1's current density
          │              │ ns
         vss            RS = rppd + rsil in series (TC set for flat gm) ── vss
    start-up: RSU (rppd) pulls nsu up; MSS (gate nga) pulls it down when the loop runs;
              MSK (gate nsu) pulls vgp down while the loop is off.

gm(MNA) = 2 (1 - 1/sqrt(K)) / RS in the square-law limit: the current is whatever makes the
device's gm equal a resistor's conductance, so a copy of the current into a device of the same
type, length and current density (the LNA's M1, through the LNA's diode-connected bias device)
has a gm that tracks 1/RS, not the mobility or the threshold.
Supply: with MNB's drain on vgp = VDD - VSG, at L = 0.13 um its drain-induced barrier
lowering would set the loop's current: +-10 % for +-10 % VDD, passed on to every
consumer (measured: the LNA took up to 11.6 mA in the tile). MNT, a wider, longer device on MNB's gate,
holds MNB's drain near nga - VGS(MNT) whatever VDD does (a self-cascode: no extra headroom; a
true cascode would need a gate near 1.05 V, which 1.08 V does not leave).
RS temperature: the loop's gm with MNT rises with temperature by itself (the short-channel
departure from the square law, with MNB's drain now fixed), so RS takes a share of rsil
(tc1 = +3100 ppm/K in resistors_mod.lib) beside the rppd (+170 ppm/K) to hold gm flat. Without MNT
the loop's gm falls with temperature and RS needs the opposite, a short rhigh (-2300 ppm/K);
rs_rhigh_l_um = 0 leaves it out. The shares are set by simulation of the whole chain (`zf bench bias`).
Pins: vdd vgp vss (vgp: the PMOS gate line for the distribution mirrors).
"""
from __future__ import annotations

import copy
import math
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
    rs_rppd_l_um: float = 20.9  # RS rppd part, w = 2 um (~2.7 kohm)
    rs_rhigh_l_um: float = 0.0  # RS rhigh part, w = 2 um (0: none; 0.6 um holds gm flat without MNT)
    rs_w_um: float = 2.0
    rs_rsil_l_um: float = 30.0  # RS rsil part, w = rs_rsil_w_um (~0.2 kohm; 0: none)
    rs_rsil_w_um: float = 1.0
    wt_um: float = 5.4          # MNT (self-cascode of MNB), width per copy (0: none) ...
    lt_um: float = 0.3          # ... and length
    wp_um: float = 40.0         # PMOS mirror (each), L = 2 um (at 1 um its output
    lp_um: float = 2.0          # conductance was a third of the supply sensitivity left after MNT)
    cg_um: float = 20.0         # cap_cmim vgp-vdd (square side)

    def copy(self):
        return copy.deepcopy(self)


def design() -> BiasDesign:
    return BiasDesign()


def pmos_fingers(w_um: float) -> int:
    """An even finger count with fingers <= 10 um: the kit's lv MOS model gives nonphysical currents
    for wider fingers (docs/vref.md), and the mirror and the distribution must share one form."""
    return max(2, 2 * math.ceil(w_um / 20.0))


def subckt(d: BiasDesign | None = None, name: str = SUBCKT) -> str:
    d = d or design()
    N, P = kit.NMOS, kit.PMOS
    ngp = pmos_fingers(d.wp_um)
    L = [f".subckt {name} vdd vgp vss",
         f"XMPA nga vgp vdd vdd {P} w={_u(d.wp_um)} l={_u(d.lp_um)} ng={ngp}",
         f"XMPB vgp vgp vdd vdd {P} w={_u(d.wp_um)} l={_u(d.lp_um)} ng={ngp}",
         f"XMNA nga nga vss vss {N} w={_u(d.wa_um)} l={_u(d.l_um)} ng=1",
         f"XMNB {'nbd' if d.wt_um else 'vgp'} nga ns vss {N} w={_u(d.wa_um)} l={_u(d.l_um)} ng=1 m={d.k}"]
    if d.wt_um:
        L.append(f"XMNT vgp nga nbd vss {N} w={_u(d.wt_um)} l={_u(d.lt_um)} ng=1 m={d.k}")
    # RS: rppd, then the optional rhigh and rsil shares, in series from ns to vss
    parts = [(kit.RPPD, d.rs_w_um, d.rs_rppd_l_um), (kit.RHIGH, d.rs_w_um, d.rs_rhigh_l_um),
             (kit.RSIL, d.rs_rsil_w_um, d.rs_rsil_l_um)]
    parts = [p for p in parts if p[2] > 0]
    nodes = ["ns"] + [f"nr{i}" for i in range(1, len(parts))] + ["vss"]
    for i, (kind, w, ln) in enumerate(parts):
        L.append(f"XRS{i + 1} {nodes[i]} {nodes[i + 1]} vss {kind} w={_u(w)} l={_u(ln)}")
    L.append(f"XCG vdd vgp {kit.CMIM} w={_u(d.cg_um)} l={_u(d.cg_um)}")
    # start-up: RSU pulls nsu up, MSS (gate nga) pulls it down once the loop runs, MSK (gate nsu)
    # pulls vgp down while it does not
    L += [f"XRSU vdd nsu vss {kit.RPPD} w=0.5u l=400u",
          f"XMSS nsu nga vss vss {N} w=2u l=1u ng=1",
          f"XMSK vgp nsu vss vss {N} w=1u l=0.5u ng=1"]
    L.append(f".ends {name}")
    return "\n".join(L) + "\n"
