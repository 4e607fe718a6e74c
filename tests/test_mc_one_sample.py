"""A Monte Carlo count is 0 (no Monte Carlo, where the bench allows it) or two and more: a sample standard
deviation divides by n - 1, so one sample gives no sigma and no spread.

- the case ../shared/cases/c-mc-one-sample (a committed copy in tests/fixtures/c-mc-one-sample, held to the
  same bytes), through the product's own command on an empty build folder: `zf bench vref --rows vref_spread
  --mc 1 --seed 7` and `zf bench tile --mc 1` stop at once with one line naming --mc and its least (exit 2),
  no folder made, nothing written; `zf check vref` then has nothing to pass (exit 2); the control with
  two samples runs, and its spread is 3 sigma / mean of its two VREF samples, as the statistics module
  computes it;
- each count option (--mc of vref and tile, --corner-mc) on the command line: 1 refused, -1 and a fraction
  refused, 0 and 2 taken;
- the benches' own functions (vref run and corner_mc, the tile's run) refuse a count of one before any deck
  runs, so no caller reaches a spread from one sample;
- the check side, for any results file: a Monte Carlo figure (the spread row, `mc: true`; a measurement
  carrying `mismatch`) from one sample, or stating no count, fails `zf check` and `zf unmet` whatever its
  value; from two samples it is judged on its value (both sides of the count's least).
"""
import json
import os
import statistics
import subprocess
import sys
from pathlib import Path

import pytest

from zf import REPO
from zf.bench import runner
from zf.errors import ZfError
from zf.signoff import spec, unmet

CASE = "c-mc-one-sample"
FIXTURE = Path(__file__).parent / "fixtures" / CASE
SHARED_CASE = REPO.parent / "shared" / "cases" / CASE


def _zf(build: Path, *args: str) -> subprocess.CompletedProcess:
    """The product's `zf ARGS` from the repository's root, every output under `build` (ZF_BUILD)."""
    env = dict(os.environ, ZF_BUILD=str(build))
    runs = build / "runs"
    before = len(list(runs.rglob("deck.sp"))) if runs.exists() else 0
    p = subprocess.run([sys.executable, "-m", "zf.cli", *args], cwd=REPO, env=env, stdin=subprocess.DEVNULL,
                       capture_output=True, text=True)
    runner.DECKS_RUN[0] += (len(list(runs.rglob("deck.sp"))) if runs.exists() else 0) - before   # CI profile's tally
    return p


def _refused(p: subprocess.CompletedProcess, option: str) -> str:
    err = p.stderr.strip().splitlines()
    assert p.returncode == 2, p.stdout + p.stderr
    assert len(err) == 1 and p.stdout == "", p.stdout + p.stderr
    assert f"argument {option}:" in err[0] and f">= {spec.MC_LEAST}" in err[0], err[0]
    return err[0]


# ------------------------------------------------------------------ the case, through the product's command
def test_case_fixture_is_the_shared_case():
    assert (SHARED_CASE / "README.md").is_file(), f"the case is not beside the repository: {SHARED_CASE}"
    assert (FIXTURE / "README.md").read_bytes() == (SHARED_CASE / "README.md").read_bytes()


def test_case_one_sample_refused_before_anything_runs(tmp_path):
    """Commands 1 to 3 of the case on an empty build folder: both benches refuse --mc 1 in one line (exit 2)
    and make no folder; `zf check vref` then finds no results to pass."""
    build = tmp_path / "build"
    line = _refused(_zf(build, "bench", "vref", "--rows", "vref_spread", "--mc", "1", "--seed", "7"), "--mc")
    assert "sigma" in line and "n - 1" in line
    assert not build.exists()
    _refused(_zf(build, "bench", "tile", "--mc", "1"), "--mc")
    assert not build.exists()
    chk = _zf(build, "check", "vref")
    assert chk.returncode == 2 and "no results for vref" in chk.stderr, chk.stdout + chk.stderr
    assert not (build / "results" / "vref_check.json").exists()


def test_case_control_two_samples(tmp_path):
    """Command 4: two samples run, and the spread row is 3 x the sample standard deviation over the mean of
    the two VREF samples (in %), the same as the statistics module gives from the samples the bench wrote;
    the row states its two samples and `zf check vref` judges it on its value."""
    build = tmp_path / "build"
    p = _zf(build, "bench", "vref", "--rows", "vref_spread", "--mc", "2", "--seed", "7")
    assert p.returncode in (0, 1), p.stdout + p.stderr     # 1 only if the two-sample spread misses its limit
    out = json.loads((build / "results" / "vref.json").read_text())
    (sp,) = [r for r in out["rows"] if r["param"] == "vref_spread"]
    v = out["curves"]["mc"]["vref"]
    assert len(v) == 2 and v[0] != v[1] and all(0.5 < x < 0.7 for x in v)
    assert sp["samples"] == 2 and "mc=n2_seed7" in sp["extra"]
    assert sp["value"] == pytest.approx(3 * statistics.stdev(v) / statistics.mean(v) * 100, rel=1e-9)
    chk = _zf(build, "check", "vref")
    got = json.loads((build / "results" / "vref_check.json").read_text())["rows"]
    (e,) = [o for o in got if o["param"] == "vref_spread" and o.get("value") is not None]
    lim = float(spec.row("vref_spread")["limit"])
    assert "note" not in e and e["margin"] == pytest.approx(lim - sp["value"])
    assert chk.returncode == (0 if e["margin"] >= 0 else 1), chk.stdout + chk.stderr


# ------------------------------------------------------------------ every count option on the command line
@pytest.mark.parametrize("argv,option", [
    (["bench", "vref", "--mc"], "--mc"),
    (["bench", "tile", "--mc"], "--mc"),
    (["bench", "vref", "--corner-mc"], "--corner-mc"),
])
@pytest.mark.parametrize("given", ["1", "-1", "2.5", "x"])
def test_count_option_refused(argv, option, given, tmp_path):
    build = tmp_path / "build"
    _refused(_zf(build, *argv, given), option)
    assert not build.exists()


@pytest.mark.parametrize("given,ok", [("0", True), ("1", False), ("2", True), ("30", True), ("-1", False)])
def test_count_type_least(given, ok):
    """The command line's type on both sides of its least: 0 (none) and 2 taken, 1 and -1 refused."""
    import argparse
    from zf import args
    if ok:
        assert args.mc_count(given) == int(given)
    else:
        with pytest.raises(argparse.ArgumentTypeError, match=f">= {spec.MC_LEAST}"):
            args.mc_count(given)


@pytest.mark.parametrize("n,none,ok", [(0, True, True), (0, False, False), (1, True, False), (1, False, False),
                                       (2, False, True), (-2, True, False), (True, True, False), (2.0, True, False)])
def test_mc_count_rule(n, none, ok):
    if ok:
        assert spec.mc_count(n, "--mc", none=none) == n
    else:
        with pytest.raises(ZfError, match=r"^--mc "):
            spec.mc_count(n, "--mc", none=none)


# ------------------------------------------------------------------ the benches' own functions
def _no_deck(monkeypatch, *mods):
    def run_many(*a, **k):
        raise AssertionError("a deck was run")
    for m in mods:
        monkeypatch.setattr(m, "run_many", run_many)


def test_vref_bench_functions_refuse_one_sample(monkeypatch):
    from zf.blocks.vref import bench
    _no_deck(monkeypatch, bench)
    with pytest.raises(ZfError, match="--mc 1: a Monte Carlo needs 2 or more samples"):
        bench.run(mc=1, do_tc=False, do_psrr=False, do_startup=False, do_loop=False, quiet=True)
    for n in (0, 1):
        with pytest.raises(ZfError, match=f"--corner-mc {n}: "):
            bench.corner_mc(n=n)


def test_tile_bench_refuses_one_sample_before_power_up(monkeypatch):
    from zf.blocks.tile import bench
    _no_deck(monkeypatch, bench)
    with pytest.raises(ZfError, match="--mc 1: a Monte Carlo needs 2 or more samples"):
        bench.run(mc=1, quiet=True)
    with pytest.raises(ZfError, match="--mc 1: "):
        bench.mc_seeds(1, 1)
    assert bench.mc_seeds(2, 5) == [5, 6]


def test_sample_sigma():
    """The sample standard deviation (n - 1): the statistics module's on unequal samples; one sample none."""
    x = [0.598, 0.603, 0.6011]
    mu, sd = spec.sample_sigma(x, "w")
    assert (mu, sd) == (pytest.approx(statistics.mean(x)), pytest.approx(statistics.stdev(x)))
    assert spec.sample_sigma([1.0, 3.0], "w") == (2.0, pytest.approx(2 ** 0.5))      # not the population's 1.0
    with pytest.raises(ZfError, match="w: 1 Monte Carlo sample"):
        spec.sample_sigma([0.6], "w")


# ------------------------------------------------------------------ the check side: zf check and zf unmet
def _spread(value: float, **samples) -> dict:
    return {"param": "vref_spread", "corner": "tt", "temp": 27, "vdd": 1.2, "value": value, "unit": "%",
            "extra": "mc=test", **samples}


def _results(folder: Path, rows: list[dict]) -> Path:
    (folder / "results").mkdir(parents=True, exist_ok=True)
    (folder / "results" / "vref.json").write_text(json.dumps({"rows": rows, "short": True}))
    return folder / "results"


SAMPLES = [({"samples": 2}, True), ({"samples": 30}, True), ({"samples": 1}, False), ({"samples": 0}, False),
           ({}, False), ({"samples": "2"}, False), ({"samples": True}, False)]


@pytest.mark.parametrize("samples,judged", SAMPLES)
def test_check_and_unmet_hold_the_spread_to_its_samples(samples, judged, tmp_path):
    """A spread well inside its limit (half of it) passes `zf check vref` and is not failing in `zf unmet`
    only when it states two samples or more; one sample, none, or a count that is not a whole number fails."""
    lim = float(spec.row("vref_spread")["limit"])
    build = tmp_path / "build"
    res = _results(build, [_spread(lim / 2, **samples)])
    p = _zf(build, "check", "vref")
    assert p.returncode == (0 if judged else 1), p.stdout + p.stderr
    (e,) = [o for o in json.loads((res / "vref_check.json").read_text())["rows"] if o["param"] == "vref_spread"]
    assert e["pass"] is judged
    if not judged:
        assert "Monte Carlo figure" in e["note"] and "FAIL" in p.stdout
    st = unmet.row_status(res)["vref_spread"]
    assert bool(st["fails"]) is (not judged)


@pytest.mark.parametrize("past", [True, False])
def test_two_sample_spread_judged_on_its_value(past, tmp_path):
    """With two samples the spread gate is the value's: just past its limit fails, just inside passes."""
    lim = float(spec.row("vref_spread")["limit"])
    res = _results(tmp_path / "build", [_spread(lim * (1 + 1e-6) if past else lim * (1 - 1e-6), samples=2)])
    assert spec.check("vref", results_dir=res) is (not past)
    assert bool(unmet.row_status(res)["vref_spread"]["fails"]) is past


@pytest.mark.parametrize("stats,fails", [({"samples": 2}, False), ({"samples": 1}, True),
                                         ({"sigma": 0.1}, True), ("x", True)])
def test_mismatch_measurement_held_to_its_samples(stats, fails):
    """A measurement under mismatch (the tile's Monte Carlo rows) inside its limit is judged on its value
    only with two samples or more in its statistics; one sample, or statistics stating no count, fail."""
    r = next(r for r in spec.rows() if spec.mismatch_points(r) and r["kind"] == "max")
    c, t, v = spec.mismatch_points(r)[0]
    inside = float(r["limit"]) * 0.5
    m = {"param": r["id"], "corner": c, "temp": t, "vdd": v, "value": inside, "unit": r["unit"],
         spec.MISMATCH: stats}
    assert spec.margin(r, inside) > 0
    assert (spec.measured_margin(r, m) < 0) is fails
    assert (spec.failed_rows([m]) == [r["id"]]) is fails
    nominal = {k: v_ for k, v_ in m.items() if k != spec.MISMATCH}
    assert spec.measured_margin(r, nominal) == spec.margin(r, inside)     # a nominal measurement needs no count
