"""`zf bench vref`: VREF over temperature, supply and corner; PSRR; start-up; Monte Carlo.

Every measurement drives the block subckt (zf.blocks.vref.subckt) from ideal bench sources
only. Results go to build/results/vref.json ({"rows": [...]} for `zf check vref`, plus the
curves) and PNG plots beside it.
"""
from __future__ import annotations

import json
import math
import time
from pathlib import Path

import numpy as np

from zf import RESULTS, kit
from zf.bench import fanout, loopgain
from zf.bench.runner import Deck, out, run_many
from zf.blocks import vref as V
from zf.errors import ZfError
from zf.signoff import spec

CORNERS = kit.MOS_CORNERS
VDDS = (1.08, 1.2, 1.32)
PSRR_TEMPS = (-40, 27, 125)
RAMPS = (1e-6, 100e-6, 1e-3)
SU_TEMPS = (-40, 27, 125)  # the start-up row's conditions: every temperature of the table
SETTLE_TOL = 0.01          # start-up: within 1 % of the final value
SU_HOLD = 20e-6            # VREF settled only if it then stays in its band this long before the run ends
                           # (an oscillation's last few points are "within 1 %" of the last one)
SU_WINDOW = float(spec.row("startup")["limit"]) + SU_HOLD   # simulated time after the ramp ends: a start-up
                           # at the limit still shows it holds
# Max time step of the start-up transients. On the fast ramp the kick's release is a fast edge: a
# 25 ns cap once damped a relaxation oscillation of the start-up loop into a clean start, 10, 5, 2
# and 1 ns all showed it, so the fast ramp runs at 10 ns. A long ramp is followed quasi-statically
# (the kick releases at VDD ~ 0.3-0.4 V and the loop tracks the supply from there): its cap is
# 1/2000 of the ramp. Measured at ff/-40 C on the committed design and on a copy with an
# oscillating (full-strength) kick, 10 ns and ramp/2000 gave the same peak VREF (0.1 mV), peak
# current and release time on the 100 us and 1 ms ramps, and only the 1 us ramp oscillates
# (docs/ci_budget.md, "Start-up at a cost").
TMAX_SU = 1e-8
LONG_RAMP = 10e-6          # a ramp this long or longer is a long ramp
LONG_CAP = 1 / 2000        # ... capped at this fraction of its duration
# A start-up is timed from the moment VDD reaches the table's lowest supply (the reference must be
# valid within the limit of the supply being valid) or 90 % of the ramp's own supply, whichever comes
# first (on a ramp to 1.08 V the latter: no supply is timed later than from 90 %), to VREF staying
# within 1 % of its final value.
V_VALID = min(spec.supplies())
VALID_FRAC = 0.9
VREF_NOMINAL = float(spec.row("vref")["requested"])   # the user's 0.6 V
ZERO_STATE_V = 0.3         # a VREF below this at the end of a transient is the zero state
MC_CHUNKS = 8
LG_F = (10.0, 1e8)         # loop-gain sweep (Hz) ...
LG_PPD = 10                # ... points per decade (20 read the phase margin at most 0.18 deg higher over all
                           # 45 points, docs/ci_budget.md)
LG_TEMPS = (-40, 27, 125)
# TC: one `dc temp` sweep per deck (or per Monte Carlo sample), continued from the started state,
# with KIT_NOTES' tolerances (forward and backward sweeps agreed within 1.5 uV). One `op` per
# temperature at default tolerances read VREF up to 0.6 mV off at some points (6 ppm/C of box TC).
DC_OPTS = ".options reltol=1e-5 vntol=1e-7 itl1=2000 itl2=1000"
T_RANGE = (-40, 125)
# A sweep every 5 C reads the box TC within 0.03 ppm/C of a sweep every 1 C at all 15 corner and supply
# points (the curve is smooth: docs/ci_budget.md); the denominator is VREF at 27 C, interpolated.
TC_STEP = 5                # degrees, nominal sweeps
TC_STEP_MC = 5             # ... and Monte Carlo samples
# Relative run times (seconds of one core, measured here) by which a fan-out starts its costliest
# decks first: a dc temp point, a loop-gain temperature, a start-up run, a PSRR deck.
COST_TC_POINT, COST_LOOP, COST_SU_FAST, COST_SU_LONG, COST_PSRR = 0.07, 2.0, 9.0, 4.0, 2.0


# ---------------------------------------------------------------- Monte Carlo libraries
def _section(fname: str, sec: str) -> str:
    import re
    text = kit.model_file(fname).read_text()
    m = re.search(rf"^\.LIB\s+{sec}\s*\n(.*?)^\.ENDL", text, re.S | re.I | re.M)
    if not m:
        raise ZfError(f"kit section {sec} not found in {fname}")
    return m.group(1)


def mc_lib_lines() -> list[str]:
    """Global (_stat) plus mismatch for MOS, HBT and rppd, with the pmos stat fix.

    MOS: the kit's order (zf.kit.Corner(mc=True)): mismatch model files BEFORE mos_tt_stat.
    The kit's sg13g2_moslv_stat.lib drops a comma in the pmos muew gauss() call, so that
    parameter never varies (measured: gauss(a, b  c) returns a); a later .param of the same
    name wins in ngspice, so we re-declare it with the comma (the kit file is not touched).
    HBT and resistors: the kit has no '_stat + mismatch' section, and including the
    *_mod_mismatch.lib files ahead of the stat section fails to parse, so the stat section is
    rebuilt here: its .param lines, the kit's stat file, then the kit's mismatch model file.
    """
    lines = kit.Corner("tt", mc=True).lib_lines(("mos",))
    lines += [".param mc_sg13g2_lv_pmos_muew='gauss(sg13g2_lv_pmos_muew_norm, 0.0235, num_sigmas)'",
              ".param sg13g2_lv_pmos_muew=mc_sg13g2_lv_pmos_muew"]
    for lib, mod, mm in (("hbt", "sg13g2_hbt_mod.lib", "sg13g2_hbt_mod_mismatch.lib"),
                         ("res", "resistors_mod.lib", "resistors_mod_mismatch.lib")):
        body = _section(kit.CORNER_LIBS[lib][0], kit.STAT_SECTIONS[lib])
        for ln in body.splitlines():
            s = ln.strip()
            if s.lower().startswith(".include") and s.split()[1] == mod:
                lines.append(f".include {mm}")
            elif s.startswith(".param") or s.lower().startswith(".include"):
                lines.append(s)
    lines += kit.Corner("tt", mc=True).lib_lines(("cap",))
    return lines


# ---------------------------------------------------------------- decks
def _head(d: V.VrefDesign, corner: str, mc=False, mismatch=False) -> list[str]:
    """mc: the kit's global + mismatch statistics (typical); mismatch: `corner` plus mismatch."""
    lib = mc_lib_lines() if mc else kit.Corner(corner, mismatch=mismatch).lib_lines()
    return ["* zf vref bench"] + lib + [V.subckt(d, merged=not (mc or mismatch))]


def t_start(step: float) -> float:
    """The grid point of a TC sweep nearest 27 C, where its two halves start."""
    return T_RANGE[0] + round((27 - T_RANGE[0]) / step) * step


def tc_sweep(tag: str, step: float) -> list[str]:
    """Control lines: VREF and the supply current over T_RANGE by continued dc sweeps -> tc<tag>a.dat
    (from near 27 C down to the cold end) and tc<tag>b.dat (up to the hot end). Both start from an
    operating point near room temperature, where the nodeset lands at once; a sweep that starts at
    -40 C reached its first point through gmin stepping, 2-9 s at the table's tolerances."""
    t0 = t_start(step)
    return [f"dc temp {t0:g} {T_RANGE[0]} {-step:g}", f"wrdata tc{tag}a.dat v(vref) i(vdd)",
            f"dc temp {t0:g} {T_RANGE[1]} {step:g}", f"wrdata tc{tag}b.dat v(vref) i(vdd)",
            out(f"n{tag}", "length(v(vref))")]


def tc_deck(d, name, corner, vdd, step=TC_STEP, seeds=None) -> Deck:
    """VREF(T) at a corner and supply; with seeds, one sweep per sample of the corner plus mismatch."""
    L = _head(d, corner, mismatch=seeds is not None) + [f"Vdd vdd 0 {vdd}", "X1 vdd vref 0 0 zf_vref",
                                                        V.nodesets("X1", vdd), DC_OPTS, ".control"]
    for k, s_ in enumerate(seeds or [None]):
        if s_ is not None:
            L += [f"setseed {s_}", "reset"]
        L += tc_sweep(f"_{k}", step)
    L += [".endc", ".end"]
    npts = (T_RANGE[1] - T_RANGE[0]) / step + 1
    return Deck(name, "\n".join(L) + "\n", tuple(f"n_{k}" for k in range(len(seeds or [None]))),
                {"corner": corner, "vdd": vdd, "step": step, "seeds": list(seeds) if seeds else None},
                cost=COST_TC_POINT * npts * len(seeds or [None]))


SMOOTH_V = 0.5e-3          # largest second difference of a VREF(T) sweep that is a curve, not a jump (the
                           # sharpest real one, the hot end at 5 C steps, reaches 0.15 mV)


def smooth(v) -> bool:
    """A sweep whose VREF jumps between neighbouring points (seen in 5 of 500 global-MC samples: a
    14 mV step after the first point, then +-1 mV from point to point) is not a measurement; its
    TC is reported as NaN, which fails the check, rather than read as a figure."""
    v = np.asarray(v)
    return len(v) < 3 or float(np.abs(np.diff(v, 2)).max()) <= SMOOTH_V


def tc_of(t, v) -> float:
    return box_tc_ppm(t, v) if smooth(v) else math.nan


def read_tc(r, tag: str) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """(T, VREF, supply current) of one sweep; every point must be the started state (KIT_NOTES)."""
    c = np.vstack([r.curve(f"tc{tag}a.dat")[::-1], r.curve(f"tc{tag}b.dat")[1:]])
    t, v, i = c[:, 0], c[:, 1], -c[:, 3]
    if not (np.all(np.diff(t) > 0) and t[0] == T_RANGE[0] and t[-1] == T_RANGE[1]):
        raise ZfError(f"deck {r.deck.name}: the TC sweep does not span {T_RANGE[0]}..{T_RANGE[1]} C in order; "
                      f"see {r.run_dir}")
    if not np.all(started(v)):
        k = int(np.argmax(np.abs(v / VREF_NOMINAL - 1)))
        raise ZfError(f"deck {r.deck.name}: VREF = {v[k]:.3f} V at {t[k]:g} C in the TC sweep is not the started "
                      f"state; see {r.run_dir}")
    return t, v, i


def started(v):
    """The running state, not the zero or low-current states (VREF near 0.1 V) nor the high one: VREF
    within half to 1.5 times its nominal. A design 10 % off its VREF is still running."""
    v = np.asarray(v)
    return (v > 0.5 * VREF_NOMINAL) & (v < 1.5 * VREF_NOMINAL)


def at(t, y, temp) -> float:
    return float(np.interp(temp, t, y))


def psrr_deck(d, name, corner, vdd, temps) -> Deck:
    L = _head(d, corner) + [f"Vdd vdd 0 dc {vdd} ac 1", "X1 vdd vref 0 0 zf_vref", V.nodesets("X1", vdd), ".control"]
    for i, t in enumerate(temps):
        L += [f"option temp={t}", "ac dec 10 10 100e6",
              f"meas ac m{i} find vdb(vref) at=1e3",
              out(f"p{i}", f"-m{i}"),
              f"wrdata psrr_{i}.dat vdb(vref)"]
    L += [".endc", ".end"]
    return Deck(name, "\n".join(L) + "\n", tuple(f"p{i}" for i in range(len(temps))),
                {"corner": corner, "vdd": vdd, "temps": list(temps)}, cost=COST_PSRR)


def loop_deck(d, name, corner, vdd, temps, mismatch_seed: int | None = None, psrr: bool = False) -> Deck:
    """Loop gain at the operating point (Tian's probe on the PMOS gate line, zf.bench.loopgain),
    one AC pair per temperature; mismatch_seed: the corner plus mismatch, that sample; psrr: a
    third AC run from the supply (probe sources off, so the loop is whole) gives PSRR at 1 kHz."""
    sub = V.subckt(d, name=V.SUBCKT + "_lb", loop_break=True, merged=mismatch_seed is None)
    lib = kit.Corner(corner, mismatch=mismatch_seed is not None).lib_lines()
    ns = V.nodesets("X1", vdd).replace("v(x1.vg)", "v(vgo)") + f" v(vgl)={vdd - 0.5:.3f}"
    # default tolerances: the table's tighter ones (DC_OPTS, for the TC) gave the same phase margins to
    # 0.001 deg and VREF within 6 uV, at 2.5 to 6 times the cost (gmin stepping at -40 and 125 C)
    L = ["* zf vref loop gain", *lib, sub, f"Vdd vdd 0 dc {vdd} ac 0", f"X1 vdd vref 0 0 vgo vgl {V.SUBCKT}_lb",
         *loopgain.probe("vgo", "vgl"), ns, ".control"]
    if mismatch_seed is not None:
        L += [f"setseed {mismatch_seed}", "reset"]
    for i, t in enumerate(temps):
        L += [f"option temp={t}", "op", out(f"v{i}", "v(vref)"),
              *loopgain.control(LG_F[0], LG_F[1], LG_PPD, b="vgl", tag=f"_{i}")]
        if psrr:
            L += ["alter @vdd[acmag]=1", "ac dec 10 100 1e4", f"meas ac pm{i} find vdb(vref) at=1e3",
                  out(f"p{i}", f"-pm{i}"), "alter @vdd[acmag]=0"]
    L += [".endc", ".end"]
    exp = tuple(f"v{i}" for i in range(len(temps))) + (tuple(f"p{i}" for i in range(len(temps))) if psrr else ())
    return Deck(name, "\n".join(L) + "\n", exp,
                {"corner": corner, "vdd": vdd, "temps": list(temps), "seed": mismatch_seed, "psrr": psrr},
                cost=COST_LOOP * len(temps))


def loop_margins(r, curve: bool = True) -> list[dict]:
    """Margins per temperature of a loop_deck result (with the Bode curve when `curve`). An
    operating point outside the started state (`started`) is an error: its margins would
    describe another circuit."""
    outl = []
    for i, t in enumerate(r.deck.meta["temps"]):
        v = r.values[f"v{i}"]
        if not started(v):
            raise ZfError(f"deck {r.deck.name}: the loop-gain operating point at {t} C has VREF = {v:.3f} V, "
                          f"not the started state; see {r.run_dir}")
        f, tg = loopgain.loop_gain(r, tag=f"_{i}")
        e = {"corner": r.deck.meta["corner"], "vdd": r.deck.meta["vdd"], "temp": t,
             "seed": r.deck.meta.get("seed"), **loopgain.margins(f, tg)}
        if r.deck.meta.get("psrr"):
            e["psrr_1k"] = r.values[f"p{i}"]
        if curve:
            sel = slice(None, None, 2)
            e.update(f=f[sel].tolist(), mag_db=(20 * np.log10(np.abs(tg[sel]))).tolist(),
                     phase_deg=np.degrees(np.unwrap(np.angle(tg)))[sel].tolist())
        outl.append(e)
    return outl


def su_cap(ramp: float) -> float:
    """The start-up transient's largest time step (TMAX_SU, LONG_CAP)."""
    return max(TMAX_SU, ramp * LONG_CAP) if ramp >= LONG_RAMP else TMAX_SU


def _startup_tran(ramp: float) -> list[str]:
    """The start-up transient from VDD = 0 (every capacitor at 0 V, the step capped by su_cap)."""
    tstop = ramp + SU_WINDOW
    step = min(ramp, SU_WINDOW) / 200
    return [f"tran {step:g} {tstop:g} 0 {su_cap(ramp):g} uic",
            "wrdata su.dat v(vref) v(vdd) i(vdd)", out("vend", "v(vref)[length(v(vref))-1]"),
            out("iend", "-i(vdd)[length(v(vref))-1]")]


def startup_deck(d, name, corner, temp, ramp, vdd=1.2, seed: int | None = None) -> Deck:
    """VDD ramped from 0, no nodeset; seed: that sample of the corner plus mismatch."""
    mc = [f"setseed {seed}", "reset"] if seed is not None else []
    L = _head(d, corner, mismatch=seed is not None) + [
        f"Vdd vdd 0 pwl(0 0 {ramp:g} {vdd})", "X1 vdd vref 0 0 zf_vref",
        ".control", *mc, f"option temp={temp}", *_startup_tran(ramp), ".endc", ".end"]
    meta = {"corner": corner, "temp": temp, "ramp": ramp, "vdd": vdd, **({"seed": seed} if seed is not None else {})}
    return Deck(name, "\n".join(L) + "\n", ("vend",), meta, cost=COST_SU_LONG if ramp >= LONG_RAMP else COST_SU_FAST)


def mc_deck(d, name, seeds) -> Deck:
    """Global + mismatch at typical, 1.2 V: per sample VREF at 27 C (the spread) and its TC sweep."""
    L = _head(d, "tt", mc=True) + ["Vdd vdd 0 1.2", "X1 vdd vref 0 0 zf_vref", V.nodesets("X1", 1.2), DC_OPTS,
                                   ".control"]
    for k, s in enumerate(seeds):
        L += [f"setseed {s}", "reset", "option temp=27", "op", out(f"v{k}", "v(vref)"), out(f"i{k}", "-i(vdd)"),
              *tc_sweep(f"_{k}", TC_STEP_MC)]
    L += [".endc", ".end"]
    npts = (T_RANGE[1] - T_RANGE[0]) / TC_STEP_MC + 1
    return Deck(name, "\n".join(L) + "\n", tuple(f"v{k}" for k in range(len(seeds))), {"seeds": list(seeds)},
                cost=COST_TC_POINT * npts * len(seeds))


TC_CHUNK = 5               # Monte Carlo TC sweeps per deck


def corner_mc(d: V.VrefDesign | None = None, n: int = 10, seed: int = 7, corners=CORNERS, temps=SU_TEMPS,
              vdds=VDDS, ramp: float = 1e-6, loop: bool = True, tc: bool = True, group: str = "vref_corner_mc",
              quiet=True) -> dict:
    """Mismatch at every process corner: n samples of the kit's `<corner>_mismatch` libraries (the
    corner's parameters plus per-device mismatch, KIT_NOTES) at each corner and supply:
      - start-up after the fast ramp (where the loop rings and starts slowest) at each of `temps`,
        no nodeset;
      - loop gain (zf.bench.loopgain) and PSRR at 1 kHz at LG_TEMPS, from the running state;
      - VREF(T) by a dc sweep every TC_STEP_MC degrees: the box TC and the largest supply current.
    Sample k uses ngspice seed mc_seeds(seed, n)[k] at every point, so a seed reproduces the run.
    Returns the runs, the worst cases, and spec rows (startup, vref_pm, psrr_1k, vref_tc, iref)
    tagged mc=seed<S>. VREF at 27 C is held by the nominal window over corners and by the spread
    row (global + mismatch); its samples here are in `tcs`."""
    spec.mc_count(n, "--corner-mc", none=False)
    d = d or V.design()
    seeds = mc_seeds(seed, n)
    decks = []
    for corner in corners:
        for vdd in vdds:
            for k, s_ in enumerate(seeds):
                for temp in temps:
                    name = f"sumc_{corner}_{temp}_{vdd:g}_{k}".replace("-", "m").replace(".", "p")
                    decks.append(startup_deck(d, name, corner, temp, ramp, vdd, seed=s_))
                if loop:
                    decks.append(loop_deck(d, f"lgmc_{corner}_{vdd:g}_{k}".replace(".", "p"), corner, vdd, LG_TEMPS,
                                           mismatch_seed=s_, psrr=True))
            if tc:
                for j in range(0, n, TC_CHUNK):
                    decks.append(tc_deck(d, f"tcmc_{corner}_{vdd:g}_{j}".replace(".", "p"), corner, vdd, TC_STEP_MC,
                                         seeds=seeds[j:j + TC_CHUNK]))
    runs, loops, tcs, rows = [], [], [], []
    for r in run_many(decks, group, label="corners + mismatch", quiet=quiet):
        m = r.deck.meta
        if r.deck.name.startswith("lgmc_"):
            for e in loop_margins(r, curve=False):
                loops.append(e)
                tag = {"mc": f"seed{e['seed']}"}
                rows.append(row("vref_pm", e["corner"], e["temp"], e["vdd"], e["pm_deg"], "deg", **tag,
                                ugf=f"{e['ugf'] / 1e3:.0f}kHz", gm=f"{e['gm_db']:.1f}dB"))
                rows.append(row("psrr_1k", e["corner"], e["temp"], e["vdd"], e["psrr_1k"], "dB", **tag))
        elif r.deck.name.startswith("tcmc_"):
            for k, s_ in enumerate(m["seeds"]):
                ts, v, i = read_tc(r, f"_{k}")
                e = {"corner": m["corner"], "vdd": m["vdd"], "seed": s_, "tc": tc_of(ts, v),
                     "v27": at(ts, v, 27), "imax": float(i.max()), "t_imax": float(ts[int(np.argmax(i))])}
                tcs.append(e)
                rows.append(row("vref_tc", m["corner"], "-40..125", m["vdd"], e["tc"], "ppm/C", mc=f"seed{s_}",
                                points=f"{len(ts)}"))
                rows.append(row("iref", m["corner"], f"{T_RANGE[0]}..{T_RANGE[1]}", m["vdd"], e["imax"], "A",
                                mc=f"seed{s_}", at=f"{e['t_imax']:g}C"))
        else:
            c = r.curve("su.dat")
            e = {**m, **startup_time(c[:, 0], c[:, 1], c[:, 3], -c[:, 5])}
            runs.append(e)
            rows.append(startup_row(e, mc=f"seed{m['seed']}"))
    out_ = {"n": n, "seed": seed, "ramp": ramp, "runs": runs, "loops": loops, "tcs": tcs, "rows": rows,
            "stuck": sum(e["stuck"] for e in runs)}
    if runs:
        out_["worst"] = max(runs, key=lambda e: e["t_su"])
        out_["worst_overshoot"] = max(runs, key=lambda e: e["overshoot"] if math.isfinite(e["overshoot"]) else -math.inf)
        out_["worst_ipeak"] = max(runs, key=lambda e: e["ipeak"])
    if loops:
        out_["worst_loop"] = min(loops, key=lambda e: e["pm_deg"] if math.isfinite(e["pm_deg"]) else -math.inf)
        out_["worst_psrr"] = min(loops, key=lambda e: e["psrr_1k"])
    if tcs:
        out_["worst_tc"] = max(tcs, key=lambda e: e["tc"] if math.isfinite(e["tc"]) else math.inf)
    return out_


def mc_seeds(seed: int, n: int) -> list[int]:
    """Sample k of a run with seed S uses ngspice seed S*100003 + k + 1: same S, same samples."""
    return [seed * 100003 + k + 1 for k in range(n)]


# ---------------------------------------------------------------- analysis
def box_tc_ppm(temps, v) -> float:
    """Box method: (max - min) / (VREF at 27 C, interpolated; the mean where 27 C lies outside the
    sweep) / (T span), in ppm/C."""
    t, v = np.asarray(temps, float), np.asarray(v)
    ref = float(np.interp(27.0, t, v)) if t.min() <= 27 <= t.max() else float(v.mean())
    return float((v.max() - v.min()) / ref / (t.max() - t.min()) * 1e6)


def startup_time(t, v, vdd_t, idd=None) -> dict:
    """Start-up figures of one transient: t_su from VDD reaching V_VALID (or VALID_FRAC of its final
    value, whichever is lower) to VREF staying within
    SETTLE_TOL of its final value (0 when it was there already; inf when it never settles for
    SU_HOLD, or ends in the zero state: stuck), v_final, the overshoot (largest VREF over the
    settled one, minus 1; NaN when it never settled) and the peak supply current (idd = the current
    drawn from VDD)."""
    t, v, vdd_t = np.asarray(t), np.asarray(v), np.asarray(vdd_t)
    vf = float(v[-1])
    # the peak of the supply current averaged over each time step (the charge the step drew over its
    # length): the trapezoidal rule leaves a two-step ringing of a few uA on the raw samples
    ipk = float(np.max((np.asarray(idd)[1:] + np.asarray(idd)[:-1]) / 2)) if idd is not None and len(idd) > 1 else math.nan
    e = {"vfinal": vf, "stuck": vf < ZERO_STATE_V, "overshoot": math.nan, "ipeak": ipk}
    valid = np.nonzero(vdd_t >= min(V_VALID, VALID_FRAC * float(vdd_t[-1])) * (1 - 1e-9))[0]
    e["t_valid"] = float(t[valid[0]]) if len(valid) else math.inf
    outside = np.nonzero(np.abs(v - vf) > SETTLE_TOL * abs(vf))[0]
    if e["stuck"] or not len(valid) or (len(outside) and t[-1] - t[min(outside[-1] + 1, len(t) - 1)] < SU_HOLD):
        e["t_su"] = math.inf
    else:
        t_in = t[outside[-1] + 1] if len(outside) else t[0]
        e["t_su"] = max(0.0, float(t_in - e["t_valid"]))
        e["settled_vdd"] = float(vdd_t[outside[-1] + 1] if len(outside) else vdd_t[0])
        e["overshoot"] = float(v.max() / vf - 1)     # against the value it settled to (none if it never did)
    return e


def startup_row(e: dict, **extra) -> dict:
    """The table row of one start-up (a run that never settles reads 1 s, which fails the row)."""
    ts = e["t_su"] if math.isfinite(e["t_su"]) else 1.0
    fin = f"{e['vfinal']:.4f}V" + (" STUCK" if e["stuck"] else "")
    settled = {"settled_at": f"{e['settled_vdd']:.3f}V"} if "settled_vdd" in e else {}
    return row("startup", e["corner"], e["temp"], e["vdd"], ts, "s", **extra, ramp=f"{e['ramp']:g}s", final=fin,
               **settled, overshoot=f"{e['overshoot'] * 100:.1f}%", ipeak=f"{e['ipeak'] * 1e6:.1f}uA")


def row(param, corner, temp, vdd, value, unit, **extra) -> dict:
    r = {"param": param, "corner": corner, "temp": temp, "vdd": vdd, "value": value, "unit": unit}
    if extra:
        r["extra"] = " ".join(f"{k}={v}" for k, v in extra.items())
    return r


# The rows each part of the bench measures (`zf bench vref --rows`).
PARTS = {"loop": ("vref_pm",), "tc": ("vref", "vref_tc", "iref"), "psrr": ("psrr_1k",), "startup": ("startup",)}


def run(d: V.VrefDesign | None = None, corners=CORNERS, short=False, mc=0, seed=7, group="vref",
        do_psrr=True, do_startup=True, do_tc=True, do_loop=True, quiet=False, vdds=VDDS, temps=None) -> dict:
    """Every corner and supply (filtered by corners, vdds); temps: the start-up, loop and PSRR
    temperatures (default SU_TEMPS, LG_TEMPS, PSRR_TEMPS); the TC sweep always spans T_RANGE.
    short: only typical and the rows' known worst points (fanout.short_points): the loop, TC and PSRR
    decks at their corner and supply pairs, the start-ups at the points themselves."""
    spec.mc_count(mc, "--mc")
    d = d or V.design()
    su_t, lg_t, ps_t = (SU_TEMPS, LG_TEMPS, PSRR_TEMPS) if temps is None else (temps,) * 3
    if short:
        pts = [p for p in fanout.short_points("vref") if p[0] in corners and p[2] in vdds
               and (temps is None or p[1] in temps)]
        if not pts:
            raise ZfError("--short: no short point is left by the --corner/--temp/--vdd lists")
        pairs = list(dict.fromkeys((c, v) for c, _, v in pts))
        su_pts = pts
    else:
        pairs = [(c, v) for c in corners for v in vdds]
        su_pts = [(c, t, v) for c in corners for t in su_t for v in vdds]
    decks = []
    if do_loop:
        decks += [loop_deck(d, f"lg_{c}_{v:g}".replace(".", "p"), c, v, lg_t) for c, v in pairs]
    if do_tc:
        decks += [tc_deck(d, f"tc_{c}_{v}", c, v, TC_STEP) for c, v in pairs]
    if do_psrr:
        decks += [psrr_deck(d, f"psrr_{c}_{v}", c, v, ps_t) for c, v in pairs]
    if do_startup:
        decks += [startup_deck(d, f"su_{c}_{t:g}_{r:g}_{v:g}", c, t, r, v) for c, t, v in su_pts for r in RAMPS]
    if mc:
        seeds = mc_seeds(seed, mc)
        chunks = [seeds[i::MC_CHUNKS] for i in range(MC_CHUNKS) if seeds[i::MC_CHUNKS]]
        decks += [mc_deck(d, f"mc_{seed}_{i}", ch) for i, ch in enumerate(chunks)]
    t0 = time.time()
    res = run_many(decks, group, label="bench vref", quiet=quiet)
    rows, curves = [], {"tc": [], "psrr": [], "startup": [], "mc": None, "loop": []}
    for r in res:
        n, m = r.deck.name, r.deck.meta
        if n.startswith("lg_"):
            for e in loop_margins(r):
                rows.append(row("vref_pm", e["corner"], e["temp"], e["vdd"], e["pm_deg"], "deg",
                                ugf=f"{e['ugf'] / 1e3:.0f}kHz", gm=f"{e['gm_db']:.1f}dB", dc=f"{e['dc_gain_db']:.1f}dB"))
                curves["loop"].append(e)
        elif n.startswith("tc_"):
            ts, v, i = read_tc(r, "_0")
            curves["tc"].append({"corner": m["corner"], "vdd": m["vdd"], "temps": ts.tolist(), "vref": v.tolist(),
                                 "iref": i.tolist()})
            rows.append(row("vref", m["corner"], 27, m["vdd"], at(ts, v, 27), "V"))
            rows.append(row("vref_tc", m["corner"], "-40..125", m["vdd"], tc_of(ts, v), "ppm/C",
                            points=f"{len(ts)}"))
            k = int(np.argmax(i))
            rows.append(row("iref", m["corner"], f"{T_RANGE[0]}..{T_RANGE[1]}", m["vdd"], float(i[k]), "A",
                            at=f"{ts[k]:g}C", worst_of=f"{len(ts)}_temps"))
        elif n.startswith("psrr_"):
            for k, t in enumerate(m["temps"]):
                c = r.curve(f"psrr_{k}.dat")
                curves["psrr"].append({"corner": m["corner"], "vdd": m["vdd"], "temp": t,
                                       "f": c[:, 0].tolist(), "psrr_db": (-c[:, 1]).tolist()})
                rows.append(row("psrr_1k", m["corner"], t, m["vdd"], r.values[f"p{k}"], "dB"))
        elif n.startswith("su_"):
            c = r.curve("su.dat")
            t, v = c[:, 0], c[:, 1]
            e = {**m, **startup_time(t, v, c[:, 3], -c[:, 5])}
            sel = slice(None, None, max(1, len(t) // 400))
            curves["startup"].append({**e, "t": t[sel].tolist(), "vref": v[sel].tolist(), "vdd_t": c[sel, 3].tolist(),
                                      "idd": (-c[sel, 5]).tolist()})
            rows.append(startup_row(e))
    mcres = [r for r in res if r.deck.name.startswith("mc_")]
    if mcres:
        bys, tcs = {}, {}
        for r in mcres:
            for k, s in enumerate(r.deck.meta["seeds"]):
                bys[s] = r.values[f"v{k}"]
                ts, v, _ = read_tc(r, f"_{k}")
                tcs[s] = tc_of(ts, v)
        for s in mc_seeds(seed, mc):
            rows.append(row("vref_tc", "tt", "-40..125", 1.2, tcs[s], "ppm/C", mc=f"seed{s}", points=f"{len(ts)}"))
        v = np.array([bys[s] for s in mc_seeds(seed, mc)])
        mu, sd = spec.sample_sigma(v, "vref_spread")
        curves["mc"] = {"seed": seed, "n": mc, "vref": v.tolist(), "mean": mu, "sigma": sd,
                        "tc": [tcs[s] for s in mc_seeds(seed, mc)],
                        "three_sigma_pct": 3 * sd / mu * 100}
        rows.append(dict(row("vref_spread", "tt", 27, 1.2, 3 * sd / mu * 100, "%", mc=f"n{mc}_seed{seed}",
                             mean=f"{mu:.5f}V", sigma=f"{sd * 1e3:.3f}mV"), samples=len(v)))
    partial = (short or tuple(corners) != tuple(CORNERS) or tuple(vdds) != tuple(VDDS) or temps is not None
               or not (do_psrr and do_startup and do_tc and do_loop and mc))
    return {"rows": rows, "short": partial, "curves": curves, "seconds": time.time() - t0,
            "design": {"n_ratio": d.n_ratio}}


# ---------------------------------------------------------------- plots
def plots(out_: dict, prefix: str = "vref", where: Path = RESULTS) -> list[Path]:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    c = out_["curves"]
    files = []

    def save(fig, name):
        p = where / f"{prefix}_{name}.png"
        fig.tight_layout()
        fig.savefig(p, dpi=80)
        plt.close(fig)
        files.append(p)

    if c["tc"]:
        fig, ax = plt.subplots(figsize=(6, 4))
        for k in c["tc"]:
            ax.plot(k["temps"], np.array(k["vref"]) * 1e3, lw=1, label=f"{k['corner']} {k['vdd']}V")
        ax.set_xlabel("T (C)"); ax.set_ylabel("VREF (mV)"); ax.grid(alpha=.3)
        ax.legend(fontsize=5, ncol=3)
        save(fig, "vs_temp")
    if c["psrr"]:
        fig, ax = plt.subplots(figsize=(6, 4))
        for k in c["psrr"]:
            if k["vdd"] == 1.2:
                ax.semilogx(k["f"], k["psrr_db"], lw=1, label=f"{k['corner']} {k['temp']}C")
        ax.axhline(40, color="k", ls="--", lw=.8)
        ax.set_xlabel("f (Hz)"); ax.set_ylabel("PSRR (dB)"); ax.grid(alpha=.3, which="both")
        ax.legend(fontsize=5, ncol=3)
        save(fig, "psrr")
    if c["startup"]:
        fig, axs = plt.subplots(1, 3, figsize=(10, 3.4))
        for ax, ramp in zip(axs, RAMPS):
            for k in c["startup"]:
                if k["ramp"] == ramp:
                    t = np.array(k["t"]) * 1e6
                    ax.plot(t, k["vref"], lw=1, label=f"{k['corner']} {k['temp']}C")
            ax.set_title(f"VDD ramp {ramp * 1e6:g} us", fontsize=8)
            ax.set_xlabel("t (us)"); ax.grid(alpha=.3)
        axs[0].set_ylabel("VREF (V)"); axs[0].legend(fontsize=5)
        save(fig, "startup")
    if c.get("loop"):
        fig, (am, ap) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
        for k in c["loop"]:
            if k["vdd"] == 1.2:
                lab = f"{k['corner']} {k['temp']}C: PM {k['pm_deg']:.0f}"
                am.semilogx(k["f"], k["mag_db"], lw=1, label=lab)
                ap.semilogx(k["f"], k["phase_deg"], lw=1)
        am.axhline(0, color="k", lw=.8); ap.axhline(-180, color="k", lw=.8)
        am.set_ylabel("|T| (dB)"); ap.set_ylabel("phase T (deg)"); ap.set_xlabel("f (Hz)")
        for ax in (am, ap):
            ax.grid(alpha=.3, which="both")
        am.legend(fontsize=5, ncol=3)
        am.set_title("loop gain at the PMOS gate line (Tian), 1.2 V", fontsize=8)
        save(fig, "loop")
    if out_.get("corner_mc"):
        cm = out_["corner_mc"]
        fig, axs = plt.subplots(1, 3, figsize=(11, 3.4))
        panels = ((axs[0], [e["t_su"] * 1e6 for e in cm["runs"]], "startup", 1e6, "start-up (us), 1 us ramp"),
                  (axs[1], [e["pm_deg"] for e in cm["loops"]], "vref_pm", 1, "phase margin (deg)"),
                  (axs[2], [e["tc"] for e in cm["tcs"]], "vref_tc", 1, "TC box (ppm/C)"))
        for ax, vals, rid, scale, lab in panels:
            if vals:
                ax.hist(vals, bins=30)
                ax.axvline(float(spec.row(rid)["limit"]) * scale, color="k", ls="--", lw=.8)
            ax.set_xlabel(lab); ax.set_ylabel("count")
        axs[1].set_title(f"every corner + mismatch, n={cm['n']} per corner and supply, seed {cm['seed']}", fontsize=8)
        save(fig, "corner_mc")
    if c["mc"]:
        m = c["mc"]
        fig, ax = plt.subplots(figsize=(5, 3.5))
        ax.hist(np.array(m["vref"]) * 1e3, bins=min(40, max(8, m["n"] // 10)))
        ax.set_xlabel("VREF (mV)"); ax.set_ylabel("samples")
        ax.set_title(f"MC n={m['n']} seed={m['seed']}: sigma {m['sigma'] * 1e3:.2f} mV, "
                     f"3sigma {m['three_sigma_pct']:.2f} %", fontsize=8)
        save(fig, "mc_hist")
    return files


def write(out_: dict, name: str = "vref") -> Path:
    RESULTS.mkdir(parents=True, exist_ok=True)
    p = RESULTS / f"{name}.json"
    p.write_text(json.dumps(out_, indent=1))
    return p


def summary(out_: dict) -> None:
    by = {}
    for r in out_["rows"]:
        by.setdefault(r["param"], []).append(r["value"])
    for k, v in by.items():
        print(f"  {k:<12} n={len(v):3d} min={min(v):.5g} max={max(v):.5g}")


def main(a) -> int:
    if a.seed is None:
        a.seed = 7
    cs, ts, vs = fanout.pvt_lists(a.corner, getattr(a, "temp", None), getattr(a, "vdd", None))
    corners = tuple(cs) if cs else CORNERS
    parts = {k: True for k in PARTS}
    if getattr(a, "rows", None) is not None:
        known = [r for rs in PARTS.values() for r in rs] + ["vref_spread"]
        want = spec.rows_arg(a.rows, known, "the reference")
        if "vref_spread" in want and not a.mc:
            raise ZfError("--rows vref_spread: the spread is the Monte Carlo's figure; give --mc N with it "
                          "(e.g. --mc 30)")
        parts = {k: any(r in want for r in rs) for k, rs in PARTS.items()}
    vdds = tuple(vs) if vs else VDDS
    temps = tuple(ts) if ts else None
    o = run(corners=corners, short=a.short, mc=a.mc or 0, seed=a.seed, vdds=vdds, temps=temps,
            **{f"do_{k}": on for k, on in parts.items()})
    if getattr(a, "corner_mc", 0):
        o["corner_mc"] = cm = corner_mc(corners=corners, n=a.corner_mc, seed=a.seed, quiet=False)
        o["rows"] += cm.pop("rows")
        w, wl, wp, wt = cm["worst"], cm["worst_loop"], cm["worst_psrr"], cm["worst_tc"]
        print(f"corners + mismatch, {a.corner_mc} samples each (seed {a.seed}): start-up worst {w['t_su'] * 1e6:.2f} us "
              f"({w['corner']}, {w['temp']} C, {w['vdd']} V) of {len(cm['runs'])} runs, {cm['stuck']} stuck; "
              f"phase margin worst {wl['pm_deg']:.1f} deg ({wl['corner']}, {wl['temp']} C, {wl['vdd']} V); "
              f"PSRR 1 kHz worst {wp['psrr_1k']:.2f} dB ({wp['corner']}, {wp['temp']} C, {wp['vdd']} V); "
              f"TC worst {wt['tc']:.1f} ppm/C ({wt['corner']}, {wt['vdd']} V, ngspice seed {wt['seed']})")
    p = write(o)
    files = plots(o)
    summary(o)
    print(f"wrote {p} and {len(files)} plots ({o['seconds']:.1f} s)")
    return 0
