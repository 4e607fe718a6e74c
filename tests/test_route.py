"""Route series R and L (zf.hand.route) and how they enter the bench and post-layout netlists."""
import math
from pathlib import Path

import numpy as np
import pytest

from zf import kit, profile
from zf.blocks.lna import design, netlist
from zf.hand import route
from zf.hand.spiral import MU0

CASES = Path(__file__).parent / "cases" / "extract"


def _bar_inductance_numeric(l_um, w_um, t_um, n=8):
    """Partial self-inductance of a bar with uniform current, from the closed-form mutual inductance
    of two parallel filaments (Neumann), averaged over n x n filaments of the cross-section pairwise
    (a filament with itself uses the cell's own geometric mean distance, 0.2235 (dw + dt))."""
    l = l_um * 1e-6
    xs = (np.arange(n) + 0.5) / n * w_um
    ys = (np.arange(n) + 0.5) / n * t_um
    px, py = np.meshgrid(xs, ys)
    px, py = px.ravel(), py.ravel()
    dist = np.hypot(px[:, None] - px[None, :], py[:, None] - py[None, :]) * 1e-6
    np.fill_diagonal(dist, 0.2235 * (w_um + t_um) / n * 1e-6)
    r = l / dist
    m = MU0 * l / (2 * math.pi) * (np.log(r + np.sqrt(1 + r ** 2)) - np.sqrt(1 + 1 / r ** 2) + 1 / r)
    return float(m.mean())


@pytest.mark.parametrize("l_um,w_um", [(100, 8), (500, 8), (1000, 12)])
def test_partial_inductance_matches_filament_sum(l_um, w_um):
    t = kit.stack().metal("TopMetal2").thickness_um
    _, ind = route.segment_rl("TopMetal2", w_um, l_um, 1e6)
    ref = _bar_inductance_numeric(l_um, w_um, t)
    assert abs(ind / ref - 1) < 0.03, (ind, ref)


def test_inductance_is_about_a_nanohenry_per_millimetre_and_zero_for_a_stub():
    _, ind = route.segment_rl("TopMetal2", 8, 1000, 1e6)
    assert 0.9e-9 < ind < 1.4e-9
    assert route.segment_rl("TopMetal2", 8, 8, 1e6)[1] == 0.0


def test_resistance_is_sheet_times_squares_at_low_frequency_and_rises_with_skin():
    m = kit.stack().metal("TopMetal2")
    r_dc, _ = route.segment_rl("TopMetal2", 8, 400, 1e3)
    assert r_dc == pytest.approx(m.rsh_ohm * 400 / 8, rel=1e-6)
    r_hi, _ = route.segment_rl("TopMetal2", 8, 400, 20e9)
    r_one, _ = route.segment_rl("TopMetal2", 8, 400, 20e9, skin="one-sided")
    assert r_dc < r_hi < r_one


def test_series_routes_split_the_named_terminal_only_in_the_bench():
    d = design.for_profile(profile.load()).copy()
    d.notes = {k: v for k, v in (d.notes or {}).items() if k not in ("wiring_c", "wiring_rl")}
    d.notes["wiring_rl"] = [["g1", "XM1", 0.9, 300.0], ["d1", "XM2", 1.8, 700.0]]
    assert netlist.foreign_elements(netlist.block(d)) == []
    _, body = netlist.subckt_body(netlist.bench_block(d))
    m1 = next(ln for ln in body if ln.startswith("XM1 ")).split()
    m2 = next(ln for ln in body if ln.startswith("XM2 ")).split()
    assert m1[1:5] == ["dm1", "g1_rt0", "s1", "vss"]
    assert m2[1:5] == ["d1_rt1", "vcas", "dm1", "vss"]
    # the route's R carries the metal's TC1, as the spirals' do (the same aluminium)
    assert f"Rroute0 g1 g1_rm0 0.9 tc1={kit.metal_tc1():.6g}" in body and "Lroute0 g1_rm0 g1_rt0 300p" in body
    assert 0.002 < kit.metal_tc1() < 0.006
    assert "Lroute1 d1_rm1 d1_rt1 700p" in body
    # Lp and Cp stay on g1, beyond the route
    assert any(ln.startswith("XLp na g1 ") for ln in body)
    d.notes["wiring_rl"] = [["g3", "XM1", 1.0, 100.0]]
    with pytest.raises(ValueError, match="no terminal on g3"):
        netlist.bench_block(d)


def test_post_routes_find_the_extracted_device_by_its_form():
    """In the extracted netlist M1 is XM2 (drain and source swapped, cascode node unlabelled): the
    g1 route still lands on M1's gate and the s1 route on its source."""
    from zf.blocks.lna import postlayout as PL
    d = design.for_profile(profile.load()).copy()
    d.m1.w_um, d.m1.ng, d.m1.m = 20.0, 8, 14
    d.m2.w_um, d.m2.ng, d.m2.m = 20.0, 8, 8
    text = (CASES / "swapped_sd.cir").read_text()
    got = PL.post_routes(text, "lna", d, [["g1", "XM1", 0.9, 300.0], ["s1", "XM1", 0.05, 15.0],
                                          ["d1", "XM2", 1.8, 700.0]])
    assert got == [["g1", "XM2", 0.9, 300.0], ["s1", "XM2", 0.05, 15.0], ["d1", "XM0", 1.8, 700.0]]
    out = netlist.series_routes(text, "lna", got)
    assert "XM2 s1_rt1 g1_rt0 a_1_2# vss" in out
