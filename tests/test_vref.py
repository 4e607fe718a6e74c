"""Reference (issue 4): CI-form bench + check, MC reproducibility, planted faults, netlist hygiene."""
import json
import math

import pytest

from conftest import needs_ngspice
from zf import RESULTS
from zf.blocks import bias, biasdist
from zf.blocks import vref as V
from zf.blocks.vref import bench, faults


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


def test_faults_change_the_design_not_the_default():
    d = V.design()
    faults.FAULTS["no_startup"].apply(d)
    assert "XMS2" not in V.subckt(d) and "XMS2" in V.subckt()
    d2 = V.design()
    faults.FAULTS["r2_ratio_skew"].apply(d2)
    assert V.subckt(d2) != V.subckt()


def test_mc_libs_have_mismatch_before_stat_and_pmos_fix():
    lines = bench.mc_lib_lines()
    txt = "\n".join(lines)
    assert txt.index("sg13g2_moslv_mod_mismatch.lib") < txt.index("mos_tt_stat")
    assert "sg13g2_hbt_mod_mismatch.lib" in txt and "resistors_mod_mismatch.lib" in txt
    assert "gauss(sg13g2_lv_pmos_muew_norm, 0.0235, num_sigmas)" in txt


@needs_ngspice
def test_mc_reproducible_for_a_seed():
    kw = dict(do_tc=False, do_psrr=False, do_startup=False, quiet=True)
    a = bench.run(mc=6, seed=11, group="test_vref_mc_a", **kw)["curves"]["mc"]["vref"]
    b = bench.run(mc=6, seed=11, group="test_vref_mc_b", **kw)["curves"]["mc"]["vref"]
    c = bench.run(mc=6, seed=12, group="test_vref_mc_c", **kw)["curves"]["mc"]["vref"]
    assert a == b                       # same seed -> identical numbers (12 digits)
    assert a != c                       # another seed -> other samples
    assert len(set(a)) == 6             # the samples differ from each other
    assert all(0.55 < v < 0.65 for v in a)


@needs_ngspice
def test_ci_form_bench_and_check_pass():
    from zf.cli import main
    assert main(["bench", "vref", "--mc", "30", "--seed", "7"]) == 0
    o = json.loads((RESULTS / "vref.json").read_text())
    params = {r["param"] for r in o["rows"]}
    assert params == {"vref", "vref_tc", "iref", "psrr_1k", "startup", "vref_spread"}
    su = [r for r in o["rows"] if r["param"] == "startup"]
    assert len(su) == 5 * 2 * (3 + 3 + 1) and not any("STUCK" in r.get("extra", "") for r in su)
    assert all(math.isfinite(r["value"]) for r in o["rows"])
    for p in ("vs_temp", "psrr", "startup", "mc_hist"):
        assert (RESULTS / f"vref_{p}.png").exists()
    assert main(["check", "vref"]) == 0


@needs_ngspice
@pytest.mark.parametrize("name", sorted(faults.FAULTS))
def test_planted_fault_is_caught(name):
    from zf.cli import main
    assert main(["fault", "vref", name]) == 0
    r = json.loads((RESULTS / f"vref_fault_{name}_check.json").read_text())
    assert r["caught"] and faults.FAULTS[name].must_fail in r["failed_rows"]
    # the fault run never overwrites the real results
    assert (RESULTS / f"vref_fault_{name}.json").exists()


def test_startup_under_monte_carlo_few_samples():
    """Start-up with global + mismatch (the kit's stat models, typical): a few samples at the cold,
    low-supply point with the fast ramp all leave the zero state and settle within the 20 us row.
    `zf bench vref --startup-mc 20` runs 80 (docs/vref.md: worst 19.6 us)."""
    from zf.blocks.vref import bench
    o = bench.startup_mc(n=3, temps=(-40,), vdds=(1.08,))
    assert len(o["runs"]) == 3 and o["stuck"] == 0
    assert all(0.58 < e["vfinal"] < 0.62 for e in o["runs"])
    assert o["worst"]["t_su"] < 20e-6, o["worst"]
