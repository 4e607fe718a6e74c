"""The two-tone IIP3 measurement against a cubic whose IIP3 is known in closed form.

A memoryless transconductor i = a1*v + a3*v^3 (a test-bench B source, matched 50 ohm
input, 50 ohm load) has, at its input, a per-tone IP3 amplitude sqrt(4/3*|a1/a3|).
With a1 = 20 mS (0 dB) and a3 chosen for -10 dBm, the bench must read -10 dBm with a
3:1 IM3 slope at the levels the LNA bench uses in each band.
"""
from __future__ import annotations

import math

import pytest

from zf.bench import twotone
from zf.bench.runner import run_many

A1 = 0.02
IIP3_DBM = -10.0


def _a3(iip3_dbm: float) -> float:
    x2 = 2 * 50 * 1e-3 * 10 ** (iip3_dbm / 10)       # input amplitude^2 at IP3 (power into 50 ohm)
    return -4 / 3 * A1 / x2


def _bench() -> list[str]:
    return ["Rin in 0 50",
            f"B1 0 outp I = {A1} * v(in) + ({_a3(IIP3_DBM):.9g}) * v(in) * v(in) * v(in)"]


@pytest.fixture(scope="module")
def runs():
    decks = []
    for bi, fc in enumerate((2.45e9, 5.3e9)):
        f1, f2 = twotone.tones(fc)
        for lv in twotone.iip3_levels(bi):
            decks.append(twotone.tran_deck(f"cubic_b{bi}_{lv:g}".replace("-", "m"), [], _bench(), 27.0,
                                           (f1, f2), lv, 3 * f2, meta={"band": bi, "lv": lv}))
    res = run_many(decks, group="test_twotone", quiet=True)
    return {(r.deck.meta["band"], r.deck.meta["lv"]): r for r in res}


@pytest.mark.parametrize("band", [0, 1])
def test_cubic_iip3_is_read_exactly(runs, band):
    lo, hi = twotone.iip3_levels(band)
    r = twotone.iip3_two_levels(runs[(band, lo)], runs[(band, hi)])
    assert r["iip3"] == pytest.approx(IIP3_DBM, abs=0.1)
    assert r["iip3_hi"] == pytest.approx(IIP3_DBM, abs=0.1)
    assert r["slope_im3"] == pytest.approx(3.0, abs=0.05)
    assert r["gain_db"] == pytest.approx(20 * math.log10(A1 * 50 / 2) + 6.0206, abs=0.05)
