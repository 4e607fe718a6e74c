"""Numerical tuning of the LNA in ngspice: spiral geometries, caps and load resistors.

The hand match (zf.hand.match) treats M1 as one capacitor and ignores Cgd and the
spirals' own capacitance, so it misses (worst in the upper band). Here the
continuous knobs - inner diameters of the five spirals (turns, width and space
stay at the solver's choice), the Cp and Cin sizes and the two load resistors -
are adjusted by Nelder-Mead on an ngspice `sp` run (with noise) of the whole LNA
at the typical corner. The cost asks for

  * S11 <= -15 dB across both bands (3 dB below the -12 dB design target, so PVT keeps -10),
  * S21 at least 3 dB + a PVT allowance above the spec in each band,
  * the lowest NF across both bands,

and keeps every spiral inside its square (outer diameter limits). The result is
written to design_<chip>.yaml beside this file and committed; a test re-checks
it against the spec.
"""
from __future__ import annotations

import math
import time

import numpy as np

from zf import profile as profmod
from zf.blocks.lna import design as dmod
from zf.blocks.lna import sim
from zf.signoff import spec as specmod

DOUT_MAX_UM = {"lg": 300.0, "lp": 300.0, "ls": 150.0, "ld1": 300.0, "ld2": 300.0}
S11_TARGET_DB = -15.0
S21_EXTRA_DB = 4.5          # above the spec limit at typical: 3 dB margin + PVT spread
KNOBS = ("lg", "lp", "ls", "ld1", "ld2", "cp", "cin", "rd1", "rd2", "cout")
# Bias split of the profile's LNA current: M1 and M3 drain currents at typical (the mirror
# references add ~2 %). The rest is headroom: with an ideal reference current the supply
# current still rises ~20 % from typical to ff/125 C/1.32 V (channel-length modulation of
# M3 at Vds = VDD against its mirror diode at Vgs, and the mobility/Vt drift of the
# mirrors), so typical sits at 0.80 of the profile's current.
I1_SHARE, I3_SHARE = 0.44, 0.36


def _din_bounds(sp: dmod.Spiral, key: str):
    lo = 2 * sp.width_um
    hi = DOUT_MAX_UM[key] - 2 * sp.turns * sp.width_um - 2 * (sp.turns - 1) * sp.space_um
    return lo, hi


def pack(d: dmod.LnaDesign) -> np.ndarray:
    x = []
    for k in ("lg", "lp", "ls", "ld1", "ld2"):
        x.append(math.log(getattr(d, k).din_um))
    x.append(math.log(d.cp.w_um))
    x.append(math.log(d.cin.w_um))
    x.append(math.log(d.rd1.l_um))
    x.append(math.log(d.rd2.l_um))
    x.append(math.log(d.cout.w_um))
    return np.array(x)


def unpack(x, base: dmod.LnaDesign) -> tuple[dmod.LnaDesign, float]:
    """Design from knob vector; also returns a penalty for knobs pushed outside their bounds."""
    d = base.copy()
    pen = 0.0
    for i, k in enumerate(("lg", "lp", "ls", "ld1", "ld2")):
        sp = getattr(d, k)
        lo, hi = _din_bounds(sp, k)
        v = math.exp(x[i])
        vc = min(max(v, lo), hi)
        pen += (math.log(v / vc)) ** 2 * 100
        sp.din_um = round(vc / 0.005) * 0.005
        sp.din_um = round(sp.din_um, 3)
    for j, (k, lo, hi) in enumerate((("cp", 5.0, 60.0), ("cin", 20.0, 90.0))):
        v = math.exp(x[5 + j])
        vc = min(max(v, lo), hi)
        pen += (math.log(v / vc)) ** 2 * 100
        c = getattr(d, k)
        c.w_um = c.l_um = round(vc, 2)
    for j, (k, lo, hi) in enumerate((("rd1", 0.5, 200.0), ("rd2", 0.5, 200.0))):
        v = math.exp(x[7 + j])
        vc = min(max(v, lo), hi)
        pen += (math.log(v / vc)) ** 2 * 100
        getattr(d, k).l_um = round(vc, 2)
    v = math.exp(x[9])
    vc = min(max(v, 8.0), 60.0)
    pen += (math.log(v / vc)) ** 2 * 100
    d.cout.w_um = d.cout.l_um = round(vc, 2)
    return d, pen


IIP3_TARGET_DBM = -6.0       # typical; the spec's -10 dBm with room for PVT


def cost(m: dict, limits: dict) -> float:
    c = 0.0
    if "iip3_b1" in m:
        c += 3 * max(0.0, IIP3_TARGET_DBM - m["iip3_b1"]) ** 2
    for b in ("b1", "b2"):
        c += 4 * max(0.0, m[f"s11_{b}"] - S11_TARGET_DB) ** 2
        c += 2 * max(0.0, limits[f"s21_{b}"] + S21_EXTRA_DB - m[f"s21_{b}_min"]) ** 2
    c += m["nf_b1_max"] + 1.5 * m["nf_b2_max"]
    return c


def spec_limits() -> dict:
    return {r["id"]: r["limit"] for r in specmod.rows("lna")}


def evaluate_tt(d: dmod.LnaDesign, group="lna_tune", iip3=True) -> dict:
    """sp + noise over the two bands and (iip3) one two-tone transient in band 1, at typical."""
    from zf.bench import sparams, twotone
    from zf.bench.lna import _tt_bench_lines
    from zf.bench.runner import run_many
    e = [(a - 0.15, b + 0.15) for a, b in d.band_edges_ghz]
    decks = [sim.sp_deck(d, "tune_sp", f1=e[0][0] * 1e9, f2=e[1][1] * 1e9,
                         npts=int(round((e[1][1] - e[0][0]) / 0.025)) + 1)]
    if iip3:
        f1, f2 = twotone.tones(d.bands_ghz[0] * 1e9)
        decks.append(twotone.tran_deck("tune_iip3", sparams.lib_lines("tt"), _tt_bench_lines(d, 1.2), 27.0,
                                       (f1, f2), twotone.iip3_levels(0)[0], 3 * f2))
    res = run_many(decks, group=group, quiet=True, jobs=2)
    m = sparams.metrics(sparams.parse(res[0]), d.bands_ghz, d.band_edges_ghz)
    m["idd"] = sim.idd_total(d, res[0])
    if iip3:
        m["iip3_b1"] = twotone.iip3_from(res[1])["iip3"]
    return m


def tune(d: dmod.LnaDesign, maxiter=250, verbose=True, group="lna_tune") -> dmod.LnaDesign:
    from scipy.optimize import minimize
    limits = spec_limits()
    best = {"c": math.inf, "d": d, "m": None}
    t0 = time.time()
    n = [0]

    def f(x):
        dd, pen = unpack(x, d)
        try:
            m = evaluate_tt(dd, group)
        except Exception as e:  # a knob set that does not converge is just a bad point
            if verbose:
                print(f"  eval failed: {str(e).splitlines()[0]}")
            return 1e6
        c = cost(m, limits) + pen
        n[0] += 1
        if c < best["c"]:
            best.update(c=c, d=dd, m=m)
            if verbose:
                print(f"  [{n[0]:3d} {time.time()-t0:5.0f}s] cost {c:7.3f}  S11 {m['s11_b1']:6.2f}/{m['s11_b2']:6.2f}"
                      f"  S21 {m['s21_b1_min']:5.2f}/{m['s21_b2_min']:5.2f}  NF {m['nf_b1_max']:4.2f}/{m['nf_b2_max']:4.2f}"
                      f"  IIP3 {m.get('iip3_b1', float('nan')):5.1f}  I {m['idd']*1e3:.2f} mA", flush=True)
        return c

    x0 = pack(d)
    simplex = [x0] + [x0 + np.eye(len(x0))[i] * 0.08 for i in range(len(x0))]
    minimize(f, x0, method="Nelder-Mead",
             options={"maxfev": maxiter, "initial_simplex": np.array(simplex), "xatol": 2e-3, "fatol": 1e-3})
    out = best["d"]
    out.notes = dict(out.notes)
    out.notes.update(source="zf.blocks.lna.tune (Nelder-Mead in ngspice, typical corner)",
                     tuned_cost=round(best["c"], 4), evaluations=n[0])
    return out


def op_deck(d: dmod.LnaDesign, name: str):
    from zf import kit
    from zf.bench.runner import Deck, out
    from zf.blocks.lna import netlist
    from zf.bench import sparams
    p1, p3 = kit.op_param("X1.XM1", kit.NMOS, "ids"), kit.op_param("X1.XM3", kit.NMOS, "ids")
    lines = [f"* {name}", *sparams.lib_lines("tt"),
             *sparams.bench_lines(netlist.block(d), netlist.SUBCKT, 1.2, d.ibias_a, d.ibias2_a,
                                  netlist.nodesets("X1", 1.2, "ib1", "ib2")),
             ".control", "option temp=27", "op", out("i1", p1), out("i3", p3),
             out("idd", "-i(vdd)"), ".endc", ".end"]
    return Deck(name, "\n".join(lines) + "\n", expect=("i1", "i3", "idd"))


def calibrate_bias(d: dmod.LnaDesign, group="lna_tune", verbose=True, i1_share=None, i3_share=None) -> dmod.LnaDesign:
    """Set the two mirror references so M1 and M3 carry their shares of the profile's current (typical)."""
    from zf.bench.runner import run_deck
    t1 = (i1_share or I1_SHARE) * d.lna_current_a
    t3 = (i3_share or I3_SHARE) * d.lna_current_a
    d = d.copy()
    for _ in range(4):
        v = run_deck(op_deck(d, "bias_cal"), group=group).values
        d.ibias_a *= t1 / v["i1"]
        d.ibias2_a *= t3 / v["i3"]
        if abs(v["i1"] / t1 - 1) < 0.003 and abs(v["i3"] / t3 - 1) < 0.003:
            break
    d.ibias_a, d.ibias2_a = float(f"{d.ibias_a:.4g}"), float(f"{d.ibias2_a:.4g}")
    d.notes = {**d.notes, "i_shares": [t1 / d.lna_current_a, t3 / d.lna_current_a],
               "m1_current_a": float(f"{v['i1']:.4g}"), "m3_current_a": float(f"{v['i3']:.4g}")}
    if verbose:
        print(f"bias: ibias {d.ibias_a*1e6:.2f} uA -> M1 {v['i1']*1e3:.3f} mA; ibias2 {d.ibias2_a*1e6:.2f} uA -> "
              f"M3 {v['i3']*1e3:.3f} mA; supply {v['idd']*1e3:.3f} mA")
    return d


NF_TARGET_DB = (2.8, 3.3)    # typical targets; beyond them NF still counts (weight below)


def residuals(m: dict, limits: dict) -> np.ndarray:
    """Least-squares form of the cost: one-sided terms, zero when a target is met."""
    r = []
    for b in ("b1", "b2"):
        r.append(2 * max(0.0, m[f"s11_{b}"] - S11_TARGET_DB))
        r.append(1.5 * max(0.0, limits[f"s21_{b}"] + S21_EXTRA_DB - m[f"s21_{b}_min"]))
    r.append(1.7 * max(0.0, IIP3_TARGET_DBM - m.get("iip3_b1", IIP3_TARGET_DBM)))
    r.append(2 * max(0.0, m["nf_b1_max"] - NF_TARGET_DB[0]))
    r.append(2 * max(0.0, m["nf_b2_max"] - NF_TARGET_DB[1]))
    r.append(0.3 * (m["nf_b1_max"] + m["nf_b2_max"]))    # and always a little lower
    return np.array(r)


def _batch(designs, group, iip3=True):
    """Evaluate several designs at once (all cores): list of metrics (None where a deck failed)."""
    from zf.bench import sparams, twotone
    from zf.bench.lna import _tt_bench_lines
    from zf.bench.runner import run_deck
    import concurrent.futures as cf
    from zf.bench.runner import jobs_default

    def one(k_d):
        k, d = k_d
        e = [(a - 0.15, b + 0.15) for a, b in d.band_edges_ghz]
        try:
            r0 = run_deck(sim.sp_deck(d, f"b{k}_sp", f1=e[0][0] * 1e9, f2=e[1][1] * 1e9,
                                      npts=int(round((e[1][1] - e[0][0]) / 0.025)) + 1), group=group)
            m = sparams.metrics(sparams.parse(r0), d.bands_ghz, d.band_edges_ghz)
            m["idd"] = sim.idd_total(d, r0)
            if iip3:
                f1, f2 = twotone.tones(d.bands_ghz[0] * 1e9)
                r1 = run_deck(twotone.tran_deck(f"b{k}_iip3", sparams.lib_lines("tt"), _tt_bench_lines(d, 1.2),
                                                27.0, (f1, f2), twotone.iip3_levels(0)[0], 3 * f2), group=group)
                m["iip3_b1"] = twotone.iip3_from(r1)["iip3"]
            return m
        except Exception:
            return None
    with cf.ThreadPoolExecutor(jobs_default()) as ex:
        return list(ex.map(one, enumerate(designs)))


def tune_lsq(d: dmod.LnaDesign, iters=12, group="lna_tune", verbose=True, checkpoint=None) -> dmod.LnaDesign:
    """Gauss-Newton (Levenberg-Marquardt steps) with a forward-difference Jacobian evaluated in parallel."""
    limits = spec_limits()
    x = pack(d)
    h = 0.03
    lam = 1.0
    t0 = time.time()

    def rvec(xx, m):
        dd, pen = unpack(xx, d)
        return np.append(residuals(m, limits), math.sqrt(pen)) if m else None

    m0 = _batch([unpack(x, d)[0]], group)[0]
    r = rvec(x, m0)
    best = (float(r @ r), x.copy(), m0)
    for it in range(iters):
        xs = [x + h * np.eye(len(x))[i] for i in range(len(x))]
        ms = _batch([unpack(xx, d)[0] for xx in xs], group)
        J = np.zeros((len(r), len(x)))
        for i, mm in enumerate(ms):
            ri = rvec(xs[i], mm)
            J[:, i] = 0 if ri is None else (ri - r) / h
        # a few damping values tried at once
        lams = [lam * f for f in (0.1, 1.0, 10.0)]
        cands = []
        for lm in lams:
            A = J.T @ J + lm * np.diag(np.diag(J.T @ J) + 1e-6)
            step = -np.linalg.solve(A, J.T @ r)
            step = np.clip(step, -0.25, 0.25)
            cands.append(x + step)
        mc = _batch([unpack(xx, d)[0] for xx in cands], group)
        scored = []
        for lm, xx, mm in zip(lams, cands, mc):
            rr = rvec(xx, mm)
            if rr is not None:
                scored.append((float(rr @ rr), lm, xx, rr, mm))
        if not scored:
            break
        c, lm, xx, rr, mm = min(scored, key=lambda t: t[0])
        if c < best[0]:
            x, r, lam = xx, rr, lm
            best = (c, x.copy(), mm)
        else:
            lam *= 10
            if lam > 1e4:
                break
        if checkpoint:
            unpack(best[1], d)[0].save(checkpoint)
        if verbose:
            m = best[2]
            print(f"  [it {it} {time.time()-t0:5.0f}s] cost {best[0]:7.3f}  S11 {m['s11_b1']:6.2f}/{m['s11_b2']:6.2f}"
                  f"  S21 {m['s21_b1_min']:5.2f}/{m['s21_b2_min']:5.2f}  NF {m['nf_b1_max']:4.2f}/{m['nf_b2_max']:4.2f}"
                  f"  IIP3 {m.get('iip3_b1', float('nan')):5.1f}  I {m['idd']*1e3:.2f} mA", flush=True)
    out = unpack(best[1], d)[0]
    out.notes = dict(out.notes)
    out.notes.update(source="zf.blocks.lna.tune (ngspice, typical corner: Nelder-Mead then Gauss-Newton)",
                     tuned_cost=round(best[0], 4))
    return out


def run(chip=None, start=None, maxiter=250, write=True, fresh=False) -> dmod.LnaDesign:
    prof = profmod.load(chip)
    d = start or (dmod.starting_design(prof) if fresh else dmod.for_profile(prof))
    d = calibrate_bias(d)
    d = tune(d, maxiter=maxiter)
    d = calibrate_bias(d)
    if write:
        d.save(dmod.design_path(prof.name))
    return d
