"""Sub-1 V Banba (current-mode) bandgap reference: design object and SPICE subckt.

    vdd ─┬──────────┬──────────┬──────────┬───────────────┐     (PMOS gates = vg; Cg vg-vdd)
        MP1        MP2        MP3(+R3T)  MP4           MPL1/MPL2 (OTA load), M6 (stage 2)
         │ na       │ nb       │ vref     │ nbn
      Q1 ║ R2a   R1 ┤ R2b      R3 ║ Co    MNB (diode) ── MNT (OTA tail), MN7 (stage-2 sink)
      (K1 x Nx1)  Q2 (K2 x Nx2)
    OTA: NMOS pair MN1 (gate na, diode-side load) / MN2 (gate nb, output o1), PMOS mirror load,
    stage 2 M6 (gate o1) driving vg against MN7; Miller Cc + Rz from o1 to vg. Its tail and
    stage-2 sink are copies of the core current (MP4 -> MNB), so the stage-1 drains stay balanced
    over PVT and the systematic offset cancels.
    Start-up: RS (rppd, 650 kohm) pulls nx up with ~1.85 uA; MS3, 4x MNB (half the core current
    through MP4), pulls it down once the core carries more than ~77 % of its current. While nx
    is high MS2 pulls vg down (the PMOS sources on) and MSO, through the inverter ny = not nx,
    holds o1 at vdd so that M6 does not pull vg back up. Sensing the core current, not VBE, also
    catches the starved low-current states (diodes half on, OTA pair below threshold).

I = VBE1/R2 + VT ln(N)/R1 (N = K2*Nx2 / (K1*Nx1)); VREF = R3 * I.
Q1 and Q2 are K1 and K2 separate instances: the kit's npn13G2 mismatch model gives every
instance an independent 10 % (1 sigma) emitter-area error whatever its Nx, so only
separate instances average it (see docs/vref.md).

Pins: vdd vref vss ibg (ibg: the tap's current out of the block, for the bias distribution; the reference's own
benches tie it to vss). Every element is a kit device (no ideal element).
"""
from __future__ import annotations

import copy
import math
import re
from dataclasses import dataclass, field

from zf import kit
from zf.errors import ZfError

SUBCKT = "zf_vref"
PINS = ("vdd", "vref", "vss", "ibg")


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
    # bipolar diodes: K instances of npn13G2 with Nx each. 48 / 144 (twice the earlier 24 / 72) at twice
    # the core current, so the current density and VBE(T) stay: the kit's 10 % area mismatch per
    # instance put a sigma of 11 ppm/C on the TC (a PTAT error on N), and at ss/1.32 V one of 30
    # corner-plus-mismatch samples had 63.5 ppm/C; now sigma 9.9 and 49.9 worst (docs/vref.md, 3b).
    k1: int = 48
    nx1: int = 1
    k2: int = 144
    nx2: int = 10
    # resistors: half the earlier values at twice the width (same area, same mismatch), for
    # twice the core current
    r1: Rppd = field(default_factory=lambda: Rppd(22e3, 2.0))
    r2: Rppd = field(default_factory=lambda: Rppd(111.2e3, 2.0))
    r3: Rppd = field(default_factory=lambda: Rppd(62.45e3, 2.0))
    # R3T above the VREF tap lifts MP3's drain to ~0.69 V, nearer na/nb at cold, so the three
    # PMOS sources see closer Vds (their output conductance is what limits PSRR at -40 C, 1.08 V)
    r3_top: float = 0.15
    # R2A 6 % above R2B: with both diodes off (the low-current 'continuum' where VA = VB = I R2
    # for any I) the OTA then sees VA > VB and raises the current by itself instead of holding it
    # down with its systematic offset; at the operating point the skew is trimmed into R2/R3.
    r2a_ratio: float = 1.06
    # PMOS sources (MP1..MP3 equal)
    mp: Mos = field(default_factory=lambda: Mos(20.0, 8.0, 4))     # 9.6 uA each (m 4, twice the earlier 2)
    mp4: Mos = field(default_factory=lambda: Mos(5.0, 8.0, 1))  # OTA bias copy -> MNB
    # Tap: a quarter of one core branch (2.4 uA) out of pin ibg, for the tile's bias distribution. The
    # core current is VBE / R2 + VT ln N / R1: flat in temperature and spread only by rppd's sheet
    # resistance, the steadiest current on the chip (docs/bias.md).
    mp_tap: Mos = field(default_factory=lambda: Mos(20.0, 8.0, 1))
    # OTA
    mn_pair: Mos = field(default_factory=lambda: Mos(8.0, 20.0, 2))
    mp_load: Mos = field(default_factory=lambda: Mos(20.0, 8.0, 1))
    mn_tail: Mos = field(default_factory=lambda: Mos(4.0, 4.0, 2))   # doubled for start-up slew
    mn_bias: Mos = field(default_factory=lambda: Mos(4.0, 4.0, 2))
    # Stage 2. L 1 um (earlier 4 um) at the same W/L. At L = 4 um (4 x 40/4) its 640 um^2 gate
    # put ~5 pF on o1, and with ~8 pF of PMOS gates on vg the split second pole fell near the
    # loop's unity-gain frequency: phase margin 8.6 deg at ff/-40 C (zf.bench.loopgain), the
    # ringing seen in every start-up. At L = 1 um the margin is >= 60 deg with Rz = 45 k.
    m6: Mos = field(default_factory=lambda: Mos(40.0, 1.0, 1))
    mn7: Mos = field(default_factory=lambda: Mos(4.0, 4.0, 16))   # stage-2 sink, 8x MNB (2x the tail's copy)
    cc: Cap = field(default_factory=lambda: Cap(70.0, 70.0))      # Miller o1-vg
    rz: Rppd = field(default_factory=lambda: Rppd(45e3))           # Miller zero (in series with Cc)
    # start-up: RS pulls nx up, the sense MS3 (4x MNB, half the core current) pulls it down once
    # the core carries > ~77 % of its current. While nx is high, MS2 pulls vg down (the PMOS
    # sources on) and, through the inverter MSIP/MSIN (ny = not nx), MSO holds o1 at vdd so the
    # OTA's stage 2 (M6) cannot pull vg back up: at low core current the OTA's NMOS pair sits
    # below its threshold and its output is undefined, and M6 fought the kick there for 10-20 us
    # (this replaces an earlier hysteresis, which latched on the ramp's first spike).
    rs: Rppd = field(default_factory=lambda: Rppd(650e3, 0.5))     # pull-up: ~1.85 uA into nx
    ms2: Mos = field(default_factory=lambda: Mos(3.0, 1.0, 1))     # kick on vg
    ms3: Mos = field(default_factory=lambda: Mos(4.0, 4.0, 8))    # sense: 4x MNB = 1/2 the core current
    msip: Mos = field(default_factory=lambda: Mos(1.0, 1.0, 1))   # inverter nx -> ny
    msin: Mos = field(default_factory=lambda: Mos(1.0, 1.0, 1))
    mso: Mos = field(default_factory=lambda: Mos(1.0, 1.0, 1))    # o1 pull-up while not started (gate ny)
    # capacitors (cap_cmim)
    cg: Cap = field(default_factory=lambda: Cap(10.0, 10.0))      # vg to vdd: dominant pole, PSRR
    co: Cap = field(default_factory=lambda: Cap(30.0, 30.0))      # vref to vss
    ca: Cap | None = field(default_factory=lambda: Cap(60.0, 60.0))                                    # na to vss (rolls the A branch off first)

    def copy(self) -> "VrefDesign":
        return copy.deepcopy(self)

    @property
    def n_ratio(self) -> float:
        return self.k2 * self.nx2 / (self.k1 * self.nx1)


DEFAULT = VrefDesign()


def design() -> VrefDesign:
    """The signed-off design, as a fresh copy (a caller that changes it changes its copy only)."""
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


def subckt(d: VrefDesign | None = None, name: str = SUBCKT, loop_break: bool = False,
           merged: bool = False) -> str:
    """The block's subckt. loop_break (benches only): the PMOS gate line (MP1-MP5 and Cg, node vgl)
    is cut from the OTA's output vg (M6, MN7, Rz, the kick) and both come out as pins
    `vdd vref vss vg vgl`, for a loop-gain probe; every loop of the reference passes that line.
    merged (benches without mismatch only): the K1 and K2 identical diode instances as one instance
    each with m = K1, K2. Without mismatch statistics they are the same devices in parallel; each
    npn13G2 instance carries its own VBIC model card, and one instance in place of 192 made the
    reference's decks 5 to 8 times cheaper with the same operating point (docs/ci_budget.md). A
    Monte Carlo or corner-plus-mismatch bench must not merge: mismatch is per instance."""
    d = d or design()
    P, N = kit.PMOS, kit.NMOS
    g = "vgl" if loop_break else "vg"
    L = [f".subckt {name} vdd vref vss ibg" + (" vg vgl" if loop_break else ""),
         "* PMOS current sources (gates vg)",
         _mos("XMP1", "na", g, "vdd", "vdd", P, d.mp),
         _mos("XMP2", "nb", g, "vdd", "vdd", P, d.mp),
         _mos("XMP3", "nr3", g, "vdd", "vdd", P, d.mp),
         _mos("XMP4", "nbn", g, "vdd", "vdd", P, d.mp4),
         _mos("XMP5", "ibg", g, "vdd", "vdd", P, d.mp_tap),
         "* bipolar diodes"]
    # selft=0: no self-heating network (80 nA per device; it only slowed and upset the transients)
    if merged:
        L += [f"XQ1 na na vss vss {kit.NPN} Nx={d.nx1} selft=0 m={d.k1}",
              f"XQ2 nq2 nq2 vss vss {kit.NPN} Nx={d.nx2} selft=0 m={d.k2}"]
    else:
        L += [f"XQ1_{i} na na vss vss {kit.NPN} Nx={d.nx1} selft=0" for i in range(d.k1)]
        L += [f"XQ2_{i} nq2 nq2 vss vss {kit.NPN} Nx={d.nx2} selft=0" for i in range(d.k2)]
    L += ["* resistors (rppd)",
          _res("XR1", "nb", "nq2", d.r1),
          _res("XR2A", "na", "vss", d.r2, d.r2a_ratio),
          _res("XR2B", "nb", "vss", d.r2),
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
          _cap("XCG", "vdd", g, d.cg),
          _cap("XCO", "vref", "vss", d.co)]
    if d.ca:
        L.append(_cap("XCA", "na", "vss", d.ca))
    L += ["* start-up: sense, kick on vg, inverter, o1 held up while not started",
          _res("XRS", "vdd", "nx", d.rs),
          _mos("XMS3", "nx", "nbn", "vss", "vss", N, d.ms3),
          _mos("XMS2", "vg", "nx", "vss", "vss", N, d.ms2),
          _mos("XMSIP", "ny", "nx", "vdd", "vdd", P, d.msip),
          _mos("XMSIN", "ny", "nx", "vss", "vss", N, d.msin),
          _mos("XMSO", "o1", "ny", "vdd", "vdd", P, d.mso)]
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
    proven separately by the transient start-up bench, which uses no nodeset. Started: nx low,
    ny = vdd (MSO off)."""
    i = inst.lower()
    v = {f"{i}.vg": vdd - 0.5, f"{i}.na": 0.6, f"{i}.nb": 0.6, f"{i}.nq2": 0.55, f"{i}.nx": 0.0,
         f"{i}.ny": vdd}
    return ".nodeset " + " ".join(f"v({k})={x:.3f}" for k, x in v.items())
