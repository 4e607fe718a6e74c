"""Series resistance and inductance of drawn routes (hand analysis as code).

Magic's extraction gives the routes' capacitance; it gives no inductance, and its resistance
network cannot be merged back into the LNA's rfmode=1 device form (docs/lna_signoff.md). A route
of 300-700 um of top metal carries 0.2-0.7 nH, which beside a 2 nH tank spiral is not negligible.
This module gives each straight segment:

- R: the metal's sheet resistance from the kit's ITF (zf.kit.stack) x length / width, raised by
  the skin effect of an isolated rectangular conductor: the current flows in a skin of depth delta
  around the whole perimeter, A_eff = w t - (w - 2 delta)(t - 2 delta) (no rise while 2 delta >= t).
  The spiral model (zf.hand.spiral._skin) takes the one-sided Yue-Wong factor instead, because in a
  coil the neighbouring turns push the current to one face; a straight route has no neighbour
  turn and no ground plane under it (the substrate is 50 ohm cm), so the perimeter form is the
  one that fits. At 5.3 GHz it gives x1.13 on TopMetal2 (8 um) and x1.0 on TopMetal1, the
  one-sided form x2.6 and x1.9: `skin="one-sided"` gives that bound (docs/lna_signoff.md shows both);
- L: the partial self-inductance of a rectangular bar (Ruehli 1972; Grover):
      L = mu0 l / (2 pi) * [ln(2 l / (w + t)) + 1/2 + 0.2235 (w + t) / l],
  with t the metal thickness from the ITF; 0 for a stub no longer than it is wide.

A net's route is taken as its segments in series (zf.layout.block.Block.routes): mutual
inductance between segments is left out (the LNA's routes turn at right angles, where it is zero,
and run in the same direction when parallel, where it would add), and a branch counts as if it
were in the main path, so R and L are upper estimates of the path from the device to the far end.
"""
from __future__ import annotations

import math

from zf import kit
from zf.hand.spiral import MU0, _skin


def skin_perimeter(f_hz: float, metal, width_um: float) -> float:
    """AC/DC resistance ratio of an isolated w x t conductor (current in a skin around the perimeter)."""
    rho = metal.rsh_ohm * metal.thickness_um * 1e-6
    delta_um = math.sqrt(rho / (math.pi * max(f_hz, 1.0) * MU0)) * 1e6
    t = metal.thickness_um
    core = max(0.0, width_um - 2 * delta_um) * max(0.0, t - 2 * delta_um)
    return width_um * t / (width_um * t - core)


def segment_rl(metal: str, width_um: float, length_um: float, f_hz: float,
               skin: str = "perimeter") -> tuple[float, float]:
    """(R in ohm at f_hz, L in H) of one straight segment."""
    m = kit.stack().metal(metal)
    k = skin_perimeter(f_hz, m, width_um) if skin == "perimeter" else float(_skin(f_hz, m))
    r = m.rsh_ohm * length_um / width_um * k
    wt = width_um + m.thickness_um
    if length_um <= wt:
        return r, 0.0
    l_m = length_um * 1e-6
    ind = MU0 * l_m / (2 * math.pi) * (math.log(2 * length_um / wt) + 0.5 + 0.2235 * wt / length_um)
    return r, ind


def rect_segment(x0: float, y0: float, x1: float, y1: float) -> tuple[float, float]:
    """(width, length) of a rectangle drawn as a route: the long side carries the current."""
    a, b = abs(x1 - x0), abs(y1 - y0)
    return min(a, b), max(a, b)


def net_rl(shapes, f_hz: float, skin: str = "perimeter") -> dict:
    """shapes: [(metal, (x0, y0, x1, y1))]. Returns r_ohm, l_h, length_um, segments."""
    r = ind = length = 0.0
    for metal, (x0, y0, x1, y1) in shapes:
        w, l = rect_segment(x0, y0, x1, y1)
        sr, sl = segment_rl(metal, w, l, f_hz, skin)
        r, ind, length = r + sr, ind + sl, length + l
    return {"r_ohm": r, "l_h": ind, "length_um": length, "segments": len(shapes)}
