"""Two-tone IIP3 and single-tone P1dB of a two-port from ngspice transients, FFT in Python.

Tones sit on exact FFT bins: every frequency (tones, IM3 products) is a multiple
of the bin spacing `df`, and the analysed window is exactly 1/df long after a
settling time; a Hann window then keeps each line within its own bin and the two
neighbours (tones and products are two bins apart), and the samples are put on the
uniform grid by a cubic spline, not linearly. The available power of
one tone from a 50 ohm source of open-circuit amplitude A is A^2 / (8 * 50).
IIP3 = Pin + (P_fund - P_IM3) / 2 per tone pair (mean of the lower and upper
product), at two input levels; the IM3 slope between the levels (ideally 3 dB/dB)
is reported so the figure is known to come from the small-signal region.
"""
from __future__ import annotations

import math

import numpy as np

from zf.bench.runner import Deck, Result, out

DF = 25e6            # bin spacing: the window is 40 ns
SETTLE = 10e-9       # 100 ns gave the same IM3 within 0.3 dB (bias RCs settle well inside 10 ns)
# Input levels per band (index into the profile's bands): two levels 5 dB apart, as low as
# the transient's numerical floor allows. With 1/(32*fmax) steps the floor near the tones
# is about -150 dBm; the upper band has ~10 dB less gain and a higher IIP3, so its IM3 at
# -50 dBm would sit on that floor and it is measured 10 dB higher. The IM3 slope between
# the two levels (reported) confirms the small-signal region.
IIP3_LEVELS_DBM = ((-50.0, -45.0), (-40.0, -35.0))


def iip3_levels(band_index: int) -> tuple:
    return IIP3_LEVELS_DBM[min(band_index, len(IIP3_LEVELS_DBM) - 1)]


def amp_for_dbm(p_dbm: float, r=50.0) -> float:
    return math.sqrt(8 * r * 1e-3 * 10 ** (p_dbm / 10))


def tones(fc: float, spacing: float = 2 * DF):
    f1, f2 = fc - spacing / 2, fc + spacing / 2
    for f in (f1, f2):
        if abs(f / DF - round(f / DF)) > 1e-6:
            raise ValueError(f"tone {f/1e9:g} GHz is not on the {DF/1e6:g} MHz grid")
    return f1, f2


def tran_deck(name: str, libs: list[str], bench_lines: list[str], temp: float, freqs, p_dbm: float,
              fmax: float, meta=None, per_period: int = 32) -> Deck:
    """bench_lines must connect the DUT between node `in` (through Rs from `src`) and `outp` (50 ohm load)."""
    a = amp_for_dbm(p_dbm)
    # sources in series: src - mid1 - ... - 0
    srcs = []
    nodes = ["src"] + [f"tmid{k}" for k in range(1, len(freqs))] + ["0"]
    for k, f in enumerate(freqs):
        srcs.append(f"Vt{k} {nodes[k]} {nodes[k + 1]} dc 0 sin(0 {a:.6g} {f:.6g})")
    # 32 points per period of fmax (callers pass 3x the top tone): with 8 the trapezoidal
    # error of ngspice's uneven steps put a floor near -85 dBm on the IM3 bins and the
    # reported IIP3 was 4-6 dB optimistic; 32 and 64 agree within 0.4 dB
    # (P1dB, a compression of the fundamental, needs no such floor and passes 8)
    step = 1 / (per_period * fmax)
    step = 1 / DF / round(1 / DF / step)   # an integer number of steps per window
    tstop = SETTLE + 1 / DF
    lines = [f"* {name}: tones {[f/1e9 for f in freqs]} GHz at {p_dbm} dBm each", *libs, *bench_lines, *srcs,
             "Rs src in 50", "Rl outp 0 50",
             ".options reltol=1e-4",
             ".control", f"option temp={temp}",
             f"tran {step:.6g} {tstop:.6g} {SETTLE:.6g} {step:.6g}",
             "wrdata tone.dat v(outp)",
             out("done", "1"), ".endc", ".end"]
    m = {"p_dbm": p_dbm, "freqs": list(freqs), "step": step}
    m.update(meta or {})
    return Deck(name, "\n".join(lines) + "\n", expect=("done",), meta=m)


def spectrum(res: Result) -> tuple[np.ndarray, np.ndarray]:
    """(f, output power per bin in dBm into 50 ohm)."""
    d = res.curve("tone.dat")
    t, v = d[:, 0], d[:, 1]
    step = res.deck.meta["step"]
    n = int(round(1 / DF / step))
    tu = SETTLE + np.arange(n) * step          # uniform grid over exactly one window
    if t[0] > tu[0] + step or t[-1] < tu[-1]:
        raise ValueError(f"{res.deck.name}: the transient does not cover the analysis window")
    # cubic, not linear: linear interpolation of ngspice's uneven time points leaves an
    # error of (w*h)^2/8 (-40 dBc at 24 points per cycle) that lands in the IM3 bins
    from scipy.interpolate import CubicSpline     # here, not at import: every zf command loads this module
    keep = np.concatenate(([True], np.diff(t) > 0))
    v = CubicSpline(t[keep], v[keep])(tu)
    # Hann window: every tone and product still sits on a bin (its energy spreads to the
    # two neighbours only, and products are >= 2 bins from the tones); what is left of
    # the start-up transient (input match ringing, bias RC) no longer leaks as 1/f skirts
    w = np.hanning(n + 1)[:-1]
    spec = np.fft.rfft(v * w) / w.sum()
    amp = 2 * np.abs(spec)
    p = 10 * np.log10(amp ** 2 / (2 * 50) / 1e-3 + 1e-30)
    f = np.arange(len(spec)) * DF
    return f, p


def power_at(f, p, fx) -> float:
    return float(p[int(round(fx / DF))])


def iip3_from(res: Result) -> dict:
    f, p = spectrum(res)
    f1, f2 = res.deck.meta["freqs"]
    pin = res.deck.meta["p_dbm"]
    pf = 0.5 * (power_at(f, p, f1) + power_at(f, p, f2))
    lo, hi = power_at(f, p, 2 * f1 - f2), power_at(f, p, 2 * f2 - f1)
    pim = 10 * math.log10(0.5 * (10 ** (lo / 10) + 10 ** (hi / 10)))
    return {"pin": pin, "pout": pf, "pim3": pim, "iip3": pin + (pf - pim) / 2, "gain": pf - pin}


def iip3_two_levels(r_lo: Result, r_hi: Result) -> dict:
    a, b = iip3_from(r_lo), iip3_from(r_hi)
    dp = b["pin"] - a["pin"]
    return {"iip3": a["iip3"], "iip3_hi": b["iip3"], "slope_im3": (b["pim3"] - a["pim3"]) / dp,
            "slope_fund": (b["pout"] - a["pout"]) / dp, "gain_db": a["gain"], "levels": [a, b]}


def p1db(results: list[Result]) -> dict:
    """Input P1dB from single-tone runs at rising levels (interpolated where gain is 1 dB below the lowest level's)."""
    pts = []
    for r in sorted(results, key=lambda r: r.deck.meta["p_dbm"]):
        f, p = spectrum(r)
        pin = r.deck.meta["p_dbm"]
        pts.append((pin, power_at(f, p, r.deck.meta["freqs"][0]) - pin))
    g0 = pts[0][1]
    for (p_a, g_a), (p_b, g_b) in zip(pts, pts[1:]):
        if g_b <= g0 - 1 < g_a or g_b <= g0 - 1 <= g_a:
            x = p_a + (g0 - 1 - g_a) * (p_b - p_a) / (g_b - g_a)
            return {"ip1db": x, "gain_small": g0, "curve": pts}
    return {"ip1db": math.nan, "gain_small": g0, "curve": pts}
