"""`zf bench lna`: S-parameters, NF, stability, two-tone IIP3, P1dB of the LNA over PVT, between 50 ohm ports.

Characterisation: it gates nothing. The LNA's rows hold at the tile's pins (spec.yaml `bench: tile`,
`zf bench tile`), where its output network works into the buffer's gate, not into 50 ohm; here the
same figures of the LNA alone are printed against the limits for comparison (`zf check lna`).

Every deck of the run goes to ngspice in one parallel batch (zf.bench.runner.run_many):
per PVT point one `sp` deck (0.1-20 GHz, 25 MHz grid, with noise) and four
two-tone transients (2 bands x 2 input levels); at typical also a single-tone
level sweep for the input P1dB and a `.noise` run for the noise contributions (at the
typical point's own temperature, source at 290 K; the NF printed beside the split is
the sp bench's, the split's own F is kept as its cross-check).

Writes
  build/results/<name>.json         rows for `zf check` (spec row ids)
  build/results/<name>_detail.json  everything else (S22, K, NFmin, IIP3 slope, P1dB, noise split)
  build/lna/<name>_<pvt>.s2p        Touchstone per PVT point
  build/results/<name>_{s11,s21,nf}.png  with the spec masks
"""
from __future__ import annotations

import json
import time

import numpy as np

from zf import BUILD, RESULTS
from zf.bench import fanout, sparams, twotone
from zf.bench.runner import run_many
from zf.blocks.lna import netlist, sim
from zf.blocks.lna.design import LnaDesign
from zf.signoff import spec as specmod

P1DB_LEVELS_DBM = (-35.0, -25.0, -20.0, -17.0, -14.0, -11.0, -8.0, -5.0, -2.0)
# The noise split's own F and the sp bench's NF are one figure from two analyses of the same
# circuit at the same temperature: they agree within this (dB) or the split is not of the benched point.
NF_AGREE_DB = 0.05


def _tt_bench_lines(d: LnaDesign, vdd: float) -> list[str]:
    return [netlist.bench_block(d).rstrip(), f"Vdd vdd 0 {vdd}", *netlist.bench_sources(d), netlist.bench_call(),
            netlist.nodesets("X1", vdd)]


def decks_for(d: LnaDesign, pts, with_iip3=True, with_p1db=True, at=None) -> list:
    """at: {point: the design with the bias chain's reference currents there} (sim.on_chain); the design's
    own (ideal) references where it is None."""
    decks = []
    for p in pts:
        c, t, v = p
        tg = fanout.tag(p)
        dp = at[p] if at is not None else d
        decks.append(sim.sp_deck(dp, f"sp_{tg}", c, t, v, meta={"kind": "sp", "pt": p}))
        if with_iip3:
            for bi, fc in enumerate(d.bands_ghz):
                f1, f2 = twotone.tones(fc * 1e9)
                for lv in twotone.iip3_levels(bi):
                    decks.append(twotone.tran_deck(f"iip3_b{bi+1}_{lv:g}_{tg}".replace("-", "m"),
                                                   sparams.lib_lines(c), _tt_bench_lines(dp, v), t, (f1, f2), lv,
                                                   3 * f2, meta={"kind": "iip3", "pt": p, "band": bi, "lv": lv}))
        if with_p1db and p == fanout.TYPICAL:
            f0 = dp.bands_ghz[0] * 1e9
            f0 = round(f0 / twotone.DF) * twotone.DF
            for lv in P1DB_LEVELS_DBM:
                decks.append(twotone.tran_deck(f"p1db_{lv:g}_{tg}".replace("-", "m"), sparams.lib_lines(c),
                                               _tt_bench_lines(dp, v), t, (f0,), lv, 3 * f0,
                                               meta={"kind": "p1db", "pt": p, "lv": lv}, per_period=8))
    return decks


def run(d: LnaDesign, pts, name="lna", group="lna", with_iip3=True, with_p1db=True, plots=True,
        noise=True, quiet=False, prof=None) -> dict:
    """The LNA's reference pins carry, at each point, the currents the tile's bias chain delivers there
    (sim.on_chain): its rows hold with the real bias chain, not with ideal references."""
    t0 = time.time()
    pts = [(c, float(t), float(v)) for c, t, v in pts]
    at = sim.on_chain(d, pts, prof)
    decks = decks_for(d, pts, with_iip3, with_p1db, at)
    res = run_many(decks, group=group, label=f"bench {name}", quiet=quiet)
    by_pt: dict = {p: {"iip3": {0: {}, 1: {}}, "p1db": []} for p in pts}
    for r in res:
        m = r.deck.meta
        e = by_pt[m["pt"]]
        if m["kind"] == "sp":
            e["sp"] = sparams.parse(r)
            e["idd"] = sim.idd_total(r)
            e["supply"] = r.values["idd"]
        elif m["kind"] == "iip3":
            e["iip3"][m["band"]][m["lv"]] = r
        else:
            e["p1db"].append(r)
    rows, detail = [], {"design": d.to_dict(), "points": []}
    (BUILD / "lna").mkdir(parents=True, exist_ok=True)
    for p in pts:
        e = by_pt[p]
        mt = sparams.metrics(e["sp"], d.bands_ghz, d.band_edges_ghz)
        c, t, v = p
        pd = {"corner": c, "temp": t, "vdd": v, "idd": e["idd"], "supply_only": e["supply"],
              "refs": netlist.ref_currents(at[p]), **mt}
        if with_iip3:
            for bi in (0, 1):
                lv = e["iip3"][bi]
                r2 = twotone.iip3_two_levels(*(lv[x] for x in twotone.iip3_levels(bi)))
                pd[f"iip3_b{bi+1}"] = r2["iip3"]
                pd[f"iip3_b{bi+1}_hi"] = r2["iip3_hi"]
                pd[f"iip3_b{bi+1}_slope"] = r2["slope_im3"]
                pd[f"iip3_b{bi+1}_gain_tran"] = r2["gain_db"]
        if e["p1db"]:
            pp = twotone.p1db(e["p1db"])
            pd["ip1db_b1"] = pp["ip1db"]
            pd["p1db_curve"] = pp["curve"]
        detail["points"].append(pd)
        ts = BUILD / "lna" / f"{name}_{fanout.tag(p)}.s2p"
        sparams.write_touchstone(e["sp"], ts, f"{name} {c} {t:g} C {v:g} V, zf bench lna")
        row = lambda param, val, unit: rows.append(  # noqa: E731
            {"param": param, "corner": c, "temp": t, "vdd": v, "value": float(val), "unit": unit})
        row("lna_idd", e["idd"], "A")
        row("s21_b1", mt["s21_b1"], "dB")
        row("s21_b2", mt["s21_b2"], "dB")
        row("nf_b1", mt["nf_b1"], "dB")
        row("nf_b2", mt["nf_b2"], "dB")
        row("s11_b1", mt["s11_b1"], "dB")
        row("s11_b2", mt["s11_b2"], "dB")
        row("s12", mt["s12"], "dB")
        if with_iip3:
            # the lower of the two levels' figures: where the IM3 slope is off 3:1 (an IM3
            # cancellation near a gm3 zero) the conservative one is held against the limit
            row("iip3_b1", min(pd["iip3_b1"], pd["iip3_b1_hi"]), "dBm")
        row("lna_mu_min", mt["mu_min"], "-")
    if noise and fanout.TYPICAL in pts:
        c, t, v = fanout.TYPICAL
        ns = sim.noise_split(at[fanout.TYPICAL], group=group, corner=c, temp=t, vdd=v)
        detail["noise_split"] = noise_summary(ns, d, by_pt[fanout.TYPICAL]["sp"])
    RESULTS.mkdir(parents=True, exist_ok=True)
    (RESULTS / f"{name}.json").write_text(json.dumps({"block": "lna", **fanout.stated(pts), "rows": rows}, indent=1))
    detail["seconds"] = time.time() - t0
    (RESULTS / f"{name}_detail.json").write_text(json.dumps(detail, indent=1, default=_js))
    if plots:
        plot(d, by_pt, name)
    return {"rows": rows, "detail": detail, "by_pt": by_pt}


def _js(o):
    if isinstance(o, (np.floating, np.integer)):
        return o.item()
    if isinstance(o, np.ndarray):
        return o.tolist()
    return str(o)


GROUPS = {"M1": ("m1",), "gate spirals Lg+Lp (+Cp)": ("lg", "lp", "cp", "cin"), "Ls": ("ls",),
          "cascode M2": ("m2",), "stage-1 load Ld1/Rd1": ("ld1", "rd1"), "stage 2 (M3, M4, Ld2, Rd2, Cc)":
          ("m3", "m4", "ld2", "rd2", "cc", "cout"), "bias (Rb, mirrors, cascode-gate stack)": ("rb1", "rb2", "mb1", "mb2", "mb1c", "mb2c", "cb1",
                                                        "cb2", "mbc", "mbx", "ccas", "rg4", "cg4"),
          "routes (series R of the layout)": ("bench:x1.rroute*",)}


def _members(ns_groups: dict, members: tuple) -> list:
    """Instance keys of a group; a member ending in * takes every key with that prefix."""
    out = []
    for m in members:
        out += [k for k in ns_groups if k.startswith(m[:-1])] if m.endswith("*") else [m]
    return out


def noise_summary(ns: dict, d: LnaDesign, sp: sparams.SP) -> dict:
    """The split's shares at its frequencies. nf_db is the sp bench's NF of the same point (`sp`, the
    figure of the table); nf_split_db the split's own F = total / source, and their difference."""
    src = ns["groups"]["source"]
    nf_bench = np.array([sp.at(sp.nf_db, f) for f in ns["f"]])
    nf_split = 10 * np.log10(ns["F"])
    out = {"f_ghz": [float(x) / 1e9 for x in ns["f"]], "nf_db": [float(x) for x in nf_bench],
           "nf_split_db": [float(x) for x in nf_split],
           "nf_split_minus_bench_db": [float(x) for x in nf_split - nf_bench],
           "by_instance": {k: [float(x) for x in v / src] for k, v in ns["groups"].items() if k != "source"},
           "groups": {}}
    added = ns["F"] - 1
    for g, members in GROUPS.items():
        val = sum((ns["groups"].get(k, 0 * src) for k in _members(ns["groups"], members)), 0 * src) / src
        out["groups"][g] = {"F_minus_1": [float(x) for x in val], "share_of_added": [float(x) for x in val / added]}
    seen = {k for ms in GROUPS.values() for k in _members(ns["groups"], ms)}
    rest = sum((v for k, v in ns["groups"].items() if k not in seen and k != "source"), 0 * src) / src
    out["groups"]["other"] = {"F_minus_1": [float(x) for x in rest], "share_of_added": [float(x) for x in rest / added]}
    return out


def plot(d: LnaDesign, by_pt: dict, name: str) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    lim = {r["id"]: r["limit"] for r in specmod.rows("lna")}
    edges = d.band_edges_ghz
    cfg = [("s11", "S11 (dB)", lambda s: s.db(0, 0), [(edges[0], lim["s11_b1"]), (edges[1], lim["s11_b2"])], "max"),
           ("s21", "S21 (dB)", lambda s: s.db(1, 0), [(edges[0], lim["s21_b1"]), (edges[1], lim["s21_b2"])], "min"),
           ("nf", "NF (dB, source at 290 K)", lambda s: s.nf_db, [(edges[0], lim["nf_b1"]), (edges[1], lim["nf_b2"])],
            "max")]
    for key, ylabel, fn, masks, kind in cfg:
        fig, ax = plt.subplots(figsize=(8, 4.5))
        for p, e in by_pt.items():
            s = e["sp"]
            typ = p == fanout.TYPICAL
            ax.plot(s.f / 1e9, fn(s), lw=1.8 if typ else 0.6, color="k" if typ else None, alpha=1 if typ else 0.6,
                    label=fanout.tag(p) if (typ or len(by_pt) <= 6) else None, zorder=3 if typ else 2)
        for (lo, hi), L in masks:
            ax.hlines(L, lo, hi, colors="r", lw=3, label=None)
            ax.axvspan(lo, hi, color="r", alpha=0.07)
        ax.plot([], [], "r", lw=3, label=f"spec ({'<=' if kind == 'max' else '>='} limit in band)")
        ax.set_xlabel("f (GHz)")
        ax.set_ylabel(ylabel)
        ax.set_xlim(0, 8 if key == "nf" else 10)
        if key == "nf":
            ax.set_ylim(0, 10)
        if key == "s11":
            ax.set_ylim(-30, 0)
        ax.grid(alpha=0.3)
        ax.set_title(f"LNA {ylabel.split()[0]}: {len(by_pt)} PVT point(s), typical bold")
        ax.legend(fontsize=7, ncol=2)
        fig.tight_layout()
        fig.savefig(RESULTS / f"{name}_{key}.png", dpi=90)
        plt.close(fig)


def print_summary(out: dict) -> None:
    pts = out["detail"]["points"]
    print(f"{'point':<18} {'I mA':>6} {'S21 b1/b2':>12} {'NF b1/b2':>11} {'S11 b1/b2':>13} {'S12':>6} "
          f"{'IIP3 b1/b2 (slope)':>24} {'mu min':>7} {'K min':>6}")
    for p in pts:
        iip = (f"{p['iip3_b1']:5.1f}/{p['iip3_b2']:5.1f} ({p['iip3_b1_slope']:.2f})" if "iip3_b1" in p else "-")
        print(f"{fanout.tag((p['corner'], p['temp'], p['vdd'])):<18} {p['idd']*1e3:6.2f} "
              f"{p['s21_b1']:5.1f}/{p['s21_b2']:5.1f} {p['nf_b1']:5.2f}/{p['nf_b2']:4.2f} "
              f"{p['s11_b1']:6.1f}/{p['s11_b2']:6.1f} {p['s12']:6.1f} {iip:>24} {p['mu_min']:7.3f} {p['k_min']:6.2f}")
    for p in pts:
        if "ip1db_b1" in p:
            print(f"input P1dB at {fanout.tag((p['corner'], p['temp'], p['vdd']))}, band 1: {p['ip1db_b1']:.1f} dBm")
    ns = out["detail"].get("noise_split")
    if ns:
        r2 = lambda xs: "/".join(f"{x:.2f}" for x in xs)  # noqa: E731
        print(f"noise split at typical (F-1 share of the added noise) at {r2(ns['f_ghz'])} GHz, "
              f"NF {r2(ns['nf_db'])} dB (the table's; the split's own F gives {r2(ns['nf_split_db'])} dB):")
        if max(abs(x) for x in ns["nf_split_minus_bench_db"]) > NF_AGREE_DB:
            print(f"  WARNING: the split's F is off the table's NF by more than {NF_AGREE_DB} dB: "
                  f"its shares are not of the benched point")
        for g, v in ns["groups"].items():
            print(f"  {g:<28} {v['share_of_added'][0]*100:5.1f} % / {v['share_of_added'][1]*100:5.1f} %")


# ------------------------------------------------------------------ command line
def cmd_bench(a) -> int:
    from zf import profile
    from zf.blocks.lna import design
    if a.block != "lna":
        from zf.errors import ZfError
        raise ZfError(f"zf bench: no bench for block '{a.block}' here")
    prof = profile.load(a.chip)
    d = design.for_profile(prof)
    pts = fanout.points(a.corner, a.temp, a.vdd, a.short)
    want = bench_rows(getattr(a, "rows", None))
    full = want is None
    out = run(d, pts, with_iip3=full or "iip3_b1" in want, with_p1db=full, noise=full, prof=prof)
    print_summary(out)
    print_worst()
    print(f"wrote {RESULTS / 'lna.json'}, {RESULTS / 'lna_detail.json'}, {BUILD / 'lna'}/*.s2p, "
          f"{RESULTS}/lna_{{s11,s21,nf}}.png ({out['detail']['seconds']:.0f} s)")
    print("characterisation between 50 ohm ports: the LNA's rows hold at the tile's pins (zf bench tile)")
    return 0


def bench_rows(rows: str | None) -> list[str] | None:
    """`--rows` of `zf bench lna`: the spec rows asked for (None: all, with the P1dB sweep and the noise
    split at typical, which are no rows). The S-parameter deck of each point runs whatever is asked (every
    row but iip3_b1 comes from it); iip3_b1 adds the two-tone decks."""
    if rows is None:
        return None
    return specmod.rows_arg(rows, [r["id"] for r in specmod.rows("lna")], "the LNA")


def cmd_tune(a) -> int:
    from zf.blocks.lna import tune
    d = tune.run(a.chip, iters=a.iters, fresh=a.fresh, wiring=a.wiring)
    from zf.blocks.lna.design import design_path
    print(f"wrote {design_path(d.chip)}")
    return 0


def add_cli(sub) -> None:
    from zf import args as zargs
    s = sub.add_parser("bench", help="run a block's benches over PVT (lna): results for zf check")
    s.add_argument("block", choices=["lna"])
    s.add_argument("--corner", help="comma list of the table's corners (tt,ss,ff,sf,fs; default all)")
    s.add_argument("--temp", help="comma list of the table's temperatures, C (-40,27,125; default all)")
    s.add_argument("--vdd", help="comma list of the table's supplies, V (1.08,1.2,1.32; default all)")
    s.add_argument("--short", action="store_true",
                   help="typical and each row's known worst point (spec.yaml `worst`), filtered by the lists above")
    s.add_argument("--rows", help="comma list of the block's spec rows to measure (default all). lna: the rows of "
                                  "the S-parameter deck run whatever is asked, iip3_b1 adds the two-tone; the P1dB "
                                  "sweep and the noise split run only without --rows. vref: vref_pm, vref, "
                                  "vref_tc, iref, psrr_1k, startup, vref_spread (with --mc)")
    s.add_argument("--chip", help="chip profile YAML (default chips/sensor_hub.yaml)")
    s.set_defaults(fn=cmd_bench)

    s = sub.add_parser("tune", help="tune the LNA's match, loads and bias at its worst PVT points in ngspice; "
                                       "writes the committed design YAML")
    s.add_argument("block", choices=["lna"])
    s.add_argument("--chip", help="chip profile YAML (default chips/sensor_hub.yaml)")
    s.add_argument("--iters", type=zargs.count(1), default=20, help="Levenberg-Marquardt iterations (each: one parallel "
                   "Jacobian over the tune points)")
    s.add_argument("--fresh", action="store_true", help="start from the hand design, not the committed one")
    s.add_argument("--wiring", help="tune against the layout's extracted wiring capacitors as well "
                   "(build/lna/wiring_c.json, written by `zf signoff lna`)")
    s.set_defaults(fn=cmd_tune)


def worst_table(name: str = "lna") -> list[dict]:
    """Per LNA row: the worst value over the run's points, where, and the margin (markdown-ready)."""
    rows = json.loads((RESULTS / f"{name}.json").read_text())["rows"]
    return [dict(w, where=fanout.tag((w["corner"], w["temp"], w["vdd"])))
            for w in specmod.worst_entries(rows, specmod.rows("lna"))]


def print_worst(name: str = "lna") -> None:
    print("| row | limit | worst | where | margin | points |\n|---|---|---|---|---|---|")
    for w in worst_table(name):
        v = f"{w['worst']*1e3:.3f} mA" if w["unit"] == "A" else f"{w['worst']:.2f} {w['unit']}"
        mg = f"{w['margin']*1e3:+.3f} mA" if w["unit"] == "A" else f"{w['margin']:+.2f}"
        print(f"| {w['param']} | {w['limit']} {w['unit']} | {v} | {w['where']} | {mg} | {w['n']} |")
