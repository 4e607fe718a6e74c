"""`zf size lna`: fit the noise model, pick M1's width, size the input spirals, check with ngspice.

Steps
1. W sweep of sg13_lv_nmos at the LNA current (ngspice op points) and the drain
   noise gamma/alpha at the bias (ngspice .noise).
2. Hand input match at a first W (the mean of the two Wopt without loss), then
   the spirals for it (our solver), giving Rg/Rs per band; refit b1, b2, Wopt.
3. Chosen W: the width that maximises the smaller of the two NF margins to our
   spec limits (both bands must hold; the lower band also carries the larger
   gain requirement, so ties go to the wider device), on a 10 um grid.
4. ngspice .noise of the inductively degenerated stage built from the very
   spirals (our model) and the hand match, at the chosen W and along the W
   sweep: printed beside the model.
"""
from __future__ import annotations

import json
import math
from dataclasses import asdict

import numpy as np

from zf import RESULTS, kit
from zf.bench.runner import Deck, out, run_many
from zf.errors import ZfError
from zf.hand import match, noise, spiral
from zf.signoff import spec as specmod

W_SWEEP_UM = [40, 50, 60, 70, 80, 100, 120, 140, 160, 180, 200, 220, 240, 280, 320, 400]
W_CHOICE_MIN_UM = 60
SPIRAL_DOUT_MAX_UM = 300.0   # one spiral in a 300 um square: four fit the 1.0 x 0.9 mm tile with the rest


def spirals_for(net: match.InputNet, f1: float, f2: float) -> dict:
    """Spirals for Lg (series), Lp (tank) and Ls (source), each at its highest-Q geometry that the
    layout can draw (zf.layout.spiral.fits)."""
    from zf.layout.spiral import fits
    out = {}
    for name, L in (("Lg", net.Lg), ("Lp", net.Lp), ("Ls", net.Ls)):
        out[name] = spiral.solve(L, f1, SPIRAL_DOUT_MAX_UM, srf_min=2 * f2, drawable=fits)
    return out


def series_loss(net: match.InputNet, sp: dict, f: float) -> float:
    """Series resistance the input loop adds at f: Lg + Ls spirals and the Lp||Cp tank's real part."""
    w = 2 * math.pi * f
    zlp = complex(sp["Lp"].z_series(f))
    ztank = zlp / (1 + 1j * w * net.Cp * zlp)
    return float(np.real(sp["Lg"].z_series(f)) + np.real(sp["Ls"].z_series(f)) + ztank.real)


def stage_deck(name: str, w_um: float, op: noise.OpPoint, net: match.InputNet, sp: dict, f0: float) -> Deck:
    """Inductively degenerated M1 with the hand match; drain held by a noiseless 1-ohm load (ideal cascode)."""
    ncap = kit.CMIM
    side = math.sqrt(net.Cp / kit.mim_cap_per_um2())
    lines = [f"* degenerated stage W={w_um}u at {f0/1e9:g} GHz", *kit.Corner("tt").lib_lines(("mos", "cap")),
             *[sp[k].subckt(f"sp_{k}") for k in ("Lg", "Lp", "Ls")],
             f"Vs in 0 dc {op.vgs:.6f} ac 1", "Rs in a 50",
             "XLg a b 0 sp_Lg", "XLp b g 0 sp_Lp", f"XCp b g {ncap} w={side:.3f}u l={side:.3f}u",
             f"XM1 d g s 0 {kit.NMOS} w={w_um}u l={noise.L_UM}u ng={noise._fingers(w_um)}",
             "XLs s 0 0 sp_Ls", f"Vd vdd 0 {noise.VDS_M1}", "Rl vdd d 1 noisy=0",
             ".control", "option temp=16.85",
             f"noise v(d) Vs lin 2 {f0} {f0 * 1.0001}", "setplot noise1",
             "let f = inoise_spectrum[0]^2 / (4 * 1.380649e-23 * 290 * 50)",
             out("fnoise", "f"),
             f"ac lin 2 {f0} {f0 * 1.0001}",
             "let zin = v(a) / ((v(in) - v(a)) / 50)", "let g = (zin - 50) / (zin + 50)",
             "let s11 = mean(db(g))", out("s11", "s11"), ".endc", ".end"]
    return Deck(name, "\n".join(lines) + "\n",
                expect=("fnoise", "s11"), meta={"w_um": w_um, "f0": f0})


def design_at(op: noise.OpPoint, f1: float, f2: float):
    """Best input network for M1 at this op point: over the Lt margins, the one with the best worst-band NF."""
    best = None
    for lt in match.LT_MARGINS:
        try:
            net = match.design(op.gm, op.cgg, f1, f2, lt)
            sp = spirals_for(net, f1, f2)
            r_loss = 0.5 * (series_loss(net, sp, f1) + series_loss(net, sp, f2))
            net = match.design(op.gm, op.cgg, f1, f2, lt, r_loss)
            sp = spirals_for(net, f1, f2)
        except ZfError:
            continue
        rg = [(series_loss(net, sp, f) + noise.poly_gate_r(op.w_um)) / match.RS for f in (f1, f2)]
        cand = (lt, net, sp, rg)
        if best is None or max(rg) < max(best[3]):
            best = cand
    if best is None:
        raise ZfError(f"no input network matches both bands at W={op.w_um:g} um")
    return best


def run(bands_ghz, ids: float, out_dir=RESULTS, plot=True) -> dict:
    kit.require_tools(("ngspice",))
    f1, f2 = (b * 1e9 for b in bands_ghz)
    ops = noise.sweep_ops(ids, W_SWEEP_UM)
    mid = min(ops, key=lambda o: abs(o.w_um - 100))
    gamma_a = noise.gamma_over_alpha(mid)

    # b1, b2 and Wopt do not depend on the (W-independent) Rg/Rs term: fit them lossless.
    fits_bare = [noise.fit(ops, f, gamma_a, 0.0) for f in (f1, f2)]
    limits = specmod.nf_limits(bands_ghz)
    # Each candidate W gets its own input network and spirals, hence its own Rg/Rs.
    table, undrawable = [], []
    for op in ops:
        if op.w_um < W_CHOICE_MIN_UM:
            continue
        try:
            lt, net, sp, rg = design_at(op, f1, f2)
        except ZfError:           # the spirals this width needs are larger than the layout can draw
            undrawable.append(op.w_um)
            continue
        nf = [float(noise.fit(ops, f, gamma_a, r).nf_db(op.w_um)) for f, r in zip((f1, f2), rg)]
        table.append({"w_um": op.w_um, "lt_margin": lt, "rg_over_rs": rg, "nf_model_db": nf,
                      "margin_db": min(limits[0] - nf[0], limits[1] - nf[1]), "_net": net, "_sp": sp, "_op": op})
    if not table:
        raise ZfError(f"no M1 width from {W_CHOICE_MIN_UM} um up can be matched in both bands with spirals the "
                      f"layout can draw (inside {SPIRAL_DOUT_MAX_UM:g} um): bands {list(bands_ghz)} GHz need "
                      f"other band centres or a larger spiral square")
    best = max(t["margin_db"] for t in table)
    pick = [t for t in table if t["margin_db"] >= best - 0.05][-1]   # widest within 0.05 dB of the best
    chosen = pick["w_um"]
    rg = pick["rg_over_rs"]
    fits = [noise.fit(ops, f, gamma_a, r) for f, r in zip((f1, f2), rg)]
    lo, hi = sorted(f.wopt_um for f in fits)
    where = ("between the two Wopt" if lo <= chosen <= hi else
             "above both Wopt: a wider M1 has a larger Cgs, so the gate spirals that resonate it are smaller and "
             "lose less, and that loss term (Rg/Rs, absent from Wopt) outweighs the rise of the W^3/2 term"
             if chosen > hi else "below both Wopt")
    reason = (f"W={chosen:g} um gives the largest worst-band NF margin to our limits ({limits[0]} dB at "
              f"{bands_ghz[0]} GHz, {limits[1]} dB at {bands_ghz[1]} GHz) once each width carries its own input "
              f"spirals and their loss; it lies {where} (Wopt1={fits[0].wopt_um:.0f} um, "
              f"Wopt2={fits[1].wopt_um:.0f} um). Among widths within 0.05 dB of the best margin the widest is "
              "taken for its larger gm (gain in the lower band).")

    # ngspice: the degenerated stage with the hand match and our spirals, at every candidate W
    decks = []
    for t in table:
        for f in (f1, f2):
            decks.append(stage_deck(f"stage_w{t['w_um']:g}_f{f/1e9:g}", t["w_um"], t["_op"], t["_net"], t["_sp"], f))
    res = run_many(decks, group="hand_stage", label="ngspice NF check")
    sim, s11 = {}, {}
    for r in res:
        sim.setdefault(r.deck.meta["w_um"], {})[r.deck.meta["f0"]] = 10 * math.log10(r.values["fnoise"])
        s11.setdefault(r.deck.meta["w_um"], {})[r.deck.meta["f0"]] = r.values["s11"]

    net_c, sp_c, op_c = pick["_net"], pick["_sp"], pick["_op"]
    out = {
        "bands_ghz": list(bands_ghz), "ids_a": ids,
        "b1": [f.b1 for f in fits], "b2": [f.b2 for f in fits],
        "wopt_um": [f.wopt_um for f in fits], "chosen_w_um": chosen, "reason": reason,
        "w_without_drawable_match_um": undrawable,
        "gamma_over_alpha": gamma_a, "alpha": noise.ALPHA, "delta_over_gamma": noise.DELTA_OVER_GAMMA,
        "rs_ohm": match.RS, "leff_um": noise.L_UM, "vds_v": noise.VDS_M1, "finger_w_um": noise.FINGER_W_UM,
        "rg_over_rs": rg, "poly_gate_r_ohm": noise.poly_gate_r(chosen),
        "fit_rms_err_db": [f.rms_err_db for f in fits_bare],
        "nf_model_db": pick["nf_model_db"],
        "nf_ngspice_db": [sim[chosen][f1], sim[chosen][f2]],
        "s11_ngspice_db": [s11[chosen][f1], s11[chosen][f2]],
        "nf_limits_db": list(limits),
        "op_chosen": asdict(op_c),
        "input_net": {"Ls_nH": net_c.Ls * 1e9, "Lg_nH": net_c.Lg * 1e9, "Lp_nH": net_c.Lp * 1e9,
                      "Cp_pF": net_c.Cp * 1e12, "C_fF": net_c.C * 1e15, "f_tank_ghz": net_c.f_tank / 1e9,
                      "lt_margin": pick["lt_margin"]},
        "spirals": {k: spiral.report(m, [f1, f2]) for k, m in sp_c.items()},
        "candidates": [{"w_um": t["w_um"], "lt_margin": t["lt_margin"], "rg_over_rs": t["rg_over_rs"],
                        "nf_model_db": t["nf_model_db"], "nf_ngspice_db": [sim[t["w_um"]][f1], sim[t["w_um"]][f2]],
                        "s11_ngspice_db": [s11[t["w_um"]][f1], s11[t["w_um"]][f2]]}
                       for t in table],
        "w_sweep_ops": [asdict(o) for o in ops],
    }
    out_dir.mkdir(parents=True, exist_ok=True)
    (out_dir / "lna_size.json").write_text(json.dumps(out, indent=1))
    if plot:
        _plot(out, fits, out_dir / "lna_size_nf_vs_w.png")
    return out


def _plot(out, fits, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    w = np.linspace(20, 420, 400)
    fig, ax = plt.subplots(1, 2, figsize=(11, 4.2))
    for k, (fit, band) in enumerate(zip(fits, out["bands_ghz"])):
        a = ax[k]
        a.plot(w, fit.nf_db(w), label="eq. 13, Rg/Rs of the chosen W")
        a.axvline(fit.wopt_um, ls="--", color="C1", label=f"Wopt = {fit.wopt_um:.0f} um")
        a.axvline(out["chosen_w_um"], ls=":", color="C2", label=f"chosen W = {out['chosen_w_um']:g} um")
        sw = out["candidates"]
        a.plot([s["w_um"] for s in sw], [s["nf_model_db"][k] for s in sw], "C0o", mfc="none",
               label="model, each W with its own spirals")
        a.plot([s["w_um"] for s in sw], [s["nf_ngspice_db"][k] for s in sw], "ks", label="ngspice .noise (hand match)")
        a.axhline(out["nf_limits_db"][k], color="r", lw=0.8, label=f"NF limit {out['nf_limits_db'][k]} dB")
        a.set_title(f"NF vs W at {band} GHz, Ids = {out['ids_a']*1e3:g} mA")
        a.set_xlabel("W (um)")
        a.set_ylabel("NF (dB)")
        a.grid(alpha=0.3)
        a.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)


def print_summary(out: dict) -> None:
    b = out["bands_ghz"]
    print(f"M1 noise fit at Ids = {out['ids_a']*1e3:g} mA, Vds = {out['vds_v']} V, L = {out['leff_um']} um, "
          f"Rs = {out['rs_ohm']:g} ohm, gamma/alpha = {out['gamma_over_alpha']:.3f} (ngspice), alpha = {out['alpha']}, "
          f"delta = {out['delta_over_gamma']:g} gamma")
    for k in range(2):
        print(f"  {b[k]:>5} GHz: b1 = {out['b1'][k]:.4e}  b2 = {out['b2'][k]:.4e}  Wopt = {out['wopt_um'][k]:6.1f} um"
              f"  Rg/Rs = {out['rg_over_rs'][k]:.3f}  fit rms {out['fit_rms_err_db'][k]:.3f} dB")
    print(f"chosen W = {out['chosen_w_um']:g} um: {out['reason']}")
    for k in range(2):
        print(f"  NF at {b[k]} GHz, W = {out['chosen_w_um']:g} um: model {out['nf_model_db'][k]:.2f} dB,"
              f" ngspice {out['nf_ngspice_db'][k]:.2f} dB (limit {out['nf_limits_db'][k]} dB);"
              f" ngspice S11 of the hand match {out['s11_ngspice_db'][k]:.1f} dB")
    print("  model vs ngspice along W (NF dB at band 1 / band 2; ngspice S11 dB shows how well the hand match lands):")
    for c in out["candidates"]:
        print(f"    W={c['w_um']:>4g} um  model {c['nf_model_db'][0]:5.2f} / {c['nf_model_db'][1]:5.2f}"
              f"   ngspice {c['nf_ngspice_db'][0]:5.2f} / {c['nf_ngspice_db'][1]:5.2f}"
              f"   S11 {c['s11_ngspice_db'][0]:6.1f} / {c['s11_ngspice_db'][1]:6.1f}")
    n = out["input_net"]
    print(f"input match: Ls {n['Ls_nH']:.3f} nH, Lg {n['Lg_nH']:.3f} nH, Lp {n['Lp_nH']:.3f} nH || Cp {n['Cp_pF']:.3f} pF"
          f" (tank {n['f_tank_ghz']:.2f} GHz), C = {n['C_fF']:.0f} fF")
    for k, s in out["spirals"].items():
        print(f"  {k}: {s['shape']} n={s['turns']} w={s['width_um']} s={s['space_um']} din={s['din_um']} um"
              f" dout={s['dout_um']} um, L={s['L_nH']:.3f} nH, Q({b[0]})={s['points'][0]['Q']:.1f},"
              f" Q({b[1]})={s['points'][1]['Q']:.1f}, SRF={s['srf_ghz']:.1f} GHz")
