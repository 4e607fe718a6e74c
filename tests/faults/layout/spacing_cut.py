"""A deliberate test bug (a planted layout fault): a metal shape 5 nm closer to another net than its minimum space.

    $PYTHON_EXE spacing_cut.py in.gds out.gds [--metal METAL]

The minimum space is read from the rule file of the kit's DRC deck (M1_b, Mn_b, TM1_b, TM2_b). A box
shape of the top cell (on METAL, or on any metal; none that overlaps an IND marker) is moved straight
towards the nearest shape ahead of it on that metal (within 30 um), which must be of another net,
until the space between them is that minimum less one grid step (5 nm). The move changes nothing
else: no via, contact or pin label loses its metal (on the part of the shape left behind that no
other shape of its net covers there is no pin label, and within the kit's largest via enclosure of
it no via or contact), every shape of its net it touched it still touches, no via or contact touches
the part it moves into, no shape but the one it approaches (and those it touches) lies within the
minimum space plus 0.5 um of that part, and the two face each other over no more than the parallel
run of the wide-metal space rules. Of the shapes that can move so, the one with the shortest move is
taken. The kit's DRC must fail on the metal's space rule alone; LVS still matches.
"""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import klayout.db as db  # noqa: E402

from gdsedit import METALS, VIAS, Gds, Nets, fail, space_rule, via_enclosure  # noqa: E402

ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
ap.add_argument("gds_in")
ap.add_argument("gds_out")
ap.add_argument("--metal", choices=METALS)
a = ap.parse_args()

g = Gds(a.gds_in)
nets = Nets(g)
ind = g.region("IND")
reach = g.um(30.0)
enc = g.um(via_enclosure())
best = None
for m in [a.metal] if a.metal else METALS:
    rule, smin, run_limit = space_rule(m)
    target = g.um(smin) - g.um(0.005)
    near = g.um(smin) + g.um(0.5)
    drawn = g.region(m).merged()
    k = METALS.index(m)
    vias = g.region("Cont" if k == 0 else VIAS[k - 1]) + (g.region(VIAS[k]) if k < len(VIAS) else db.Region())
    texts = db.Region(g.top.begin_shapes_rec(g.li(m + ".text")))
    for s in g.top_boxes(m):
        b = s.box
        net = nets.at(m, b.center())
        if net is None or not (db.Region(b) & ind).is_empty():
            continue
        rest = nets.shapes(net, m) - db.Region(b)       # the rest of its own net on this metal
        touched = rest.interacting(db.Region(b))
        others = drawn - db.Region(b)
        for ux, uy in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            ahead = db.Box(b.right, b.bottom, b.right + reach, b.top) if ux > 0 else \
                db.Box(b.left - reach, b.bottom, b.left, b.top) if ux < 0 else \
                db.Box(b.left, b.top, b.right, b.top + reach) if uy > 0 else \
                db.Box(b.left, b.bottom - reach, b.right, b.bottom)
            hits = list((others & db.Region(ahead)).not_interacting(db.Region(b)).each())
            if not hits:
                continue
            gap = min(p.bbox().left - b.right if ux > 0 else b.left - p.bbox().right if ux < 0 else
                      p.bbox().bottom - b.top if uy > 0 else b.bottom - p.bbox().top for p in hits)
            d = gap - target
            if d <= 0:
                continue
            nb = b.moved(ux * d, uy * d)
            left_behind = (db.Region(b) - db.Region(nb)) - rest
            new = db.Region(nb) - db.Region(b)
            zone = new.sized(near)
            facing = others.interacting(zone).not_interacting(db.Region(b))
            if (not vias.interacting(left_behind.sized(enc)).is_empty()     # a via loses its metal
                    or not texts.interacting(left_behind).is_empty()              # a label loses its metal
                    or touched.interacting(db.Region(nb)).count() < touched.count()   # a joint comes apart
                    or not vias.interacting(new).is_empty()                      # a new joint
                    or facing.count() != 1
                    or not (facing & rest).is_empty()):                          # not another net's shape
                continue
            f = (facing & zone).bbox()
            run = min(nb.top, f.top) - max(nb.bottom, f.bottom) if ux else min(nb.right, f.right) - max(nb.left, f.left)
            if run * g.dbu > run_limit:
                continue
            key = (d, k, b.bottom, b.left)
            if best is None or key < best[0]:
                best = (key, m, rule, smin, s, b, nb, gap, f)
if best is None:
    fail(f"no shape on {a.metal or 'any metal'} can move to its minimum space from another net without "
         f"changing a connection")
_, m, rule, smin, s, b, nb, gap, f = best
s.box = nb
g.write(a.gds_out)
print(f"spacing_cut: {m} shape {g.box_um(b)} moved to {g.box_um(nb)}, {gap * g.dbu:g} -> {smin - 0.005:g} um from "
      f"another net's shape at {g.box_um(f)} ({rule}: minimum space {smin:g} um)")
