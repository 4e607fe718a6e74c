"""A deliberate test bug (a planted layout fault): guard rings removed.

    $PYTHON_EXE guard_ring_removed.py in.gds out.gds --cells RING_CELL [RING_CELL ...]

Each named cell (a guard ring the generator draws as its own cell) is deleted with its references; a
named cell that is not placed in the top cell or holds no Activ is a failure (exit status 2).
Our rule script must then fail GR.1: the amplifying gates are no longer inside a closed p+ ring.
"""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gdsedit import Gds, fail  # noqa: E402

ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
ap.add_argument("gds_in")
ap.add_argument("gds_out")
ap.add_argument("--cells", nargs="+", required=True, help="the guard-ring cells to remove")
a = ap.parse_args()

g = Gds(a.gds_in)
done = []
for name in a.cells:
    cell = g.cell(name)
    n = len(g.instances_of(cell))
    if n == 0:
        fail(f"{name}: not placed in the top cell (0 references)")
    if g.region("Activ", cell).is_empty():
        fail(f"{name}: holds no Activ, so it is no guard ring")
    g.ly.delete_cell(cell.cell_index())
    done.append(f"{name} ({n} reference{'s' if n > 1 else ''})")
g.write(a.gds_out)
print("guard_ring_removed: deleted " + ", ".join(done))
