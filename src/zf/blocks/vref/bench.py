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
from zf.bench.runner import Deck, out, run_many
from zf.blocks import vref as V
from zf.errors import ZfError

CORNERS = kit.MOS_CORNERS
VDDS = (1.08, 1.2, 1.32)
TEMPS = (-40, -25, -10, 5, 20, 27, 40, 55, 70, 85, 105, 125)
TEMPS_SHORT = (-40, 0, 27, 60, 90, 125)
PSRR_TEMPS = (-40, 27, 125)
RAMPS = (1e-6, 100e-6, 1e-3)
SU_TEMPS = (-40, 125)
SETTLE_TOL = 0.01          # start-up: within 1 % of the final value
SU_WINDOW = 60e-6          # simulated time after the ramp ends
# Max time step of the start-up transients. 25 ns (session 1) damped a relaxation oscillation
# of the start-up loop into a clean start; 10, 5, 2 and 1 ns all show it, so 10 ns is the cap.
TMAX_SU = 1e-8
# Supplies per ramp. The 1 ms ramp at 10 ns steps costs 110 s a run (8x a 1 us run); the reference
# tracks such a ramp quasi-statically and was settled before VDD reached 90 % at every corner,
# temperature and supply (session 4, all 30 runs: start-up 0 us). It runs at the table's 1.2 V;
# the fast ramps, where the start-up loop can ring, keep all three supplies.
SU_VDDS = {1e-6: VDDS, 100e-6: VDDS, 1e-3: (1.2,)}
ZERO_STATE_V = 0.3         # a VREF below this at the end of a transient is the zero state
MC_CHUNKS = 8


# ---------------------------------------------------------------- Monte Carlo libraries
def _section(fname: str, sec: str) -> str:
    import re
    text = (kit.models_dir() / fname).read_text()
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
def _head(d: V.VrefDesign, corner: str, mc=False) -> list[str]:
    lib = mc_lib_lines() if mc else kit.Corner(corner).lib_lines()
    return ["* zf vref bench"] + lib + [V.subckt(d)]


def tc_deck(d, name, corner, vdd, temps) -> Deck:
    L = _head(d, corner) + [f"Vdd vdd 0 {vdd}", "X1 vdd vref 0 zf_vref", V.nodesets("X1", vdd), ".control"]
    for i, t in enumerate(temps):
        L += [f"option temp={t}", "op", out(f"v{i}", "v(vref)"), out(f"i{i}", "-i(vdd)")]
    L += [".endc", ".end"]
    exp = tuple(f"v{i}" for i in range(len(temps))) + tuple(f"i{i}" for i in range(len(temps)))
    return Deck(name, "\n".join(L) + "\n", exp, {"corner": corner, "vdd": vdd, "temps": list(temps)})


def psrr_deck(d, name, corner, vdd, temps) -> Deck:
    L = _head(d, corner) + [f"Vdd vdd 0 dc {vdd} ac 1", "X1 vdd vref 0 zf_vref", V.nodesets("X1", vdd), ".control"]
    for i, t in enumerate(temps):
        L += [f"option temp={t}", "ac dec 10 10 100e6",
              f"meas ac m{i} find vdb(vref) at=1e3",
              out(f"p{i}", f"-m{i}"),
              f"wrdata psrr_{i}.dat vdb(vref)"]
    L += [".endc", ".end"]
    return Deck(name, "\n".join(L) + "\n", tuple(f"p{i}" for i in range(len(temps))),
                {"corner": corner, "vdd": vdd, "temps": list(temps)})


def _startup_tran(ramp: float) -> list[str]:
    """The start-up transient from VDD = 0 (every capacitor at 0 V, the step capped at TMAX_SU)."""
    tstop = ramp + SU_WINDOW
    step = min(ramp, SU_WINDOW) / 200
    return [f"tran {step:g} {tstop:g} 0 {min(step, TMAX_SU):g} uic",
            "wrdata su.dat v(vref) v(vdd)", out("vend", "v(vref)[length(v(vref))-1]"),
            out("iend", "-i(vdd)[length(v(vref))-1]")]


def startup_deck(d, name, corner, temp, ramp, vdd=1.2) -> Deck:
    L = _head(d, corner) + [f"Vdd vdd 0 pwl(0 0 {ramp:g} {vdd})", "X1 vdd vref 0 zf_vref",
                            ".control", f"option temp={temp}", *_startup_tran(ramp), ".endc", ".end"]
    return Deck(name, "\n".join(L) + "\n", ("vend",), {"corner": corner, "temp": temp, "ramp": ramp, "vdd": vdd})


def mc_deck(d, name, seeds) -> Deck:
    L = _head(d, "tt", mc=True) + ["Vdd vdd 0 1.2", "X1 vdd vref 0 zf_vref", V.nodesets("X1", 1.2), ".control",
                                   "option temp=27"]
    for k, s in enumerate(seeds):
        L += [f"setseed {s}", "reset", "op", out(f"v{k}", "v(vref)"), out(f"i{k}", "-i(vdd)")]
    L += [".endc", ".end"]
    return Deck(name, "\n".join(L) + "\n", tuple(f"v{k}" for k in range(len(seeds))), {"seeds": list(seeds)})


def startup_mc(d: V.VrefDesign | None = None, n: int = 20, seed: int = 11, temps=SU_TEMPS, vdds=(1.08, 1.32),
               ramp: float = 1e-6, quiet=True) -> dict:
    """Start-up under Monte Carlo (global + mismatch at typical, the kit's stat models): n samples
    at each temperature and supply, the fast ramp (where the loop can ring), no nodeset. The kit's
    MC models are typical only, so corners and mismatch are not combined here."""
    d = d or V.design()
    decks = []
    for temp in temps:
        for vdd in vdds:
            for k, s in enumerate(mc_seeds(seed, n)):
                L = _head(d, "tt", mc=True) + [f"Vdd vdd 0 pwl(0 0 {ramp:g} {vdd})", "X1 vdd vref 0 zf_vref",
                                               ".control", f"setseed {s}", "reset", f"option temp={temp}",
                                               *_startup_tran(ramp), ".endc", ".end"]
                decks.append(Deck(f"sumc_{temp}_{vdd:g}_{k}".replace("-", "m").replace(".", "p"), "\n".join(L) + "\n",
                                  ("vend",), {"temp": temp, "vdd": vdd, "seed": s, "ramp": ramp}))
    runs = []
    for r in run_many(decks, "vref_startup_mc", label="start-up MC", quiet=quiet):
        c = r.curve("su.dat")
        ts, vf, stuck = startup_time(c[:, 0], c[:, 1], ramp, r.deck.meta["vdd"])
        runs.append({**r.deck.meta, "t_su": ts if math.isfinite(ts) else 1.0, "vfinal": vf, "stuck": stuck})
    worst = max(runs, key=lambda e: e["t_su"])
    return {"n": n, "seed": seed, "runs": runs, "worst": worst, "stuck": sum(e["stuck"] for e in runs)}


def mc_seeds(seed: int, n: int) -> list[int]:
    """Sample k of a run with seed S uses ngspice seed S*100003 + k + 1: same S, same samples."""
    return [seed * 100003 + k + 1 for k in range(n)]


# ---------------------------------------------------------------- analysis
def box_tc_ppm(temps, v) -> float:
    v = np.asarray(v)
    return float((v.max() - v.min()) / (v[list(temps).index(27)] if 27 in temps else v.mean())
                 / (max(temps) - min(temps)) * 1e6)


def startup_time(t, v, ramp, vdd=1.2) -> tuple[float, float, bool]:
    """(t_startup, v_final, stuck): from VDD at 90 % (0.9 ramp) to VREF staying within 1 % of final."""
    vf = float(v[-1])
    stuck = vf < ZERO_STATE_V
    if stuck:
        return math.inf, vf, True
    outside = np.nonzero(np.abs(v - vf) > SETTLE_TOL * vf)[0]
    t_in = t[outside[-1] + 1] if len(outside) else t[0]
    if len(outside) and outside[-1] + 1 >= len(t):
        return math.inf, vf, False
    return max(0.0, float(t_in - 0.9 * ramp)), vf, False


def row(param, corner, temp, vdd, value, unit, **extra) -> dict:
    r = {"param": param, "corner": corner, "temp": temp, "vdd": vdd, "value": value, "unit": unit}
    if extra:
        r["extra"] = " ".join(f"{k}={v}" for k, v in extra.items())
    return r


def run(d: V.VrefDesign | None = None, corners=CORNERS, short=False, mc=0, seed=7, group="vref",
        do_psrr=True, do_startup=True, do_tc=True, quiet=False) -> dict:
    d = d or V.design()
    temps = TEMPS_SHORT if short else TEMPS
    decks = []
    if do_tc:
        decks += [tc_deck(d, f"tc_{c}_{v}", c, v, temps) for c in corners for v in VDDS]
    if do_psrr:
        pv = (1.2,) if short else VDDS
        decks += [psrr_deck(d, f"psrr_{c}_{v}", c, v, PSRR_TEMPS) for c in corners for v in pv]
    if do_startup:
        decks += [startup_deck(d, f"su_{c}_{t}_{r:g}_{v:g}", c, t, r, v) for c in corners for t in SU_TEMPS
                  for r in RAMPS for v in SU_VDDS[r]]
    if mc:
        seeds = mc_seeds(seed, mc)
        chunks = [seeds[i::MC_CHUNKS] for i in range(MC_CHUNKS) if seeds[i::MC_CHUNKS]]
        decks += [mc_deck(d, f"mc_{seed}_{i}", ch) for i, ch in enumerate(chunks)]
    t0 = time.time()
    res = run_many(decks, group, label="bench vref", quiet=quiet)
    rows, curves = [], {"tc": [], "psrr": [], "startup": [], "mc": None}
    for r in res:
        n, m = r.deck.name, r.deck.meta
        if n.startswith("tc_"):
            ts = m["temps"]
            v = [r.values[f"v{i}"] for i in range(len(ts))]
            i = [r.values[f"i{k}"] for k in range(len(ts))]
            curves["tc"].append({"corner": m["corner"], "vdd": m["vdd"], "temps": ts, "vref": v, "iref": i})
            rows.append(row("vref", m["corner"], 27, m["vdd"], v[ts.index(27)], "V"))
            rows.append(row("vref_tc", m["corner"], "-40..125", m["vdd"], box_tc_ppm(ts, v), "ppm/C"))
            k = int(np.argmax(i))
            rows.append(row("iref", m["corner"], ts[k], m["vdd"], i[k], "A", worst_of=f"{len(ts)}_temps"))
        elif n.startswith("psrr_"):
            for k, t in enumerate(m["temps"]):
                c = r.curve(f"psrr_{k}.dat")
                curves["psrr"].append({"corner": m["corner"], "vdd": m["vdd"], "temp": t,
                                       "f": c[:, 0].tolist(), "psrr_db": (-c[:, 1]).tolist()})
                rows.append(row("psrr_1k", m["corner"], t, m["vdd"], r.values[f"p{k}"], "dB"))
        elif n.startswith("su_"):
            c = r.curve("su.dat")
            t, v = c[:, 0], c[:, 1]
            ts, vf, stuck = startup_time(t, v, m["ramp"], m["vdd"])
            sel = slice(None, None, max(1, len(t) // 400))
            curves["startup"].append({"corner": m["corner"], "temp": m["temp"], "ramp": m["ramp"], "vdd": m["vdd"],
                                      "t": t[sel].tolist(),
                                      "vref": v[sel].tolist(), "vdd_t": c[sel, 3].tolist(), "t_su": ts,
                                      "stuck": stuck, "vfinal": vf})
            rows.append(row("startup", m["corner"], m["temp"], m["vdd"], ts if math.isfinite(ts) else 1.0, "s",
                            ramp=f"{m['ramp']:g}s", final=f"{vf:.4f}V" + (" STUCK" if stuck else "")))
    mcres = [r for r in res if r.deck.name.startswith("mc_")]
    if mcres:
        bys = {}
        for r in mcres:
            for k, s in enumerate(r.deck.meta["seeds"]):
                bys[s] = r.values[f"v{k}"]
        v = np.array([bys[s] for s in mc_seeds(seed, mc)])
        mu, sd = float(v.mean()), float(v.std(ddof=1)) if len(v) > 1 else 0.0
        curves["mc"] = {"seed": seed, "n": mc, "vref": v.tolist(), "mean": mu, "sigma": sd,
                        "three_sigma_pct": 3 * sd / mu * 100}
        rows.append(row("vref_spread", "tt", 27, 1.2, 3 * sd / mu * 100, "%", mc=f"n{mc}_seed{seed}",
                        mean=f"{mu:.5f}V", sigma=f"{sd * 1e3:.3f}mV"))
    return {"rows": rows, "curves": curves, "seconds": time.time() - t0,
            "design": {"n_ratio": d.n_ratio, "startup": d.startup, "r2_skew": d.r2_skew}}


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
    corners = tuple(a.corner.split(",")) if a.corner else CORNERS
    for c in corners:
        if c not in CORNERS:
            raise ZfError(f"--corner: unknown corner '{c}'; use some of {','.join(CORNERS)}")
    o = run(corners=corners, short=a.short, mc=a.mc or 0, seed=a.seed)
    if getattr(a, "startup_mc", 0):
        o["startup_mc"] = smc = startup_mc(n=a.startup_mc)
        w = smc["worst"]
        print(f"start-up under Monte Carlo ({len(smc['runs'])} runs, tt + mismatch): worst {w['t_su'] * 1e6:.2f} us "
              f"({w['temp']} C, {w['vdd']} V, seed {w['seed']}), {smc['stuck']} stuck")
    p = write(o)
    files = plots(o)
    summary(o)
    print(f"wrote {p} and {len(files)} plots ({o['seconds']:.1f} s)")
    return 0
