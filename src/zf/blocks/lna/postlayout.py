"""Post-layout re-bench of the LNA: the same S-parameter / noise and two-tone benches as `zf bench lna`,
run on the extracted netlist and, side by side, on the schematic netlist at the same PVT points.

The bench functions are the LNA engineer's (zf.bench.sparams.sp_deck, zf.bench.twotone.tran_deck,
sparams.metrics, twotone.iip3_two_levels, sim.idd_total); they already take the block's netlist text
and subckt name, so no hook was needed. Rows for `zf check lna --post` go to build/results/lna_post.json.

Port order: the benches call the block by position (`X1 vdd 0 in outp ib1 ib2 ib3 <subckt>` for the LNA's
declared pins vdd vss rfin rfout ibias ibias2 vcas). That line is built from the block's declared pins
(zf.layout.block.Block.pins, lvs_netlist.PINS) through netlist.BENCH_NODES, and every netlist benched must have
its `.subckt` line in that same order (the post-layout netlist takes it from the declared pins,
zf.signoff.extract), or the bench refuses it naming the ports that differ.
"""
from __future__ import annotations

import json
import re

from zf import RESULTS
from zf.bench import fanout, sparams, twotone
from zf.bench.runner import run_many
from zf.blocks.lna import netlist, sim
from zf.blocks.lna.design import LnaDesign
from zf.errors import ZfError
from zf.signoff.lvs import order_problem, subckt_ports

def _pins_default() -> tuple:
    from zf.blocks.lna import lvs_netlist as LV
    return tuple(LV.PINS)


def call_line(subckt: str, pins=None, inst: str = "X1") -> str:
    """The bench's instance line of the block, its nodes in the order of the declared pins."""
    pins = tuple(pins or _pins_default())
    unknown = [p for p in pins if p.lower() not in netlist.BENCH_NODES]
    if unknown:
        raise ZfError(f"post-layout bench: declared pin(s) {unknown} have no bench node (netlist.BENCH_NODES)")
    return netlist.bench_call(subckt, pins, inst)


def check_port_order(text: str, subckt: str, pins=None, what: str = "netlist") -> None:
    """ZfError unless the `.subckt <subckt>` line of `text` lists the declared pins in their order."""
    got = subckt_ports(text, subckt)
    if got is None:
        raise ZfError(f"post-layout bench: the {what} has no .subckt {subckt}")
    bad = order_problem(pins or _pins_default(), got, f"the {what}'s .subckt {subckt} line")
    if bad:
        raise ZfError(f"post-layout bench: {bad}")


def _body(text: str, subckt: str) -> str:
    """The lines between `.subckt <subckt>` and its `.ends` (the whole text if there is no such subckt)."""
    m = re.search(rf"^\.subckt\s+{re.escape(subckt)}\b.*?$(.*?)^\.ends", text, re.M | re.S | re.I)
    return m.group(1) if m else text


def net_map(text: str, subckt: str, d: LnaDesign | None) -> dict:
    """Schematic net -> net of the block netlist. An extracted netlist names only the labelled nets;
    the others are found through the transistors, whose instance form (w, l, ng, m) is unique per
    schematic device: their terminals give the names."""
    body = _body(text, subckt)
    out = {n: n for n in set(body.split())}
    if d is None:
        return out
    from zf.blocks.lna import lvs_netlist as LV
    form = lambda t: tuple(sorted(x for x in t if "=" in x and x.split("=")[0] in ("w", "l", "ng", "m")))  # noqa: E731
    sch = {}
    for k, nets in LV.MOS_NETS.items():
        sch[form(LV.mos_line(k, nets, getattr(d, k)).split()[6:])] = nets
    named = set(out)
    for ln in body.splitlines():
        t = ln.split()
        if t and t[0].upper().startswith("XM") and len(t) > 6 and form(t[6:]) in sch:
            nets = sch[form(t[6:])]
            ext = t[1:5]
            # the extractor may swap drain and source (the device is symmetric): take the order in
            # which more of the labelled nets agree by name
            swapped = [ext[2], ext[1], ext[0], ext[3]]
            agree = lambda e: sum(a == b for a, b in zip(nets, e) if a in named)  # noqa: E731
            for a, b in zip(nets, swapped if agree(swapped) > agree(ext) else ext):
                if out.get(a, a) == a:
                    out[a] = b
    return out


def wiring_caps(text: str, subckt: str, d: LnaDesign) -> list:
    """The extracted parasitic capacitors of the block as [[net_a, net_b, fF]] on SCHEMATIC net names
    (unnamed extraction nodes are translated through the transistors, see net_map; a node that maps
    to no schematic net is taken as vss). Parallel capacitors between the same two nets are summed.
    The tuner (zf.blocks.lna.tune) adds these to its decks so the design is tuned for its layout."""
    body = _body(text, subckt)
    inv = {ext.lower(): sch.lower() for sch, ext in net_map(text, subckt, d).items() if sch != ext}
    sch_nets = {n for nets in _schematic_nets(d) for n in nets}
    tot: dict = {}
    for ln in body.splitlines():
        t = ln.split()
        if len(t) < 4 or not t[0].upper().startswith("C") or t[0].upper().startswith("CX"):
            continue
        a, b = (inv.get(x.lower(), x.lower()) for x in t[1:3])
        a, b = (x if x in sch_nets else "vss" for x in (a, b))
        if a == b:
            continue
        key = tuple(sorted((a, b)))
        tot[key] = tot.get(key, 0.0) + _farad(t[3]) * 1e15
    return [[a, b, round(c, 3)] for (a, b), c in sorted(tot.items()) if c >= 0.01]


def _schematic_nets(d: LnaDesign) -> list:
    from zf.blocks.lna import netlist as NL
    _, body = NL.subckt_body(NL.block(d))
    return [[x.lower() for x in ln.split()[1:] if "=" not in x][:-1] for ln in body] + [[p for p in NL.PINS]]


def _farad(v: str) -> float:
    v = v.lower().rstrip("f") if v.lower().endswith("ff") else v.lower()
    mult = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}
    if v[-1] in mult:
        return float(v[:-1]) * mult[v[-1]]
    if v.endswith("ff"):
        return float(v[:-2]) * 1e-15
    return float(v)


def nodeset_for(text: str, subckt: str, vdd: float, d: LnaDesign | None = None) -> str:
    """The bench's .nodeset on the nodes of this block netlist (see net_map)."""
    nm = net_map(text, subckt, d)
    keep = []
    for tok in netlist.nodesets("X1", vdd).split()[1:]:
        name = tok.split("(")[1].split(")")[0]
        if not name.startswith("x1."):
            keep.append(tok)
        elif name[3:] in nm:
            keep.append(tok.replace(name, "x1." + nm[name[3:]].lower()))
    return ".nodeset " + " ".join(keep)


def _bench_lines(d, text, subckt, vdd, ns, pins=None):
    return [text.rstrip(), f"Vdd vdd 0 {vdd}", *netlist.bench_sources(d), call_line(subckt, pins), ns]


def decks(d: LnaDesign, text: str, subckt: str, tag: str, pts=None, iip3=True, pins=None, at=None) -> list:
    """pts: default the LNA's short set (typical and each row's known worst point); pins: the block's
    declared pins (default the LNA's), the order the netlist's .subckt line must have and the bench calls;
    at: {point: the design with the bias chain's reference currents there} (sim.on_chain), as `zf bench lna`
    drives the pins; the design's own where it is None."""
    check_port_order(text, subckt, pins, f"{tag} netlist")
    call = call_line(subckt, pins)
    out = []
    for p in pts or fanout.short_points("lna"):
        c, t, v = p
        tg = f"{tag}_{fanout.tag(p)}"
        dp = at[p] if at is not None else d
        ns = nodeset_for(text, subckt, v, d)
        out.append(sparams.sp_deck(f"sp_{tg}", text, c, t, v, netlist.bench_sources(dp), call, ns,
                                   meta={"kind": "sp", "pt": p, "tag": tag,
                                         "refs_a": sum(netlist.ref_currents(dp).values())}))
        if iip3:
            f1, f2 = twotone.tones(d.bands_ghz[0] * 1e9)
            for lv in twotone.iip3_levels(0):
                out.append(twotone.tran_deck(f"iip3_{tg}_{lv:g}".replace("-", "m"), sparams.lib_lines(c),
                                             _bench_lines(dp, text, subckt, v, ns, pins), t, (f1, f2), lv, 3 * f2,
                                             meta={"kind": "iip3", "pt": p, "lv": lv, "tag": tag}))
    return out


def collect(d: LnaDesign, res: list, tag: str) -> tuple[list, list]:
    """(rows for zf check, per-point metrics) of one netlist's results."""
    by = {}
    for r in res:
        m = r.deck.meta
        if m["tag"] != tag:
            continue
        e = by.setdefault(m["pt"], {"iip3": {}})
        if m["kind"] == "sp":
            e["sp"] = sparams.metrics(sparams.parse(r), d.bands_ghz, d.band_edges_ghz)
            e["idd"] = sim.idd_total(r)
        else:
            e["iip3"][m["lv"]] = r
    rows, pts = [], []
    for p, e in by.items():
        c, t, v = p
        mt = dict(e["sp"])
        if len(e["iip3"]) == 2:
            r2 = twotone.iip3_two_levels(*(e["iip3"][x] for x in twotone.iip3_levels(0)))
            mt["iip3_b1"] = min(r2["iip3"], r2["iip3_hi"])   # as the schematic bench's row
        mt["idd"] = e["idd"]
        pts.append({"corner": c, "temp": t, "vdd": v, **mt})
        for param, key, unit in (("lna_idd", "idd", "A"), ("s21_b1", "s21_b1", "dB"), ("s21_b2", "s21_b2", "dB"),
                                 ("nf_b1", "nf_b1", "dB"), ("nf_b2", "nf_b2", "dB"), ("s11_b1", "s11_b1", "dB"),
                                 ("s11_b2", "s11_b2", "dB"), ("s12", "s12", "dB"), ("iip3_b1", "iip3_b1", "dBm"),
                                 ("lna_mu_min", "mu_min", "-")):
            if key in mt:
                rows.append({"param": param, "corner": c, "temp": t, "vdd": v, "value": float(mt[key]), "unit": unit})
    return rows, pts


def run(d: LnaDesign, post_netlist, subckt: str, quiet: bool = False, name: str = "lna_post",
        pre_points: list | None = None, pins=None) -> dict:
    """Bench at the LNA's short set (fanout.short_points): the bare schematic (sch), the schematic with the layout wiring estimate the
    design was tuned with (pre: what `zf bench lna` runs, netlist.bench_block) and the extracted
    netlist (post). Writes RESULTS/<name>.json (post rows) and RESULTS/<name>_compare.json.
    pre_points: the per-point figures of a `zf bench lna --short` run of the same design already made
    (its detail["points"]), used as the 'pre' column instead of benching the same decks again.
    pins: the block's declared pins (Block.pins; default the LNA's): each netlist's .subckt line must
    list them in that order, and the bench calls the block in it."""
    post_text = open(post_netlist).read()
    pts = fanout.short_points("lna")
    if pre_points is not None and {(p["corner"], p["temp"], p["vdd"]) for p in pre_points} != set(pts):
        raise ZfError("post-layout bench: the given 'pre' figures are not at the LNA's short points")
    at = sim.on_chain(d, pts)
    ds = (decks(d, netlist.block(d), netlist.SUBCKT, "sch", pts, iip3=False, pins=pins, at=at)
          + decks(d, post_text, subckt, "post", pts, pins=pins, at=at)
          + ([] if pre_points is not None
             else decks(d, netlist.bench_block(d), netlist.SUBCKT, "pre", pts, pins=pins, at=at)))
    res = run_many(ds, group="lna_post", label="post-layout bench", quiet=quiet)
    _, sch_pts = collect(d, res, "sch")
    if pre_points is None:
        pre_rows, pre_pts = collect(d, res, "pre")
    else:
        pre_pts = [{k: v for k, v in p.items() if k != "p1db_curve"} for p in pre_points]
        pre_rows = None
    post_rows, post_pts = collect(d, res, "post")
    RESULTS.mkdir(parents=True, exist_ok=True)
    (RESULTS / f"{name}.json").write_text(json.dumps({"block": "lna", "post": True, "netlist": str(post_netlist),
                                                      "rows": post_rows}, indent=1))
    key = lambda p: (p["corner"], p["temp"], p["vdd"])  # noqa: E731
    sch = {key(p): p for p in sch_pts}
    post = {key(p): p for p in post_pts}
    cmp = {"points": [{"sch": sch[key(a)], "pre": a, "post": post[key(a)]} for a in pre_pts], "pre_rows": pre_rows}
    (RESULTS / f"{name}_compare.json").write_text(json.dumps(cmp, indent=1))
    return cmp


def table(cmp: dict) -> str:
    """Markdown table per PVT point (S21, NF, S11 per band; S12, IIP3, current): bare schematic /
    schematic with the wiring estimate (the bench) / extracted layout; IIP3 and current pre / post."""
    hdr = ("| point | S21 b1 sch/pre/post | S21 b2 sch/pre/post | NF b1 sch/pre/post | NF b2 sch/pre/post | "
           "S11 b1 sch/pre/post | S11 b2 sch/pre/post | S12 pre/post | IIP3 b1 pre/post | I mA pre/post |")
    out = [hdr, "|" + "---|" * 10]
    for e in cmp["points"]:
        a, b = e["pre"], e["post"]
        s0 = e.get("sch", a)
        f = lambda k, n=1: f"{a[k]:.{n}f} / {b[k]:.{n}f}"  # noqa: E731
        f3 = lambda k, n=1: f"{s0[k]:.{n}f} / {a[k]:.{n}f} / {b[k]:.{n}f}"  # noqa: E731
        out.append(f"| {fanout.tag((a['corner'], a['temp'], a['vdd']))} | {f3('s21_b1')} dB | {f3('s21_b2')} dB | "
                   f"{f3('nf_b1', 2)} dB | {f3('nf_b2', 2)} dB | {f3('s11_b1')} dB | {f3('s11_b2')} dB | {f('s12')} dB | "
                   f"{f('iip3_b1')} dBm | {a['idd']*1e3:.2f} / {b['idd']*1e3:.2f} |")
    return "\n".join(out)


def _body_lines(text: str, subckt: str) -> list:
    return [ln.split() for ln in _body(text, subckt).splitlines() if ln.split()]


def post_instance(text: str, subckt: str, d: LnaDesign, inst: str, net: str) -> str:
    """Name, in the extracted netlist, of the schematic instance `inst` (one with a terminal on the
    extracted name of `net`): spirals keep their names (X + LG...), transistors are found by their
    instance form (as net_map does), capacitors by model and w/l."""
    from zf.blocks.lna import lvs_netlist as LV
    body = _body_lines(text, subckt)
    pos = lambda t: [x.lower() for x in t[1:] if "=" not in x]  # noqa: E731
    key = inst[1:].lower()
    if key in LV.MOS_NETS:
        form = lambda t: tuple(sorted(x for x in t if "=" in x and x.split("=")[0] in ("w", "l", "ng", "m")))  # noqa: E731
        want = form(LV.mos_line(key, LV.MOS_NETS[key], getattr(d, key)).split()[6:])
        hits = [t for t in body if t[0].upper().startswith("XM") and form(t[5:]) == want and net.lower() in pos(t)]
    elif key in d.spiral_models():
        hits = [t for t in body if t[0].lower() == inst.lower() and net.lower() in pos(t)]
    else:
        cap = getattr(d, key)
        kv = lambda t: dict(x.split("=", 1) for x in t if "=" in x)  # noqa: E731
        hits = [t for t in body if t[0].upper().startswith("X") and cap.kind in t
                and abs(_um(kv(t).get("w", "0")) - cap.w_um) < 0.02 and abs(_um(kv(t).get("l", "0")) - cap.l_um) < 0.02
                and net.lower() in pos(t)]
    if len(hits) != 1:
        raise ValueError(f"post-layout netlist: {len(hits)} instances match schematic {inst} on net {net}")
    return hits[0][0]


def _um(v: str) -> float:
    v = v.lower()
    return float(v[:-1]) if v.endswith("u") else float(v) * 1e6


def post_routes(text: str, subckt: str, d: LnaDesign, rl: list) -> list:
    """The schematic-named route list [net, instance, ohm, pH] translated to the extracted netlist."""
    nm = {k.lower(): v.lower() for k, v in net_map(text, subckt, d).items()}
    out = []
    for net, inst, r, l in rl:
        pnet = nm.get(net.lower(), net.lower())
        out.append([pnet, post_instance(text, subckt, d, inst, pnet), r, l])
    return out
