"""Reference: CI-form bench + check, MC reproducibility, netlist hygiene (its planted faults: tests/faults)."""
import math

import pytest

from conftest import check_follows_figures
from zf import RESULTS
from zf.blocks import bias, biasdist
from zf.blocks import vref as V
from zf.blocks.vref import bench


def test_block_netlists_hold_no_ideal_element():
    texts = [V.subckt(), bias.subckt(), biasdist.subckt(biasdist.design())]
    for t in texts:
        assert V.ideal_elements(t) == [], t
        assert t.count(".subckt") == 1
    # the check itself catches an ideal element
    assert V.ideal_elements(V.subckt() + "R9 a b 1k\nC3 a 0 1p\n")
    # and every device line is a kit device (the project's one list of them)
    from zf.blocks.lna.netlist import KIT_CELLS
    kit_devices = set(KIT_CELLS)
    for t in texts:
        for ln in t.splitlines():
            if ln.startswith("X"):
                assert kit_devices & set(ln.split()), ln


def test_a_changed_copy_leaves_the_design_and_the_loop_break_cuts_the_gate_line_only():
    d = V.design()
    d.r2.r_ohm *= 1.2
    assert V.subckt(d) != V.subckt() and V.design().r2.r_ohm == V.DEFAULT.r2.r_ohm
    # the loop-gain form cuts the gate line only: same devices, the PMOS gates on vgl
    lb = V.subckt(loop_break=True)
    assert lb.count("\n") == V.subckt().count("\n") and lb.split("\n")[0].endswith("vg vgl")
    assert all(" vgl " in ln for ln in lb.splitlines() if ln.startswith(("XMP1", "XMP2", "XMP3", "XMP4", "XCG")))


def test_mc_libs_have_mismatch_before_stat_and_pmos_fix():
    lines = bench.mc_lib_lines()
    txt = "\n".join(lines)
    assert txt.index("sg13g2_moslv_mod_mismatch.lib") < txt.index("mos_tt_stat")
    assert "sg13g2_hbt_mod_mismatch.lib" in txt and "resistors_mod_mismatch.lib" in txt
    assert "gauss(sg13g2_lv_pmos_muew_norm, 0.0235, num_sigmas)" in txt


def test_mc_reproducible_for_a_seed(vref_ci):
    """The CI form's first two samples (seed 7, each in a deck of four) come back to the last of 12
    digits from a run of two samples (each alone in its deck); another seed gives another sample."""
    ci = vref_ci[1]["curves"]["mc"]["vref"]
    kw = dict(do_tc=False, do_psrr=False, do_startup=False, do_loop=False, quiet=True)
    a = bench.run(mc=2, seed=7, group="test_vref_mc_a", **kw)["curves"]["mc"]["vref"]
    c = bench.run(mc=2, seed=12, group="test_vref_mc_c", **kw)["curves"]["mc"]["vref"]
    assert a == ci[:2]                  # same seed -> identical numbers (12 digits)
    assert not set(c) & set(ci)         # another seed -> other samples
    assert len(set(ci)) == len(ci) == 30   # the samples differ from each other
    assert all(0.55 < v < 0.65 for v in ci)


def test_ci_form_bench_covers_every_point_and_the_check_follows_it(vref_ci):
    code, o = vref_ci
    assert code == 0
    params = {r["param"] for r in o["rows"]}
    assert params == {"vref", "vref_tc", "iref", "psrr_1k", "startup", "vref_spread", "vref_pm"}
    pm = [r for r in o["rows"] if r["param"] == "vref_pm"]
    assert len(pm) == 5 * 3 * 3                      # corners x supplies x LG_TEMPS
    su = [r for r in o["rows"] if r["param"] == "startup"]
    assert len(su) == 5 * 3 * 3 * 3 and not any("STUCK" in r.get("extra", "") for r in su)   # corners x temps x ramps x supplies
    assert all("overshoot=" in r["extra"] and "ipeak=" in r["extra"] and "settled_at=" in r["extra"] for r in su)
    assert all(math.isfinite(r["value"]) for r in o["rows"])
    for p in ("vs_temp", "psrr", "startup", "mc_hist", "loop"):
        assert (RESULTS / f"vref_{p}.png").exists()
    assert o["short"] is False
    chk = check_follows_figures("vref")
    assert not [r for r in chk["rows"] if r.get("note")]          # every point each row asks for is measured


def test_corners_plus_mismatch_few_samples():
    """Every corner's mismatch run (the kit's `<corner>_mismatch` sections) on two samples at the
    points where the nominal runs are closest to their limits: start-up at ff and ss (the slowest
    and the most ringing), TC at ss and 1.32 V (the largest nominal TC): every run leaves the zero
    state and meets its rows, and a seed repeats its numbers. `zf bench vref --corner-mc 20` runs
    600 start-ups, 300 loops and 300 TC sweeps (docs/vref.md)."""
    from zf.signoff import spec
    o = bench.corner_mc(n=2, corners=("ff", "ss"), vdds=(1.08,), temps=(-40, 125), tc=False, group="test_vref_cmc")
    assert len(o["runs"]) == 2 * 2 * 2 and o["stuck"] == 0
    assert len(o["loops"]) == 2 * 2 * len(bench.LG_TEMPS)
    assert len({e["vfinal"] for e in o["runs"]}) == len(o["runs"])        # mismatch moves every sample
    assert all(abs(e["vfinal"] / bench.VREF_NOMINAL - 1) < 0.03 for e in o["runs"])
    t = bench.corner_mc(n=2, corners=("ss",), vdds=(1.32,), temps=(125,), loop=False, group="test_vref_cmc_tc")
    assert len(t["tcs"]) == 2 and len({e["tc"] for e in t["tcs"]}) == 2
    rows = o["rows"] + t["rows"]
    assert {r["param"] for r in rows} == {"startup", "vref_pm", "psrr_1k", "vref_tc", "iref"}
    assert all("mc=seed" in r["extra"] for r in rows)
    assert spec.failed_rows(rows) == []
    # same seed, same numbers (the first two samples' TC at ss/1.32 V, from a deck of three sweeps)
    again = bench.corner_mc(n=3, corners=("ss",), vdds=(1.32,), temps=(), loop=False, group="test_vref_cmc2")
    assert [e["tc"] for e in again["tcs"][:2]] == [e["tc"] for e in t["tcs"]]


@pytest.mark.parametrize("past", [True, False])
def test_phase_margin_gate_just_past_its_limit(past):
    """The vref_pm row (min 45 deg) fails a loop 0.1 deg under it and passes one 0.1 deg over."""
    from zf.signoff import spec
    lim = float(spec.row("vref_pm")["limit"])
    r = bench.row("vref_pm", "ff", -40, 1.08, lim - 0.1 if past else lim + 0.1, "deg")
    assert spec.failed_rows([r]) == (["vref_pm"] if past else [])
    nan = bench.row("vref_pm", "ff", -40, 1.08, float("nan"), "deg")    # positive feedback: no margin
    assert spec.failed_rows([nan]) == ["vref_pm"]


@pytest.mark.parametrize("opt", ["--mc", "--corner-mc"])
def test_negative_sample_count_is_a_one_line_error(opt, capsys):
    from zf.cli import main
    assert main(["bench", "vref", opt, "-3"]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and opt in err[0] and "0 (no Monte Carlo) or a whole number >= 2" in err[0]


def test_started_state_window():
    """A TC sweep or loop point counts only in the running state: the low-current states (VREF near
    0.1 V) and the high one are refused, a fault's 10 % shift is not."""
    assert list(bench.started([0.12, 0.29, 0.54, 0.6, 0.66, 0.95])) == [False, False, True, True, True, False]


def test_a_jumping_tc_sweep_is_no_figure():
    """A smooth VREF(T) gives its box TC; one with a jump (the numerical fault seen in 5 of 500 MC
    sweeps) gives NaN, which fails the vref_tc row instead of passing or failing on a wrong number."""
    import numpy as np
    from zf.signoff import spec
    t = np.arange(-40, 126, 5.0)
    v = 0.6 + 1e-6 * (t - 27) + 2e-8 * (t - 27) ** 2
    tc = bench.tc_of(t, v)
    assert tc == pytest.approx((v.max() - v.min()) / 0.6 / 165 * 1e6, rel=1e-3)
    vj = v.copy()
    vj[1:] -= 0.014
    assert math.isnan(bench.tc_of(t, vj))
    assert spec.failed_rows([bench.row("vref_tc", "tt", "-40..125", 1.2, bench.tc_of(t, vj), "ppm/C")]) == ["vref_tc"]


def test_startup_time_is_counted_from_the_lowest_supply():
    """A start-up is timed from VDD reaching the table's lowest supply (1.08 V) or 90 % of the ramp's own
    supply, whichever comes first: on a ramp to 1.32 V from 1.08 V (earlier than 90 %), on one to 1.08 V
    from 0.972 V (never later than 90 %), on one to 1.2 V from 1.08 V (both agree). The
    overshoot and the peak current are the waveform's own; a run that settles at the limit still shows
    it holds; an oscillation whose last points happen to agree is not a start-up; the zero state is."""
    import numpy as np
    assert bench.V_VALID == min(spec_supplies())
    t = np.linspace(0, 1e-6 + bench.SU_WINDOW, 20001)
    for vdd in (1.08, 1.2, 1.32):
        vdd_t = np.minimum(t / 1e-6, 1.0) * vdd
        v = np.where(t < 3e-6, 0.9, 0.6)                # settles at 3 us, overshoot 50 %
        i = np.where(t < 2e-6, 120e-6, 43e-6)
        e = bench.startup_time(t, v, vdd_t, i)
        t_valid = min(1.08, 0.9 * vdd) / vdd * 1e-6
        assert e["t_valid"] == pytest.approx(t_valid, abs=2 * (t[1] - t[0]))
        assert e["t_su"] == pytest.approx(3e-6 - t_valid, abs=2 * (t[1] - t[0]))
        assert e["overshoot"] == pytest.approx(0.5) and e["ipeak"] == pytest.approx(120e-6)
        assert not e["stuck"]
    # settled before the supply was valid: 0 s, and the supply it settled at is reported
    vdd_t = np.minimum(t / 1e-6, 1.0) * 1.2
    e = bench.startup_time(t, np.where(t < 0.5e-6, 0.0, 0.6), vdd_t, np.full_like(t, 43e-6))
    assert e["t_su"] == 0.0 and e["settled_vdd"] == pytest.approx(0.6, abs=1e-3)
    # an oscillation to the end: never settled, though its last two points agree
    osc = 0.6 + 0.3 * np.sign(np.sin(2 * np.pi * t / 0.47e-6))
    assert math.isinf(bench.startup_time(t, osc, vdd_t, osc * 0)["t_su"])
    # at the limit: settles 20 us after the supply is valid, and holds for the rest of the run
    lim = float(spec_row("startup")["limit"])
    v = np.where(t < 0.9e-6 + lim, 0.7, 0.6)
    assert bench.startup_time(t, v, vdd_t, v * 0)["t_su"] == pytest.approx(lim, abs=2 * (t[1] - t[0]))
    stuck = bench.startup_time(t, np.full_like(t, 0.01), vdd_t, t * 0)
    assert stuck["stuck"] and math.isinf(stuck["t_su"])
    r = bench.startup_row({**stuck, "corner": "tt", "temp": -40, "vdd": 1.2, "ramp": 1e-6})
    assert r["value"] == 1.0 and "STUCK" in r["extra"]


def spec_supplies():
    from zf.signoff import spec
    return spec.supplies()


def spec_row(rid):
    from zf.signoff import spec
    return spec.row(rid)


def test_merged_diodes_are_the_same_circuit_without_mismatch():
    """The benches' form of the bandgap (each diode group one instance with m = K) has the operating
    point of the block's own netlist (K separate instances) at a corner: every node and the supply
    current agree; with mismatch the benches keep the separate instances."""
    from zf import kit
    from zf.bench.runner import Deck, out, run_many
    d = V.design()
    merged, sep = V.subckt(d, merged=True), V.subckt(d)
    assert merged.count(" npn13G2 ") == 2 and f"m={d.k1}" in merged and f"m={d.k2}" in merged
    assert sep.count(" npn13G2 ") == d.k1 + d.k2
    assert V.subckt(d, merged=False) == sep and bench._head(d, "ss", mismatch=True)[-1] == sep
    nodes = ("vref", "x1.vg", "x1.na", "x1.nb", "x1.nq2", "x1.o1", "x1.nbn")

    def deck(name, sub):
        L = ["* merged or not", *kit.Corner("ss").lib_lines(), sub, "Vdd vdd 0 1.08", "X1 vdd vref 0 0 zf_vref",
             V.nodesets("X1", 1.08), bench.DC_OPTS, ".control", "option temp=125", "op", out("i", "-i(vdd)"),
             *[out(f"n{k}", f"v({n})") for k, n in enumerate(nodes)], ".endc", ".end"]
        return Deck(name, "\n".join(L) + "\n", ("i",) + tuple(f"n{k}" for k in range(len(nodes))))
    a, b = run_many([deck("merged", merged), deck("separate", sep)], "test_vref_merged", quiet=True)
    assert a.values["i"] == pytest.approx(b.values["i"], rel=1e-4)
    for k in range(len(nodes)):
        assert a.values[f"n{k}"] == pytest.approx(b.values[f"n{k}"], abs=5e-6), nodes[k]
