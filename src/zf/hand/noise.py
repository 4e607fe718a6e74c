"""The dual-band LNA paper's noise model (Noise figure optimization, eqs. 13 and 14), fitted to SG13G2.

    F = 1 + Rg/Rs + b1 W^-1/2 + b2 w0^2 Leff^2 W^3/2,   Wopt = sqrt(b1 / (3 b2 w0^2 Leff^2))

Derivation used here (input matched: Re(Zin) = gm Ls / C = Rs, Im(Zin) = 0 at w0;
C = Cgg with overlaps; at fixed drain current gm = k W^1/2 in strong inversion
and Cgg = Cox' W Leff):

- drain channel noise  i_d^2 = 4kT (gamma/alpha) gm  -> F_d = 4 (gamma/alpha) Rs w0^2 C^2 / gm
  (the transconductance from the source to the drain at match is gm / (2 w0 C Rs));
- gate-induced noise   i_g^2 = 4kT delta w^2 C^2 / (5 gd0), gd0 = gm / alpha, seen
  through the input loop of quality Q = 1 / (w0 C Rs):
  F_g = (delta alpha / 5) (1 / (gm Rs) + w0^2 C^2 Rs / gm)   (correlation neglected).

So   b1 W^-1/2           = (delta alpha / 5) / (gm Rs)
     b2 w0^2 Leff^2 W^3/2 = (4 gamma/alpha + delta alpha / 5) Rs w0^2 C^2 / gm

b1 stands for the gate-induced noise over the source resistance (it falls as gm
grows with W); b2 stands for the drain channel noise (and the in-phase part of
the gate noise) scaled by (w0/wT)^2: it grows as Cgg^2/gm, i.e. as W^3/2.
gamma/alpha is measured: S_id / (4 k T gm) from an ngspice .noise run of the
device at the LNA's bias. delta = 2 gamma and alpha = 0.8 are assumed (the
long-channel ratio and the paper's alpha). Rg/Rs holds the series loss of the
gate and degeneration spirals (our spiral model) and the poly gate resistance.
b1 and b2 are least-squares fits of those per-W figures computed from ngspice
operating points (gm, gds, Cgg + Cgsol + Cgdol) along a W sweep at fixed Ids.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from zf import kit
from zf.bench.runner import Deck, out, run_deck, run_many

K_B = 1.380649e-23
T0 = 290.0
RS = 50.0
ALPHA = 0.8
DELTA_OVER_GAMMA = 2.0
VDS_M1 = 0.5          # M1 drain in the cascode at 1.2 V (the cascode and load take the rest)
FINGER_W_UM = 2.5     # M1 finger width: short poly fingers keep the gate resistance low
L_UM = kit.NMOS_LMIN_UM


def _fingers(w_um: float) -> int:
    return max(1, int(round(w_um / FINGER_W_UM)))


def op_deck(w_um: float, name: str, corner="tt", temp=27.0) -> Deck:
    """DC sweep of Vgs at fixed Vds, with the op-point quantities saved along it."""
    p = lambda q: kit.op_param("XM1", kit.NMOS, q)  # noqa: E731
    lines = ["* M1 op-point sweep", *kit.Corner(corner).lib_lines(("mos",)),
             f"Vd d 0 {VDS_M1}", "Vg g 0 0.5",
             f"XM1 d g 0 0 {kit.NMOS} w={w_um}u l={L_UM}u ng={_fingers(w_um)}",
             ".control", f"option temp={temp}",
             f"save {p('ids')} {p('gm')} {p('gds')} {p('cgg')} {p('cgsol')} {p('cgdol')}",
             "dc Vg 0.25 1.2 0.0025",
             f"wrdata op.dat {p('ids')} {p('gm')} {p('gds')} {p('cgg')} {p('cgsol')} {p('cgdol')}",
             out("done", "1"), ".endc", ".end"]
    return Deck(name, "\n".join(lines) + "\n", expect=("done",), meta={"w_um": w_um})


@dataclass
class OpPoint:
    w_um: float
    vgs: float
    gm: float
    gds: float
    cgg: float   # with overlaps


def op_at_current(res, ids: float) -> OpPoint:
    d = res.curve("op.dat")
    vg = d[:, 0]
    cols = d[:, 1::2]
    i_d, gm, gds, cgg, cgsol, cgdol = (cols[:, k] for k in range(6))
    if not i_d.min() < ids < i_d.max():
        from zf.errors import ZfError
        raise ZfError(f"W={res.deck.meta['w_um']} um cannot carry {ids*1e3:g} mA at Vds={VDS_M1} V in 0.25-1.2 V of Vgs")
    x = np.interp(ids, i_d, vg)
    f = lambda y: float(np.interp(x, vg, y))  # noqa: E731
    return OpPoint(res.deck.meta["w_um"], float(x), f(gm), f(gds), f(cgg) + f(cgsol) + f(cgdol))


def noise_deck(op: OpPoint, name: str) -> Deck:
    """Drain current noise of M1 at its op point: a 1-ohm noiseless load reads it."""
    lines = ["* M1 drain noise", *kit.Corner("tt").lib_lines(("mos",)),
             f"Vd vdd 0 {VDS_M1}", "Rl vdd d 1 noisy=0", f"Vg g 0 dc {op.vgs:.6f} ac 1",
             f"XM1 d g 0 0 {kit.NMOS} w={op.w_um}u l={L_UM}u ng={_fingers(op.w_um)}",
             ".control", "option temp=16.85",
             f"save all {kit.op_param('XM1', kit.NMOS, 'gm')}", "op",
             f"let gm0 = {kit.op_param('XM1', kit.NMOS, 'gm')}",
             "noise v(d) Vg lin 3 2e9 6e9", "setplot noise1",
             "let sid = onoise_spectrum[1]^2", out("sid", "sid"), 'setplot op1', out("gm", "gm0"),
             ".endc", ".end"]
    return Deck(name, "\n".join(lines) + "\n", expect=("sid", "gm"))


def gamma_over_alpha(op: OpPoint) -> float:
    r = run_deck(noise_deck(op, f"gamma_w{op.w_um:g}"), group="hand_noise")
    return r.values["sid"] / (4 * K_B * T0 * r.values["gm"])


def poly_gate_r(w_um: float) -> float:
    """Gate resistance of a multi-finger device, contacted at both ends: Rsh (Wf/L) / (12 ng)."""
    rsh = kit.stack_poly_rsh()
    return rsh * (FINGER_W_UM / L_UM) / (12 * _fingers(w_um))


def f_terms(op: OpPoint, f0: float, gamma_a: float):
    w0 = 2 * math.pi * f0
    gamma = gamma_a * ALPHA
    delta = DELTA_OVER_GAMMA * gamma
    c = op.cgg
    t1 = (delta * ALPHA / 5) / (op.gm * RS)
    t2 = (4 * gamma_a + delta * ALPHA / 5) * RS * w0 ** 2 * c ** 2 / op.gm
    return t1, t2


@dataclass
class Fit:
    f0: float
    b1: float
    b2: float
    wopt_um: float
    rg_over_rs: float
    rms_err_db: float

    def F(self, w_um):
        w = np.asarray(w_um, float) * 1e-6
        w0 = 2 * math.pi * self.f0
        leff = L_UM * 1e-6
        return 1 + self.rg_over_rs + self.b1 * w ** -0.5 + self.b2 * w0 ** 2 * leff ** 2 * w ** 1.5

    def nf_db(self, w_um):
        return 10 * np.log10(self.F(w_um))


def fit(ops: list[OpPoint], f0: float, gamma_a: float, rg_over_rs: float) -> Fit:
    w = np.array([o.w_um for o in ops]) * 1e-6
    w0 = 2 * math.pi * f0
    leff = L_UM * 1e-6
    y = np.array([sum(f_terms(o, f0, gamma_a)) for o in ops])
    A = np.stack([w ** -0.5, w0 ** 2 * leff ** 2 * w ** 1.5], axis=1)
    # relative least squares (each W weighs the same)
    coef, *_ = np.linalg.lstsq(A / y[:, None], np.ones_like(y), rcond=None)
    b1, b2 = (float(c) for c in coef)
    wopt = math.sqrt(b1 / (3 * b2 * w0 ** 2 * leff ** 2))
    fitF = 1 + rg_over_rs + A @ coef
    physF = 1 + rg_over_rs + y
    err = float(np.sqrt(np.mean((10 * np.log10(fitF) - 10 * np.log10(physF)) ** 2)))
    return Fit(f0, b1, b2, wopt * 1e6, rg_over_rs, err)


def sweep_ops(ids: float, widths_um, corner="tt", temp=27.0) -> list[OpPoint]:
    decks = [op_deck(w, f"op_w{w:g}", corner, temp) for w in widths_um]
    res = run_many(decks, group="hand_noise", label="W sweep")
    return [op_at_current(r, ids) for r in res]
