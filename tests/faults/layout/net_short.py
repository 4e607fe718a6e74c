"""A deliberate test bug (a planted layout fault): two nets bridged by a metal bar.

    $PYTHON_EXE net_short.py in.gds out.gds --nets NET_A [NET_B] [--metal METAL] [--width UM]

NET_A (and NET_B) are named by their pin labels; without NET_B the bar goes to the nearest other net.
Among the box shapes of the top cell on METAL (on each metal if none is named), the closest pair of a
NET_A shape and a NET_B shape on the same metal that face each other across a gap, over a common
stretch at least a bar wide, is found, and a bar on that metal (--width wide, default the larger of
1 um and the metal's minimum width, on the 5 nm grid) fills the gap in the middle of that stretch; a
gap where the bar would overlap another shape on that metal is passed over. The edited layout is
extracted again to see that the two are one net now. LVS must fail.
"""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import klayout.db as db  # noqa: E402

from gdsedit import METALS, Gds, Nets, fail, min_width, same_net  # noqa: E402

ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
ap.add_argument("gds_in")
ap.add_argument("gds_out")
ap.add_argument("--nets", nargs="+", required=True, help="NET_A [NET_B], by pin label")
ap.add_argument("--metal", choices=METALS)
ap.add_argument("--width", type=float, help="bar width, um")
a = ap.parse_args()

g = Gds(a.gds_in)
nets = Nets(g)
net_a = nets.named(a.nets[0])
net_b = nets.named(a.nets[1]) if len(a.nets) > 1 else None
best = None
for m in [a.metal] if a.metal else METALS:
    bw = g.snap(g.um(a.width or max(1.0, min_width(m))))
    drawn = g.region(m).merged()
    on = lambda s: nets.at(m, s.box.center())
    side_a = [s.box for s in g.top_boxes(m) if same_net(on(s), net_a)]
    side_b = [(s.box, on(s)) for s in g.top_boxes(m)
              if on(s) is not None and not same_net(on(s), net_a) and (net_b is None or same_net(on(s), net_b))]
    for p in side_a:
        for q, nq in side_b:
            for axis in "yx":
                if axis == "y":   # q above or below p, overlapping in x
                    lo, hi = (p.top, q.bottom) if p.top <= q.bottom else (q.top, p.bottom)
                    ov0, ov1 = max(p.left, q.left), min(p.right, q.right)
                else:
                    lo, hi = (p.right, q.left) if p.right <= q.left else (q.right, p.left)
                    ov0, ov1 = max(p.bottom, q.bottom), min(p.top, q.top)
                if hi <= lo or ov1 - ov0 < bw:
                    continue
                c = g.snap((ov0 + ov1) / 2 - bw / 2)
                bar = db.Box(c, lo, c + bw, hi) if axis == "y" else db.Box(lo, c, hi, c + bw)
                if (drawn & db.Region(bar)).area() > 0:
                    continue         # the gap is not empty on this metal
                if best is None or hi - lo < best[0]:
                    best = (hi - lo, m, bar, p, q, nq)
if best is None:
    fail(f"no facing shapes of {a.nets[0]} and {a.nets[1] if net_b else 'another net'} across an empty gap")
gap, m, bar, p, q, nq = best
g.top.shapes(g.li(m)).insert(bar)
after = Nets(g)
if not same_net(after.at(m, p.center()), after.at(m, q.center())):
    fail("the bar did not join the two nets")
g.write(a.gds_out)
other = a.nets[1] if net_b else f"the net of the shape {g.box_um(q)}"
print(f"net_short: {a.nets[0]} and {other} bridged on {m} by a bar {g.box_um(bar)} across a {gap * g.dbu:g} um gap")
