"""Buffer bench: S22 across both bands into 50 ohm, gain, supply current, over PVT.

The input is driven from a 50 ohm port through the bench only (in the tile the
LNA's second stage drives it); S22 does not depend on the source here because
the common-source stage's Cgd feedback is small at the buffer's gain.
"""
from __future__ import annotations

import itertools

from zf import kit
from zf.bench import fanout, sparams
from zf.bench.runner import Deck, out, run_many
from zf.blocks import buffer as buf


def deck(b: buf.Buffer, corner="tt", temp=27.0, vdd=1.2, name=None) -> Deck:
    lines = [f"* buffer bench {corner} {temp} {vdd}", *kit.Corner(corner).lib_lines(),
             buf.netlist(b),
             f"Vdd vdd 0 {vdd}", f"Iref vdd ib {b.i_ref_a}",
             "Xb vdd 0 in out ib zf_buffer",
             "V1 p1 0 dc 0 ac 1 portnum 1 z0 50", "Cdc1 p1 in 100p",  # bench-only DC block
             "V2 out 0 dc 0 ac 1 portnum 2 z0 50",
             ".control", f"option temp={temp}", "op",
             out("idd", "-i(Vdd)"),
             f"sp lin {sparams.n_points()} {sparams.F_START:.6g} {sparams.F_STOP:.6g} 1",
             "wrdata sp.dat S_1_1 S_2_1 S_1_2 S_2_2 NF NFmin",
             ".endc", ".end"]
    nm = name or f"buf_{corner}_{temp:g}_{vdd:g}".replace("-", "m")
    return Deck(nm, "\n".join(lines) + "\n", expect=("idd",), meta={"corner": corner, "temp": temp, "vdd": vdd})


def measure(res, band_edges) -> dict:
    sp = sparams.parse(res)
    v = {"idd": res.values["idd"]}
    for k, (lo, hi) in enumerate(band_edges, 1):
        sel = sp.band(lo * 1e9, hi * 1e9)
        v[f"s22_b{k}"] = float(sp.db(1, 1)[sel].max())
        v[f"s21_b{k}"] = float(sp.db(1, 0)[sel].min())
    return v


def run(b: buf.Buffer, band_edges, corners=("tt",), temps=(27.0,), vdds=(1.2,), group="buffer"):
    decks = [deck(b, c, t, v) for c, t, v in itertools.product(corners, temps, vdds)]
    return [(r.deck.meta, measure(r, band_edges)) for r in run_many(decks, group=group, label="buffer")]




def bench(prof, short: bool = True, out_dir=None) -> dict:
    """Run the buffer bench and write build/results/buffer.json for `zf check buffer`."""
    import json

    from zf import RESULTS
    b = buf.for_profile(prof)
    if short:
        points = fanout.short_points("buffer")
    else:
        points = fanout.points()
    decks = [deck(b, c, t, v) for c, t, v in points]
    res = run_many(decks, group="buffer", label="buffer bench")
    rows = []
    for r in res:
        m = r.deck.meta
        v = measure(r, prof.band_edges_ghz)
        base = {"corner": m["corner"], "temp": m["temp"], "vdd": m["vdd"]}
        rows += [dict(base, param="buf_s22_b1", value=v["s22_b1"], unit="dB"),
                 dict(base, param="buf_s22_b2", value=v["s22_b2"], unit="dB"),
                 dict(base, param="buf_idd", value=v["idd"] - b.i_ref_a, unit="A")]
    out_dir = out_dir or RESULTS
    out_dir.mkdir(parents=True, exist_ok=True)
    (out_dir / "buffer.json").write_text(json.dumps({"block": "buffer", **fanout.stated(points), "rows": rows},
                                                    indent=1))
    return {"rows": rows}
