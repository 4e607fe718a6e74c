"""A deliberate test bug (a planted layout fault): two turns of a spiral shorted by a TopMetal2 bar.

    $PYTHON_EXE spiral_turn_short.py in.gds out.gds --cell SPIRAL_CELL

The spiral's cell must be placed once in the top cell. On the flat of the spiral opposite its leads
(found from the IND pin boxes), the two outer TopMetal2 turns are joined by a bar one turn wide,
centred on the line from the leads through the spiral's centre, from the second turn's inner edge to
the outer turn's outer edge, drawn in the top cell. The kit's LVS counts the turns as separate
TopMetal2 pieces, so the extracted inductor's turn count and diameter change: LVS must fail on that
inductor.
"""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import klayout.db as db  # noqa: E402

from gdsedit import Gds, fail  # noqa: E402

ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
ap.add_argument("gds_in")
ap.add_argument("gds_out")
ap.add_argument("--cell", required=True, help="the spiral's cell (one reference in the top cell)")
a = ap.parse_args()

g = Gds(a.gds_in)
cell, ref = g.placed_once(a.cell)
marker = g.region("IND", cell).bbox()
pins = g.region("IND.pin", cell).bbox()
if marker.empty() or pins.empty():
    fail(f"{a.cell} has no IND marker or no IND pins: not a spiral")
c, pc = marker.center(), pins.center()
# unit direction from the centre away from the leads, along the axis the leads leave on
dx, dy = c.x - pc.x, c.y - pc.y
ux, uy = (1 if dx > 0 else -1, 0) if abs(dx) > abs(dy) else (0, 1 if dy > 0 else -1)
reach = max(marker.width(), marker.height())
probe = db.Region(db.Box(db.Point(c.x, c.y), db.Point(c.x + ux * reach, c.y + uy * reach)).enlarged(1, 1))
turns = sorted((g.region("TopMetal2", cell).merged() & probe).each(),
               key=lambda p: -abs((p.bbox().center().x - c.x) * ux + (p.bbox().center().y - c.y) * uy))
if len(turns) < 2:
    fail(f"{a.cell}: fewer than two TopMetal2 turns on the flat opposite the leads")
outer, second = turns[0].bbox(), turns[1].bbox()
w = outer.height() if uy else outer.width()          # the turn's width across the flat
half = g.snap(w / 2)
if uy:   # bar along y, from the second turn's inner edge to the outer turn's outer edge
    y0, y1 = (second.bottom, outer.top) if uy > 0 else (outer.bottom, second.top)
    bar = db.Box(c.x - half, y0, c.x + half, y1)
else:
    x0, x1 = (second.left, outer.right) if ux > 0 else (outer.left, second.right)
    bar = db.Box(x0, c.y - half, x1, c.y + half)
bar_top = bar.transformed(ref.cplx_trans)
g.top.shapes(g.li("TopMetal2")).insert(bar_top)
g.write(a.gds_out)
print(f"spiral_turn_short: {a.cell}: its two outer turns joined by a TopMetal2 bar {g.box_um(bar_top)}")
