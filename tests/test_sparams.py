"""The S-parameter bench's figure extraction (zf.bench.sparams) on made-up two-ports whose answers are
known by construction: each worst, least or greatest figure on unequal inputs in both orders (the extreme
at one band edge, then at the other), the points just outside a band and those of the other band holding
values that would win if they were counted, the band centres, k, |delta| and mu against hand
calculations, and the reading of ngspice's columns. The benches' figures are held to an independent
deck in tests/test_tile.py and tests/test_lna_layout.py (tests/sp_indep.py)."""
from __future__ import annotations

import cmath
import math
from types import SimpleNamespace

import numpy as np
import pytest

from zf.bench import sparams

BANDS = (2.45, 5.3)
EDGES = ((2.4, 2.5), (5.15, 5.35))
F = np.linspace(0.1e9, 20e9, 797)          # the bench's grid: 25 MHz steps
STEP = 25e6


def idx(f_ghz: float) -> int:
    i = int(round((f_ghz * 1e9 - F[0]) / STEP))
    assert abs(F[i] - f_ghz * 1e9) < 1e3
    return i


def band_idx(b: int) -> list[int]:
    lo, hi = EDGES[b]
    return list(range(idx(lo), idx(hi) + 1))


def two_port(**db) -> sparams.SP:
    """A two-port with |S| of each entry (s11, s21, s12, s22) in dB as given per point (phase 0), NF and NFmin
    in dB; entries not given: -40 dB, NF 3 dB, NFmin 2 dB."""
    n = len(F)
    lin = lambda k, d: 10 ** (np.asarray(db.get(k, np.full(n, d)), float) / 20)  # noqa: E731
    s = np.zeros((n, 2, 2), complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = (lin(k, -40.0) for k in ("s11", "s21", "s12", "s22"))
    return sparams.SP(F.copy(), s, np.asarray(db.get("nf", np.full(n, 3.0)), float),
                      np.asarray(db.get("nfmin", np.full(n, 2.0)), float))


def ramp_in_band(b: int, lo: float, hi: float, rising: bool, base: float, outside: float, other: float) -> np.ndarray:
    """A vector at `base`, across band b a ramp lo -> hi (rising: the greatest value at the upper edge; else
    at the lower edge), the two points just outside band b at `outside`, the other band at `other`."""
    v = np.full(len(F), base)
    ix = band_idx(b)
    r = np.linspace(lo, hi, len(ix))
    v[ix] = r if rising else r[::-1]
    v[ix[0] - 1] = v[ix[-1] + 1] = outside
    v[band_idx(1 - b)] = other
    return v


MAX_IN_BAND = [("s11_b1", "s11", 0), ("s11_b2", "s11", 1), ("s22_b1", "s22", 0), ("s22_b2", "s22", 1),
               ("nf_b1_max", "nf", 0), ("nf_b2_max", "nf", 1)]


@pytest.mark.parametrize("rising", [True, False], ids=["worst_at_upper_edge", "worst_at_lower_edge"])
@pytest.mark.parametrize("key,entry,b", MAX_IN_BAND, ids=[k for k, _, _ in MAX_IN_BAND])
def test_worst_in_band_is_the_greatest(key, entry, b, rising):
    """S11, S22 and NF across a band: the greatest value across it, edges included; the points just outside
    it (greater) and the other band (greater still) do not count. The least value would read -25."""
    v = ramp_in_band(b, -25.0, -15.0, rising, base=-30.0, outside=-5.0, other=-8.0)
    m = sparams.metrics(two_port(**{entry: v}), BANDS, EDGES)
    assert m[key] == pytest.approx(-15.0, abs=1e-9)


@pytest.mark.parametrize("rising", [True, False], ids=["least_at_lower_edge", "least_at_upper_edge"])
@pytest.mark.parametrize("key,b", [("s21_b1_min", 0), ("s21_b2_min", 1)])
def test_s21_least_in_band_is_the_least(key, b, rising):
    """S21's least across a band: the points just outside it (less) and the other band (less still) do not
    count; the greatest would read 25."""
    v = ramp_in_band(b, 15.0, 25.0, rising, base=30.0, outside=5.0, other=8.0)
    m = sparams.metrics(two_port(s21=v), BANDS, EDGES)
    assert m[key] == pytest.approx(15.0, abs=1e-9)


@pytest.mark.parametrize("order", ["greatest_in_upper_band", "greatest_in_lower_band"])
def test_s12_is_the_greatest_across_both_bands(order):
    """S12 across both bands: the greatest of either band, whichever band holds it; between and outside the
    bands (greater) nothing counts; the least would read -60."""
    v = np.full(len(F), -20.0)                     # between and outside the bands: must not count
    b1, b2 = band_idx(0), band_idx(1)
    if order == "greatest_in_upper_band":
        v[b1], v[b2] = np.linspace(-60, -50, len(b1)), np.linspace(-55, -45, len(b2))
    else:
        v[b1], v[b2] = np.linspace(-45, -55, len(b1)), np.linspace(-50, -60, len(b2))
    m = sparams.metrics(two_port(s12=v), BANDS, EDGES)
    assert m["s12"] == pytest.approx(-45.0, abs=1e-9)


def test_band_centre_figures_are_at_the_centres():
    """S21, NF and NFmin at each band's centre: the value there, not a neighbour's nor the other band's."""
    s21, nf, nfmin = np.full(len(F), 10.0), np.full(len(F), 9.0), np.full(len(F), 8.0)
    for arr, a, b in ((s21, 21.0, 22.0), (nf, 3.1, 3.2), (nfmin, 2.1, 2.2)):
        arr[idx(BANDS[0])], arr[idx(BANDS[1])] = a, b
    m = sparams.metrics(two_port(s21=s21, nf=nf, nfmin=nfmin), BANDS, EDGES)
    assert (m["s21_b1"], m["s21_b2"]) == pytest.approx((21.0, 22.0))
    assert (m["nf_b1"], m["nf_b2"]) == pytest.approx((3.1, 3.2))
    assert (m["nfmin_b1"], m["nfmin_b2"]) == pytest.approx((2.1, 2.2))


@pytest.mark.parametrize("where", [0, 118, 796], ids=["at_0p1GHz", "at_3p05GHz", "at_20GHz"])
def test_mu_k_delta_extremes_over_the_whole_sweep(where):
    """With S11 = S22 = 0, S21 = 10 and S12 = c: delta = -10 c, k = (1 + 100 c^2) / (20 c), mu = 1 / (10 c).
    c = 0.01 everywhere (mu 10, k 5.05), 0.04 at one point (mu 2.5, k 1.45), 0.05 at another (mu 2, k 1.25,
    |delta| 0.5): the least mu and k and the greatest |delta| are those of the 0.05 point, wherever it lies
    (either sweep end or between the bands), and the 0.04 point is on the other side of it."""
    n = len(F)
    c = np.full(n, 0.01)
    c[where] = 0.05
    c[796 - where if where != 118 else 600] = 0.04
    s = np.zeros((n, 2, 2), complex)
    s[:, 1, 0], s[:, 0, 1] = 10.0, c
    m = sparams.metrics(sparams.SP(F.copy(), s, np.full(n, 3.0), np.full(n, 2.0)), BANDS, EDGES)
    assert m["mu_min"] == pytest.approx(2.0)
    assert m["k_min"] == pytest.approx(1.25)
    assert m["delta_max"] == pytest.approx(0.5)
    assert m["f_mu_min_ghz"] == pytest.approx(F[where] / 1e9)


@pytest.mark.parametrize("s11,s22,s12,s21,k,mu", [
    # delta = 0.25 - 0.2 = 0.05; k = (1 - 0.25 - 0.25 + 0.0025) / 0.4; mu = 0.75 / (|0.5 - 0.025| + 0.2)
    (0.5, 0.5, 0.1, 2.0, 0.5025 / 0.4, 0.75 / 0.675),
    # delta = 0.1 - 0.2 = -0.1; k = (1 - 0.25 - 0.04 + 0.01) / 0.4; mu = 0.75 / (|0.2 + 0.05| + 0.2) (S11's side:
    # the load-side figure would be 0.96 / 0.72)
    (0.5, 0.2, 0.1, 2.0, 0.72 / 0.4, 0.75 / 0.45),
    # delta = 0.1j - 0.2; delta * conj(S11) = (0.1j - 0.2)(-0.5j) = 0.05 + 0.1j; |0.2 - 0.05 - 0.1j| = 0.180278
    # (without the conjugate: |0.2 + 0.05 + 0.1j| = 0.269258); k = (1 - 0.25 - 0.04 + 0.05) / 0.4
    (0.5j, 0.2, 0.1, 2.0, 0.76 / 0.4, 0.75 / (math.hypot(0.15, 0.1) + 0.2)),
])
def test_k_and_mu_against_hand_calculation(s11, s22, s12, s21, k, mu):
    s = np.array([[[s11, s12], [s21, s22]]], complex)
    kk, dd, mm = sparams.SP(np.array([1e9]), s, np.zeros(1), np.zeros(1)).k_mu()
    assert kk[0] == pytest.approx(k, rel=1e-9)
    assert mm[0] == pytest.approx(mu, rel=1e-9)
    assert dd[0] == pytest.approx(abs(s11 * s22 - s12 * s21), rel=1e-9)


def test_columns_are_read_as_ngspice_writes_them(tmp_path):
    """wrdata writes, per vector, the frequency, its real and its imaginary part, in the order of the deck's
    `wrdata sp.dat S_1_1 S_2_1 S_1_2 S_2_2 NF NFmin`: each lands in its own entry. NF and NFmin are referred
    to 290 K: at 16.85 C (290 K) unchanged; at 125 C, F = 1 + (F_T - 1) * 398.15 / 290."""
    vals = [0.1 + 0.2j, 3.0 - 1.0j, 0.01 + 0.02j, 0.3 - 0.4j, 2.0 + 0j, 1.0 + 0j]
    f = [1e9, 2e9]
    lines = [" ".join(f"{x:.6e} {v.real * (i + 1):.9e} {v.imag * (i + 1):.9e}" for v in vals)
             for i, x in enumerate(f)]
    (tmp_path / "sp.dat").write_text("\n".join(lines) + "\n")
    from zf.bench.runner import Result
    for temp, scale in ((290 - 273.15, 1.0), (125.0, 398.15 / 290)):
        deck = SimpleNamespace(name="x", meta={"temp": temp})
        sp = sparams.parse(Result(deck, {}, tmp_path, "", 0.0))
        for i in range(2):
            assert sp.s[i, 0, 0] == pytest.approx(vals[0] * (i + 1))
            assert sp.s[i, 1, 0] == pytest.approx(vals[1] * (i + 1))
            assert sp.s[i, 0, 1] == pytest.approx(vals[2] * (i + 1))
            assert sp.s[i, 1, 1] == pytest.approx(vals[3] * (i + 1))
            for got, nf_t in ((sp.nf_db[i], 2.0 * (i + 1)), (sp.nfmin_db[i], 1.0 * (i + 1))):
                want = 10 * math.log10(1 + (10 ** (nf_t / 10) - 1) * scale)
                assert got == pytest.approx(want, abs=1e-9)
        assert list(sp.f) == f


def test_touchstone_is_s11_s21_s12_s22_per_line(tmp_path):
    """A Touchstone 2-port line is f, then S11, S21, S12, S22 (real, imaginary): each entry lands there."""
    s = np.array([[[0.1 + 0.2j, 0.3 + 0.4j], [0.5 + 0.6j, 0.7 + 0.8j]]])
    sparams.write_touchstone(sparams.SP(np.array([2.45e9]), s, np.zeros(1), np.zeros(1)), tmp_path / "x.s2p")
    line = (tmp_path / "x.s2p").read_text().splitlines()[-1].split()
    assert float(line[0]) == pytest.approx(2.45)
    got = [complex(float(line[1 + 2 * i]), float(line[2 + 2 * i])) for i in range(4)]
    assert got == pytest.approx([s[0, 0, 0], s[0, 1, 0], s[0, 0, 1], s[0, 1, 1]])


def test_db20_of_a_known_magnitude():
    assert sparams.db20(cmath.rect(0.1, 1.0)) == pytest.approx(-20.0)
    assert sparams.SP(F[:1], np.full((1, 2, 2), 10.0, complex), np.zeros(1), np.zeros(1)).db(1, 0)[0] == \
        pytest.approx(20.0)


# ------------------------------------------------------------------ the independent reading's own checks

def _indep_rows(indep: dict) -> list[dict]:
    import sp_indep
    return [dict(param=rid, corner=p[0], temp=p[1], vdd=p[2], value=fig[rid]) for p, fig in indep.items()
            for rid in sp_indep.ROWS]


def _two_points(a: float, b: float) -> dict:
    import sp_indep
    base = {rid: -20.0 for rid in sp_indep.ROWS}
    return {("tt", 27.0, 1.2): dict(base, s11_b1=a, s21_b1=-a, lna_mu_min=-a / 10),
            ("ss", 125.0, 1.08): dict(base, s11_b1=b, s21_b1=-b, lna_mu_min=-b / 10)}


@pytest.mark.parametrize("a,b", [(-12.0, -10.5), (-10.5, -12.0)])
def test_independent_worst_is_the_tables_kind_in_either_order(a, b):
    """The reading's worst over points: the greatest for a max row (S11), the least for a min row (S21, mu),
    whichever point holds it."""
    import sp_indep
    ind = _two_points(a, b)
    assert sp_indep.worst("s11_b1", [f["s11_b1"] for f in ind.values()]) == -10.5
    assert sp_indep.worst("s21_b1", [f["s21_b1"] for f in ind.values()]) == 10.5
    assert sp_indep.worst("lna_mu_min", [f["lna_mu_min"] for f in ind.values()]) == pytest.approx(1.05)
    assert sp_indep.compare(_indep_rows(ind), ind) == []


@pytest.mark.parametrize("rid,step,found", [("s11_b1", 0.021, True), ("s11_b1", -0.021, True),
                                            ("s11_b1", 0.019, False), ("lna_mu_min", 1.2e-3, True),
                                            ("lna_mu_min", 0.8e-3, False)])
def test_independent_comparison_flags_one_point_just_past_its_tolerance(rid, step, found):
    """One figure at one point of the bench's rows moved just past (or just inside) the comparison's
    tolerance (0.02 dB; mu 0.1 %): named, or not."""
    import sp_indep
    ind = _two_points(-12.0, -10.5)
    rows = _indep_rows(ind)
    hit = next(r for r in rows if r["param"] == rid and r["corner"] == "ss")
    hit["value"] = hit["value"] * (1 + step) if rid == "lna_mu_min" else hit["value"] + step
    bad = sp_indep.compare(rows, ind)
    assert bool(bad) == found, bad
    if found:
        assert any(b.startswith(f"{rid} at ('ss', 125.0, 1.08)") for b in bad), bad


def test_independent_comparison_flags_a_missing_or_doubled_row():
    import sp_indep
    ind = _two_points(-12.0, -10.5)
    rows = _indep_rows(ind)
    assert any("not in the bench's rows" in b for b in sp_indep.compare(rows[1:], ind))
    assert any("twice" in b for b in sp_indep.compare(rows + rows[:1], ind))


def test_independent_reading_of_a_known_two_port():
    """sp_indep.figures on a made-up two-port: S11 rising across band 1 (greatest at 2.5 GHz), S22 falling
    across band 2 (greatest at 5.15 GHz), S12 greatest at the lower edge of band 1, S21 at its centres, mu
    least at one point between the bands."""
    import sp_indep
    f = [sp_indep.F_LO + k * sp_indep.STEP for k in range(sp_indep.N)]
    centres, edges = sp_indep.bands_from_table()
    g = lambda x: 10 ** (x / 20)    # noqa: E731
    s11, s22, s12, s21 = ([g(-30.0)] * len(f) for _ in range(4))
    s21 = [g(10.0)] * len(f)
    i_lo1, i_hi1 = (round((e * 1e9 - sp_indep.F_LO) / sp_indep.STEP) for e in edges[0])
    i_lo2, i_hi2 = (round((e * 1e9 - sp_indep.F_LO) / sp_indep.STEP) for e in edges[1])
    for k in range(i_lo1, i_hi1 + 1):
        s11[k] = g(-25.0 + 10.0 * (k - i_lo1) / (i_hi1 - i_lo1))
    s11[i_hi1 + 1] = g(-1.0)                       # just outside: must not count
    for k in range(i_lo2, i_hi2 + 1):
        s22[k] = g(-12.0 - 8.0 * (k - i_lo2) / (i_hi2 - i_lo2))
    s22[i_lo2 - 1] = g(-1.0)
    s12[i_lo1] = g(-20.0)
    for c, v in zip(centres, (21.0, 13.0)):
        s21[round((c * 1e9 - sp_indep.F_LO) / sp_indep.STEP)] = g(v)
    k_mu = 1500                                    # 3.85 GHz, between the bands: S12 = 0.5 there
    s12[k_mu] = 0.5
    fig = sp_indep.figures(f, [complex(x) for x in s11], [complex(x) for x in s21], [complex(x) for x in s12],
                           [complex(x) for x in s22], centres, edges)
    assert fig["s11_b1"] == pytest.approx(-15.0) and fig["s11_b2"] == pytest.approx(-30.0)
    assert fig["buf_s22_b2"] == pytest.approx(-12.0) and fig["buf_s22_b1"] == pytest.approx(-30.0)
    assert fig["s12"] == pytest.approx(-20.0)
    assert (fig["s21_b1"], fig["s21_b2"]) == pytest.approx((21.0, 13.0))
    assert (fig["s21_b1_min"], fig["s21_b2_min"]) == pytest.approx((10.0, 10.0))
    # mu = (1 - |S11|^2) / (|S22 - delta S11*| + |S12 S21|), S11 = S22 = 10^-1.5 there: about 0.60, below the
    # about 1.0 of the points where S11 or S22 is -1 dB
    s = g(-30.0)
    d = s * s - 0.5 * g(10.0)
    assert fig["lna_mu_min"] == pytest.approx((1 - s * s) / (abs(s - d * s) + 0.5 * g(10.0)))
    assert fig["f_mu_min_ghz"] == pytest.approx(f[k_mu] / 1e9)


@pytest.mark.parametrize("key,step,found", [("s22_b2", 0.021, True), ("s22_b2", -0.019, False),
                                            ("s21_b1_min", -0.021, True), ("f_mu_min_ghz", 0.026, True),
                                            ("f_mu_min_ghz", 0.024, False)])
def test_independent_detail_comparison_flags_one_point_just_past_its_tolerance(key, step, found):
    """The detail's per-point figures (S22 across each band, S21 least in band, where mu is least) against the
    reading: 0.02 dB, and one 25 MHz step of the bench's grid for mu's frequency; a point the detail lacks
    is named."""
    import sp_indep
    ind = _two_points(-12.0, -10.5)
    for fig in ind.values():
        fig.update(s21_b1_min=9.0, s21_b2_min=8.0, f_mu_min_ghz=0.1)
    detail = [dict(corner=p[0], temp=p[1], vdd=p[2], **{k: fig[ik] for k, ik in sp_indep.DETAIL.items()})
              for p, fig in ind.items()]
    assert sp_indep.compare_detail(detail, ind) == []
    detail[1][key] += step
    bad = sp_indep.compare_detail(detail, ind)
    assert bool(bad) == found, bad
    if found:
        assert bad[0].startswith(f"{key} at ('ss', 125.0, 1.08)"), bad
    assert "not in the bench's detail" in sp_indep.compare_detail(detail[:1], ind)[-1]
