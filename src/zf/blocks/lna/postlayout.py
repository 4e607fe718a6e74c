"""Post-layout re-bench of the LNA at the tile's pins, where its rows hold: the tile's bench (power-up,
the chain's S-parameters and noise, two-tone IIP3, the currents) with the extracted LNA in the tile, and
side by side the schematic LNA at the same PVT points (run). Rows for `zf check tile --post` go to
build/results/tile_post.json. Here too: the extraction's wiring capacitors on schematic net names, for
the tuner (wiring_caps), and the routes' R and L put on the extracted devices (post_routes).

Port order: the tile calls the LNA by position (`Xlna vdd vss rfin lna_out ib_lna1 ib_lna2 ib_cas <subckt>`,
the LNA's declared pins vdd vss rfin rfout ibias ibias2 vcas, zf.blocks.tile). The extracted netlist's
`.subckt` line must list the declared pins (zf.layout.block.Block.pins, lvs_netlist.PINS) in that order
(zf.signoff.extract writes it so), or the bench refuses it naming the ports that differ.
"""
from __future__ import annotations

import json
import re

from zf import RESULTS
from zf.bench import fanout
from zf.blocks.lna import netlist
from zf.blocks.lna.design import LnaDesign
from zf.errors import ZfError
from zf.signoff.lvs import order_problem, subckt_ports


def _pins_default() -> tuple:
    from zf.blocks.lna import lvs_netlist as LV
    return tuple(LV.PINS)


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


def run(d: LnaDesign, post_netlist, subckt: str, quiet: bool = False, name: str = "tile_post",
        pre_points: list | None = None, pins=None, prof=None) -> dict:
    """The post-layout bench at the tile's pins, where the LNA's rows hold (spec.yaml `bench: tile`): the
    tile's own bench (zf.blocks.tile.bench.run: power-up, small-signal at the state reached and two-tone
    IIP3 at its short RF set; the currents and the small-signal rows at every PVT point) with the
    extracted LNA (post) in place of the design's, and,
    side by side at the same points, the bare schematic LNA (sch, no IIP3) and the schematic with the
    layout's wiring estimate (pre: what `zf bench tile` runs). Writes RESULTS/<name>.json (the post rows,
    for `zf check tile --post` and `zf unmet`) and RESULTS/<name>_compare.json.
    pre_points: the RF-set figures of a `zf bench tile --short` run of the same design already made (its
    detail entries with rf_set), used as the 'pre' column instead of benching the same decks again.
    pins: the block's declared pins (Block.pins; default the LNA's): the extracted netlist's .subckt line
    must list them in that order, the order the tile's instance calls them."""
    from zf import profile
    from zf.blocks.tile import bench as TB
    prof = prof or profile.load()
    post_text = open(post_netlist).read()
    check_port_order(post_text, subckt, pins, "post-layout netlist")
    pts = list(TB.SHORT)
    key = lambda p: (p["corner"], p["temp"], p["vdd"])  # noqa: E731
    if pre_points is not None:
        pre_pts = [p for p in pre_points if p.get("rf_set")]
        if {key(p) for p in pre_pts} != set(pts):
            raise ZfError("post-layout bench: the given 'pre' figures are not at the tile's short RF set")
    else:
        pre_pts = [p for p in TB.run(prof, pts, name="tile_pre", lna_d=d, plots=False, quiet=quiet,
                                     with_currents=False)["detail"] if p.get("rf_set")]
    # the small-signal rows and the currents at every PVT point (a DC operating point and an sp deck each),
    # the power-up and the two-tone at the short RF set, as `zf bench tile --short` runs the schematic
    post = TB.run(prof, pts, name=name, lna_d=d, plots=False, quiet=quiet, lna_block=(post_text, subckt),
                  post=True)
    sch = TB.run(prof, pts, name="tile_sch", lna_d=d, plots=False, quiet=quiet, with_iip3=False,
                 with_currents=False, lna_block=(netlist.block(d), netlist.SUBCKT))
    post_pts = {key(p): p for p in post["detail"] if p.get("rf_set")}
    sch_pts = {key(p): p for p in sch["detail"] if p.get("rf_set")}
    cmp = {"points": [{"sch": sch_pts[key(a)], "pre": a, "post": post_pts[key(a)]} for a in pre_pts]}
    RESULTS.mkdir(parents=True, exist_ok=True)
    (RESULTS / f"{name}_compare.json").write_text(json.dumps(cmp, indent=1))
    return cmp


def table(cmp: dict) -> str:
    """Markdown table per PVT point at the tile's pins (S21, NF, S11 per band; S12, IIP3, the tile's
    current): bare schematic LNA / schematic with the wiring estimate (the bench) / extracted layout;
    IIP3 and current pre / post."""
    hdr = ("| point | S21 b1 sch/pre/post | S21 b2 sch/pre/post | NF b1 sch/pre/post | NF b2 sch/pre/post | "
           "S11 b1 sch/pre/post | S11 b2 sch/pre/post | S12 pre/post | IIP3 b1 pre/post | tile mA pre/post |")
    out = [hdr, "|" + "---|" * 10]
    for e in cmp["points"]:
        a, b = e["pre"], e["post"]
        s0 = e.get("sch", a)
        f = lambda k, n=1: f"{a[k]:.{n}f} / {b[k]:.{n}f}"  # noqa: E731
        f3 = lambda k, n=1: f"{s0[k]:.{n}f} / {a[k]:.{n}f} / {b[k]:.{n}f}"  # noqa: E731
        out.append(f"| {fanout.tag((a['corner'], a['temp'], a['vdd']))} | {f3('s21_b1')} dB | {f3('s21_b2')} dB | "
                   f"{f3('nf_b1', 2)} dB | {f3('nf_b2', 2)} dB | {f3('s11_b1')} dB | {f3('s11_b2')} dB | {f('s12')} dB | "
                   f"{f('iip3')} dBm | {a['idd']*1e3:.2f} / {b['idd']*1e3:.2f} |")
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
