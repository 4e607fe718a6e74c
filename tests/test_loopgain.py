"""Tian's loop-gain probe (zf.bench.loopgain) against loops whose gain is known by hand."""
import math

import numpy as np
import pytest
from scipy.optimize import brentq

from zf.bench import loopgain as LG
from zf.bench.runner import Deck, run_deck

A0, F1 = 100.0, 1e3          # DC gain and first pole (R1 C1) of the test loop


def _loop(name, rout, rl, f2=None):
    """Inverting gain -A0 after a 1 kHz RC pole (and an optional second pole f2), an output
    resistance rout driving an input loaded by rl: T = A0 rl / (rl + rout) / ((1 + jf/F1)(1 + jf/f2))."""
    c1 = 1 / (2 * math.pi * 1e3 * F1)
    L = [f"* loop {name}", f"Eamp n1 0 b 0 {-A0}", "R1 n1 n2 1k", f"C1 n2 0 {c1:g}"]
    if f2:
        L += ["Eb2 n3 0 n2 0 1", "R2 n3 n4 1k", f"C2 n4 0 {1 / (2 * math.pi * 1e3 * f2):g}", "Ebuf a1 0 n4 0 1"]
    else:
        L += ["Ebuf a1 0 n2 0 1"]
    L += [f"Ro a1 a {rout:g}", f"Rl b 0 {rl:g}", *LG.probe("a", "b"), ".control", *LG.control(10, 1e7, 20),
          "let zf_ok = 1", "print zf_ok", ".endc", ".end"]
    r = run_deck(Deck(name, "\n".join(L) + "\n", ("ok",)), "test_loopgain")
    return LG.loop_gain(r)


@pytest.mark.parametrize("rout,rl", [(1e-3, 1e6), (10e3, 1e6), (100e3, 100e3)])
def test_one_pole_loop_matches_hand_value(rout, rl):
    f, t = _loop(f"p1_{rout:g}_{rl:g}", rout, rl)
    t0 = A0 * rl / (rl + rout)
    hand = t0 / (1 + 1j * f / F1)
    assert np.allclose(t, hand, rtol=1e-4)                  # bilateral loading included (rout = rl: half)
    m = LG.margins(f, t)
    assert m["dc_gain_db"] == pytest.approx(20 * math.log10(abs(hand[0])), abs=0.01)
    assert m["ugf"] == pytest.approx(F1 * math.sqrt(t0 ** 2 - 1), rel=0.01)
    assert m["pm_deg"] == pytest.approx(180 - math.degrees(math.atan(math.sqrt(t0 ** 2 - 1))), abs=0.5)
    assert m["gm_db"] == math.inf                           # one pole never reaches -180


def test_two_pole_phase_margin_matches_hand_value():
    f2 = 50e3
    f, t = _loop("p2", 1e-3, 1e6, f2)
    g = lambda x: A0 / math.sqrt((1 + (x / F1) ** 2) * (1 + (x / f2) ** 2)) - 1
    fu = brentq(g, F1, 1e7)
    pm = 180 - math.degrees(math.atan(fu / F1) + math.atan(fu / f2))
    m = LG.margins(f, t)
    assert m["ugf"] == pytest.approx(fu, rel=0.01)
    assert m["pm_deg"] == pytest.approx(pm, abs=0.5)       # about 39.6 deg
    assert 30 < m["pm_deg"] < 50


def test_margins_sense_and_gain_margin_on_a_synthetic_loop():
    """Three equal poles at 10 kHz and DC gain 10: |T| = 1 at f = 10k sqrt(10^(2/3) - 1) and the
    phase reaches -180 at 10k sqrt(3), where |T| = 10/8: gain margin -1.9 dB (unstable)."""
    f = np.logspace(1, 7, 601)
    t = 10 / (1 + 1j * f / 1e4) ** 3
    m = LG.margins(f, t)
    assert m["ugf"] == pytest.approx(1e4 * math.sqrt(10 ** (2 / 3) - 1), rel=0.01)
    assert m["pm_deg"] < 0                                   # unstable: a negative margin, not 360 - x
    assert m["gm_db"] == pytest.approx(-20 * math.log10(10 / 8), abs=0.05)
    # a positive-feedback loop (T < 0 at DC) is not read as a stable one
    mp = LG.margins(f, -t)
    assert mp["dc_gain_db"] == pytest.approx(20, abs=0.01)
    assert not mp["negative_feedback"] and math.isnan(mp["pm_deg"])
    assert m["negative_feedback"]
