"""Sub-1 V Banba (current-mode) bandgap reference: design object and SPICE subckt.

    vdd ─┬──────────┬──────────┬──────────┬───────────────┐
        MP1        MP2        MP3        RT (rhigh)   (PMOS gates = vg; Cg vg-vdd)
         │ na       │ nb       │ vref     │ nbn
      Q1 ║ R2a   R1 ┤ R2b      R3 ║ Co    MNB (diode) ── MNT (OTA tail)
      (K1 x Nx1)  Q2 (K2 x Nx2)
    OTA: NMOS pair MN1 (gate nb, diode-side load) / MN2 (gate na, output vg), PMOS mirror load;
    its tail is fed from vdd through RT, so the OTA is biased whatever state the core is in
    (a tail mirrored from vg had a second, high-current operating point).
    Start-up: RS (rppd, 650 kohm) pulls nx up with ~1.85 uA; MS3, 4x MNB (half the core current
    through MP4), pulls it down once the core carries more than ~75 % of its current; while nx
    is high MS2 pulls vg down (the PMOS sources on). Sensing the core current, not VBE, also
    catches the starved low-current state (diodes half on, OTA tail ~0) seen at 125 C.

I = VBE1/R2 + VT ln(N)/R1 (N = K2*Nx2 / (K1*Nx1)); VREF = R3 * I.
Q1 and Q2 are K1 and K2 separate instances: the kit's npn13G2 mismatch model gives every
instance an independent 10 % (1 sigma) emitter-area error whatever its Nx, so only
separate instances average it (see docs/vref.md).

Pins: vdd vref vss. Every element is a kit device (no ideal element).
"""
from __future__ import annotations

import copy
import math
import re
from dataclasses import dataclass, field

from zf import kit
from zf.errors import ZfError

SUBCKT = "zf_vref"
PINS = ("vdd", "vref", "vss")


def _u(x: float) -> str:
    return f"{x:.6g}u"


@dataclass
class Mos:
    w_um: float
    l_um: float
    m: int = 1


@dataclass
class Rppd:
    """An rppd resistor given by its target value; drawn as b+1 segments of length l."""
    r_ohm: float
    w_um: float = 1.0
    seg_um: float = 40.0   # longest straight segment

    def geometry(self) -> tuple[float, int]:
        """(l_um, b): the kit's rppd is leff = (b+1) l + (2/kappa weff + ps) b, R = rsh leff / weff + 2 rz."""
        rsh = kit.res_sheet(kit.RPPD, "tt")
        weff = self.w_um + 0.006
        rz = 35e-6 / (self.w_um * 1e-6)           # head resistance per end (kit rzspec / w)
        leff = max(self.r_ohm - 2 * rz, 1.0) / rsh * weff
        b = max(0, int(leff // self.seg_um))
        bend = (2 / 1.85 * weff + 0.18) * b
        return round((leff - bend) / (b + 1), 3), b


@dataclass
class Cap:
    w_um: float
    l_um: float


@dataclass
class VrefDesign:
    # bipolar diodes: K instances of npn13G2 with Nx each
    k1: int = 24
    nx1: int = 1
    k2: int = 72
    nx2: int = 10
    # resistors
    r1: Rppd = field(default_factory=lambda: Rppd(44e3))
    r2: Rppd = field(default_factory=lambda: Rppd(222.4e3))
    r3: Rppd = field(default_factory=lambda: Rppd(124.9e3))
    # R3T above the VREF tap lifts MP3's drain to ~0.69 V, nearer na/nb at cold, so the three
    # PMOS sources see closer Vds (their output conductance is what limits PSRR at -40 C, 1.08 V)
    r3_top: float = 0.15
    # R2A 6 % above R2B: with both diodes off (the low-current 'continuum' where VA = VB = I R2
    # for any I) the OTA then sees VA > VB and raises the current by itself instead of holding it
    # down with its systematic offset; at the operating point the skew is trimmed into R2/R3.
    r2a_ratio: float = 1.06
    # PMOS sources (MP1..MP3 equal)
    mp: Mos = field(default_factory=lambda: Mos(20.0, 8.0, 2))
    mp4: Mos = field(default_factory=lambda: Mos(5.0, 8.0, 1))  # OTA bias copy -> MNB
    # OTA
    mn_pair: Mos = field(default_factory=lambda: Mos(8.0, 20.0, 2))
    mp_load: Mos = field(default_factory=lambda: Mos(20.0, 8.0, 1))
    mn_tail: Mos = field(default_factory=lambda: Mos(4.0, 4.0, 2))   # x2 in session 5: start-up slew
    mn_bias: Mos = field(default_factory=lambda: Mos(4.0, 4.0, 2))
    m6: Mos = field(default_factory=lambda: Mos(40.0, 4.0, 4))    # stage 2: 16x the load at 16x its current
    mn7: Mos = field(default_factory=lambda: Mos(4.0, 4.0, 16))   # stage-2 sink, 8x MNB (2x the tail's copy)
    cc: Cap = field(default_factory=lambda: Cap(70.0, 70.0))      # Miller o1-vg
    rz: Rppd = field(default_factory=lambda: Rppd(20e3))           # Miller zero (in series with Cc)
    # start-up
    startup: bool = True
    rs: Rppd = field(default_factory=lambda: Rppd(650e3, 0.5))     # pull-up: ~1.85 uA into nx
    # kick: pulls vg down. Was 4/0.5 um: at ff/-40 C after a 1 us ramp that kick and the loop
    # formed a relaxation oscillation (VREF 0.2-1.1 V for ever), hidden in session 1 by a
    # 25 ns max step. Now 3/1 um: W/L 4 and up still oscillates there, W/L 2 and below starts
    # in over 20 us at ss/-40 C/1.08 V; 3 is the middle (docs/vref.md, start-up).
    ms2: Mos = field(default_factory=lambda: Mos(3.0, 1.0, 1))
    ms3: Mos = field(default_factory=lambda: Mos(4.0, 4.0, 8))    # sense: 4x MNB = 1/2 the core current
    # hysteresis (session 5): an inverter on nx (MSIP/MSIN) switches in MS4 + MS5 once nx is low.
    # MS5 is gated by the core-current sense nbn like MS3, so the kick fires again only if the
    # core current falls well below the level that released it. Without it the kick released,
    # the core dipped and the kick fired again: VREF rang (62 % overshoot, ~300 us in a 1 ms ramp)
    # and the start-up time depended on that relaxation. A plain latch (MS4 alone) stranded 50
    # of 70 ramps at zero (docs/vref.md).
    hysteresis: bool = True
    ms4: Mos = field(default_factory=lambda: Mos(2.0, 1.0, 1))
    ms5: Mos = field(default_factory=lambda: Mos(4.0, 4.0, 8))
    msip: Mos = field(default_factory=lambda: Mos(1.0, 1.0, 1))
    msin: Mos = field(default_factory=lambda: Mos(1.0, 1.0, 1))
    # capacitors (cap_cmim)
    cg: Cap = field(default_factory=lambda: Cap(10.0, 10.0))      # vg to vdd: dominant pole, PSRR
    co: Cap = field(default_factory=lambda: Cap(30.0, 30.0))      # vref to vss
    ca: Cap | None = field(default_factory=lambda: Cap(60.0, 60.0))                                    # na to vss (rolls the A branch off first)
    # fault knob: factor on R2 (both branches), 1.0 = as designed
    r2_skew: float = 1.0

    def copy(self) -> "VrefDesign":
        return copy.deepcopy(self)

    @property
    def n_ratio(self) -> float:
        return self.k2 * self.nx2 / (self.k1 * self.nx1)


DEFAULT = VrefDesign()


def design() -> VrefDesign:
    """The signed-off design (a fresh copy: faults change copies only)."""
    return DEFAULT.copy()


# Widest finger we draw: the kit's lv MOS model gives nonphysical currents for wider fingers
# (measured: one 37 um pmos finger carried less than a 2 x 10 um device at the same bias).
FINGER_MAX_UM = 10.0


def _mos(inst, d, g, s, b, dev, m: Mos) -> str:
    ng = max(1, math.ceil(m.w_um / FINGER_MAX_UM - 1e-9))
    return f"{inst} {d} {g} {s} {b} {dev} w={_u(m.w_um)} l={_u(m.l_um)} ng={ng} m={int(m.m)}"


def _res(inst, a, b, r: Rppd, scale: float = 1.0) -> str:
    rr = Rppd(r.r_ohm * scale, r.w_um, r.seg_um)
    l, nb = rr.geometry()
    return f"{inst} {a} {b} vss {kit.RPPD} w={_u(r.w_um)} l={_u(l)} b={nb}"


def _cap(inst, a, b, c: Cap) -> str:
    return f"{inst} {a} {b} {kit.CMIM} w={_u(c.w_um)} l={_u(c.l_um)}"


def subckt(d: VrefDesign | None = None, name: str = SUBCKT) -> str:
    d = d or design()
    P, N = kit.PMOS, kit.NMOS
    L = [f".subckt {name} vdd vref vss",
         "* PMOS current sources (gates vg)",
         _mos("XMP1", "na", "vg", "vdd", "vdd", P, d.mp),
         _mos("XMP2", "nb", "vg", "vdd", "vdd", P, d.mp),
         _mos("XMP3", "nr3", "vg", "vdd", "vdd", P, d.mp),
         _mos("XMP4", "nbn", "vg", "vdd", "vdd", P, d.mp4),
         "* bipolar diodes"]
    # selft=0: no self-heating network (80 nA per device; it only slowed and upset the transients)
    L += [f"XQ1_{i} na na vss vss {kit.NPN} Nx={d.nx1} selft=0" for i in range(d.k1)]
    L += [f"XQ2_{i} nq2 nq2 vss vss {kit.NPN} Nx={d.nx2} selft=0" for i in range(d.k2)]
    L += ["* resistors (rppd)",
          _res("XR1", "nb", "nq2", d.r1),
          _res("XR2A", "na", "vss", d.r2, d.r2_skew * d.r2a_ratio),
          _res("XR2B", "nb", "vss", d.r2, d.r2_skew),
          _res("XR3", "vref", "vss", d.r3),
          _res("XR3T", "nr3", "vref", Rppd(d.r3.r_ohm * d.r3_top, d.r3.w_um, d.r3.seg_um)),
          "* two-stage OTA: stage 1 NMOS pair (na diode side, nb output side), stage 2 PMOS CS M6",
          _mos("XMN1", "no1", "na", "nt", "vss", N, d.mn_pair),
          _mos("XMN2", "o1", "nb", "nt", "vss", N, d.mn_pair),
          _mos("XMPL1", "no1", "no1", "vdd", "vdd", P, d.mp_load),
          _mos("XMPL2", "o1", "no1", "vdd", "vdd", P, d.mp_load),
          _mos("XMNT", "nt", "nbn", "vss", "vss", N, d.mn_tail),
          _mos("XMNB", "nbn", "nbn", "vss", "vss", N, d.mn_bias),
          _mos("XM6", "vg", "o1", "vdd", "vdd", P, d.m6),
          _mos("XMN7", "vg", "nbn", "vss", "vss", N, d.mn7),
          _cap("XCC", "o1", "ncz", d.cc),
          _res("XRZ", "ncz", "vg", d.rz),
          "* decoupling / compensation",
          _cap("XCG", "vdd", "vg", d.cg),
          _cap("XCO", "vref", "vss", d.co)]
    if d.ca:
        L.append(_cap("XCA", "na", "vss", d.ca))
    if d.startup:
        L += ["* start-up",
              _res("XRS", "vdd", "nx", d.rs),
              _mos("XMS3", "nx", "nbn", "vss", "vss", N, d.ms3),
              _mos("XMS2", "vg", "nx", "vss", "vss", N, d.ms2)]
        if d.hysteresis:
            L += [_mos("XMSIP", "ny", "nx", "vdd", "vdd", P, d.msip),
                  _mos("XMSIN", "ny", "nx", "vss", "vss", N, d.msin),
                  _mos("XMS4", "nx", "ny", "n4", "vss", N, d.ms4),
                  _mos("XMS5", "n4", "nbn", "vss", "vss", N, d.ms5)]
    L.append(f".ends {name}")
    return "\n".join(L) + "\n"


# Element cards that are not kit subckt calls (ideal R, C, L, sources, B, E, F, G, H):
# a block netlist may hold none of them.
IDEAL = re.compile(r"^\s*[RCLVIBEFGHK]\w*\s", re.I)


def ideal_elements(text: str) -> list[str]:
    """Lines of a block netlist that are ideal elements (used by the tests)."""
    return [ln for ln in text.splitlines() if IDEAL.match(ln)]


def check_no_ideal(text: str) -> None:
    bad = ideal_elements(text)
    if bad:
        raise ZfError(f"block netlist holds an ideal element: {bad[0].strip()}")


def nodesets(inst: str, vdd: float) -> str:
    """A .nodeset at the operating point for DC/AC/MC benches (ngspice's op otherwise may
    start gmin stepping towards the zero or a high-current state). Start-up from zero is
    proven separately by the transient start-up bench, which uses no nodeset. The start-up's
    hysteresis is bistable by design: ny = vdd is its "started" state, which every power-up
    transient reaches (without it, op once found the other state at one TC point)."""
    i = inst.lower()
    v = {f"{i}.vg": vdd - 0.5, f"{i}.na": 0.6, f"{i}.nb": 0.6, f"{i}.nq2": 0.55, f"{i}.nx": 0.0,
         f"{i}.ny": vdd}
    return ".nodeset " + " ".join(f"v({k})={x:.3f}" for k, x in v.items())
