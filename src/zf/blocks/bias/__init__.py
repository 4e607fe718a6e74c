"""Constant-gm bias generator (beta multiplier) for the LNA's M1, in weak inversion.

    vdd ──┬──────────────┬──────────────┬───── (distribution PMOS, gate vgp: zf.blocks.biasdist)
         MPA            MPB (diode)    MPC              PMOS copies, gates vgp
          │ nga          │ vgp          │ ncg
          │             MNT (K copies, gate ncg)  MCG (diode): MNB's cascode gate
          │              │ nbd
         MNA (diode)    MNB (K x MNA)  sg13_lv_nmos, W/L = 50 per copy: weak inversion at ~23 uA
          │              │ ns
         vss            RS = rppd + rsil in series ── vss
    start-up: RSU (rppd) pulls nsu up; MSS, a half-size copy of MNA (gate nga), pulls it down once the
              loop carries current; MSK (gate nsu) pulls vgp down while it does not.

The loop forces gm(MNA) = ln(K) / RS: in weak inversion gm = I / (n UT), so I = n UT ln(K) / RS.
- Process: the current follows 1 / RS only (rppd +-10 %, rsil +-14 % over the kit's resistor corners,
  paired with the MOS corners in spec.yaml); in strong inversion the same loop sets I ~ 1 / (mu RS^2),
  which doubled the spread: -21 / +24 % there, -14 / +18 % here.
- Temperature: I ~ T / RS(T). With rppd alone (+170 ppm/K) the current rises 33 % from 27 to 125 C and
  M1's gm rises with it; rsil (+3100 ppm/K) in RS takes part of that rise back. The rsil share sets how
  M1's gm moves over temperature: the LNA's gm row allows +-10 % against 27 C, and M1 (strong inversion)
  loses about 10 % of gm at 125 C on a flat current, so the current must rise, but less than T / R.
  RS = 55 % rppd + 45 % rsil by resistance: +25 % at 125 C, -18 % at -40 C, gm within -7.6 / +3.9 %.
- Supply: MNB's drain follows VDD through MPB; its cascode MNT, gated by the diode MCG (fed by MPC), holds
  it: 1.2 % over 1.08-1.32 V, 4.2 % without MNT (a self-cascode would need a W/L ratio of ~50 here).
Only M1's reference comes from here: the other consumers take the bandgap's current (zf.blocks.biasdist),
whose spread is the rppd's alone. docs/bias.md has the budget.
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
    wa_um: float = 100.0        # MNA width (L = l_um); MNB = K x MNA
    k: int = 8
    l_um: float = 2.0
    rs_rppd_l_um: float = 13.726  # RS rppd part, w = rs_w_um (~1.8 kohm)
    rs_rhigh_l_um: float = 0.0  # RS rhigh part, w = rs_w_um (0: none)
    rs_w_um: float = 2.0
    rs_rsil_l_um: float = 417.05  # RS rsil part, w = rs_rsil_w_um (~1.46 kohm; 0: none)
    rs_rsil_w_um: float = 2.0
    wt_um: float = 100.0        # MNT (cascode of MNB, gate ncg), width per copy (0: none) ...
    lt_um: float = 0.5          # ... and length
    wcg_um: float = 2.0         # MCG: the diode that sets ncg, fed by MPC (a copy of MPA) ...
    lcg_um: float = 2.0         # ... and its length
    wp_um: float = 40.0         # PMOS mirror (each), L = lp_um
    lp_um: float = 2.0
    wss_um: float = 50.0        # start-up sense MSS: a copy of MNA at half its width, same length
    cg_um: float = 20.0         # cap_cmim vgp-vdd (square side)

    def copy(self):
        return copy.deepcopy(self)


def design() -> BiasDesign:
    return BiasDesign()


def pmos_fingers(w_um: float) -> int:
    """An even finger count with fingers <= 10 um: the kit's lv MOS model gives nonphysical currents
    for wider fingers (docs/vref.md), and the mirror and the distribution must share one form."""
    return max(2, 2 * math.ceil(w_um / 20.0))


def nmos_fingers(w_um: float) -> int:
    """Fingers of <= 10 um, as the PMOS (pmos_fingers)."""
    return max(1, math.ceil(w_um / 10.0 - 1e-9))


def subckt(d: BiasDesign | None = None, name: str = SUBCKT) -> str:
    d = d or design()
    N, P = kit.NMOS, kit.PMOS
    ngp, nga = pmos_fingers(d.wp_um), nmos_fingers(d.wa_um)
    L = [f".subckt {name} vdd vgp vss",
         f"XMPA nga vgp vdd vdd {P} w={_u(d.wp_um)} l={_u(d.lp_um)} ng={ngp}",
         f"XMPB vgp vgp vdd vdd {P} w={_u(d.wp_um)} l={_u(d.lp_um)} ng={ngp}",
         f"XMNA nga nga vss vss {N} w={_u(d.wa_um)} l={_u(d.l_um)} ng={nga}",
         f"XMNB {'nbd' if d.wt_um else 'vgp'} nga ns vss {N} w={_u(d.wa_um)} l={_u(d.l_um)} ng={nga} m={d.k}"]
    if d.wt_um:
        # MNB's cascode: its gate ncg is a diode's VGS (MCG, fed by MPC, a copy of MPA), not VDD's
        L += [f"XMNT vgp ncg nbd vss {N} w={_u(d.wt_um)} l={_u(d.lt_um)} ng={nmos_fingers(d.wt_um)} m={d.k}",
              f"XMPC ncg vgp vdd vdd {P} w={_u(d.wp_um)} l={_u(d.lp_um)} ng={ngp}",
              f"XMCG ncg ncg vss vss {N} w={_u(d.wcg_um)} l={_u(d.lcg_um)} ng={nmos_fingers(d.wcg_um)}"]
    # RS: rppd, then the optional rhigh and rsil shares, in series from ns to vss
    parts = [(kit.RPPD, d.rs_w_um, d.rs_rppd_l_um), (kit.RHIGH, d.rs_w_um, d.rs_rhigh_l_um),
             (kit.RSIL, d.rs_rsil_w_um, d.rs_rsil_l_um)]
    parts = [p for p in parts if p[2] > 0]
    nodes = ["ns"] + [f"nr{i}" for i in range(1, len(parts))] + ["vss"]
    for i, (kind, w, ln) in enumerate(parts):
        L.append(f"XRS{i + 1} {nodes[i]} {nodes[i + 1]} vss {kind} w={_u(w)} l={_u(ln)}")
    L.append(f"XCG vdd vgp {kit.CMIM} w={_u(d.cg_um)} l={_u(d.cg_um)}")
    # start-up: RSU pulls nsu up (~5 uA), MSS (a copy of MNA: half the loop current once it runs) pulls it
    # down, MSK (gate nsu) pulls vgp down while the loop is off
    L += [f"XRSU vdd nsu vss {kit.RPPD} w=0.5u l=400u",
          f"XMSS nsu nga vss vss {N} w={_u(d.wss_um)} l={_u(d.l_um)} ng={nmos_fingers(d.wss_um)}",
          f"XMSK vgp nsu vss vss {N} w=1u l=0.5u ng=1"]
    L.append(f".ends {name}")
    return "\n".join(L) + "\n"
