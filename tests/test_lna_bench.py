"""The LNA's short bench against the spec table, and the planted faults (CI set)."""
import json

import pytest

from conftest import needs_ngspice
from zf import RESULTS, profile
from zf.bench import fanout
from zf.bench import lna as bench
from zf.blocks.lna import design
from zf.signoff import faults, spec

pytestmark = needs_ngspice


@pytest.fixture(scope="module")
def short_run(lna_short):
    return lna_short


def test_short_bench_covers_every_row_and_point(short_run):
    rows = json.loads((RESULTS / "lna.json").read_text())["rows"]
    ids = {r["param"] for r in rows}
    assert {r["id"] for r in spec.rows("lna")} <= ids
    assert {(r["corner"], r["temp"], r["vdd"]) for r in rows} == set(fanout.short_points("lna"))


def test_short_bench_passes_check(short_run):
    """Every LNA row at the three short points, with the layout's wiring capacitors in the bench."""
    assert spec.check("lna") is True


def test_short_bench_fails_no_row(short_run):
    rows = json.loads((RESULTS / "lna.json").read_text())["rows"]
    assert spec.failed_rows(rows) == []


def test_short_bench_figures_are_physical(short_run):
    d, out = short_run
    pts = {(p["corner"], p["temp"], p["vdd"]): p for p in out["detail"]["points"]}
    typ, slow, fast = pts[fanout.TYPICAL], pts[("ss", 125.0, 1.08)], pts[("ff", -40.0, 1.32)]
    # hot slow corner is noisier and has less gain than typical; the cold fast one the reverse
    assert slow["nf_b1"] > typ["nf_b1"] > fast["nf_b1"]
    assert slow["s21_b1"] < typ["s21_b1"]
    # at typical the IIP3 comes from the small-signal region: IM3 rises ~3 dB per dB of input
    assert 2.5 < typ["iip3_b1_slope"] < 3.5
    assert 2.5 < typ["iip3_b2_slope"] < 3.5
    # NF never below NFmin, and the two-tone gain agrees with S21 within 1 dB
    assert typ["nf_b1"] >= typ["nfmin_b1"] - 1e-6
    assert abs(typ["iip3_b1_gain_tran"] - typ["s21_b1"]) < 1.0
    # unconditionally stable from 0.1 to 20 GHz at every point (the cascoded second stage)
    assert all(p["mu_min"] >= 1.0 for p in pts.values())
    # noise split of the typical point adds up to the total
    ns = out["detail"]["noise_split"]
    total = sum(v["share_of_added"][0] for v in ns["groups"].values())
    assert total == pytest.approx(1.0, abs=1e-6)
    assert (RESULTS / "lna_s11.png").exists()


@pytest.mark.parametrize("name", sorted(faults.LNA_FAULTS))
def test_fault_is_caught(name):
    s = faults.run_fault(name, quiet=True)
    assert s["caught"], s
    assert (RESULTS / f"lna_fault_{name}.json").exists()
