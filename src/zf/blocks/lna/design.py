"""The LNA's design object: every device size and spiral geometry, one source of truth.

The bench netlist (netlist.py), the LVS netlist (lvs_netlist.py) and the layout are all
generated from an `LnaDesign`; the first is held to the second device by device (netlist.same_as_lvs). The tuned design for a chip
profile is a small committed YAML beside this file (design_<chip>.yaml), written by
the tuner (tune.py); `for_profile()` loads it, or derives a starting design from
the hand sizing when none is committed.

Topology (pins vdd vss rfin rfout ibias ibias2 vcas):

    rfin -Cin- Lg -(Lp||Cp)- g1 ; M1 (m copies, rfmode=1) source -Ls- vss
    M1 drain -> cascode M2 (gate at vcas) -> d1 ; stage-1 load Ld1 || Rd1 to vdd
    d1 -Cc- g3 ; M3 (CS, rfmode=1) source vss, cascode M4 (gate at vcas), drain d3 ; load Ld2 || Rd2 to vdd
    M3 drain = M4 source = dm3 ; d3 -Cout- rfout ; M4's gate g4 -Rg4- vcas, Cg4 to vss
    ibias -> Mb1c (copy of M2, gate vcas) over Mb1 (copy of M1, gate ibias): a wide-swing mirror, Mb1's
             drain where M1's is ; bias node decoupled by Cb1 ; -Rb1- g1
    ibias2 -> Mb2c (copy of M4) over Mb2 (copy of M3) likewise ; decoupled by Cb2 ; -Rb2- g3
    vcas (a current in) -> Mbc (diode, M2's current density) over Mbx (diode, M1's): the cascode gates sit
             at VGS(M2) + VGS(M1), or just under VDD when the supply is lower ; decoupled by Ccas
    Cdec vdd-vss
"""
from __future__ import annotations

import copy
import math
from dataclasses import asdict, dataclass, field, fields
from pathlib import Path

import yaml

from zf import kit
from zf.errors import ZfError
from zf.hand import spiral

HERE = Path(__file__).resolve().parent


@dataclass
class Mos:
    w_um: float          # width of ONE copy (all its fingers), as the kit's w
    ng: int
    m: int = 1
    l_um: float = kit.NMOS_LMIN_UM
    rfmode: int = 0

    @property
    def w_total_um(self) -> float:
        return self.w_um * self.m


@dataclass
class Cap:
    w_um: float
    l_um: float
    kind: str = kit.CMIM

    @property
    def c(self) -> float:
        return self.w_um * self.l_um * kit.mim_cap_per_um2()

    @staticmethod
    def square(c_f: float) -> "Cap":
        s = round(math.sqrt(c_f / kit.mim_cap_per_um2()), 2)
        return Cap(s, s)


@dataclass
class Res:
    w_um: float
    l_um: float
    kind: str = kit.RPPD


@dataclass
class Spiral:
    shape: str
    turns: int
    width_um: float
    space_um: float
    din_um: float

    def geometry(self) -> spiral.Geometry:
        return spiral.Geometry(self.shape, int(self.turns), float(self.width_um), float(self.space_um),
                               float(self.din_um))

    @staticmethod
    def of(g: spiral.Geometry) -> "Spiral":
        return Spiral(g.shape, g.turns, g.width_um, g.space_um, g.din_um)


MOS_NAMES = ("m1", "m2", "m3", "m4", "mb1", "mb2", "mb1c", "mb2c", "mbc", "mbx")
SPIRAL_NAMES = ("lg", "lp", "ls", "ld1", "ld2")
CAP_NAMES = ("cin", "cp", "cc", "cout", "cb1", "cb2", "cdec", "ccas", "cg4")
RES_NAMES = ("rb1", "rb2", "rd1", "rd2", "rg4")


@dataclass
class LnaDesign:
    chip: str
    bands_ghz: list
    band_edges_ghz: list
    lna_current_a: float
    m1: Mos
    m2: Mos
    m3: Mos
    m4: Mos              # cascode of M3 (gate at vcas)
    mb1: Mos
    mb2: Mos
    mb1c: Mos            # cascode of Mb1: M2 scaled by Mb1 / M1
    mb2c: Mos            # cascode of Mb2: M4 scaled by Mb2 / M3
    mbc: Mos             # cascode-gate stack: diode at M2's current density ...
    mbx: Mos             # ... over a diode at M1's (pin vcas: the cascode gates' bias)
    lg: Spiral
    lp: Spiral
    ls: Spiral
    ld1: Spiral
    ld2: Spiral
    cin: Cap
    cp: Cap | None
    cc: Cap
    cout: Cap
    cb1: Cap
    cb2: Cap
    cdec: Cap
    ccas: Cap            # vcas to vss: M2's gate's RF ground
    cg4: Cap             # M4's gate to vss, behind rg4
    rb1: Res
    rb2: Res
    rd1: Res | None
    rd2: Res | None
    rg4: Res             # vcas to M4's gate
    ibias_a: float       # bench drive of pin ibias (M1 mirror reference)
    ibias2_a: float      # bench drive of pin ibias2 (M3 mirror reference)
    icas_a: float        # bench drive of pin vcas (the cascode-gate stack; the tile's delivers 4.3 uA at typical)
    notes: dict = field(default_factory=dict)

    # ------------------------------------------------------------- helpers
    def copy(self) -> "LnaDesign":
        return copy.deepcopy(self)

    @property
    def mirror1_ratio(self) -> float:
        return self.m1.w_total_um / self.mb1.w_total_um

    @property
    def mirror2_ratio(self) -> float:
        return self.m3.w_total_um / self.mb2.w_total_um

    def spiral_models(self) -> dict:
        return {k: spiral.build(getattr(self, k).geometry()) for k in SPIRAL_NAMES}

    def to_dict(self) -> dict:
        return asdict(self)

    def save(self, path: Path) -> None:
        Path(path).write_text(yaml.safe_dump(_round(self.to_dict()), sort_keys=False))

    @staticmethod
    def from_dict(d: dict) -> "LnaDesign":
        kw = dict(d)
        for k in MOS_NAMES:
            kw[k] = Mos(**d[k])
        for k in SPIRAL_NAMES:
            kw[k] = Spiral(**d[k])
        for k in CAP_NAMES:
            kw[k] = Cap(**d[k]) if d.get(k) else None
        for k in RES_NAMES:
            kw[k] = Res(**d[k]) if d.get(k) else None
        known = {f.name for f in fields(LnaDesign)}
        unknown = set(kw) - known
        if unknown:
            raise ZfError(f"LNA design: unknown field '{sorted(unknown)[0]}'")
        return LnaDesign(**kw)

    @staticmethod
    def load(path: Path) -> "LnaDesign":
        return LnaDesign.from_dict(yaml.safe_load(Path(path).read_text()))


def _round(x):
    if isinstance(x, float):
        return float(f"{x:.6g}")
    if isinstance(x, dict):
        return {k: _round(v) for k, v in x.items()}
    if isinstance(x, list):
        return [_round(v) for v in x]
    return x


def rppd_length(r_ohm: float, w_um: float) -> float:
    """Drawn length of an rppd for r_ohm (sheet resistance from the kit's typical model)."""
    return round(r_ohm / rsh(kit.RPPD) * w_um, 2)


def rsh(kind: str) -> float:
    """Typical sheet resistance (ohm/sq) of a kit resistor (read from the kit by zf.kit)."""
    return kit.res_sheet(kind, "tt")


# The cascode-gate stack: its current at tt, 27 C, 1.2 V as the distribution delivers it (its source
# is short of headroom there: zf.blocks.biasdist), its two diodes (one finger, L = 0.13 um) and its
# decoupling (the tile's DC sweep sets them; docs/bias.md).
ICAS_A = 4.3e-6
MBC_W_UM = 0.5
MBX_W_UM = 0.8
CCAS_F = 4e-12
CG4_F = 2.4e-12
RG4_L_UM = 20.0     # rppd, w = 1 um: ~5 kohm
# The kit's nmos PCell draws each finger on the layout grid and the LVS deck compares W to 1e-6: a finger
# off this step cannot be drawn at the schematic's width (the tuner keeps M3's fingers on it too).
FINGER_STEP_UM = 0.01


def cascode_copy(casc: Mos, ref: Mos, main: Mos) -> Mos:
    """The cascode of a mirror's reference device: the stage's cascode `casc` scaled by ref / main (total
    widths), one copy with the reference device's finger count, so it runs at the cascode's current
    density and holds the reference's drain where the cascode holds the main device's. Each finger is
    rounded to FINGER_STEP_UM, so the copy can be drawn at its schematic width."""
    w = casc.w_total_um * ref.w_total_um / main.w_total_um
    finger = round(w / ref.m / ref.ng / FINGER_STEP_UM) * FINGER_STEP_UM
    return Mos(round(finger * ref.ng, 6), ref.ng, ref.m)


def design_path(chip: str) -> Path:
    return HERE / f"design_{chip}.yaml"


def starting_design(prof, m1_copies: int = 16) -> LnaDesign:
    """Hand numbers (docs/milestone1.md, zf.hand.size logic) as the tuner's starting point."""
    from zf.hand import match
    f1, f2 = (b * 1e9 for b in prof.bands_ghz)
    i_total = prof.lna_current_a
    # Stage split: M1 carries ~70 % (noise, match), stage 2 the rest; aim 7/8 of the budget
    # nominal so PVT stays inside it.
    i1 = 0.75 * i_total
    i3 = 0.15 * i_total
    # M1: 16 copies of 20 um (ng=8: 2.5 um fingers); rgo/m small.
    m1 = Mos(20.0, 8, m1_copies, rfmode=1)
    # Hand match from C and gm scaled to this M1 (320 um at 8 mA gave gm 77 mS, C 396 fF).
    gm = 0.077 * math.sqrt(i1 / 8e-3)
    C = 396e-15 * m1.w_total_um / 320
    net = match.design(gm, C, f1, f2, 2.5, 12.0)
    from zf.hand.size import SPIRAL_DOUT_MAX_UM
    from zf.layout.spiral import fits       # only geometries the layout can draw
    sp = {}
    for k, L in (("lg", net.Lg), ("lp", net.Lp), ("ls", net.Ls)):
        sp[k] = Spiral.of(spiral.solve(L, f1, SPIRAL_DOUT_MAX_UM, srf_min=2 * f2, drawable=fits).geom)
    fmid = math.sqrt(f1 * f2) * 1.1
    sp["ld1"] = Spiral.of(spiral.solve(2.5e-9, fmid, 250, srf_min=2.2 * f2, drawable=fits).geom)
    sp["ld2"] = Spiral.of(spiral.solve(2.5e-9, fmid, 250, srf_min=2.2 * f2, drawable=fits).geom)
    mb1 = Mos(5.0, 2, 1)
    m3 = Mos(10.0, 4, 16, rfmode=1)
    mb2 = Mos(2.5, 1, 2)
    m2 = Mos(20.0, 8, max(2, m1.m // 2), rfmode=1)
    m4 = Mos(m3.w_um, m3.ng, max(2, m3.m // 2), rfmode=1)
    d = LnaDesign(
        chip=prof.name, bands_ghz=list(prof.bands_ghz), band_edges_ghz=[list(e) for e in prof.band_edges_ghz],
        lna_current_a=i_total,
        m1=m1, m2=m2, m3=m3,
        m4=m4, mb1=mb1, mb2=mb2, mb1c=cascode_copy(m2, mb1, m1), mb2c=cascode_copy(m4, mb2, m3),
        mbc=Mos(MBC_W_UM, 1), mbx=Mos(MBX_W_UM, 1),
        lg=sp["lg"], lp=sp["lp"], ls=sp["ls"], ld1=sp["ld1"], ld2=sp["ld2"],
        cin=Cap.square(4e-12), cp=Cap.square(net.Cp), cc=Cap.square(1.5e-12), cout=Cap.square(3e-12),
        cb1=Cap.square(2e-12), cb2=Cap.square(2e-12), cdec=Cap.square(8e-12), ccas=Cap.square(CCAS_F),
        cg4=Cap.square(CG4_F), rg4=Res(1.0, RG4_L_UM),
        rb1=Res(0.5, 10.0, kit.RHIGH), rb2=Res(0.5, 5.0, kit.RHIGH),
        rd1=Res(2.0, rppd_length(300, 2.0)), rd2=Res(2.0, rppd_length(150, 2.0)),
        ibias_a=i1 / (m1.w_total_um / mb1.w_total_um), ibias2_a=i3 / (m3.w_total_um / mb2.w_total_um),
        icas_a=ICAS_A,
        notes={"source": "hand start (design.starting_design)"},
    )
    return d


def for_profile(prof) -> LnaDesign:
    """The committed tuned design of this chip profile, else the hand starting point."""
    p = design_path(prof.name)
    if p.exists():
        d = LnaDesign.load(p)
        if [round(b, 6) for b in d.bands_ghz] != [round(b, 6) for b in prof.bands_ghz] or \
                abs(d.lna_current_a - prof.lna_current_a) > 1e-9:
            raise ZfError(f"{p.name} was tuned for bands {d.bands_ghz} GHz, {d.lna_current_a*1e3:g} mA but profile "
                          f"{prof.name} asks {list(prof.bands_ghz)}, {prof.lna_current_a*1e3:g} mA: run `zf tune lna`")
        return d
    return starting_design(prof)
