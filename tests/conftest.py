"""Test set-up: every run writes into its own folder, build/test-run/ (wiped when the run starts, so no
test passes on a file an earlier run left), and each bench that several tests read runs once per run
(the session fixtures below). tests/ci_profile.py records what each test costs."""
import json
import os
import shutil
from pathlib import Path

import pytest

RUN_DIR = Path(__file__).resolve().parents[1] / "build" / "test-run"
if RUN_DIR.exists():
    shutil.rmtree(RUN_DIR)
RUN_DIR.mkdir(parents=True)
os.environ["ZF_BUILD"] = str(RUN_DIR)

pytest_plugins = ("ci_profile",)


def pytest_sessionstart(session):
    """No test is skipped for a missing tool: the run stops at once with the doctor's one-line error."""
    from zf import kit
    from zf.errors import ZfError
    try:
        kit.doctor()
    except ZfError as e:
        pytest.exit(f"zf doctor: {e}", returncode=2)


@pytest.fixture(scope="session")
def vref_ci():
    """`zf bench vref --mc 30 --seed 7` (the reference's CI form: every corner and supply, start-up,
    loop gain, PSRR, TC and 30 Monte Carlo samples) and its exit code; the results as written."""
    from zf import RESULTS
    from zf.cli import main
    code = main(["bench", "vref", "--mc", "30", "--seed", "7"])
    return code, json.loads((RESULTS / "vref.json").read_text())


@pytest.fixture(scope="session")
def lna_short():
    """`zf bench lna --short` on the default profile (typical and every row's known worst point): the
    committed design and the bench's output (rows, per-point detail)."""
    from zf import profile
    from zf.bench import fanout
    from zf.blocks.lna import bench
    from zf.blocks.lna import design
    d = design.for_profile(profile.load())
    return d, bench.run(d, fanout.points(short=True), quiet=True)


@pytest.fixture(scope="session")
def tile_short():
    """`zf bench tile --short` (typical and each tile row's known worst point, the currents at every PVT
    point): the bench's output, its results in tile.json."""
    from zf.blocks.tile import bench
    return bench.run(points=bench.SHORT, name="tile", plots=False, quiet=True)


@pytest.fixture(scope="session")
def bias_ci():
    """`zf bench bias` (gm over temperature per corner, the supply sensitivity, the generator's start-up
    from 60 ramps) and its exit code; the results as written."""
    from zf import RESULTS
    from zf.cli import main
    code = main(["bench", "bias"])
    return code, json.loads((RESULTS / "bias.json").read_text())


def check_follows_figures(block: str) -> dict:
    """`zf check BLOCK` on the run's results: its exit code is 0 exactly when no measured value lies outside
    its limit and no point the rows ask for is missing (a short bench's missing points are printed as not
    measured and left to `zf unmet`); its table flags exactly the failing values. Whether the design
    meets its rows is said after the tests, by `zf unmet` on this run's results held to the record
    spec/met.yaml (make test): a row the record holds as met and this run misses fails there. Returns the
    check's JSON."""
    from zf import RESULTS
    from zf.cli import main
    from zf.signoff import spec
    res = json.loads((RESULTS / f"{block}.json").read_text())
    code = main(["check", block])
    chk = json.loads((RESULTS / f"{block}_check.json").read_text())
    held = {r["id"] for r in spec.rows() if spec.bench_of(r) == block}
    failing = [f for f in spec.failed_rows(res["rows"]) if f in held]
    missing = [o for o in chk["rows"] if o.get("note") in ("not measured", "missing")]
    assert code == (0 if not failing and (res.get("short") or not missing) else 1), (failing, missing)
    flagged = sorted({o["param"] for o in chk["rows"] if o["margin"] is not None and o["margin"] < 0
                      and not o["pass"]})
    assert flagged == failing
    # another bench's rows measured here are characterisation: never failing, their margin kept
    for o in chk["rows"]:
        if o["param"] not in held:
            assert o["pass"] and o["note"].startswith("characterisation"), o
    return chk


@pytest.fixture(scope="session")
def lna_signed(tile_short):
    """The LNA's sign-off (zf.blocks.lna.layout.signoff: DRC, LVS, our rules, Magic extraction and the
    post-layout re-bench in the tile, at its pins) of the committed design, once per run; the
    schematic-with-wiring column is the run's tile short bench (tile_short), not a second run of it.
    Outputs under test_lna_layout/lna."""
    from zf import BUILD, profile
    from zf.blocks.lna import design, layout
    return layout.signoff(design.for_profile(profile.load()), BUILD / "test_lna_layout" / "lna", rebench=True,
                          quiet=True, write_results=False, pre_points=tile_short["detail"])


@pytest.fixture(scope="session")
def testblock_signed():
    """The test block's sign-off (zf.layout.flow.signoff: DRC, LVS, our rules, Magic C extraction), once
    per run. Outputs under test_layout/cs_stage."""
    from zf import BUILD
    from zf.layout import flow, testblock
    return flow.signoff(testblock.build(), BUILD / "test_layout" / "cs_stage", extract_rc=False)
