"""Simulation glue between the LNA design object and the benches (one place that builds its decks)."""
from __future__ import annotations

from zf.bench import sparams
from zf.bench.runner import Deck, run_many
from zf.blocks.lna import netlist
from zf.blocks.lna.design import LnaDesign


def sp_deck(d: LnaDesign, name: str, corner="tt", temp=27.0, vdd=1.2, f1=sparams.F_START, f2=sparams.F_STOP,
            npts=None, meta=None) -> Deck:
    return sparams.sp_deck(name, netlist.bench_block(d), netlist.SUBCKT, corner, temp, vdd, d.ibias_a, d.ibias2_a,
                           netlist.nodesets("X1", vdd, "ib1", "ib2"), f1, f2, npts, meta)


def idd_total(d: LnaDesign, res) -> float:
    """LNA current: the supply current plus the two mirror reference currents (all of it is the LNA's)."""
    return res.values["idd"] + d.ibias_a + d.ibias2_a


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
                 idd=idd_total(d, r), _sp=s, _res=r)
        outm.append(m)
    return outm


def noise_split(d: LnaDesign, group="lna_noise", corner="tt", temp=27.0, vdd=1.2, noiseless=()) -> dict:
    """Noise contributions at the two band centres at one PVT point (the bench asks for typical):
    the circuit at `temp`, the source resistor at 290 K (zf.bench.noisesplit)."""
    from zf.bench import noisesplit
    from zf.bench.runner import run_deck
    f = [b * 1e9 for b in d.bands_ghz]
    bench = [netlist.bench_block(d, noiseless=noiseless).rstrip(), f"Vdd vdd 0 {vdd}",
             f"Ib1 0 ib1 dc {d.ibias_a:.6g}", f"Ib2 0 ib2 dc {d.ibias2_a:.6g}",
             *noisesplit.source_lines(temp, "in"), "Rl outp 0 50 noisy=0",
             f"X1 vdd 0 in outp ib1 ib2 {netlist.SUBCKT}", netlist.nodesets("X1", vdd, "ib1", "ib2")]
    name = f"noise_split_{corner}_{temp:g}_{vdd:g}".replace("-", "m").replace(".", "p")
    r = run_deck(noisesplit.noise_deck(name, sparams.lib_lines(corner), bench, f, temp,
                                       meta={"corner": corner, "temp": temp, "vdd": vdd}), group=group)
    return noisesplit.split(r)
