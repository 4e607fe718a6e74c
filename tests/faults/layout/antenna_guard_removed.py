"""A deliberate test bug (a planted layout fault): the antenna guard removed.

    $PYTHON_EXE antenna_guard_removed.py in.gds out.gds --cell GUARD_CELL

The named cell (the one-finger nmos PCell the generator places on a gate net as its antenna guard,
zf.blocks.lna.netlist.ANTENNA_GUARDS) must be placed exactly once in the top cell; it is deleted with
its reference. The poly bar, contact and Metal1 the generator drew over it stay. The gate net that
collects the spirals' TopMetal2 then has no n+ or p+ active on it: the kit's antenna rules (Ant.b, metal
area against connected gate area without a diode) must flag its gates.
"""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gdsedit import Gds, fail  # noqa: E402

ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
ap.add_argument("gds_in")
ap.add_argument("gds_out")
ap.add_argument("--cell", required=True, help="the antenna guard's cell")
a = ap.parse_args()

g = Gds(a.gds_in)
cell, _ = g.placed_once(a.cell)
if g.region("Activ", cell).is_empty() or g.region("GatPoly", cell).is_empty():
    fail(f"{a.cell}: not a MOS cell (no Activ or GatPoly)")
g.ly.delete_cell(cell.cell_index())
g.write(a.gds_out)
print(f"antenna_guard_removed: deleted {a.cell} (1 reference)")
