"""Planted layout faults: named transformations of a built Block (zf.layout.block).

Each fault takes a Block and returns the faulty Block (the input may be modified or a
rebuilt copy returned), and names the sign-off check that must catch it. The same DRC,
LVS and rule runs that sign off the real design are used; nothing is special-cased.

    spiral_turn_short   TopMetal2 bar across the space between the two outer turns  -> LVS
    guard_ring_removed  the guard-ring cell reference dropped from the top cell      -> rules
    net_short           a bar bridging the closest same-metal route shapes of two nets -> LVS
    net_open            a route shape of a net cut in two with a gap                 -> LVS
    device_missized     an amplifying device drawn at 0.9 x its width (layout only)  -> LVS (property)
    spacing_cut         a route shape moved to half the metal's minimum space from another net -> DRC
"""
from __future__ import annotations

from dataclasses import dataclass
from typing import Callable

import gdstk

from zf.errors import ZfError
from zf.layout import pcells as P
from zf.layout.block import Block
from zf.layout.spiral import L, g


@dataclass(frozen=True)
class Fault:
    name: str
    check: str          # "lvs", "rules" or "drc": the sign-off check that must fail
    description: str
    apply: Callable     # apply(block, **kw) -> Block


def _bbox(poly: gdstk.Polygon):
    (x0, y0), (x1, y1) = poly.bounding_box()
    return x0, y0, x1, y1


def spiral_turn_short(b: Block, spiral: int = 0) -> Block:
    if not b.spirals:
        raise ZfError("spiral_turn_short: the block has no spiral")
    sp = b.spirals[spiral]
    geo, lay = sp["geom"], sp["layout"]
    if geo.turns < 2:
        raise ZfError("spiral_turn_short: needs a spiral with at least two turns")
    (ro0, _), (_, ri1) = lay.expected["turn_apothems"][0], lay.expected["turn_apothems"][1]
    w = geo.width_um
    b.top.add(gdstk.rectangle((g(sp["x"] - w / 2), g(sp["y"] + ri1)), (g(sp["x"] + w / 2), g(sp["y"] + ro0)),
                              **L("TopMetal2")))
    b.notes.append(f"FAULT spiral_turn_short: turns 1-2 of {sp['name']} shorted on the top flat")
    return b


def guard_ring_removed(b: Block) -> Block:
    if not b.guard_rings:
        raise ZfError("guard_ring_removed: the block has no guard ring")
    for ref in b.guard_rings:
        b.top.remove(ref)
    b.guard_rings = []
    b.notes.append("FAULT guard_ring_removed")
    return b


def _closest(b: Block, net_a: str, net_b: str | None, metal: str | None):
    """Closest pair of same-metal route shapes (net_a vs net_b, or vs any other net) facing each
    other with an empty gap on that metal: (metal, poly_a, poly_b, gap, axis)."""
    best = None
    others = [(n, m, p) for n, lst in b.routes.items() for m, p in lst if n != net_a and (net_b is None or n == net_b)]
    for ma, pa in b.routes.get(net_a, []):
        for nb, mb, pb in others:
            if ma != mb or (metal and ma != metal):
                continue
            ax0, ay0, ax1, ay1 = _bbox(pa)
            bx0, by0, bx1, by1 = _bbox(pb)
            for axis, gap, ov in (("y", max(by0 - ay1, ay0 - by1), min(ax1, bx1) - max(ax0, bx0)),
                                  ("x", max(bx0 - ax1, ax0 - bx1), min(ay1, by1) - max(ay0, by0))):
                if gap <= 0 or ov < P.min_width(ma):
                    continue
                if not _gap_empty(b, ma, pa, pb, axis):
                    continue
                if best is None or gap < best[3]:
                    best = (ma, pa, pb, gap, axis)
    if best is None:
        raise ZfError(f"no facing route shapes found between {net_a} and {net_b or 'another net'}")
    return best


def _gap_box(pa, pb, axis, width):
    ax0, ay0, ax1, ay1 = _bbox(pa)
    bx0, by0, bx1, by1 = _bbox(pb)
    if axis == "y":
        c = 0.5 * (max(ax0, bx0) + min(ax1, bx1))
        lo, hi = (ay1, by0) if ay1 <= by0 else (by1, ay0)
        return c - width / 2, lo, c + width / 2, hi
    c = 0.5 * (max(ay0, by0) + min(ay1, by1))
    lo, hi = (ax1, bx0) if ax1 <= bx0 else (bx1, ax0)
    return lo, c - width / 2, hi, c + width / 2


def _gap_empty(b: Block, metal, pa, pb, axis) -> bool:
    x0, y0, x1, y1 = _gap_box(pa, pb, axis, P.min_width(metal))
    probe = gdstk.rectangle((x0 + 0.01, y0 + 0.01), (x1 - 0.01, y1 - 0.01))
    lay = L(metal)
    shapes = b.top.get_polygons(layer=lay["layer"], datatype=lay["datatype"])
    return not gdstk.boolean(probe, shapes, "and") if shapes else True


def net_short(b: Block, net_a: str = "OUT", net_b: str = "VSS", metal: str | None = None) -> Block:
    m, pa, pb, gap, axis = _closest(b, net_a, net_b, metal)
    x0, y0, x1, y1 = _gap_box(pa, pb, axis, max(P.min_width(m), 1.0))
    b.top.add(gdstk.rectangle((g(x0), g(y0)), (g(x1), g(y1)), **L(m)))
    b.notes.append(f"FAULT net_short: {net_a}-{net_b} bridged on {m} ({gap:.2f} um gap)")
    return b


def net_open(b: Block, net: str = "G", index: int = 0, gap_um: float = 2.0) -> Block:
    shapes = b.routes.get(net, [])
    if not shapes:
        raise ZfError(f"net_open: no route shapes recorded for net {net}")
    m, poly = shapes[index]
    x0, y0, x1, y1 = _bbox(poly)
    b.top.remove(poly)
    if x1 - x0 >= y1 - y0:
        c = 0.5 * (x0 + x1)
        parts = [((x0, y0), (c - gap_um / 2, y1)), ((c + gap_um / 2, y0), (x1, y1))]
    else:
        c = 0.5 * (y0 + y1)
        parts = [((x0, y0), (x1, c - gap_um / 2)), ((x0, c + gap_um / 2), (x1, y1))]
    new = [gdstk.rectangle((g(a[0]), g(a[1])), (g(c2[0]), g(c2[1])), **L(m)) for a, c2 in parts]
    b.top.add(*new)
    b.routes[net][index:index + 1] = [(m, p) for p in new]
    b.notes.append(f"FAULT net_open: {net} cut on {m} at {c:.2f}")
    return b


def device_missized(b: Block, instance: str | None = None, factor: float = 0.9) -> Block:
    if b.rebuild is None:
        raise ZfError("device_missized: the block has no rebuild hook")
    inst = instance or b.devices[b.amplifying[0]].get("instance", b.amplifying[0])
    params = next((d["params"] for d in b.devices.values() if d.get("instance") == inst), None) \
        or b.devices[inst]["params"]
    w = float(str(params["w"]).rstrip("u"))
    nb = b.rebuild(layout_overrides={inst: {"w": f"{g(w * factor):g}u"}})
    nb.notes.append(f"FAULT device_missized: {inst} drawn at w={g(w * factor):g}u (schematic {params['w']})")
    return nb


def spacing_cut(b: Block, net: str | None = None, metal: str | None = None) -> Block:
    best = None
    for n in ([net] if net else list(b.routes)):
        try:
            c = _closest(b, n, None, metal)
        except ZfError:
            continue
        if best is None or c[3] < best[3]:
            best = c
    if best is None:
        raise ZfError("spacing_cut: no pair of facing route shapes found")
    m, pa, pb, gap, axis = best
    target = 0.5 * P.min_space(m)
    d = gap - target
    bx0, by0, bx1, by1 = _bbox(pb)
    ax0, ay0, ax1, ay1 = _bbox(pa)
    if axis == "y":
        dy = -d if by0 >= ay1 else d
        pb.translate(0, g(dy))
    else:
        dx = -d if bx0 >= ax1 else d
        pb.translate(g(dx), 0)
    b.notes.append(f"FAULT spacing_cut: {m} gap {gap:.2f} -> {target:.3f} um")
    return b


FAULTS = {f.name: f for f in [
    Fault("spiral_turn_short", "lvs", "two spiral turns shorted by a TopMetal2 bar", spiral_turn_short),
    Fault("guard_ring_removed", "rules", "the guard ring around the amplifying devices removed", guard_ring_removed),
    Fault("net_short", "lvs", "two nets bridged in the routing", net_short),
    Fault("net_open", "lvs", "a net cut open in the routing", net_open),
    Fault("device_missized", "lvs", "an amplifying device 10% narrower in the layout only", device_missized),
    Fault("spacing_cut", "drc", "two route shapes moved below the metal's minimum space", spacing_cut),
]}


def apply(name: str, block: Block, **kw) -> Block:
    if name not in FAULTS:
        raise ZfError(f"unknown layout fault '{name}': use one of {', '.join(FAULTS)}")
    return FAULTS[name].apply(block, **kw)
