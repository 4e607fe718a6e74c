"""Dual-band input match by hand: series gate spiral + (Lp || Cp) tank + source spiral.

    Zin = jw(Lg + Ls) + jw Lp / (1 - w^2 Lp Cp) + 1/(jw C) + gm Ls / C

Re(Zin) = gm Ls / C + R_loss = Rs sets Ls (R_loss: the spirals' series loss). Im(Zin) = 0 at w1 and w2: with Lt = Lg + Ls and
B(w) = 1/(w C) - w Lt, the tank must supply w Lp / (1 - w^2 Lp Cp) = B at both,
which gives (two linear equations in Lp and 1/Lp... solved in closed form)

    Cp = (B1 w2 - B2 w1) / (B1 B2 (w1^2 - w2^2)),   Lp = B1 / (w1 (1 + B1 w1 Cp))

B1 > 0 (tank inductive below its resonance) and B2 < 0 (tank capacitive above
it) require Lt > 1 / (w2^2 C): the series gate spiral carries that, the tank
adds the extra inductance the lower band needs.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from zf.errors import ZfError

RS = 50.0
LT_MARGINS = (1.3, 1.6, 2.0, 2.5, 3.0)  # Lt = k / (w2^2 C): candidates; size.py picks the least lossy
LT_MARGIN = 2.0


@dataclass
class InputNet:
    C: float
    gm: float
    Ls: float
    Lg: float
    Lp: float
    Cp: float

    def zin(self, f):
        w = 2 * math.pi * f
        tank = 1j * w * self.Lp / (1 - w * w * self.Lp * self.Cp)
        return 1j * w * (self.Lg + self.Ls) + tank + 1 / (1j * w * self.C) + self.gm * self.Ls / self.C

    @property
    def f_tank(self) -> float:
        return 1 / (2 * math.pi * math.sqrt(self.Lp * self.Cp))


def design(gm: float, C: float, f1: float, f2: float, lt_margin: float = LT_MARGIN,
           r_loss: float = 0.0) -> InputNet:
    """r_loss: series loss of the spirals in the input loop (mean of the bands); Ls makes up the rest of Rs."""
    w1, w2 = 2 * math.pi * f1, 2 * math.pi * f2
    Ls = max(0.3 * RS, RS - r_loss) * C / gm
    Lt = lt_margin / (w2 * w2 * C)
    Lg = Lt - Ls
    if Lg <= 0:
        raise ZfError("input match: the source spiral alone exceeds the series inductance the upper band needs; "
                      "raise the LNA current or narrow M1")
    B1 = 1 / (w1 * C) - w1 * Lt
    B2 = 1 / (w2 * C) - w2 * Lt
    if not (B1 > 0 > B2):
        raise ZfError(f"input match: bands {f1/1e9:g} and {f2/1e9:g} GHz cannot both be matched with C={C*1e15:.0f} fF")
    Cp = (B1 * w2 - B2 * w1) / (B1 * B2 * (w1 * w1 - w2 * w2))
    Lp = B1 / (w1 * (1 + B1 * w1 * Cp))
    return InputNet(C, gm, Ls, Lg, Lp, Cp)


def equivalent_single_L(net: InputNet, f1: float) -> float:
    """The plain spiral that would give the tank's reactance at f1 (Lg alone, the paper's Lg1)."""
    w1 = 2 * math.pi * f1
    return net.Lp / (1 - w1 * w1 * net.Lp * net.Cp)
