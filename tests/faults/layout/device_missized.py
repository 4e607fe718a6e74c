"""A deliberate test bug (a planted layout fault): a row of MOS copies drawn narrower than the schematic says.

    $PYTHON_EXE device_missized.py in.gds out.gds --ring RING_CELL [--row 0] [--factor 0.9]

The MOS copies placed in the top cell within the bounding box of the guard ring RING_CELL (placed
once) are grouped in rows by the y of their origin (row 0 is the lowest); the chosen row must hold
copies of one cell, and that cell gets a narrower channel: every Activ box drawn in the cell under a
gate is cut back on its right or top side so each finger's width is `factor` times its drawn width
(on the 5 nm grid), and the contacts that would no longer sit inside it by the kit's Activ enclosure
of Cont (Cnt_c) are removed. The gates, contacts and metal left are as drawn, so the kit's DRC stays
clean. If other instances outside the row use the same cell, the row gets its own copy of it (a cell
named <cell>_narrow holding its shapes). LVS must fail on the device's W.
"""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import klayout.db as db  # noqa: E402

from gdsedit import Gds, drc_rules, fail  # noqa: E402

ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
ap.add_argument("gds_in")
ap.add_argument("gds_out")
ap.add_argument("--ring", required=True, help="the guard-ring cell the device rows sit in")
ap.add_argument("--row", type=int, default=0, help="row of MOS copies inside the ring, 0 = lowest")
ap.add_argument("--factor", type=float, default=0.9, help="the edited finger width / the drawn finger width")
a = ap.parse_args()

g = Gds(a.gds_in)
_, ring_ref = g.placed_once(a.ring)
inside = ring_ref.bbox()


def is_mos(cell) -> bool:
    return not (g.region("GatPoly", cell) & g.region("Activ", cell)).is_empty()


mos = [i for i in g.top.each_inst() if is_mos(i.cell) and i.bbox().inside(inside)]
rows = sorted({i.trans.disp.y for i in mos})
if a.row >= len(rows):
    fail(f"{a.ring} holds {len(rows)} rows of MOS copies; no row {a.row}")
row = [i for i in mos if i.trans.disp.y == rows[a.row]]
cells = {i.cell_index for i in row}
if len(cells) != 1:
    fail(f"row {a.row} in {a.ring} mixes {len(cells)} cells")
cell = g.ly.cell(cells.pop())
if len(g.instances_of(cell)) > len(row):   # the row gets its own copy of the cell
    copy = g.ly.create_cell(cell.name + "_narrow")
    copy.copy_shapes(cell)
    placed = [i.cell_inst.trans for i in row]
    for t in placed:
        g.top.erase(next(i for i in g.instances_of(cell) if i.cell_inst.trans == t))
        g.top.insert(db.CellInstArray(copy.cell_index(), t))
    cell = copy

enc = g.um(drc_rules()["Cnt_c"])
li_act, li_cont = g.li("Activ"), g.li("Cont")
gates = db.Region(cell.shapes(g.li("GatPoly")))
channels = [s for s in cell.shapes(li_act).each() if s.is_box() and not (db.Region(s.box) & gates).is_empty()]
if not channels:
    fail(f"{cell.name}: no Activ box under a gate")
widths = set()
for s in channels:
    b = s.box
    finger = next((db.Region(b) & gates).each()).bbox()
    along_x = finger.width() > finger.height()        # the gate crosses the channel along x: W is along x
    w = b.width() if along_x else b.height()
    nw = g.snap(w * a.factor)
    nb = db.Box(b.left, b.bottom, b.left + nw, b.top) if along_x else db.Box(b.left, b.bottom, b.right, b.bottom + nw)
    keep = db.Region(nb).sized(-enc)
    for c in list(cell.shapes(li_cont).each()):
        if b.contains(c.bbox().center()) and not c.bbox().inside(keep.bbox()):
            cell.shapes(li_cont).erase(c)
    s.box = nb
    widths.add((w * g.dbu, nw * g.dbu))
g.write(a.gds_out)
ws = ", ".join(f"{w:g} -> {n:g} um" for w, n in sorted(widths))
print(f"device_missized: {len(row)} copies in row {a.row} of {a.ring} ({cell.name}): finger width {ws}")
