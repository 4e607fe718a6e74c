"""Simulation glue between the LNA design object and the benches (one place that builds its decks)."""
from __future__ import annotations

from zf.bench import sparams
from zf.bench.runner import Deck, out, run_many
from zf.blocks.lna import netlist
from zf.blocks.lna.design import LnaDesign


def sp_deck(d: LnaDesign, name: str, corner="tt", temp=27.0, vdd=1.2, f1=sparams.F_START, f2=sparams.F_STOP,
            npts=None, meta=None) -> Deck:
    return sparams.sp_deck(name, netlist.bench_block(d), corner, temp, vdd, netlist.bench_sources(d),
                           netlist.bench_call(), netlist.nodesets("X1", vdd), f1, f2, npts,
                           {"refs_a": sum(netlist.ref_currents(d).values()), **(meta or {})})


def idd_total(res) -> float:
    """LNA current: the supply current plus the reference currents its deck drove (all of it is the LNA's)."""
    return res.values["idd"] + res.deck.meta["refs_a"]


def evaluate(d: LnaDesign, points, group="lna_eval", label=None, quiet=True, **kw) -> list[dict]:
    """points: [(corner, temp, vdd)] -> metrics dict per point (sp + noise)."""
    decks = [sp_deck(d, f"sp_{c}_{t:g}_{v:g}".replace("-", "m").replace(".", "p"), c, t, v, **kw)
             for c, t, v in points]
    res = run_many(decks, group=group, label=label, quiet=quiet)
    outm = []
    for r in res:
        s = sparams.parse(r)
        m = sparams.metrics(s, d.bands_ghz, d.band_edges_ghz)
        m.update(corner=r.deck.meta["corner"], temp=r.deck.meta["temp"], vdd=r.deck.meta["vdd"],
                 idd=idd_total(r), _sp=s, _res=r)
        outm.append(m)
    return outm


def noise_split(d: LnaDesign, group="lna_noise", corner="tt", temp=27.0, vdd=1.2, noiseless=()) -> dict:
    """Noise contributions at the two band centres at one PVT point (the bench asks for typical):
    the circuit at `temp`, the source resistor at 290 K (zf.bench.noisesplit)."""
    from zf.bench import noisesplit
    from zf.bench.runner import run_deck
    f = [b * 1e9 for b in d.bands_ghz]
    bench = [netlist.bench_block(d, noiseless=noiseless).rstrip(), f"Vdd vdd 0 {vdd}", *netlist.bench_sources(d),
             *noisesplit.source_lines(temp, "in"), "Rl outp 0 50 noisy=0",
             netlist.bench_call(), netlist.nodesets("X1", vdd)]
    name = f"noise_split_{corner}_{temp:g}_{vdd:g}".replace("-", "m").replace(".", "p")
    r = run_deck(noisesplit.noise_deck(name, sparams.lib_lines(corner), bench, f, temp,
                                       meta={"corner": corner, "temp": temp, "vdd": vdd}), group=group)
    return noisesplit.split(r)


def op_deck(d: LnaDesign, name: str, corner: str, temp: float, vdd: float, meta=None) -> Deck:
    """The LNA's own bench (its design's reference currents from ideal sources, 50 ohm ports) at one PVT
    point, operating point only: M1's drain current and the supply current."""
    lines = [f"* {name}: LNA operating point, {corner} {temp} C {vdd} V", *sparams.lib_lines(corner),
             *sparams.bench_lines(netlist.bench_block(d), vdd, netlist.bench_sources(d), netlist.bench_call(),
                                  netlist.nodesets("X1", vdd)),
             ".control", f"option temp={temp}", "op", out("im1", netlist.m1_current("X1")), out("idd", "-i(vdd)"),
             ".endc", ".end"]
    return Deck(name, "\n".join(lines) + "\n", expect=("im1", "idd"),
                meta={"corner": corner, "temp": temp, "vdd": vdd, **(meta or {})})


def m1_currents(d: LnaDesign, points, group="lna_m1", quiet=True) -> dict:
    """{(corner, temp, vdd): M1's drain current} in the LNA's own bench, where its rows are benched."""
    decks = [op_deck(d, f"op_{c}_{t:g}_{v:g}".replace("-", "m").replace(".", "p"), c, t, v) for c, t, v in points]
    res = run_many(decks, group=group, quiet=quiet)
    return {(r.deck.meta["corner"], r.deck.meta["temp"], r.deck.meta["vdd"]): abs(r.values["im1"]) for r in res}


def on_chain(d: LnaDesign, points, prof=None, group="lna_chain", quiet=True) -> dict:
    """{(corner, temp, vdd): a copy of the design whose reference currents (ibias_a, ibias2_a, icas_a) are
    what the tile's bias chain delivers into the LNA's reference pins at that point}: the tile's DC operating
    point (zf.blocks.tile.bench.current_decks, bandgap, constant-gm generator and distribution as built).
    The LNA's benches drive its pins with these, so its rows are held with the real bias chain."""
    from zf import profile
    from zf.blocks.tile import bench as TB
    pts = [(c, float(t), float(v)) for c, t, v in points]
    res = run_many(TB.current_decks(prof or profile.load(), d, pts), group=group, quiet=quiet)
    _, split = TB.currents_rows(res)
    out = {}
    for e in split:
        dp = d.copy()
        dp.ibias_a, dp.ibias2_a, dp.icas_a = e["ib1"], e["ib2"], e["icas"]
        out[(e["corner"], e["temp"], e["vdd"])] = dp
    return out
