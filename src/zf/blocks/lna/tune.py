"""Numerical tuning of the LNA in ngspice, inside the tile, held against the worst PVT points.

The user's LNA rows hold at the tile's pins (spec.yaml, `bench: tile`): RFIN to RFOUT through the LNA
and the 50 ohm buffer, on the real bias chain (bandgap, constant-gm generator, distribution). So the
tuner simulates the tile (zf.blocks.tile.netlist with the candidate LNA; the distribution is sized from
the candidate's reference currents), one deck per PVT point: the DC operating point from the bandgap's
running-state nodeset, every block's current, then the chain's S-parameters and noise from 0.1 to
20 GHz (zf.blocks.tile.bench.current_decks). The LNA's output network works into the buffer's gate,
not into 50 ohm.

The hand match (zf.hand.match) treats M1 as one capacitor and ignores Cgd and the spirals' own
capacitance. Here the continuous knobs - the inner diameters of the five spirals (turns, width and
space stay at the solver's drawable choice, and din never goes below the smallest one the layout can
draw), the Cp, Cin, Cc and Cout sizes, the two load resistors, M3's width per copy and the two bias
references - are adjusted by Levenberg-Marquardt steps on residuals measured at the PVT points where
each row was found worst over all 45 (TUNE_POINTS; `zf bench tile` then checks all 45):

  * S11 <= S11_TARGET_DB across each band,
  * S21 at each band centre >= the row's limit + S21_MARGIN_DB,
  * NF at each band centre <= the row's limit - NF_MARGIN_DB,
  * S22 at RFOUT <= the row's limit - S22_MARGIN_DB across each band,
  * mu >= 1 from 0.1 to 20 GHz,
  * the LNA's current <= its row - IDD_MARGIN_A and the tile's <= its row - IDD_MARGIN_A,
  * and, at typical, a small pull towards lower NF.

IIP3 is not in the cost: at the tile's pins the output stage sets it, not the LNA's tuning (docs/tile.md).

Layout parasitics: when the design carries `notes.wiring_c` ([net_a, net_b, fF] on schematic net
names, from the extraction of its own layout: `zf signoff lna` writes build/lna/wiring_c.json and
`zf tune lna --wiring` takes it in), the tuner and every bench simulate the block with those
capacitors (netlist.bench_block): about 1 pF over the RF nets, which moves S11 by 7 dB and the
upper-band gain by 10 dB, so a design tuned without them cannot pass after layout. The block itself
(LVS, layout) never holds them; two tune/extract rounds make the estimate consistent with the layout.

The result is written to design_<chip>.yaml beside this file and committed; tests re-check it.
"""
from __future__ import annotations

import math
import time
from dataclasses import dataclass
from typing import Callable

import numpy as np

from zf import profile as profmod
from zf.bench import sparams
from zf.bench.runner import Deck, out, run_deck, run_many
from zf.blocks.lna import design as dmod
from zf.blocks.lna import netlist
from zf.errors import ZfError
from zf.signoff import spec as specmod

DOUT_MAX_UM = {"lg": 300.0, "lp": 300.0, "ls": 190.0, "ld1": 300.0, "ld2": 300.0}

# Margins the tuner aims for at the worst tune point: 0.3 dB of NF and 1 dB of S21 (the spiral model's
# loss is confirmed by no field solver, docs/tile.md), S11 and S22 0.5 dB inside their rows. The
# residuals are one-sided, so a target met gives nothing more.
S11_TARGET_DB = -10.5
S21_MARGIN_DB = 1.0
NF_MARGIN_DB = 0.3
S22_MARGIN_DB = 0.5
IDD_MARGIN_A = 0.1e-3
# mu -> 1 from above at 0.1 GHz, where the DC-blocked ports reflect almost fully; between the bands the
# chain's gain peaks (stage 1 and the output network both resonate there) and mu dips at the cold corners
MU_MARGIN = 0.01

# (corner, temp C, vdd V): where `zf bench tile` over all 45 points found each row worst
TUNE_POINTS = (
    ("tt", 27.0, 1.2),       # typical: NF pull
    ("ss", 125.0, 1.08),     # lowest gain, highest NF (both bands)
    ("ss", 125.0, 1.32),     # worst lower-band S22
    ("tt", 125.0, 1.08),     # next-highest NF, low upper-band gain
    ("fs", 125.0, 1.08),     # low upper-band gain
    ("ff", 125.0, 1.32),     # highest currents, worst lower-band S11
    ("ff", -40.0, 1.32),     # worst upper-band S11 and S22
    ("ff", -40.0, 1.08),     # least mu of the design tuned with M1 at 14 copies
    ("ss", -40.0, 1.32),     # least mu
    ("ss", -40.0, 1.08),     # worst upper-band S11
)
TYPICAL = ("tt", 27.0, 1.2)


# ------------------------------------------------------------------ knobs
@dataclass
class Knob:
    name: str
    get: Callable
    put: Callable
    lo: float
    hi: float
    grid: float = 0.01


def _spiral_knob(d: dmod.LnaDesign, k: str) -> Knob:
    from zf.hand.spiral import Geometry
    from zf.layout.spiral import fits
    sp = getattr(d, k)
    hi = DOUT_MAX_UM[k] - 2 * sp.turns * sp.width_um - 2 * (sp.turns - 1) * sp.space_um
    lo = 2 * sp.width_um
    # smallest drawable din on a 0.5 um grid (the jumper staircase must fit on the bottom flats)
    while lo < hi and not fits(Geometry(sp.shape, sp.turns, sp.width_um, sp.space_um, lo)):
        lo += 0.5
    return Knob(f"{k}.din", lambda dd, k=k: getattr(dd, k).din_um,
                lambda dd, v, k=k: setattr(getattr(dd, k), "din_um", v), lo, hi, 0.005)


def _cap_knob(k: str, lo: float, hi: float) -> Knob:
    def put(dd, v, k=k):
        c = getattr(dd, k)
        c.w_um = c.l_um = v
    return Knob(f"{k}.side", lambda dd, k=k: getattr(dd, k).w_um, put, lo, hi, 0.01)


def _res_knob(k: str, lo: float, hi: float) -> Knob:
    return Knob(f"{k}.l", lambda dd, k=k: getattr(dd, k).l_um,
                lambda dd, v, k=k: setattr(getattr(dd, k), "l_um", v), lo, hi, 0.01)


def knobs(d: dmod.LnaDesign) -> list[Knob]:
    from zf import kit
    ks = [_spiral_knob(d, k) for k in dmod.SPIRAL_NAMES]
    side_max = math.floor(math.sqrt(kit.drc_rules()["Mim_g"]) * 10) / 10 - 0.1   # MIM.g: area per device
    ks += [_cap_knob("cp", 5.0, 60.0), _cap_knob("cin", 20.0, side_max), _cap_knob("cc", 10.0, 60.0),
           _cap_knob("cout", 8.0, side_max), _res_knob("rd1", 0.5, 20.0), _res_knob("rd2", 0.5, 20.0)]
    # M3's width per copy, fingers of 1-4 um (ng and the copy count stay: the layout row is drawn from them)
    ks.append(Knob("m3.w", lambda dd: dd.m3.w_um, lambda dd, v: setattr(dd.m3, "w_um", v), 1.0 * d.m3.ng,
                   4.0 * d.m3.ng, 0.01 * d.m3.ng))         # the PCell puts each finger on a 10 nm grid
    i1, i3 = d.ibias_a, d.ibias2_a
    ks.append(Knob("ibias", lambda dd: dd.ibias_a, lambda dd, v: setattr(dd, "ibias_a", v), 0.6 * i1, 1.5 * i1, 1e-8))
    ks.append(Knob("ibias2", lambda dd: dd.ibias2_a, lambda dd, v: setattr(dd, "ibias2_a", v), 0.6 * i3, 1.8 * i3,
                   1e-8))
    return ks


def pack(d: dmod.LnaDesign, ks: list[Knob]) -> np.ndarray:
    return np.array([math.log(min(max(k.get(d), k.lo), k.hi)) for k in ks])


def unpack(x, base: dmod.LnaDesign, ks: list[Knob]) -> dmod.LnaDesign:
    d = base.copy()
    for xi, k in zip(x, ks):
        v = min(max(math.exp(xi), k.lo), k.hi)
        k.put(d, round(round(v / k.grid) * k.grid, 9))
    return d


def clip(x, ks) -> np.ndarray:
    return np.array([min(max(xi, math.log(k.lo)), math.log(k.hi)) for xi, k in zip(x, ks)])


# ------------------------------------------------------------------ evaluation
def _decks(d: dmod.LnaDesign, tag: str, prof) -> list[Deck]:
    from zf.blocks.tile import bench as tile_bench
    return tile_bench.current_decks(prof, d, list(TUNE_POINTS), list(TUNE_POINTS), tag=tag)


def _metrics(d: dmod.LnaDesign, results) -> dict | None:
    """{pt: metrics} from one design's decks; None if any deck failed."""
    from zf.blocks.tile import bench as tile_bench
    if any(r is None for r in results):
        return None
    try:
        _, split = tile_bench.currents_rows(results)
    except ZfError:                  # an operating point off the bandgap's running state
        return None
    m: dict = {}
    for r, e in zip(results, split):
        pt = (r.deck.meta["corner"], r.deck.meta["temp"], r.deck.meta["vdd"])
        m[pt] = {**sparams.metrics(sparams.parse(r), d.bands_ghz, d.band_edges_ghz), "idd": e["lna"],
                 "idd_tile": e["tile"]}
    return m


def evaluate(designs: list[dmod.LnaDesign], group="lna_tune", prof=None) -> list:
    """Metrics ({pt: metrics}, or None where a deck failed) of several designs at every tune point, each
    inside the tile, all decks in one parallel batch."""
    prof = prof or profmod.load()
    decks, spans = [], []
    for i, d in enumerate(designs):
        ds = _decks(d, f"d{i}", prof)
        spans.append((len(decks), len(ds)))
        decks += ds
    res = run_many(decks, group=group, quiet=True, tolerant=True)
    return [_metrics(d, res[a:a + n]) for d, (a, n) in zip(designs, spans)]


def spec_limits() -> dict:
    return {r["id"]: r["limit"] for r in specmod.rows()}


def residuals(m: dict | None, lim: dict) -> np.ndarray | None:
    """One-sided residuals (zero when a target is met)."""
    if m is None:
        return None
    r = []
    for pt, e in sorted(m.items()):
        for b in ("b1", "b2"):
            r.append(2.0 * max(0.0, e[f"s11_{b}"] - S11_TARGET_DB))
            r.append(1.5 * max(0.0, lim[f"s21_{b}"] + S21_MARGIN_DB - e[f"s21_{b}"]))
            r.append(2.0 * max(0.0, e[f"nf_{b}"] - (lim[f"nf_{b}"] - NF_MARGIN_DB)))
            r.append(2.0 * max(0.0, e[f"s22_{b}"] - (lim[f"buf_s22_{b}"] - S22_MARGIN_DB)))
        # the currents are hard rows: 20 per mA over
        r.append(2e4 * max(0.0, e["idd"] - (lim["lna_idd"] - IDD_MARGIN_A)))
        r.append(2e4 * max(0.0, e["idd_tile"] - (lim["tile_idd"] - IDD_MARGIN_A)))
        # unconditional stability 0.1-20 GHz (mu > 1), a hard row: 4 per 0.01 short
        r.append(400.0 * max(0.0, lim["lna_mu_min"] + MU_MARGIN - e["mu_min"]))
    tt = m[TYPICAL]
    r.append(0.25 * (tt["nf_b1"] + tt["nf_b2"]))      # and always a little lower NF
    return np.array(r)


def summary(m: dict) -> str:
    """Worst figures over the tune points."""
    es = list(m.values())
    w = lambda key, f=min: f(e[key] for e in es if key in e)  # noqa: E731
    return (f"S11 {w('s11_b1', max):6.2f}/{w('s11_b2', max):6.2f}  S21 {w('s21_b1'):5.2f}/{w('s21_b2'):5.2f}  "
            f"NF {w('nf_b1', max):4.2f}/{w('nf_b2', max):4.2f}  S22 {w('s22_b1', max):6.2f}/{w('s22_b2', max):6.2f}  "
            f"I {w('idd', max)*1e3:.2f}/{w('idd_tile', max)*1e3:.2f} mA  mu {w('mu_min'):.3f}")


def refamily(d: dmod.LnaDesign, verbose=True) -> tuple[dmod.LnaDesign, list]:
    """Spirals whose din knob sits on a bound want an inductance their family (turns, width, space)
    cannot draw inside its square: re-pick the family (zf.hand.spiral.solve, drawable only) for 15 %
    more or less L than the bound gives. Returns the design and the spirals changed."""
    from zf.hand import spiral
    from zf.layout.spiral import fits
    d = d.copy()
    f1, f2 = (b * 1e9 for b in d.bands_ghz)
    changed = []
    for k in (kn for kn in knobs(d) if kn.name.endswith(".din")):
        name = k.name.split(".")[0]
        v = k.get(d)
        side = 1.15 if v >= k.hi * 0.999 else (1 / 1.15 if v <= k.lo * 1.001 else None)
        if side is None:
            continue
        L = spiral.wheeler_L(getattr(d, name).geometry()) * side
        srf = 2 * f2 if name in ("lg", "lp", "ls") else 2.2 * f2
        try:
            g = spiral.solve(L, f1, DOUT_MAX_UM[name], srf_min=srf, drawable=fits).geom
        except ZfError:     # no drawable family holds that inductance: this spiral keeps its family
            continue
        old = getattr(d, name)
        if (g.turns, g.width_um, g.space_um) != (old.turns, old.width_um, old.space_um):
            setattr(d, name, dmod.Spiral.of(g))
            changed.append(f"{name}: n={old.turns} w={old.width_um:g} -> n={g.turns} w={g.width_um:g} "
                           f"({L*1e9:.2f} nH)")
    if verbose and changed:
        print("  new spiral families: " + "; ".join(changed), flush=True)
    return d, changed


WIRING_RAMP = (0.25, 0.5, 0.75, 1.0)
RAMP_ABOVE_COST = 100.0


def tune(d: dmod.LnaDesign, iters=20, group="lna_tune", verbose=True, checkpoint=None, rounds=3,
         prof=None) -> dmod.LnaDesign:
    """Levenberg-Marquardt rounds; between rounds a spiral whose din sits on a bound moves to the
    drawable family that holds the inductance it asks for (refamily), and the better design is kept.

    When the design carries layout wiring capacitors and does not yet meet its targets with them,
    they are brought in by continuation (WIRING_RAMP: a quarter, half, ... of each capacitor, a few
    LM steps each): the full ~1 pF at once detunes both matches so far that LM from the schematic
    optimum stalls."""
    from zf.errors import ZfError
    ramp = (1.0,)
    if (d.notes or {}).get("wiring_c") or (d.notes or {}).get("wiring_rl"):
        r0 = residuals(evaluate([d], group, prof)[0], spec_limits())
        if r0 is None or float(r0 @ r0) > RAMP_ABOVE_COST:   # far from its targets with the wiring: ramp it in
            ramp = WIRING_RAMP
    for k in ramp[:-1]:
        d = d.copy()
        d.notes = {**d.notes, "wiring_scale": k}
        if verbose:
            print(f"  wiring parasitics at {k:.0%}", flush=True)
        d, _ = _tune_lm(d, max(4, iters // 2), group, verbose, None, prof)
        dn, changed = refamily(d, verbose)
        if changed and evaluate([dn], group, prof)[0] is not None:
            d = dn
    d = d.copy()
    d.notes = {k: v for k, v in d.notes.items() if k != "wiring_scale"}
    best_d, best_c = d, math.inf
    for rnd in range(rounds):
        try:
            dd, c = _tune_lm(d, iters, group, verbose, checkpoint, prof)
        except ZfError as e:
            if rnd == 0:              # no round ran: there is no tuned design to return
                raise
            # a new spiral family (refamily, after round rnd-1) that does not simulate: keep the best so far
            if verbose:
                print(f"  round {rnd}: {e}; the best design of the rounds before is kept", flush=True)
            break
        if c < best_c:
            best_d, best_c = dd, c
        d, changed = refamily(dd, verbose)
        if not changed or best_c < 1e-6:
            break
    return best_d


def _tune_lm(d: dmod.LnaDesign, iters=20, group="lna_tune", verbose=True, checkpoint=None, prof=None):
    """Levenberg-Marquardt with a forward-difference Jacobian; every batch runs on all cores.
    Returns (design, cost)."""
    from zf.errors import ZfError
    lim = spec_limits()
    ks = knobs(d)
    x = clip(pack(d, ks), ks)
    h = 0.03
    lam = 1.0
    t0 = time.time()
    m0 = evaluate([unpack(x, d, ks)], group, prof)[0]
    r = residuals(m0, lim)
    if r is None:
        raise ZfError("zf tune lna: the starting design does not simulate (see build/runs/lna_tune)")
    best = (float(r @ r), x.copy(), m0)
    if verbose:
        print(f"  [start] cost {best[0]:8.3f}  {summary(m0)}", flush=True)
    for it in range(iters):
        xs = [clip(x + h * np.eye(len(x))[i], ks) for i in range(len(x))]
        ms = evaluate([unpack(xx, d, ks) for xx in xs], group, prof)
        J = np.zeros((len(r), len(x)))
        for i, mm in enumerate(ms):
            ri = residuals(mm, lim)
            dx = xs[i][i] - x[i]
            J[:, i] = 0 if (ri is None or abs(dx) < 1e-9) else (ri - r) / dx
        lams = [lam * f for f in (0.03, 0.3, 3.0)]
        cands = []
        for lm in lams:
            A = J.T @ J + lm * np.diag(np.diag(J.T @ J) + 1e-6)
            step = np.clip(-np.linalg.solve(A, J.T @ r), -0.25, 0.25)
            cands.append(clip(x + step, ks))
        mc = evaluate([unpack(xx, d, ks) for xx in cands], group, prof)
        scored = []
        for lm, xx, mm in zip(lams, cands, mc):
            rr = residuals(mm, lim)
            if rr is not None:
                scored.append((float(rr @ rr), lm, xx, rr, mm))
        c = math.inf
        if scored:
            c, lm, xx, rr, mm = min(scored, key=lambda s: s[0])
        if c < best[0]:
            x, r, lam = xx, rr, lm
            best = (c, x.copy(), mm)
        else:
            lam *= 10
            if lam > 1e4:
                break
        if checkpoint:
            unpack(best[1], d, ks).save(checkpoint)
        if verbose:
            print(f"  [it {it:2d} {time.time()-t0:5.0f}s] cost {best[0]:8.3f}  {summary(best[2])}", flush=True)
    outd = unpack(best[1], d, ks)
    outd.notes = dict(outd.notes)
    wired = [w for k, w in (("wiring_c", "extracted wiring capacitors"), ("wiring_rl", "route R and L"))
             if outd.notes.get(k)]
    outd.notes.update(source="zf.blocks.lna.tune: Levenberg-Marquardt in ngspice inside the tile (the buffer "
                             "and the real bias chain) at the worst PVT points (TUNE_POINTS), with the kit's "
                             "metal TC in the spirals and routes and mu >= 1 from 0.1 to 20 GHz"
                             + (", with the layout's " + " and ".join(wired) if wired else ""),
                      tuned_cost=round(best[0], 4))
    return outd, best[0]


# ------------------------------------------------------------------ bias references
def op_deck(d: dmod.LnaDesign, name: str, corner="tt", temp=27.0, vdd=1.2) -> Deck:
    from zf import kit
    p1, p3 = kit.op_param("X1.XM1", kit.NMOS, "ids"), kit.op_param("X1.XM3", kit.NMOS, "ids")
    lines = [f"* {name}", *sparams.lib_lines(corner),
             *sparams.bench_lines(netlist.bench_block(d), vdd, netlist.bench_sources(d), netlist.bench_call(),
                                  netlist.nodesets("X1", vdd)),
             ".control", f"option temp={temp}", "op", out("i1", p1), out("i3", p3),
             out("idd", "-i(vdd)"), ".endc", ".end"]
    return Deck(name, "\n".join(lines) + "\n", expect=("i1", "i3", "idd"))


def record_currents(d: dmod.LnaDesign, group="lna_tune") -> dmod.LnaDesign:
    """Write M1's and M3's typical drain currents into the design notes (what the references give)."""
    v = run_deck(op_deck(d, "bias_rec"), group=group).values
    d = d.copy()
    d.notes = {**d.notes, "m1_current_a": float(f"{v['i1']:.4g}"), "m3_current_a": float(f"{v['i3']:.4g}"),
               "i_shares": [round(v["i1"] / d.lna_current_a, 4), round(v["i3"] / d.lna_current_a, 4)]}
    return d


def redraw_spirals(d: dmod.LnaDesign) -> dmod.LnaDesign:
    """Re-pick each spiral's turns/width/space at its present inductance among the geometries the
    layout can draw (a design tuned before the drawable bound existed), keeping L."""
    from zf.hand import spiral
    from zf.layout.spiral import fits
    d = d.copy()
    f1, f2 = (b * 1e9 for b in d.bands_ghz)
    for k in dmod.SPIRAL_NAMES:
        g = getattr(d, k).geometry()
        if fits(g):
            continue
        L = spiral.wheeler_L(g)
        srf = 2 * f2 if k in ("lg", "lp", "ls") else 2.2 * f2
        setattr(d, k, dmod.Spiral.of(spiral.solve(L, f1, DOUT_MAX_UM[k], srf_min=srf, drawable=fits).geom))
    return d


def run(chip=None, start=None, iters=20, write=True, fresh=False, wiring=None) -> dmod.LnaDesign:
    """wiring: a wiring_c.json from `zf signoff lna` (build/lna/wiring_c.json) to tune against; the
    route R/L estimate written beside it (wiring_rl.json) is taken in too."""
    import json
    from pathlib import Path
    from zf.errors import ZfError
    prof = profmod.load(chip)
    d = start or (dmod.starting_design(prof) if fresh else dmod.for_profile(prof))
    d = redraw_spirals(d)
    if wiring:
        p = Path(wiring)
        if not p.exists():
            raise ZfError(f"--wiring {p}: no such file; run `zf signoff lna --no-rebench` first "
                          f"(it writes build/lna/wiring_c.json)")
        d.notes = {**d.notes, "wiring_c": json.loads(p.read_text())["wiring_c"],
                   "wiring_c_from": f"zf signoff lna, {time.strftime('%Y-%m-%d')}"}
        prl = p.with_name("wiring_rl.json")      # the routes' series R and L, written beside it
        if prl.exists():
            d.notes = {**d.notes, "wiring_rl": json.loads(prl.read_text())["wiring_rl"],
                       "wiring_rl_from": f"zf signoff lna (zf.hand.route), {time.strftime('%Y-%m-%d')}"}
    path = dmod.design_path(prof.name)
    d = tune(d, iters=iters, checkpoint=path if write else None, prof=prof)
    d = record_currents(d)
    if write:
        d.save(path)
    return d
