"""A deliberate test bug (a planted layout fault): a route shape cut in two with a gap.

    $PYTHON_EXE net_open.py in.gds out.gds --net NET [--metal METAL] [--gap UM]

NET is named by its pin label. Its longest box shape in the top cell (on METAL, or on any metal) is
cut across, in the middle of its longest stretch that no other shape on that metal touches or
overlaps, leaving a gap of --gap um (default 2, on the 5 nm grid); a stretch shorter than the gap plus
1 um is a failure (exit status 2). The edited layout is extracted again to see that the two pieces are
two nets now (no other path joins them). LVS must fail.
"""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import klayout.db as db  # noqa: E402

from gdsedit import METALS, Gds, Nets, fail, same_net  # noqa: E402

ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
ap.add_argument("gds_in")
ap.add_argument("gds_out")
ap.add_argument("--net", required=True, help="the net, by pin label")
ap.add_argument("--metal", choices=METALS)
ap.add_argument("--gap", type=float, default=2.0, help="the cut's width, um")
a = ap.parse_args()

g = Gds(a.gds_in)
nets = Nets(g)
net = nets.named(a.net)
shapes = [(s, m) for m in ([a.metal] if a.metal else METALS) for s in g.top_boxes(m)
          if same_net(nets.at(m, s.box.center()), net)]
if not shapes:
    fail(f"no box shape of {a.net} in the top cell")
shape, m = max(shapes, key=lambda sm: max(sm[0].box.width(), sm[0].box.height()))
b = shape.box
along_x = b.width() >= b.height()
lo, hi = (b.left, b.right) if along_x else (b.bottom, b.top)
# stretches of the shape's length that no other shape on this metal touches
covered = sorted(((p.bbox().left, p.bbox().right) if along_x else (p.bbox().bottom, p.bbox().top))
                 for p in (g.region(m).merged() - db.Region(b)).interacting(db.Region(b).sized(1)).each())
free, start = [], lo
for c0, c1 in covered:
    if c0 > start:
        free.append((start, min(c0, hi)))
    start = max(start, c1)
if start < hi:
    free.append((start, hi))
gap = g.snap(g.um(a.gap))
f0, f1 = max(free, key=lambda f: f[1] - f[0], default=(0, 0))
if f1 - f0 < gap + g.um(1.0):
    fail(f"{a.net}: the longest shape {g.box_um(b)} on {m} has no free stretch for a {a.gap} um cut")
c0 = g.snap((f0 + f1) / 2 - gap / 2)
if along_x:
    parts = [db.Box(b.left, b.bottom, c0, b.top), db.Box(c0 + gap, b.bottom, b.right, b.top)]
else:
    parts = [db.Box(b.left, b.bottom, b.right, c0), db.Box(b.left, c0 + gap, b.right, b.top)]
g.top.shapes(g.li(m)).erase(shape)
for p in parts:
    g.top.shapes(g.li(m)).insert(p)
after = Nets(g)
if same_net(after.at(m, parts[0].center()), after.at(m, parts[1].center())):
    fail(f"cutting {g.box_um(b)} on {m} does not open {a.net}: another path joins both pieces")
g.write(a.gds_out)
print(f"net_open: {a.net}: its shape {g.box_um(b)} on {m} cut at {c0 * g.dbu:g} um with a {a.gap:g} um gap")
