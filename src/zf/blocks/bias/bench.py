"""`zf bench bias`: the constant-gm generator, through the bias distribution, biasing the LNA's
M1 through the LNA's own bias path as zf.blocks.lna's design has it: the wide-swing mirror (MB1 under
its cascode MB1C) and the rhigh gate resistor RB1 into M1, M1 under its cascode M2, the cascode gates
(vcas) set by the LNA's stack (MBC over MBX) from the distribution's bandgap line; the bandgap (its tap
feeds that line) and the other consumers' reference devices are there as in the tile. gm(M1) over
-40..125 C at each corner and supply (1.08, 1.2, 1.32 V) -> build/results/bias.json; the line
sensitivity of the generator's and M1's currents (bias.json "supply"); and the generator's start-up
from VDD ramps (bias.json "startup").
"""
from __future__ import annotations

import json
import time

import numpy as np

from zf import RESULTS, kit, profile
from zf.bench.runner import Deck, out, run_many
from zf.blocks import bias as B
from zf.blocks import biasdist as D
from zf.blocks import vref as V

TEMPS = (-40, -10, 27, 60, 90, 125)
VDD = 1.2


def lna_bias_path():
    """(the LNA's design for the chip profile, source): design.for_profile, the committed tuned design, else
    the hand starting point; `source` names which. A design that does not load raises its ZfError."""
    from zf.blocks.lna.design import for_profile
    d = for_profile(profile.load())
    return d, f"zf.blocks.lna design ({(d.notes or {}).get('source', '?').split(':')[0]})"


def _mos(inst, d, g, s, m):
    ln = f"{inst} {d} {g} {s} 0 {kit.NMOS} w={m.w_um:g}u l={m.l_um:g}u ng={int(m.ng)} m={int(m.m)}"
    return ln + (" rfmode=1" if getattr(m, "rfmode", 0) else "")


def deck(bd: B.BiasDesign, dd: D.DistDesign, name, corner, temps=TEMPS, vdd=VDD) -> Deck:
    d, _ = lna_bias_path()
    rb1 = d.rb1
    L = ["* zf bias bench"] + kit.Corner(corner).lib_lines() + [V.subckt(merged=True), B.subckt(bd), D.subckt(dd),
         f"Vdd vdd 0 {vdd}",
         "XR vdd vref 0 ibg zf_vref", "XG vdd vgp 0 zf_cgm", "XD vdd vgp 0 ibg ob1 ob2 obuf vcas zf_biasdist",
         "* LNA stage 1: MB1 under MB1C (wide-swing), RB1 into M1's gate; M1 under M2, read by Vd1",
         _mos("XMB1", "nb1", "ob1", "0", d.mb1), _mos("XMB1C", "ob1", "vcas", "nb1", d.mb1c),
         f"XRB1 ob1 g1 0 {rb1.kind} w={rb1.w_um:g}u l={rb1.l_um:g}u",
         _mos("XM1", "d1", "g1", "0", d.m1), _mos("XM2", "nd2", "vcas", "d1", d.m2), "Vd1 vdd nd2 0",
         "* the cascode gates' stack, and the other consumers' reference devices",
         _mos("XMBC", "vcas", "vcas", "ncs", d.mbc), _mos("XMBX", "ncs", "ncs", "0", d.mbx),
         _mos("XMB2", "nb2", "ob2", "0", d.mb2), _mos("XMB2C", "ob2", "vcas", "nb2", d.mb2c),
         f"XMBB obuf obuf 0 0 {kit.NMOS} w=1.23u l=0.13u ng=1",
         f".nodeset v(vgp)={vdd - 0.5:.2f} v(xg.nga)=0.25 v(vcas)={min(vdd - 0.03, 1.12):.3f}",
         V.nodesets("xr", vdd),
         ".control"]
    for i, t in enumerate(temps):
        L += [f"option temp={t}", "op", out(f"gm{i}", kit.op_param("XM1", kit.NMOS, "gm")),
              out(f"id{i}", "i(vd1)"), out(f"ig{i}", kit.op_param("XG.XMNA", kit.NMOS, "ids")),
              out(f"ib{i}", "i(vdd)*-1")]
    L += [".endc", ".end"]
    exp = tuple(f"gm{i}" for i in range(len(temps)))
    return Deck(name, "\n".join(L) + "\n", exp, {"corner": corner, "temps": list(temps), "vdd": vdd})


SUPPLIES = (1.08, 1.32)


def supply_figures(res) -> dict:
    """Line sensitivity: the generator's current and M1's drain current at each supply against 1.2 V,
    per corner and temperature, in %; and the worst of each."""
    by = {(r.deck.meta["corner"], r.deck.meta["vdd"]): r for r in res}
    table = []
    for (c, v), r in sorted(by.items()):
        if v == VDD:
            continue
        ref = by[(c, VDD)]
        for i, t in enumerate(r.deck.meta["temps"]):
            table.append({"corner": c, "temp": t, "vdd": v,
                          "i_gen_pct": (r.values[f"ig{i}"] / ref.values[f"ig{i}"] - 1) * 100,
                          "id_m1_pct": (r.values[f"id{i}"] / ref.values[f"id{i}"] - 1) * 100})
    worst = {k: max(table, key=lambda e: abs(e[k])) for k in ("i_gen_pct", "id_m1_pct")}
    return {"points": table, "worst": worst}


RAMPS = (1e-6, 100e-6)


def startup_deck(bd: B.BiasDesign, dd: D.DistDesign, corner, temp, vdd, ramp) -> Deck:
    """The generator, the distribution and the consumers' diode loads (as in `deck`) from VDD = 0:
    a ramp, every capacitor at 0 V (`uic`), no nodeset; M1's drain current at the end (`startup`
    holds it against the DC operating point of `deck`, the running state)."""
    text = deck(bd, dd, "su", corner, temps=(temp,), vdd=vdd).text
    body = text[:text.index(".nodeset")]
    body = body.replace(f"Vdd vdd 0 {vdd}", f"Vdd vdd 0 pwl(0 0 {ramp:.6g} {vdd})")
    t_end = ramp + 40e-6
    lines = [body.rstrip(), ".control", f"option temp={temp}",
             f"tran {min(ramp / 50, 0.2e-6):.6g} {t_end:.6g} 0 {min(ramp / 50, 0.1e-6):.6g} uic",
             "let id_t = i(vd1)", out("ig_tran", "id_t[length(id_t)-1]"),
             ".endc", ".end"]
    return Deck(f"su_{corner}_{temp:g}_{vdd:g}_{ramp*1e6:g}us".replace("-", "m").replace(".", "p"),
                "\n".join(lines) + "\n", expect=("ig_tran",),
                meta={"corner": corner, "temp": temp, "vdd": vdd, "ramp": ramp})


def startup(bd=None, corners=kit.MOS_CORNERS, temps=(-40.0, 125.0), vdds=(1.08, 1.2, 1.32),
            quiet=True) -> list[dict]:
    """Start-up of the generator from every supply ramp: M1's drain current (through the whole
    distribution and the LNA's bias path) at the end of the ramp + 40 us, against the DC operating
    point of the same circuit at the same corner, temperature and supply. `ok` when within 1 %."""
    bd = bd or B.design()
    dd = D.design(bias=bd)
    pts = [(c, t, v) for c in corners for t in temps for v in vdds]
    su = [startup_deck(bd, dd, c, t, v, r) for c, t, v in pts for r in RAMPS]
    dc = [deck(bd, dd, f"sudc_{c}_{t:g}_{v:g}".replace("-", "m").replace(".", "p"), c, temps=(t,), vdd=v)
          for c, t, v in pts]
    res = run_many(su + dc, "bias_startup", label="bias start-up", quiet=quiet)
    ref = {(r.deck.meta["corner"], r.deck.meta["temps"][0], r.deck.meta["vdd"]): r.values["id0"]
           for r in res[len(su):]}
    out_ = []
    for r in res[:len(su)]:
        m = r.deck.meta
        i_end = r.values["ig_tran"]
        i_dc = ref[(m["corner"], m["temp"], m["vdd"])]
        out_.append({**m, "id_m1_end": i_end, "id_m1_dc": i_dc, "ok": abs(i_end / i_dc - 1) < 0.01})
    return out_


def run(bd=None, corners=kit.MOS_CORNERS, quiet=False) -> dict:
    bd = bd or B.design()
    dd = D.design(bias=bd)
    t0 = time.time()
    decks = [deck(bd, dd, f"gm_{c}", c) for c in corners]
    decks += [deck(bd, dd, f"gm_{c}_{v:g}V".replace(".", "p"), c, vdd=v) for c in corners for v in SUPPLIES]
    res = run_many(decks, "bias", label="bench bias", quiet=quiet)
    supply = supply_figures(res)
    rows, curves = [], []
    for r in res:
        # gm's variation over the temperature sweep against 27 C at the same corner and supply: one row
        # per corner and supply, spanning the sweep (the temperature of its worst is in `extra`)
        ts, c, v = r.deck.meta["temps"], r.deck.meta["corner"], r.deck.meta["vdd"]
        gm = np.array([r.values[f"gm{i}"] for i in range(len(ts))])
        g27 = gm[ts.index(27)]
        var = (gm - g27) / g27 * 100
        k = int(np.argmax(np.abs(var)))
        rows.append({"param": "gm_tempvar", "corner": c, "temp": f"{min(ts):g}..{max(ts):g}", "vdd": v,
                     "value": float(var[k]), "unit": "%", "extra": f"at={ts[k]:g}C gm27={g27 * 1e3:.2f}mS"})
        curves.append({"corner": c, "vdd": v, "temps": ts, "gm": gm.tolist(), "var_pct": var.tolist(),
                       "id_m1": [r.values[f"id{i}"] for i in range(len(ts))],
                       "i_gen": [r.values[f"ig{i}"] for i in range(len(ts))]})
    return {"rows": rows, "curves": curves, "supply": supply, "seconds": time.time() - t0,
            "m1_source": lna_bias_path()[1], "dist_currents_a": dd.currents()}


def plot(o, where=RESULTS, name="bias_gm_vs_temp"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5, 3.5))
    colours = {}
    for c in o["curves"]:
        col = colours.setdefault(c["corner"], f"C{len(colours)}")
        ls = {1.08: ":", 1.2: "-", 1.32: "--"}.get(c.get("vdd", VDD), "-")
        ax.plot(c["temps"], c["var_pct"], ls, color=col, marker="o", ms=3,
                label=f"{c['corner']} {c.get('vdd', VDD):g} V")
    for y in (-10, 10):
        ax.axhline(y, color="k", ls="--", lw=.8)
    ax.set_xlabel("T (C)"); ax.set_ylabel("gm(M1) - gm(27 C)  (%)"); ax.grid(alpha=.3); ax.legend(fontsize=5, ncol=3)
    fig.tight_layout()
    p = where / f"{name}.png"
    fig.savefig(p, dpi=80)
    plt.close(fig)
    return p


def main(a) -> int:
    from zf.bench import fanout
    cs = fanout.pvt_lists(getattr(a, "corner", None))[0]
    corners = tuple(cs) if cs else kit.MOS_CORNERS
    o = run(corners=corners)
    o["startup"] = startup(corners=corners)
    RESULTS.mkdir(parents=True, exist_ok=True)
    p = RESULTS / "bias.json"
    p.write_text(json.dumps(o, indent=1))
    plot(o)
    for r in o["rows"]:
        print(f"  gm_tempvar {r['corner']} {r['vdd']:g} V: worst {r['value']:+.2f} % ({r['extra']})")
    for k, what in (("i_gen_pct", "generator current"), ("id_m1_pct", "M1 drain current")):
        w = o["supply"]["worst"][k]
        print(f"  supply: {what} moves at most {w[k]:+.2f} % from 1.2 V ({w['corner']}, {w['temp']} C, {w['vdd']} V)")
    stuck = [e for e in o["startup"] if not e["ok"]]
    print(f"  start-up: {len(o['startup']) - len(stuck)} of {len(o['startup'])} ramps (1 and 100 us, -40/125 C, "
          f"3 supplies) reach the running state within 1 %")
    for e in stuck:
        print(f"    STUCK {e['corner']} {e['temp']:g} C {e['vdd']} V {e['ramp']*1e6:g} us: M1 {e['id_m1_end']*1e3:.4g} mA "
              f"against {e['id_m1_dc']*1e3:.4g} mA")
    print(f"wrote {p} ({o['seconds']:.1f} s); M1 from {o['m1_source']}")
    if stuck:
        return 1
    return 0
