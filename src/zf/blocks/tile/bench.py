"""`zf bench tile`: power-up through the whole chain, then RF figures at the operating point it reached.

Per PVT point:
1. power-up transient from VDD = 0 (ramps 1 us and 100 us, all caps starting
   at 0 V: `uic`): VREF and the LNA's M1 drain current (the current in the source
   spiral) are recorded; settle time = from VDD at 90 % until both stay within
   1 % of their final values. The bias nodes' final voltages are kept.
2. small-signal deck: the same netlist at DC VDD with a .nodeset of every bias
   node at the transient's final value; its DC operating point is compared with
   the transient (tile_op_match row: largest difference), then S-parameters and
   NF RFIN -> RFOUT from 0.1 to 20 GHz around that very operating point.
3. two-tone IIP3 at the lower band centre through the chain, same nodesets.
Results: build/results/tile.json for `zf check tile`, plots, and a power-up PNG.
"""
from __future__ import annotations

import json
import math

import numpy as np

from zf import RESULTS, kit
from zf import profile as P
from zf.bench import fanout, sparams, twotone
from zf.bench.runner import Deck, out, run_many
from zf.blocks import tile, vref
from zf.blocks.lna import netlist as lna_netlist
from zf.blocks.vref import bench as vref_bench   # its start-up step cap: the bandgap's loop sets it
from zf.errors import ZfError
from zf.signoff import spec

RAMPS = (1e-6, 100e-6)
# The rows measured only at the RF set (power-up transients and the two-tone): every other row the bench
# holds is measured at every PVT point in every run (current_decks runs the small-signal deck there).
RF_SET_ROWS = ("iip3_b1", "tile_settle", "tile_op_match")
# The short RF set: typical and the known worst points of those rows (spec.yaml)
SHORT = tuple([fanout.TYPICAL] + [p for p in spec.worst_points("tile", ids=RF_SET_ROWS) if p != fanout.TYPICAL])
IIP3_DBM = twotone.iip3_levels(0)     # band 1 (the chain's IIP3 row), the LNA bench's levels
# Bias nodes compared between the settled transient and the small-signal operating point.
BIAS_NODES = ("vref", "xt.vgp", "xt.ibg", "xt.ib_lna1", "xt.ib_lna2", "xt.ib_buf", "xt.ib_cas", "xt.lna_out",
              "xt.xlna.g1", "xt.xlna.g3", "xt.xlna.dm1", "xt.xlna.s1", "xt.xlna.d1", "xt.xlna.d3", "xt.xlna.g4",
              "xt.xlna.nb1", "xt.xlna.nb2", "xt.xlna.ncs",
              "xt.xbuf.d", "xt.xref.vg", "xt.xref.na", "xt.xref.nb", "xt.xref.nx", "xt.xref.ny")


def bias_nodes(text: str | None = None) -> tuple:
    """The nodes of BIAS_NODES that the tile's bench netlist `text` (default: the committed design's)
    holds, each named as the benches name it through their tile instance Xt: the bench reads the
    nodes its netlist has, whatever the blocks inside hold."""
    subs = _subckts(text if text is not None else tile.netlist(bench=True))
    return tuple(n for n in BIAS_NODES if _holds(subs, n))


def _subckts(text: str) -> dict:
    """Per subckt of a netlist (lower case): its pins, the nodes its pins and X instances name, and each X
    instance's subckt."""
    subs, cur = {}, None
    for ln in text.lower().splitlines():
        tok = ln.split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0] == ".subckt":
            cur = subs.setdefault(tok[1], {"pins": set(tok[2:]), "nodes": set(tok[2:]), "inst": {}})
        elif tok[0] == ".ends":
            cur = None
        elif cur is not None and tok[0].startswith("x"):
            conn = [t for t in tok[1:] if "=" not in t]
            cur["nodes"].update(conn[:-1])
            cur["inst"][tok[0]] = conn[-1]
    return subs


def _holds(subs: dict, path: str) -> bool:
    """Whether the bench's node `path` exists: a node of the bench itself (vref), of the tile (xt.vgp)
    or of a block inside it (xt.xref.nx). A subckt's pin is no node of its own there: ngspice names it by
    the node the instance ties it to, one level up."""
    _, *rest = path.lower().split(".")
    if not rest:
        return True
    s = subs.get(tile.SUBCKT)
    for inst in rest[:-1]:
        s = subs.get(s["inst"].get(inst)) if s else None
    return s is not None and rest[-1] in s["nodes"] - s["pins"]


M1_CURRENT = lna_netlist.m1_current("xt.xlna")
VREF_NOMINAL = 0.6


def _tag(c, t, v, extra=""):
    return f"{c}_{t:g}C_{v:g}V{extra}".replace("-", "m").replace(".", "p")


def powerup_deck(prof, corner, temp, vdd, ramp, lna_d=None, lna_block=None) -> Deck:
    t_end = ramp + max(60e-6, 0.5 * ramp)
    step = min(ramp / 50, 0.2e-6)
    net = tile.netlist(prof, lna_d, bench=True, lna_block=lna_block)
    nodes = bias_nodes(net)
    vecs = " ".join([f"v({n})" for n in nodes] + [M1_CURRENT, "v(vdd)"])
    lines = [f"* tile power-up {corner} {temp} {vdd} ramp {ramp}", *kit.Corner(corner).lib_lines(),
             net,
             f"Vdd vdd 0 pwl(0 0 {ramp:.6g} {vdd})",
             "Xt vdd 0 rfin rfout vref zf_tile", "Rin rfin 0 50", "Rout rfout 0 50",
             ".control", f"option temp={temp}", f"save {vecs}",
             f"tran {step:.6g} {t_end:.6g} 0 {min(step, vref_bench.su_cap(ramp)):.6g} uic",
             f"wrdata powerup.dat {vecs}",
             out("done", "1"), ".endc", ".end"]
    return Deck(f"pu_{_tag(corner, temp, vdd)}_{ramp*1e6:g}us",
                "\n".join(lines) + "\n", expect=("done",),
                meta={"corner": corner, "temp": temp, "vdd": vdd, "ramp": ramp, "nodes": nodes})


def settle(res) -> dict:
    d = res.curve("powerup.dat")
    t = d[:, 0]
    nodes = res.deck.meta["nodes"]
    cols = {n: d[:, 2 * k + 1] for k, n in enumerate(list(nodes) + ["i_m1", "vdd"])}
    vdd = res.deck.meta["vdd"]
    t90 = float(t[np.argmax(cols["vdd"] >= 0.9 * vdd)])
    last = {}
    for key in ("vref", "i_m1"):
        y = cols[key]
        fin = y[-1]
        bad = np.abs(y - fin) > 0.01 * max(abs(fin), 1e-12)
        idx = np.where(bad)[0]
        last[key] = float(t[idx[-1] + 1] if len(idx) and idx[-1] + 1 < len(t) else t[0])
    t_set = max(last.values()) - t90
    if cols["vref"][-1] < 0.5 * VREF_NOMINAL:   # settled, but in the zero state: never started
        t_set = math.inf
    return {"t_settle": t_set, "vref": float(cols["vref"][-1]),
            "i_m1": float(cols["i_m1"][-1]), "final": {n: float(cols[n][-1]) for n in nodes},
            "t": t, "vref_t": cols["vref"], "i_m1_t": cols["i_m1"], "vdd_t": cols["vdd"]}


def _nodeset(final: dict) -> str:
    return ".nodeset " + " ".join(f"v({n})={v:.6f}" for n, v in final.items())


def sp_deck(prof, corner, temp, vdd, final, lna_d=None, lna_block=None) -> Deck:
    lines = [f"* tile small-signal {corner} {temp} {vdd}", *kit.Corner(corner).lib_lines(),
             tile.netlist(prof, lna_d, bench=True, lna_block=lna_block),
             f"Vdd vdd 0 {vdd}", "Xt vdd 0 rfin rfout vref zf_tile",
             "V1 rfin 0 dc 0 ac 1 portnum 1 z0 50", "V2 rfout 0 dc 0 ac 1 portnum 2 z0 50",
             _nodeset(final),
             ".control", f"option temp={temp}", "op", out("idd", "-i(vdd)"),
             *[out(f"op{k}", f"v({n})") for k, n in enumerate(final)],
             f"sp lin {sparams.n_points()} {sparams.F_START:.6g} {sparams.F_STOP:.6g} 1",
             "wrdata sp.dat S_1_1 S_2_1 S_1_2 S_2_2 NF NFmin",
             ".endc", ".end"]
    return Deck(f"sp_{_tag(corner, temp, vdd)}",
                "\n".join(lines) + "\n", expect=("idd",) + tuple(f"op{k}" for k in range(len(final))),
                meta={"corner": corner, "temp": temp, "vdd": vdd})


def current_decks(prof, lna_d=None, points=None, sp_points=(), lna_block=None, tag="idd") -> list[Deck]:
    """DC operating point of the whole tile at every PVT point (default: all corners, temperatures and
    supplies): each block's current with the real bias chain driving it, through bench-only 0 V
    ammeters (zf.blocks.tile.PROBES). The `op` starts from the bandgap's running-state nodeset
    (ngspice may otherwise find the zero state); VREF is read back so a point that landed in the zero
    state shows (currents_rows refuses it). At the points of `sp_points` the same deck then runs the
    chain's S-parameters and noise RFIN -> RFOUT (0.1-20 GHz) around that operating point.
    lna_block: (netlist text, subckt) of the LNA in place of the design's (the extracted layout)."""
    pts = points or fanout.points()
    sp_points = {tuple(p) for p in sp_points}
    meters = {p: f"i(v.xt.{p})" for p in tile.PROBES}
    net = tile.netlist(prof, lna_d, bench=True, probes=True, lna_block=lna_block)   # the same at every point
    decks = []
    for c, t, v in pts:
        sp = (c, t, v) in sp_points
        lines = [f"* tile currents {c} {t} {v}" + (" and small-signal" if sp else ""), *kit.Corner(c).lib_lines(),
                 net,
                 f"Vdd vdd 0 {v}", "Xt vdd 0 rfin rfout vref zf_tile",
                 *(["V1 rfin 0 dc 0 ac 1 portnum 1 z0 50", "V2 rfout 0 dc 0 ac 1 portnum 2 z0 50"] if sp
                   else ["Rin rfin 0 50", "Rout rfout 0 50"]),
                 vref.nodesets("xt.xref", v),
                 ".control", f"option temp={t}", "op", out("itot", "-i(vdd)"), out("vref", "v(vref)"),
                 out("im1", M1_CURRENT), *[out(p, m) for p, m in meters.items()],
                 *([f"sp lin {sparams.n_points()} {sparams.F_START:.6g} {sparams.F_STOP:.6g} 1",
                    "wrdata sp.dat S_1_1 S_2_1 S_1_2 S_2_2 NF NFmin"] if sp else []),
                 ".endc", ".end"]
        decks.append(Deck(f"{tag}_{_tag(c, t, v)}",
                          "\n".join(lines) + "\n", expect=("itot", "vref", "im1") + tile.PROBES,
                          meta={"corner": c, "temp": t, "vdd": v, "sp": sp}, cost=3.0 if sp else 1.0))
    return decks


# The rows the chain's S-parameters and noise give at a point (RFIN -> RFOUT): spec row id -> the
# figure of zf.bench.sparams.metrics. S21 and NF at the band centres, S11 and S22 worst across each band,
# S12 worst across both, mu the least from 0.1 to 20 GHz.
SP_ROWS = {"s21_b1": ("s21_b1", "dB"), "s21_b2": ("s21_b2", "dB"), "nf_b1": ("nf_b1", "dB"),
           "nf_b2": ("nf_b2", "dB"), "s11_b1": ("s11_b1", "dB"), "s11_b2": ("s11_b2", "dB"),
           "s12": ("s12", "dB"), "buf_s22_b1": ("s22_b1", "dB"), "buf_s22_b2": ("s22_b2", "dB"),
           "lna_mu_min": ("mu_min", "-")}


def sp_rows(base: dict, spm: dict) -> list[dict]:
    """Spec rows (SP_ROWS) at one point from the chain's sparams.metrics."""
    return [dict(base, param=rid, value=float(spm[key]), unit=unit) for rid, (key, unit) in SP_ROWS.items()]


def row_currents(x: dict) -> dict:
    """The current rows from one operating point's readings (itot and the PROBES' ammeters): tile_idd the
    supply, lna_idd the LNA's supply plus its three references (the LNA bench's definition), buf_idd the
    buffer's supply without its reference (the buffer bench's)."""
    return {"tile_idd": x["itot"], "lna_idd": x["vp_lna"] + x["vp_ib1"] + x["vp_ib2"] + x["vp_cas"],
            "buf_idd": x["vp_buf"]}


def currents_rows(res) -> tuple[list[dict], list[dict]]:
    """Spec rows tile_idd, lna_idd (supply plus its three references: the LNA bench's definition) and
    buf_idd (supply, without its reference: the buffer bench's definition) at every point, and the
    split per point for the report."""
    rows, split = [], []
    for r in res:
        base = dict(r.deck.meta)
        x = r.values
        if not 0.5 * VREF_NOMINAL < x["vref"] < 1.5 * VREF_NOMINAL:
            raise ZfError(f"{r.deck.name}: the DC operating point has VREF = {x['vref']:.3f} V (not the "
                          f"bandgap's running state); run folder {r.run_dir}")
        cur = row_currents(x)
        lna = cur["lna_idd"]
        rows += [dict(base, param=rid, value=v, unit="A") for rid, v in cur.items()]
        split.append(dict(base, tile=x["itot"], lna=lna, buf=x["vp_buf"], rest=x["itot"] - lna - x["vp_buf"],
                          vref=x["vref"], i_m1=abs(x["im1"]), ib1=x["vp_ib1"], ib2=x["vp_ib2"], icas=x["vp_cas"]))
    return rows, split


# ---------------------------------------------------------------- Monte Carlo of mismatch
# The rows the tile holds under the kit's mismatch (spec.yaml conditions `mismatch: worst`: the currents set by
# the minimum-length mirrors, and the NF that follows M1's current) at their worst points: N samples of the
# corner with every library's mismatch section, sample k drawn by `setseed <seed + k>` then `reset`.
MC_SAMPLES, MC_SEED = 30, 1
MC_CHUNK = 10                    # samples per deck (decks run in parallel)
CURRENT_ROWS = ("tile_idd", "lna_idd", "buf_idd")


def mc_plan() -> dict:
    """{(corner, temp, vdd): [row ids]} of the rows the tile's bench holds that must hold under mismatch
    (spec.mismatch_points), in table order."""
    plan: dict = {}
    for r in spec.bench_rows("tile"):
        for p in spec.mismatch_points(r):
            plan.setdefault(p, []).append(r["id"])
    unknown = [i for ids_ in plan.values() for i in ids_ if i not in CURRENT_ROWS and i not in SP_ROWS]
    if unknown:
        raise ZfError(f"spec row {unknown[0]}: the tile's Monte Carlo measures the currents and the small-signal "
                      f"rows ({', '.join(CURRENT_ROWS + tuple(SP_ROWS))}), not this one")
    return plan


def mc_seeds(n: int, seed: int) -> list[int]:
    spec.mc_count(n, "--mc", none=False)
    return list(range(seed, seed + n))


def mc_decks(prof, plan: dict, seeds: list[int], lna_d=None, tag="mc") -> list[Deck]:
    """The tile as the current rows are held (the bench's ammeters, 50 ohm at RFIN and RFOUT, every device its
    own instance: tile.netlist(mismatch=True)) at each point of `plan`, the corner plus mismatch, one DC
    operating point per sample; where a small-signal row is planned, the chain's S-parameters and noise around
    it too (sp_<seed>.dat). MC_CHUNK samples a deck."""
    net = tile.netlist(prof, lna_d, bench=True, probes=True, mismatch=True)
    decks = []
    for (c, t, v), ids in plan.items():
        sp = any(i in SP_ROWS for i in ids)
        for k0 in range(0, len(seeds), MC_CHUNK):
            chunk = seeds[k0:k0 + MC_CHUNK]
            lines = [f"* tile under mismatch {c} {t} {v}, seeds {chunk[0]}..{chunk[-1]}",
                     *kit.Corner(c, mismatch=True).lib_lines(), net,
                     f"Vdd vdd 0 {v}", "Xt vdd 0 rfin rfout vref zf_tile",
                     *(["V1 rfin 0 dc 0 ac 1 portnum 1 z0 50", "V2 rfout 0 dc 0 ac 1 portnum 2 z0 50"] if sp
                       else ["Rin rfin 0 50", "Rout rfout 0 50"]),
                     vref.nodesets("xt.xref", v), ".control"]
            for s_ in chunk:
                # `reset` restores the options: the temperature is set after it, every sample
                lines += [f"setseed {s_}", "reset", f"option temp={t}", "op",
                          out(f"itot_{s_}", "-i(vdd)"), out(f"vref_{s_}", "v(vref)"),
                          *[out(f"{p}_{s_}", f"i(v.xt.{p})") for p in tile.PROBES]]
                if sp:
                    lines += [f"sp lin {sparams.n_points()} {sparams.F_START:.6g} {sparams.F_STOP:.6g} 1",
                              f"wrdata sp_{s_}.dat S_1_1 S_2_1 S_1_2 S_2_2 NF NFmin"]
            lines += [".endc", ".end"]
            decks.append(Deck(f"{tag}_{_tag(c, t, v)}_{chunk[0]}", "\n".join(lines) + "\n",
                              expect=tuple(f"{x}_{s_}" for s_ in chunk for x in ("itot", "vref") + tile.PROBES),
                              meta={"corner": c, "temp": t, "vdd": v, "seeds": chunk, "sp": sp},
                              cost=(3.0 if sp else 1.0) * len(chunk)))
    return decks


def mc_samples(res, prof) -> dict:
    """{(corner, temp, vdd): {"seeds": [...], "vref": [...], row id: [value per sample]}} from the Monte Carlo
    decks' results. A sample whose VREF is not the bandgap's running state has not started: its values are
    NaN (kept, not dropped: spec.mismatch_figure fails the row on it)."""
    out: dict = {}
    for r in res:
        m = r.deck.meta
        e = out.setdefault((m["corner"], m["temp"], m["vdd"]), {"seeds": [], "vref": []})
        for s_ in m["seeds"]:
            lost = [k for k in ("itot", "vref") + tile.PROBES if f"{k}_{s_}" not in r.values]
            if lost:
                raise ZfError(f"{r.deck.name}: sample {s_} reports no {lost[0]}; see {r.run_dir}/ngspice.log")
            x = {k: r.values[f"{k}_{s_}"] for k in ("itot", "vref") + tile.PROBES}
            started = 0.5 * VREF_NOMINAL < x["vref"] < 1.5 * VREF_NOMINAL
            vals = row_currents(x)
            if m["sp"]:
                spm = sparams.metrics(sparams.parse(r, f"sp_{s_}.dat"), prof.bands_ghz, prof.band_edges_ghz)
                vals.update({rid: float(spm[key]) for rid, (key, _) in SP_ROWS.items()})
            e["seeds"].append(s_)
            e["vref"].append(x["vref"])
            for k, val in vals.items():
                e.setdefault(k, []).append(val if started else math.nan)
    return out


def mc_rows(samples: dict, plan: dict) -> list[dict]:
    """The figures under mismatch (spec.mismatch_figure) of the planned rows at every point the samples
    measure them (a point's samples give every current, and the small-signal rows where it ran the sp deck:
    a row is judged at its own worst point and wherever else it was measured), each a measurement of its
    row carrying `mismatch` (the statistics) and `extra` (how it was taken)."""
    table = {r["id"]: r for r in spec.rows()}
    ids = [rid for rid in table if any(rid in v for v in plan.values())]
    rows = []
    for p, e in samples.items():
        seeds = e["seeds"]
        for rid in (i for i in ids if i in e):
            r = table[rid]
            f = spec.mismatch_figure(r, e[rid])
            side = "+" if r["kind"] == "max" else "-"
            rows.append({"corner": p[0], "temp": p[1], "vdd": p[2], "param": rid, "value": f["value"],
                         "unit": r["unit"], spec.MISMATCH: {**{k: v for k, v in f.items() if k != "value"},
                                                            "seeds": [seeds[0], seeds[-1]]},
                         "extra": f"mismatch x{len(seeds)}: mean {side} 3 sigma"})
    return rows


def mc_table(rows: list[dict], nominal: dict) -> str:
    """Markdown: per row under mismatch, the point, the nominal figure (no mismatch, same point), the mean,
    sigma, least and greatest sample, the figure judged, the limit and how many samples lie past it."""
    lim = {r["id"]: spec.fmt_limit(r) for r in spec.rows()}
    out = ["| row | point | nominal | mean | sigma | least | greatest | figure (mean +- 3 sigma or worst sample) "
           "| limit | samples past it | not started |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    for m in rows:
        s_ = m[spec.MISMATCH]
        nom = nominal.get((m["param"], m["corner"], m["temp"], m["vdd"]))
        out.append(f"| {m['param']} | {_tag(m['corner'], m['temp'], m['vdd'])} | "
                   f"{'-' if nom is None else f'{nom:.5g}'} | {s_['mean']:.5g} | {s_['sigma']:.3g} | "
                   f"{s_['least']:.5g} | {s_['greatest']:.5g} | {m['value']:.5g} | {lim[m['param']]} | "
                   f"{s_['past_limit']} of {s_['samples']} | {s_['failed_samples']} |")
    return "\n".join(out) + "\n"


def plot_mc(samples: dict, plan: dict, path) -> None:
    """A histogram per row under mismatch, its limit and its mean +- 3 sigma marked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    table = {r["id"]: r for r in spec.rows()}
    items = [(p, rid) for p, ids in plan.items() for rid in ids]      # each row at its own worst point
    fig, ax = plt.subplots(1, len(items), figsize=(3.2 * len(items), 3))
    for a, (p, rid) in zip(np.atleast_1d(ax), items):
        r = table[rid]
        x = np.array(samples[p][rid], float)
        scale = 1e3 if r["unit"] == "A" else 1.0
        x = x[np.isfinite(x)] * scale
        a.hist(x, bins=12, color="tab:blue", alpha=0.7)
        a.axvline(float(r["limit"]) * scale, color="r", lw=2, label="limit")
        if len(x) > 1:
            for k in (-3, 3):
                a.axvline(x.mean() + k * x.std(ddof=1), color="k", ls="--", lw=0.8)
        a.set_title(f"{rid} at {_tag(*p)}", fontsize=8)
        a.set_xlabel("mA" if r["unit"] == "A" else r["unit"])
    fig.suptitle("the tile under the kit's mismatch (dashed: mean +- 3 sigma; red: the row's limit)", fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)


def extremes(entries: list[dict], key: str) -> tuple[dict, dict]:
    """(the entry with the least `key`, the entry with the greatest)."""
    return min(entries, key=lambda e: e[key]), max(entries, key=lambda e: e[key])


def print_currents(split: list[dict]) -> None:
    """Human table: the largest and smallest current of each block over the PVT points, and where."""
    if not split:
        return
    print("currents with the real bias chain (DC operating point at every PVT point):")
    for key, lim in (("tile", "tile_idd"), ("lna", "lna_idd"), ("buf", "buf_idd")):
        lo, hi = extremes(split, key)
        limit = next(r["limit"] for r in spec.rows() if r["id"] == lim)
        over = sum(e[key] > limit for e in split)
        print(f"  {key:5s} {lo[key]*1e3:6.2f} mA ({_tag(lo['corner'], lo['temp'], lo['vdd'])}) .. "
              f"{hi[key]*1e3:6.2f} mA ({_tag(hi['corner'], hi['temp'], hi['vdd'])}); row {lim} <= {limit*1e3:g} mA: "
              f"{over} of {len(split)} points over")


NF_ROWS = ("nf_b1", "nf_b2")


def bias_report(prof, split: list[dict], lna_d=None, quiet=True) -> dict:
    """M1's drain current as the real bias chain sets it (the DC sweep, `split`) beside the current the LNA's
    own bench gives M1 at the same point (its design's reference currents from ideal sources: the bench where
    the LNA's NF rows are met), at every point of `split`. And at the NF rows' known worst points (the table's
    `worst`) among them: the LNA alone into 50 ohm, biased by the chain's reference currents at that point
    (the pins ibias and ibias2 carry what the distribution delivered there), its NF against the same LNA on
    its design's ideal references."""
    from zf.blocks.lna import design as lna_design
    from zf.blocks.lna import sim
    d = lna_d or lna_design.for_profile(prof)
    pts = [(e["corner"], e["temp"], e["vdd"]) for e in split]
    bench_m1 = sim.m1_currents(d, pts, group="tile_m1", quiet=quiet)
    m1 = [dict(corner=c, temp=t, vdd=v, chain=e["i_m1"], bench=bench_m1[(c, t, v)],
               ratio=e["i_m1"] / bench_m1[(c, t, v)]) for (c, t, v), e in zip(pts, split)]
    worst = []
    for rid in NF_ROWS:
        for w in spec.row(rid).get("worst") or []:
            q = (str(w[0]), float(w[1]), float(w[2]))
            if q in pts and q not in worst:
                worst.append(q)
    nf = []
    for q in worst:
        e = split[pts.index(q)]
        dc = d.copy()
        dc.ibias_a, dc.ibias2_a, dc.icas_a = e["ib1"], e["ib2"], e["icas"]
        (with_chain,) = sim.evaluate(dc, [q], group="tile_nf_chain")
        (ideal,) = sim.evaluate(d, [q], group="tile_nf_ideal")
        nf.append(dict(corner=q[0], temp=q[1], vdd=q[2], ib1=e["ib1"], ib2=e["ib2"], icas=e["icas"],
                       i_m1_chain=e["i_m1"],
                       i_m1_bench=bench_m1[q],
                       chain={k: with_chain[k] for k in ("nf_b1", "nf_b2", "s21_b1", "s21_b2")},
                       bench={k: ideal[k] for k in ("nf_b1", "nf_b2", "s21_b1", "s21_b2")},
                       limits={k: spec.row(k)["limit"] for k in NF_ROWS}))
    return {"m1": m1, "nf": nf}


def print_bias_report(rep: dict) -> None:
    m1 = rep["m1"]
    if not m1:
        return
    lo, hi = extremes(m1, "ratio")
    print(f"M1's drain current, real bias chain against the LNA's design point (ideal references), {len(m1)} points "
          f"(every point: build/results/tile_bias.md):")
    for e, what in ((lo, "least"), (hi, "most")):
        print(f"  {what:5s} {e['chain']*1e3:.3f} mA against {e['bench']*1e3:.3f} mA (x{e['ratio']:.3f}) at "
              f"{_tag(e['corner'], e['temp'], e['vdd'])}")
    for e in rep["nf"]:
        lim = e["limits"]
        print(f"  NF at {_tag(e['corner'], e['temp'], e['vdd'])} with the chain's references "
              f"(M1 {e['i_m1_chain']*1e3:.3f} mA): {e['chain']['nf_b1']:.3f} / {e['chain']['nf_b2']:.3f} dB "
              f"(rows <= {lim['nf_b1']:g} / {lim['nf_b2']:g}); on ideal references (M1 {e['i_m1_bench']*1e3:.3f} mA): "
              f"{e['bench']['nf_b1']:.3f} / {e['bench']['nf_b2']:.3f} dB")


def bias_table(rep: dict) -> str:
    """Markdown: M1's current per PVT point, the chain's beside the LNA's design point (ideal references),
    then the NF at the NF rows' worst points on the chain's references and on the design's."""
    out = ["| point | M1, real chain (mA) | M1, design references (mA) | chain / design |", "|---|---|---|---|"]
    out += [f"| {_tag(e['corner'], e['temp'], e['vdd'])} | {e['chain']*1e3:.3f} | {e['bench']*1e3:.3f} | "
            f"{e['ratio']:.3f} |" for e in rep["m1"]]
    if rep["nf"]:
        out += ["", "| point | M1 chain / design (mA) | NF b1 chain / design (dB) | NF b2 chain / design (dB) | rows |",
                "|---|---|---|---|---|"]
        out += [f"| {_tag(e['corner'], e['temp'], e['vdd'])} | {e['i_m1_chain']*1e3:.3f} / {e['i_m1_bench']*1e3:.3f} | "
                f"{e['chain']['nf_b1']:.3f} / {e['bench']['nf_b1']:.3f} | {e['chain']['nf_b2']:.3f} / "
                f"{e['bench']['nf_b2']:.3f} | <= {e['limits']['nf_b1']:g} / {e['limits']['nf_b2']:g} |" for e in rep["nf"]]
    return "\n".join(out) + "\n"


def plot_m1(rep: dict, path) -> None:
    """M1's drain current per PVT point: the real chain's against the LNA's own bench's."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    m1 = rep["m1"]
    fig, ax = plt.subplots(figsize=(10, 3.6))
    x = range(len(m1))
    ax.plot(x, [e["chain"] * 1e3 for e in m1], "o", ms=4, label="real bias chain (tile DC sweep)")
    ax.plot(x, [e["bench"] * 1e3 for e in m1], "x", ms=5, label="LNA bench, ideal references")
    corners = list(dict.fromkeys(e["corner"] for e in m1))
    n = max(1, len(m1) // len(corners))
    ax.set_xticks([n * i + (n - 1) / 2 for i in range(len(corners))], corners)
    ax.set_ylabel("M1 drain current (mA)")
    ax.set_title("per corner: -40 / 27 / 125 C, each at 1.08 / 1.2 / 1.32 V", fontsize=8)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)


def iip3_decks(prof, corner, temp, vdd, final, lna_d=None, lna_block=None) -> list[Deck]:
    fc = round(prof.bands_ghz[0] * 1e9 / twotone.DF) * twotone.DF
    f1, f2 = twotone.tones(fc)
    bl = [tile.netlist(prof, lna_d, bench=True, lna_block=lna_block), f"Vdd vdd 0 {vdd}", "Xt vdd 0 in outp vref zf_tile", _nodeset(final)]
    return [twotone.tran_deck(f"iip3_{_tag(corner, temp, vdd)}_{p:g}".replace("-", "m"),
                              kit.Corner(corner).lib_lines(), bl, temp, (f1, f2), p, 3 * f2,
                              meta={"corner": corner, "temp": temp, "vdd": vdd}) for p in IIP3_DBM]


def run(prof=None, points=SHORT, name="tile", lna_d=None, plots=True, quiet=False,
        with_iip3=True, with_currents=True, current_points=None, lna_block=None, post=False,
        mc: int = MC_SAMPLES, mc_seed: int = MC_SEED) -> dict:
    """The RF set `points`: power-up (both ramps), the small-signal deck at the state it reached, and the
    two-tone IIP3 there. with_currents: every block's current from DC operating points (current_decks) at
    `current_points` (default every PVT point), and at each of those outside the RF set the chain's
    S-parameters and noise around that operating point (one deck), so the small-signal rows are measured
    at every point of the grid whatever the RF set. lna_block: (text, subckt) of an LNA netlist in place
    of the design's; post: the results are the post-layout ones (<name>.json says so).
    mc: Monte Carlo samples of mismatch (seeds mc_seed, mc_seed + 1, ...) at the worst points of the rows that
    must hold under it (mc_plan), those of the current points' grid; 0 only where the results are no
    schematic's rows (post-layout, or without currents)."""
    spec.mc_count(mc, "--mc")            # before any deck runs
    prof = prof or P.load()
    kit.require_tools(("ngspice",))
    pu = run_many([powerup_deck(prof, c, t, v, r, lna_d, lna_block) for c, t, v in points for r in RAMPS],
                  group=f"{name}_powerup", label="tile power-up", quiet=quiet)
    st = {}
    for r in pu:
        m = r.deck.meta
        st[(m["corner"], m["temp"], m["vdd"], m["ramp"])] = settle(r)
    # small-signal at the state the slower ramp reached (the 1 us ramp must reach the same one)
    ss_decks, tt_decks = [], []
    for c, t, v in points:
        fin = st[(c, t, v, RAMPS[-1])]["final"]
        ss_decks.append(sp_deck(prof, c, t, v, fin, lna_d, lna_block))
        if with_iip3:
            tt_decks += iip3_decks(prof, c, t, v, fin, lna_d, lna_block)
    cur_pts = (current_points or fanout.points()) if with_currents else []
    rf = {tuple(p) for p in points}
    idd_decks = current_decks(prof, lna_d, cur_pts, [p for p in cur_pts if tuple(p) not in rf],
                              lna_block) if cur_pts else []
    grid = {tuple(p) for p in cur_pts}
    plan = {p: ids for p, ids in mc_plan().items() if p in grid} if mc and not post and lna_block is None else {}
    mc_d = mc_decks(prof, plan, mc_seeds(mc, mc_seed), lna_d) if plan else []
    res = run_many(ss_decks + tt_decks + idd_decks + mc_d, group=f"{name}_rf", label="tile RF, currents and mismatch",
                   quiet=quiet)
    mc_res = res[len(res) - len(mc_d):]
    res = res[:len(res) - len(mc_d)]
    rows, detail = [], []
    split = []
    nss = len(ss_decks)
    if idd_decks:
        idd_res = res[nss + len(tt_decks):]
        cur_rows, split = currents_rows(idd_res)
        rows += cur_rows
        for r in idd_res:
            if r.deck.meta["sp"]:
                base = {k: r.deck.meta[k] for k in ("corner", "temp", "vdd")}
                spm = sparams.metrics(sparams.parse(r), prof.bands_ghz, prof.band_edges_ghz)
                rows += sp_rows(base, spm)
                detail.append({**base, **spm, "idd": r.values["itot"], "rf_set": False})
    for k, (c, t, v) in enumerate(points):
        r = res[k]
        base = {"corner": c, "temp": t, "vdd": v}
        spm = sparams.metrics(sparams.parse(r), prof.bands_ghz, prof.band_edges_ghz)
        fin = st[(c, t, v, RAMPS[-1])]["final"]
        op_diff = max(abs(r.values[f"op{j}"] - fin[n]) for j, n in enumerate(fin))
        ramp_diff = max(abs(st[(c, t, v, RAMPS[0])]["final"][n] - fin[n]) for n in fin)
        ip, iip3 = {}, None
        if with_iip3:
            try:
                ip = twotone.iip3_two_levels(res[nss + 2 * k], res[nss + 2 * k + 1])
                iip3 = min(ip["iip3"], ip["iip3_hi"])      # the lower of the two levels' figures
            except (ValueError, ZeroDivisionError):
                iip3 = -math.inf
        t_set = max(st[(c, t, v, rp)]["t_settle"] for rp in RAMPS)
        rows += sp_rows(base, spm)
        rows += [dict(base, param="tile_settle", value=t_set, unit="s"),
                 dict(base, param="tile_op_match", value=max(op_diff, ramp_diff), unit="V")]
        if with_iip3:
            rows.append(dict(base, param="iip3_b1", value=iip3, unit="dBm"))
        detail.append({**base, **spm, "idd": r.values["idd"], "rf_set": True, "iip3": iip3,
                       "iip3_levels": [ip.get("iip3"), ip.get("iip3_hi")], "iip3_slope": ip.get("slope_im3"),
                       "iip3_gain_db": ip.get("gain_db"),
                       "op_diff_v": op_diff, "ramp_state_diff_v": ramp_diff,
                       "settle_s": {f"{rp*1e6:g}us": st[(c, t, v, rp)]["t_settle"] for rp in RAMPS},
                       "vref": st[(c, t, v, RAMPS[-1])]["vref"], "i_m1": st[(c, t, v, RAMPS[-1])]["i_m1"]})
    samples, mc_rows_ = {}, []
    if mc_res:
        samples = mc_samples(mc_res, prof)
        mc_rows_ = mc_rows(samples, plan)
        nominal = {(m["param"], m["corner"], m["temp"], m["vdd"]): m["value"] for m in rows}
        rows += mc_rows_
    RESULTS.mkdir(parents=True, exist_ok=True)
    if mc_rows_:
        nom = [{k: m[k] for k in ("param", "corner", "temp", "vdd")} for m in mc_rows_]
        (RESULTS / f"{name}_mc.json").write_text(json.dumps(
            {"rows": mc_rows_, "nominal": [dict(n, value=nominal.get(tuple(n.values()))) for n in nom],
             "samples": [{"corner": p[0], "temp": p[1], "vdd": p[2], **e} for p, e in samples.items()]},
            indent=1))
        (RESULTS / f"{name}_mc.md").write_text(mc_table(mc_rows_, nominal))
    head = {"block": "tile", **fanout.stated(points), **({"post": True} if post else {})}
    (RESULTS / f"{name}.json").write_text(json.dumps({**head, "rows": rows}, indent=1))
    (RESULTS / f"{name}_detail.json").write_text(json.dumps(detail, indent=1))
    rep = None
    if split and not post:
        (RESULTS / f"{name}_currents.json").write_text(json.dumps(split, indent=1))
        rep = bias_report(prof, split, lna_d, quiet=quiet)
        (RESULTS / f"{name}_bias.json").write_text(json.dumps(rep, indent=1))
        (RESULTS / f"{name}_bias.md").write_text(bias_table(rep))
    if plots:
        _plots(st, res[:nss] + [r for r in res[nss + len(tt_decks):] if r.deck.meta["sp"]], points, prof, name)
        if split and not post:
            plot_currents(split, RESULTS / f"{name}_currents.png")
            plot_m1(rep, RESULTS / f"{name}_m1.png")
        if samples:
            plot_mc(samples, plan, RESULTS / f"{name}_mc.png")
    return {"rows": rows, "detail": detail, "currents": split, "bias": rep, "mc": mc_rows_, "mc_samples": samples}


def _plots(st, sp_res, points, prof, name):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(1, 2, figsize=(11, 4))
    for (c, t, v, rp), s in st.items():
        lab = f"{c} {t:g}C {v:g}V, {rp*1e6:g} us ramp"
        ax[0].plot(s["t"] * 1e6, s["vref_t"], label=lab)
        ax[1].plot(s["t"] * 1e6, s["i_m1_t"] * 1e3, label=lab)
    ax[0].set_ylabel("VREF (V)")
    ax[1].set_ylabel("M1 drain current (mA)")
    for a in ax:
        a.set_xlabel("time (us)")
        a.grid(alpha=0.3)
    if len(st) <= 10:
        ax[0].legend(fontsize=6)
    fig.suptitle(f"tile power-up: {len(st)} runs (1 us and 100 us ramps from 0 V at each point of the RF set)")
    fig.tight_layout()
    fig.savefig(RESULTS / f"{name}_powerup.png", dpi=100)
    plt.close(fig)
    plot_sparams(sp_res, prof, RESULTS / f"{name}_sparams.png")


def plot_sparams(sp_res, prof, path) -> None:
    """The chain's S21, S11, S22 and NF (RFIN -> RFOUT) at every point benched, typical bold, with the spec
    masks of the rows (red): S21 and NF at the band centres, S11 and S22 across each band."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    lim = {r["id"]: r["limit"] for r in spec.rows()}
    fig, ax = plt.subplots(1, 4, figsize=(18, 4.2))
    for r in sp_res:
        m = r.deck.meta
        sp = sparams.parse(r)
        typ = (m["corner"], m["temp"], m["vdd"]) == fanout.TYPICAL
        kw = dict(color="k", lw=1.8, label="tt 27 C 1.2 V", zorder=5) if typ else dict(lw=0.5, alpha=0.5)
        for a, y in zip(ax, (sp.db(1, 0), sp.db(0, 0), sp.db(1, 1), sp.nf_db)):
            a.plot(sp.f / 1e9, y, **kw)
    edges = prof.band_edges_ghz
    for (lo, hi) in edges:
        for a in ax:
            a.axvspan(lo, hi, color="g", alpha=0.08)
    for b, (fc, (lo, hi)) in enumerate(zip(prof.bands_ghz, edges), 1):
        ax[0].plot([fc], [lim[f"s21_b{b}"]], "r^", ms=9)
        ax[0].hlines(lim[f"s21_b{b}"], lo, hi, color="r", lw=2)
        ax[1].hlines(lim[f"s11_b{b}"], lo, hi, color="r", lw=2)
        ax[2].hlines(lim[f"buf_s22_b{b}"], lo, hi, color="r", lw=2)
        ax[3].plot([fc], [lim[f"nf_b{b}"]], "rv", ms=9)
        ax[3].hlines(lim[f"nf_b{b}"], lo, hi, color="r", lw=2)
    for a, lab in zip(ax, ("S21 RFIN->RFOUT (dB)", "S11 at RFIN (dB)", "S22 at RFOUT (dB)", "NF (dB, source at 290 K)")):
        a.set_ylabel(lab)
        a.set_xlim(0, 8)
        a.set_xlabel("GHz")
        a.grid(alpha=0.3)
    ax[3].set_ylim(0, 10)
    ax[0].set_ylim(-30, 30)
    ax[0].legend(fontsize=7)
    fig.suptitle(f"the tile's chain at {len(sp_res)} PVT points (spec masks in red)")
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)


def plot_currents(split: list[dict], path) -> None:
    """Each block's current at every PVT point (corner groups, temperature by marker, supply by
    position), its spec limit drawn."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(1, 3, figsize=(14, 3.8))
    lims = {r["id"]: r["limit"] for r in spec.rows()}
    marks = {-40.0: "v", 27.0: "o", 125.0: "^"}
    for a, (key, lim) in zip(ax, (("tile", "tile_idd"), ("lna", "lna_idd"), ("buf", "buf_idd"))):
        for k, e in enumerate(split):
            a.plot(k, e[key] * 1e3, marks[e["temp"]], color={1.08: "tab:blue", 1.2: "tab:green",
                                                            1.32: "tab:red"}[e["vdd"]], ms=5)
        a.axhline(lims[lim] * 1e3, color="k", ls="--", lw=0.8)
        corners = list(dict.fromkeys(e["corner"] for e in split))
        n = len(split) // len(corners)
        a.set_xticks([n * i + (n - 1) / 2 for i in range(len(corners))], corners)
        a.set_ylabel(f"{key} current (mA)")
        a.set_title(f"{lim} <= {lims[lim]*1e3:g} mA  (v -40, o 27, ^ 125 C; blue/green/red 1.08/1.2/1.32 V)",
                    fontsize=7)
        a.grid(alpha=0.3)
    fig.suptitle("tile currents with the real bias chain (bandgap tap, constant-gm generator, distribution)")
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)


def full_points():
    """Every PVT point of the table: 5 corners x -40/27/125 C x 1.08/1.2/1.32 V."""
    return fanout.points()


def scale_spiral_r(text: str, k: float, prefix: str = "zf_lna_sp_") -> str:
    """The netlist with every spiral's series resistance (the metal ladder of our spiral model,
    zf.hand.spiral: Ra, Rb*, Rdc inside each `.subckt <prefix>...`) times k; the substrate network, the
    inductances and everything outside the spirals unchanged. A sensitivity of the design to its spiral
    model's loss, which no field solver on this machine confirms."""
    out, inside = [], False
    for ln in text.split("\n"):
        tok = ln.split()
        if tok[:1] == [".subckt"] and len(tok) > 1 and tok[1].startswith(prefix):
            inside = True
        elif tok[:1] == [".ends"]:
            inside = False
        elif inside and tok and (tok[0] in ("Ra", "Rdc") or (tok[0].startswith("Rb") and tok[0][2:].isdigit())):
            tok[3] = f"{float(tok[3]) * k:.6g}"
            ln = " ".join(tok)
        out.append(ln)
    return "\n".join(out)


def spiral_r_sensitivity(prof=None, k: float = 1.5, points=None, lna_d=None, quiet=False,
                         name="tile_spiral_r") -> list[dict]:
    """The rows the tile's small-signal deck gives (SP_ROWS, and the currents) at `points` (default all 45)
    with every spiral's series R times k (scale_spiral_r). Written to RESULTS/<name>.json, which no bench
    name reads: a sensitivity, it gates nothing. Returns the worst entries (spec.worst_entries)."""
    from zf.blocks.lna import design as lna_design
    prof = prof or P.load()
    d = lna_d or lna_design.for_profile(prof)
    pts = points or fanout.points()
    block = (scale_spiral_r(lna_netlist.bench_block(d), k), lna_netlist.SUBCKT)
    res = run_many(current_decks(prof, d, pts, pts, block, tag="sr"), group=name,
                   label=f"tile, spiral R x{k:g}", quiet=quiet)
    rows, _ = currents_rows(res)
    for r in res:
        base = {x: r.deck.meta[x] for x in ("corner", "temp", "vdd")}
        rows += sp_rows(base, sparams.metrics(sparams.parse(r), prof.bands_ghz, prof.band_edges_ghz))
    RESULTS.mkdir(parents=True, exist_ok=True)
    (RESULTS / f"{name}.json").write_text(json.dumps({"spiral_r_scale": k, "points": [list(p) for p in pts],
                                                      "rows": rows}, indent=1))
    return spec.worst_entries(rows, spec.bench_rows("tile"))


def noise_split(prof=None, point=fanout.TYPICAL, lna_d=None) -> dict:
    """The chain's noise contributions RFIN -> RFOUT at one PVT point (ngspice .noise, zf.bench.noisesplit: the
    circuit at the point's temperature, the source resistor at 290 K), grouped by device instance inside the
    tile's blocks (zf.bench.noisesplit.split two levels deep: lna.m1, buf.mf, ...; an element that is no
    instance, like the LNA's bench-only route resistors, as bench:<path>): {"f": band centres, "F_db": the
    split's own NF, "shares": {group: output noise / the source's, per band}}. Its F is the IEEE figure with
    no referral: a check of the sp deck's NF from an independent analysis."""
    from zf.bench import noisesplit
    from zf.bench.runner import run_deck
    prof = prof or P.load()
    c, t, v = point
    bench = [tile.netlist(prof, lna_d, bench=True), f"Vdd vdd 0 {v}", "Xt vdd 0 rfin outp vref zf_tile",
             *noisesplit.source_lines(t, "rfin"), "Rl outp 0 50 noisy=0", vref.nodesets("xt.xref", v)]
    f = [b * 1e9 for b in prof.bands_ghz]
    r = run_deck(noisesplit.noise_deck(f"ns_{_tag(c, t, v)}", kit.Corner(c).lib_lines(), bench, f, t),
                 group="tile_noise")
    ns = noisesplit.split(r, inst="xt", depth=2)
    src = ns["groups"].pop("source")
    return {"f": [float(x) for x in ns["f"]], "F_db": [float(x) for x in 10 * np.log10(ns["F"])],
            "shares": {k: [float(x) for x in val / src] for k, val in sorted(ns["groups"].items(),
                                                                            key=lambda kv: -kv[1][0])},
            "sum_check": [float(x) for x in ns["sum_check"]]}
