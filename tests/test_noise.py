import numpy as np
import pytest

from zf.hand import noise



@pytest.fixture(scope="module")
def ops():
    return noise.sweep_ops(8e-3, [40, 60, 80, 100, 140, 200, 280, 400])


@pytest.fixture(scope="module")
def gamma_a(ops):
    return noise.gamma_over_alpha(ops[3])


def test_op_points_physical(ops):
    gm = [o.gm for o in ops]
    c = [o.cgg for o in ops]
    assert all(b > a for a, b in zip(gm, gm[1:]))       # gm rises with W at fixed current
    assert all(b > a for a, b in zip(c, c[1:]))         # Cgg rises with W
    assert 0.5 < (ops[-1].cgg / ops[-1].w_um) / (ops[0].cgg / ops[0].w_um) < 1.5  # ~ proportional to W


def test_gamma_plausible(gamma_a):
    assert 0.5 < gamma_a < 3


def test_wopt_falls_as_w0_rises(ops, gamma_a):
    w = [noise.fit(ops, f, gamma_a, 0.2).wopt_um for f in (1.5e9, 2.45e9, 5.3e9, 8e9)]
    assert all(b < a for a, b in zip(w, w[1:]))
    # Wopt ~ 1/w0 when b1 and b2 barely move with frequency
    assert w[1] / w[2] == pytest.approx(5.3 / 2.45, rel=0.1)


def test_f_has_one_minimum_at_wopt(ops, gamma_a):
    fit = noise.fit(ops, 2.45e9, gamma_a, 0.2)
    w = np.linspace(10, 1000, 2000)
    F = fit.F(w)
    d = np.sign(np.diff(F))
    assert np.count_nonzero(np.diff(d) != 0) == 1
    assert w[np.argmin(F)] == pytest.approx(fit.wopt_um, rel=0.01)


def test_fit_reproduces_the_physical_terms(ops, gamma_a):
    fit = noise.fit(ops, 5.3e9, gamma_a, 0.0)
    assert fit.rms_err_db < 0.1
    assert fit.b1 > 0 and fit.b2 > 0
