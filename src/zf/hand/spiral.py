"""Our spiral inductor model: geometry -> lumped pi model -> SPICE subckt.

No field solver is installed, so the model is analytic:
- L: modified Wheeler expression (Mohan, Hershenson, Boyd, Lee, JSSC 1999),
  L = K1 mu0 n^2 davg / (1 + K2 rho), with the published K1, K2 per shape.
- Series R: TopMetal2 sheet resistance over the trace length, raised by the
  skin effect (Yue-Wong: t / (delta (1 - exp(-t/delta)))), plus the
  TopMetal1 underpass and its TopVia2 stacks. Current crowding between turns
  is not modelled; the model is held against the one measured SG13G2 octagon
  in ../shared/KIT_NOTES.md (2 nH, Q 23.5 near 9 GHz) by a test.
- Capacitance: the underpass overlap Cs across the ports; the oxide Cox from
  TM2 to the silicon surface (height from the kit's ITF stack), and the
  substrate Rsi || Csi below it (Yue's pi model), with the silicon effective
  depth taken as half the mean diameter (the lateral scale of the field).
- Sheet resistances, thicknesses, heights, the TM1-TM2 gap, min width and
  space and the via resistance are read from the kit (kit.stack()).

The frequency-dependent R is rebuilt for SPICE as L0 in series with
Ra || (Rb + Lb) || (Rc + Lc) || ... (fitted 1-12 GHz, DC value Rdc), so the subckt holds
only R, L and C: ngspice simulates its thermal noise in .noise and .sp.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np

from zf import kit
from zf.errors import ZfError

MU0 = 4e-7 * math.pi
EPS0 = 8.854e-12
GRID_UM = 0.005  # kit manufacturing grid

# Modified Wheeler coefficients (Mohan et al. 1999, Table I): K1, K2.
WHEELER = {"square": (2.34, 2.75), "hexagon": (2.33, 3.82), "octagon": (2.25, 3.55)}
# Perimeter of a regular polygon per unit across-flats diameter.
PERIM = {"square": 4.0, "hexagon": 2 * math.sqrt(3.0), "octagon": 8 * math.tan(math.pi / 8)}

LADDER_BRANCHES = 2  # R-L branches of the skin-effect ladder
LADDER_L_MAX = 20.0  # largest branch inductance, in units of the spiral's L
VIA_PITCH_UM = 1.8  # TopVia2 0.9 um square on a 1.8 um pitch inside a via stack


@dataclass(frozen=True)
class Geometry:
    shape: str
    turns: int
    width_um: float
    space_um: float
    din_um: float

    def __post_init__(self):
        if self.shape not in WHEELER:
            raise ZfError(f"--shape: '{self.shape}' is unknown; use square, hexagon or octagon")
        tm2 = kit.stack().metal("TopMetal2")
        if self.turns < 1:
            raise ZfError("--turns: at least 1 turn")
        if self.width_um < tm2.wmin_um - 1e-9:
            raise ZfError(f"--width: {self.width_um} um is below the TopMetal2 minimum {tm2.wmin_um} um")
        if self.space_um < tm2.smin_um - 1e-9:
            raise ZfError(f"--space: {self.space_um} um is below the TopMetal2 minimum {tm2.smin_um} um")
        if self.din_um < 2 * self.width_um:
            raise ZfError(f"--din: {self.din_um} um is too small for width {self.width_um} um; use at least 2x the width")

    @property
    def dout_um(self) -> float:
        return self.din_um + 2 * self.turns * self.width_um + 2 * (self.turns - 1) * self.space_um

    @property
    def davg_um(self) -> float:
        return 0.5 * (self.din_um + self.dout_um)

    @property
    def fill(self) -> float:
        return (self.dout_um - self.din_um) / (self.dout_um + self.din_um)

    @property
    def length_um(self) -> float:
        """Trace length along the centre line of each turn."""
        p = PERIM[self.shape]
        return sum(p * (self.din_um + self.width_um + 2 * i * (self.width_um + self.space_um))
                   for i in range(self.turns))

    @property
    def underpass_um(self) -> float:
        return 0.5 * (self.dout_um - self.din_um) + 2 * self.width_um

    @property
    def area_um2(self) -> float:
        """Bounding square of the drawn spiral (what the floorplan must reserve)."""
        return self.dout_um ** 2


def wheeler_L(g: Geometry) -> float:
    k1, k2 = WHEELER[g.shape]
    return k1 * MU0 * g.turns ** 2 * g.davg_um * 1e-6 / (1 + k2 * g.fill)


@dataclass
class Model:
    geom: Geometry
    L: float
    Rdc: float
    Cs: float
    Cox: float      # per port
    Csi: float      # per port
    Rsi: float      # per port
    ladder: list = field(default_factory=list)   # [Ra, [(Rb, Lb), ...]]: Ra || (Rb + jw Lb) || ...
    L0: float = 0.0

    # ---- physical series resistance (the truth the ladder is fitted to)
    def r_series(self, f):
        f = np.asarray(f, float)
        tm2 = kit.stack().metal("TopMetal2")
        tm1 = kit.stack().metal("TopMetal1")
        g = self.geom
        r_spiral_dc = tm2.rsh_ohm * g.length_um / g.width_um
        r_under_dc = self.Rdc - r_spiral_dc
        return (r_spiral_dc * _skin(f, tm2)
                + r_under_dc * _skin(f, tm1))

    # ---- the circuit as SPICE will see it
    def z_series(self, f):
        w = 2 * np.pi * np.asarray(f, float)
        if not self.ladder:
            return self.Rdc + 1j * w * self.L0
        return 1j * w * self.L0 + _ladder_z(self.ladder, w)

    def z_shunt(self, f):
        w = 2 * np.pi * np.asarray(f, float)
        zsi = 1.0 / (1.0 / self.Rsi + 1j * w * self.Csi)
        return 1.0 / (1j * w * self.Cox) + zsi

    def y11_grounded(self, f):
        """Port 1 admittance with port 2 grounded (the usual Q definition)."""
        w = 2 * np.pi * np.asarray(f, float)
        return 1.0 / self.z_series(f) + 1j * w * self.Cs + 1.0 / self.z_shunt(f)

    def q(self, f):
        y = self.y11_grounded(f)
        return -np.imag(y) / np.real(y)

    def l_eff(self, f):
        y = self.y11_grounded(f)
        return -1.0 / (2 * np.pi * np.asarray(f, float) * np.imag(y))

    def r_eff(self, f):
        return np.real(1.0 / self.y11_grounded(f))

    def srf(self) -> float:
        f = np.logspace(8, 11.5, 4000)
        im = np.imag(self.y11_grounded(f))
        idx = np.where(np.diff(np.sign(im)) != 0)[0]
        if len(idx) == 0:
            return float("inf")
        i = idx[0]
        return float(f[i] - im[i] * (f[i + 1] - f[i]) / (im[i + 1] - im[i]))

    def q_peak(self):
        f = np.logspace(8, math.log10(min(self.srf(), 3e11)), 2000)
        q = self.q(f)
        i = int(np.argmax(q))
        return float(q[i]), float(f[i])

    def subckt(self, name: str) -> str:
        """SPICE subckt. The metal resistors carry the kit's aluminium TC1 (kit.metal_tc1, about
        +0.35 %/K from 27 C): at 125 C the spiral loses 35 % more than at 27 C, at -40 C 24 % less."""
        g = self.geom
        tc = f" tc1={kit.metal_tc1():.6g}"
        lines = [f"* spiral {name}: {g.shape} n={g.turns} w={g.width_um}u s={g.space_um}u din={g.din_um}u "
                 f"dout={g.dout_um:.2f}u  L={self.L*1e9:.4f}n (zf spiral model)",
                 f".subckt {name} a b sub",
                 f"L0 a n0 {self.L0:.6g}"]
        if self.ladder:
            lines += [f"Ra n0 b {self.ladder[0]:.6g}{tc}"]
            for k, (r, l) in enumerate(self.ladder[1]):
                lines += [f"Rb{k} n0 n{k + 1} {r:.6g}{tc}", f"Lb{k} n{k + 1} b {l:.6g}"]
        else:
            lines += [f"Rdc n0 b {self.Rdc:.6g}{tc}"]
        lines += [f"Cs a b {self.Cs:.6g}",
                  f"Coxa a sa {self.Cox:.6g}", f"Rsia sa sub {self.Rsi:.6g}", f"Csia sa sub {self.Csi:.6g}",
                  f"Coxb b sb {self.Cox:.6g}", f"Rsib sb sub {self.Rsi:.6g}", f"Csib sb sub {self.Csi:.6g}",
                  f".ends {name}"]
        return "\n".join(lines) + "\n"


def _skin(f, metal) -> np.ndarray:
    rho = metal.rsh_ohm * metal.thickness_um * 1e-6  # ohm m
    t = metal.thickness_um * 1e-6
    f = np.maximum(np.asarray(f, float), 1.0)
    delta = np.sqrt(rho / (np.pi * f * MU0))
    return np.maximum(1.0, t / (delta * (1 - np.exp(-t / delta))))


def _n_vias(width_um: float) -> int:
    n = max(1, int(width_um // VIA_PITCH_UM))
    return n * n


def build(g: Geometry, fit_ladder: bool = True) -> Model:
    st = kit.stack()
    tm2, tm1 = st.metal("TopMetal2"), st.metal("TopMetal1")
    L = wheeler_L(g)
    r_spiral = tm2.rsh_ohm * g.length_um / g.width_um
    r_under = tm1.rsh_ohm * g.underpass_um / g.width_um
    r_vias = 2 * st.via_r["TopVia2"][0] / _n_vias(g.width_um)
    rdc = r_spiral + r_under + r_vias
    eps_ox = st.eps_ox * EPS0
    gap = (tm2.z_bottom_um - tm1.z_bottom_um - tm1.thickness_um) * 1e-6
    cs = g.turns * (g.width_um * 1e-6) ** 2 * eps_ox / gap
    area = g.length_um * g.width_um * 1e-12  # m^2 of TM2 trace
    cox = 0.5 * area * eps_ox / (tm2.z_bottom_um * 1e-6)
    t_si = 0.5 * g.davg_um * 1e-6
    rho_si = kit.SUBSTRATE_RHO_OHM_CM * 1e-2
    csi = 0.5 * area * kit.EPS_SI * EPS0 / t_si
    rsi = 2 * rho_si * t_si / area
    m = Model(g, L, rdc, cs, cox, csi, rsi, [], L)
    if fit_ladder:
        _fit_ladder(m)
    return m


def _ladder_z(ladder, w):
    """Ra || (Rb + jw Lb) || (Rc + jw Lc) ..."""
    ra = ladder[0]
    y = 1.0 / ra + 0j * w
    for r, l in ladder[1]:
        y = y + 1.0 / (r + 1j * w * l)
    return 1.0 / y


def _fit_ladder(m: Model) -> None:
    """Skin-effect ladder: Z = jw L0 + Ra || (Rb + jw Lb) || (Rc + jw Lc), DC value Rdc.

    At DC the branches share the current (Rdc); as f rises Lb and Lc push the
    current into Ra (the skin), so R rises towards Ra. The branches are fitted to
    the physical R(f) from 1 to 12 GHz; L0 makes L at 1 GHz equal to the Wheeler L.
    """
    from scipy.optimize import least_squares

    f = np.logspace(np.log10(1e9), np.log10(1.2e10), 30)
    target = m.r_series(f)
    if np.max(target) < 1.01 * m.Rdc:
        m.ladder, m.L0 = [], m.L
        return
    w = 2 * np.pi * f

    nb = LADDER_BRANCHES

    def unpack(p):
        ra = m.Rdc * (1 + np.exp(p[0]))
        g_rest = 1 / m.Rdc - 1 / ra
        share = np.exp(p[1:1 + nb]) / np.sum(np.exp(p[1:1 + nb]))
        # branch inductances bounded by LADDER_L_MAX x L: a branch with a huge L
        # would be open at RF yet closed at DC and give transients time constants
        # of seconds; at 20 L the slowest is L/R ~ 100 ns
        ls = LADDER_L_MAX * m.L / (1 + np.exp(-np.asarray(p[1 + nb:1 + 2 * nb])))
        return (ra, [(1 / (g_rest * sh), lk) for sh, lk in zip(share, ls)])

    def resid(p):
        z = _ladder_z(unpack(p), w)
        lvar = np.imag(z) / w
        # R must follow the skin curve; the ladder must not eat the inductance
        # (physically only the small internal inductance of the trace drops).
        return np.concatenate([(np.real(z) - target) / target, (lvar - lvar[0]) / m.L])

    l0 = m.Rdc / (2 * np.pi * 5e9)
    lmax = LADDER_L_MAX * m.L
    inv = lambda x: float(np.log(x / (lmax - x)))  # noqa: E731  (inverse of the bound)
    p0 = ([np.log(max(np.max(target) / m.Rdc - 1, 0.1) * 2)] + [0.0] * nb
          + [inv(min(l0 * 3.0 ** -k, 0.5 * m.L)) for k in range(nb)])
    sol = least_squares(resid, p0)
    ra, br = unpack(sol.x)
    m.ladder = [float(ra), [(float(r), float(l)) for r, l in br]]
    # L0 makes the RF inductance (at the fit's lowest frequency, 1 GHz) equal the
    # Wheeler L; below that the ladder's DC branch adds a little, which no RF
    # figure sees.
    w_ref = 2 * np.pi * f[0]
    m.L0 = m.L - float(np.imag(_ladder_z(m.ladder, w_ref)) / w_ref)


def snap(x: float) -> float:
    return round(round(x / GRID_UM) * GRID_UM, 3)


def din_for(L_target: float, shape: str, turns: int, w: float, s: float, din_max: float):
    """Inner diameter giving L_target (bisection: L rises with din); None if out of range."""
    lo, hi = 2 * w, din_max
    if wheeler_L(Geometry(shape, turns, w, s, hi)) < L_target:
        return None
    if wheeler_L(Geometry(shape, turns, w, s, lo)) > L_target:
        return None
    for _ in range(32):
        mid = 0.5 * (lo + hi)
        if wheeler_L(Geometry(shape, turns, w, s, mid)) < L_target:
            lo = mid
        else:
            hi = mid
    return snap(0.5 * (lo + hi))


def solve(L_target: float, f: float, dout_max_um: float = 400.0, shape: str = "octagon",
          srf_min: float | None = None, turns=range(1, 9), widths=None, spaces=None, drawable=None) -> Model:
    """Geometry on the kit grid and rules that maximises Q(f) for L at f within a square of dout_max.

    drawable: optional predicate Geometry -> bool (the layout's zf.layout.spiral.fits); geometries
    it refuses are skipped, so the solver never picks a spiral the layout cannot draw."""
    tm2 = kit.stack().metal("TopMetal2")
    widths = widths or [x for x in (2, 3, 4, 5, 6, 8, 10, 12, 14, 16, 18, 20) if x >= tm2.wmin_um]
    spaces = spaces or [x for x in (2, 2.5, 3, 4, 5) if x >= tm2.smin_um]
    srf_min = srf_min or 2.0 * f
    best = None
    for n in turns:
        for w in widths:
            for s in spaces:
                dmax = dout_max_um - 2 * n * w - 2 * (n - 1) * s
                if dmax <= 2 * w:
                    continue
                din = din_for(L_target, shape, n, w, s, dmax)
                if din is None:
                    continue
                if drawable is not None and not drawable(Geometry(shape, n, w, s, din)):
                    continue
                m = build(Geometry(shape, n, w, s, din), fit_ladder=False)
                m.ladder, m.L0 = [], m.L
                # rank on the physical R(f), not the ladder
                wv = 2 * np.pi * f
                zs = complex(m.r_series(f)) + 1j * wv * m.L
                m_y = 1 / zs + 1j * wv * m.Cs + 1 / complex(m.z_shunt(f))
                q = -m_y.imag / m_y.real
                if q <= 0 or (best is not None and q <= best[0]):
                    continue
                if m.srf() < srf_min:
                    continue
                best = (q, m.geom)
    if best is None:
        raise ZfError(f"no spiral gives {L_target*1e9:.2f} nH at {f/1e9:g} GHz within {dout_max_um:g} um "
                      f"with self-resonance above {srf_min/1e9:.1f} GHz"
                      f"{' that the layout can draw' if drawable else ''}: allow more area or a smaller L")
    return build(best[1])


def report(m: Model, freqs) -> dict:
    qp, fq = m.q_peak()
    g = m.geom
    return {
        "shape": g.shape, "turns": g.turns, "width_um": g.width_um, "space_um": g.space_um,
        "din_um": g.din_um, "dout_um": round(g.dout_um, 3), "area_um2": round(g.area_um2, 1),
        "L_nH": m.L * 1e9, "Rdc_ohm": m.Rdc, "Cs_fF": m.Cs * 1e15, "Cox_fF": m.Cox * 1e15,
        "Csi_fF": m.Csi * 1e15, "Rsi_ohm": m.Rsi,
        "points": [{"f_ghz": f / 1e9, "R_ohm": float(m.r_eff(f)), "R_series_ohm": float(m.r_series(f)),
                    "L_nH": float(m.l_eff(f)) * 1e9, "Q": float(m.q(f))} for f in freqs],
        "q_peak": qp, "f_q_peak_ghz": fq / 1e9, "srf_ghz": m.srf() / 1e9,
    }
