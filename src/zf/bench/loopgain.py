"""Loop gain of a feedback loop broken at one node, by Tian's method (two AC runs).

The loop is cut between the node that drives (`a`, an amplifier's output) and the node it
drives (`b`, the loop's load). The probe is a 0 V source from a to b (plus terminal at b) and
a current source into b. Run 1 injects the voltage (the current source off), run 2 the
current (the voltage source off); from v(b) and the probe current of both runs

    T = -1 / (1 - 1 / (2 (I1 V2 - V1 I2) + V1 + I2))

(Tian et al., "Striving for small-signal stability", IEEE Circuits & Devices, 2001), exact for
a loop through one node whatever the impedances on either side; T > 0 at low frequency for
negative feedback. The DC operating point is untouched (both probe sources are 0 at DC).

`probe(a, b)` gives the netlist lines, `control(f1, f2, ppd)` the control-script lines that
write lg1.dat and lg2.dat into the run folder, and `loop_gain(result)` the complex T(f);
`margins(f, T)` the unity-gain frequency, phase margin, gain margin and DC gain.
"""
from __future__ import annotations

import math

import numpy as np

from zf.errors import ZfError

NAME = "zflg"


def probe(a: str, b: str, name: str = NAME) -> list[str]:
    """Netlist lines of the probe: the loop is cut between driver node a and driven node b."""
    return [f"V{name} {b} {a} dc 0 ac 0", f"I{name} 0 {b} dc 0 ac 0"]


def control(f1: float, f2: float, ppd: int = 20, b: str = "b", name: str = NAME, tag: str = "") -> list[str]:
    """Control lines: voltage injection, then current injection; wrdata lg1<tag>.dat, lg2<tag>.dat."""
    an = f"ac dec {ppd} {f1:g} {f2:g}"
    vec = f"v({b}) i(v{name})"
    return [f"alter @v{name}[acmag]=1", f"alter @i{name}[acmag]=0", an, f"wrdata lg1{tag}.dat {vec}",
            f"alter @v{name}[acmag]=0", f"alter @i{name}[acmag]=1", an, f"wrdata lg2{tag}.dat {vec}",
            f"alter @i{name}[acmag]=0"]


def _cplx(c: np.ndarray, k: int) -> np.ndarray:
    return c[:, 3 * k + 1] + 1j * c[:, 3 * k + 2]


def tian(v1, i1, v2, i2) -> np.ndarray:
    """Loop gain from run 1 (voltage injection: v1, i1) and run 2 (current injection: v2, i2)."""
    return -1.0 / (1.0 - 1.0 / (2.0 * (i1 * v2 - v1 * i2) + v1 + i2))


def loop_gain(result, tag: str = "") -> tuple[np.ndarray, np.ndarray]:
    """(f, T) from a runner Result whose deck used control()."""
    c1, c2 = result.curve(f"lg1{tag}.dat"), result.curve(f"lg2{tag}.dat")
    if c1.shape != c2.shape or not np.allclose(c1[:, 0], c2[:, 0]):
        raise ZfError(f"deck {result.deck.name}: the two loop-gain runs have different frequency points")
    return c1[:, 0], tian(_cplx(c1, 0), _cplx(c1, 1), _cplx(c2, 0), _cplx(c2, 1))


def margins(f: np.ndarray, t: np.ndarray) -> dict:
    """Unity-gain frequency (first crossing of |T| = 1 going down), phase margin there
    (180 + phase of T, the phase unwrapped from the low-frequency end), gain margin
    (-|T| in dB where the phase first reaches -180) and the low-frequency gain in dB."""
    mag = 20 * np.log10(np.abs(t))
    ph = np.degrees(np.unwrap(np.angle(t)))
    ph -= 360 * round(ph[0] / 360)        # negative feedback: the phase starts near 0
    out = {"dc_gain_db": float(mag[0]), "ugf": math.nan, "pm_deg": math.nan, "gm_db": math.inf,
           "negative_feedback": bool(abs(ph[0]) < 90)}
    if not out["negative_feedback"]:      # positive feedback at DC: no margin to speak of (NaN fails a check)
        return out
    k = np.nonzero((mag[:-1] >= 0) & (mag[1:] < 0))[0]
    if len(k):
        i = k[0]
        x = mag[i] / (mag[i] - mag[i + 1])           # linear in log f between the two points
        out["ugf"] = float(10 ** (math.log10(f[i]) + x * (math.log10(f[i + 1]) - math.log10(f[i]))))
        out["pm_deg"] = float(180 + ph[i] + x * (ph[i + 1] - ph[i]))
    j = np.nonzero((ph[:-1] > -180) & (ph[1:] <= -180))[0]
    if len(j):
        i = j[0]
        x = (ph[i] + 180) / (ph[i] - ph[i + 1])
        out["gm_db"] = float(-(mag[i] + x * (mag[i + 1] - mag[i])))
    return out
