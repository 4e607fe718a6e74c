import math

import numpy as np
import pytest

from zf.hand import spiral


def test_wheeler_coefficients_are_mohan_1999():
    # Mohan, Hershenson, Boyd, Lee, JSSC 34(10) 1999, Table I (modified Wheeler)
    assert spiral.WHEELER["square"] == (2.34, 2.75)
    assert spiral.WHEELER["hexagon"] == (2.33, 3.82)
    assert spiral.WHEELER["octagon"] == (2.25, 3.55)


@pytest.mark.parametrize("shape", ["square", "hexagon", "octagon"])
def test_wheeler_expression(shape):
    g = spiral.Geometry(shape, 3, 10, 3, 100)
    k1, k2 = spiral.WHEELER[shape]
    dout = 100 + 2 * 3 * 10 + 2 * 2 * 3
    davg = (dout + 100) / 2 * 1e-6
    rho = (dout - 100) / (dout + 100)
    assert spiral.wheeler_L(g) == pytest.approx(k1 * 4e-7 * math.pi * 9 * davg / (1 + k2 * rho))


def test_l_grows_with_turns_and_diameter():
    l = [spiral.wheeler_L(spiral.Geometry("octagon", n, 10, 3, 120)) for n in (1, 2, 3, 4)]
    assert all(b > a for a, b in zip(l, l[1:]))
    assert spiral.wheeler_L(spiral.Geometry("octagon", 2, 10, 3, 200)) > l[1]


def test_measured_sg13g2_octagon():
    """KIT_NOTES: 2 nH octagon, 2 turns, w 12, s 3, inner 200 um peaked at Q 23.5 near 9 GHz."""
    m = spiral.build(spiral.Geometry("octagon", 2, 12, 3, 200))
    assert 1.6e-9 < m.L < 2.2e-9
    qp, fq = m.q_peak()
    assert 6e9 < fq < 20e9
    q9 = float(m.q(9e9))
    # our model is pessimistic (no crowding relief, single-sided skin): within -40 %..+10 % of the measurement
    assert 0.6 * 23.5 < q9 < 1.1 * 23.5
    assert m.srf() > 2 * fq


def test_q_has_one_peak_below_srf():
    m = spiral.build(spiral.Geometry("octagon", 3, 8, 2, 120))
    f = np.linspace(0.2e9, 0.95 * m.srf(), 400)
    q = m.q(f)
    d = np.sign(np.diff(q))
    assert d[0] > 0 and d[-1] < 0
    assert np.count_nonzero(np.diff(d) != 0) == 1
    assert m.q(1.05 * m.srf()) < 0  # capacitive above self-resonance


def test_ladder_follows_physical_r():
    m = spiral.build(spiral.Geometry("octagon", 3, 10, 2, 150))
    f = np.array([1e9, 2.45e9, 5.3e9, 10e9])
    assert np.allclose(np.real(m.z_series(f)), m.r_series(f), rtol=0.08)
    assert np.allclose(np.imag(m.z_series(f)) / (2 * np.pi * f), m.L, rtol=0.06)


def test_solver_meets_l_and_rules():
    m = spiral.solve(3e-9, 2.45e9, 300)
    g = m.geom
    assert m.L == pytest.approx(3e-9, rel=0.01)
    assert g.width_um >= 2 and g.space_um >= 2 and g.dout_um <= 300
    assert abs(g.din_um / 0.005 - round(g.din_um / 0.005)) < 1e-6
    naive = spiral.build(spiral.Geometry("octagon", g.turns, 2, 2, spiral.din_for(3e-9, "octagon", g.turns, 2, 2, 280)))
    assert m.q(2.45e9) > naive.q(2.45e9)


def test_impossible_spiral_is_refused():
    from zf.errors import ZfError
    with pytest.raises(ZfError):
        spiral.solve(40e-9, 5e9, 150)
    with pytest.raises(ZfError):
        spiral.Geometry("octagon", 2, 1.0, 3, 100)


def test_subckt_in_ngspice_matches_model(tmp_path):
    """The written subckt, simulated by ngspice, gives the model's Q and L (it is the same circuit)."""
    from zf.bench.runner import Deck, out, run_deck
    m = spiral.build(spiral.Geometry("octagon", 3, 10, 2, 150))
    txt = m.subckt("sp") + "\n".join([
        "Vin a 0 dc 0 ac 1", "X1 a 0 0 sp", ".control", "ac lin 3 2.45e9 5.3e9",
        "let y = -i(Vin)", "let q = -imag(y)/real(y)", out("q0", "q[0]"), out("q2", "q[2]"),
        ".endc", ".end"])
    r = run_deck(Deck("spiral_q", "* spiral\n" + txt, expect=("q0", "q2")), group="test")
    assert r.values["q0"] == pytest.approx(float(m.q(2.45e9)), rel=0.01)
    assert r.values["q2"] == pytest.approx(float(m.q(5.3e9)), rel=0.01)


def test_spiral_metal_carries_the_kit_temperature_coefficient():
    """The metal resistors of the subckt carry the TC1 of the kit's aluminium (Rparasitic model)."""
    from zf import kit
    tc = kit.metal_tc1()
    assert 0.002 < tc < 0.005
    text = spiral.build(spiral.Geometry("octagon", 2, 12, 3, 200)).subckt("x")
    rlines = [ln for ln in text.splitlines() if ln[:2] in ("Ra", "Rb", "Rd")]
    assert rlines and all(f"tc1={tc:.6g}" in ln for ln in rlines)
    assert not any("tc1" in ln for ln in text.splitlines() if ln.startswith("Rsi"))


def test_spiral_loses_more_when_hot(tmp_path):
    """ngspice honours it: the series resistance at 2.45 GHz rises about TC1 x 98 K from 27 to 125 C."""
    from zf import kit
    from zf.bench.runner import Deck, out, run_many
    m = spiral.build(spiral.Geometry("octagon", 2, 12, 3, 200))
    decks = []
    for t in (27, 125):
        txt = "\n".join([f"* r vs t", m.subckt("sp"), "X1 a 0 0 sp", "I1 0 a dc 0 ac 1", ".control",
                         f"option temp={t}", "ac lin 1 2.45e9 2.45e9", out("r", "real(v(a))"), ".endc", ".end"])
        decks.append(Deck(f"rt{t}", txt, expect=("r",)))
    r27, r125 = (r.values["r"] for r in run_many(decks, group="test_spiral_tc", quiet=True))
    assert r125 / r27 == pytest.approx(1 + kit.metal_tc1() * 98, rel=0.15)
