"""Planted faults in the figure extraction of the S-parameter bench (zf.bench.sparams) and of the tile's
row table (zf.blocks.tile.bench.SP_ROWS): each a patch, a deliberate test bug, applied to a copy of the
tree. On the copy, the tile's own bench at one PVT point (`zf bench tile --corner ff --temp 125 --vdd 1.2
--mc 0`, s11_b1's worst point in the table); its small-signal figures against the independent reading
of the same circuit there (tests/sp_indep.py): the figures the fault touches must differ, naming their
rows, and no other. For a fault in zf.bench.sparams the copy's own extraction tests (tests/test_sparams.py)
must fail as well.

- the case ../shared/cases/c-s11-band-worst (s11_best_for_worst.diff: S11 across each band read as its
  least value; a committed copy in tests/fixtures/c-s11-band-worst, held to the same bytes);
- sp_s22_best.diff: S22 across each band read as its least value;
- sp_s12_best.diff: S12 across both bands read as its least value;
- sp_mu_greatest.diff: mu over 0.1-20 GHz read as its greatest value;
- sp_s21_band_greatest.diff: S21's least value across each band (the detail's) read as its greatest;
- tile_s22_bands_swapped.diff: the tile's S22 rows given each other's band.
"""
import json
from pathlib import Path

import pytest

import sp_indep
from patched import patched, pytest_on, zf

FIXTURES = Path(__file__).resolve().parents[1] / "fixtures"
SHARED_CASES = Path(__file__).resolve().parents[3] / "shared" / "cases"
SPARAMS = "src/zf/bench/sparams.py"
TILE_BENCH = "src/zf/blocks/tile/bench.py"
POINT = ("ff", 125.0, 1.2)


@pytest.fixture(scope="module")
def reading():
    """The independent reading of the committed tile at POINT."""
    return sp_indep.read([POINT], tag="faults")


def _differences(tree, reading) -> set:
    """`zf bench tile` at POINT on the copy; the names of the rows and detail figures that differ from
    the independent reading there."""
    zf(tree, "bench", "tile", "--corner", POINT[0], "--temp", f"{POINT[1]:g}", "--vdd", f"{POINT[2]:g}", "--mc", "0")
    res = Path(tree) / "build" / "results"
    rows = json.loads((res / "tile.json").read_text())["rows"]
    detail = json.loads((res / "tile_detail.json").read_text())
    bad = sp_indep.compare(rows, reading) + sp_indep.compare_detail(detail, reading)
    return {b.split(" ")[0] for b in bad}


def _extraction_tests_fail(tree):
    p = pytest_on(tree, "tests/test_sparams.py")
    assert p.returncode == 1 and " failed" in p.stdout, p.stdout[-3000:] + p.stderr[-3000:]


def test_case_c_s11_band_worst(tmp_path, reading):
    """The case ../shared/cases/c-s11-band-worst: its patch (a deliberate test bug: each band's S11 read as
    its least value; a committed copy in tests/fixtures, the same bytes) on a copy of the tree. The copy's
    S11 rows differ from the independent reading, and its extraction tests fail."""
    fixture = FIXTURES / "c-s11-band-worst" / "s11_best_for_worst.diff"
    shared = SHARED_CASES / "c-s11-band-worst" / "s11_best_for_worst.diff"
    assert shared.is_file(), f"the case is not beside the repository: {shared}"
    assert fixture.read_bytes() == shared.read_bytes()
    tree = patched(tmp_path, str(fixture), SPARAMS)
    assert _differences(tree, reading) == {"s11_b1", "s11_b2"}
    _extraction_tests_fail(tree)


@pytest.mark.parametrize("patch,touches,named", [
    ("sp_s22_best.diff", SPARAMS, {"buf_s22_b1", "buf_s22_b2", "s22_b1", "s22_b2"}),
    ("sp_s12_best.diff", SPARAMS, {"s12"}),
    ("sp_mu_greatest.diff", SPARAMS, {"lna_mu_min"}),
    ("sp_s21_band_greatest.diff", SPARAMS, {"s21_b1_min", "s21_b2_min"}),
    ("tile_s22_bands_swapped.diff", TILE_BENCH, {"buf_s22_b1", "buf_s22_b2"}),
])
def test_planted_extraction_faults_are_caught(tmp_path, reading, patch, touches, named):
    """Planted faults in the figure extraction (tests/faults): the touched figures differ from the
    independent reading, named, and no other; a fault in zf.bench.sparams fails its extraction tests."""
    tree = patched(tmp_path, patch, touches)
    assert _differences(tree, reading) == named
    if touches == SPARAMS:
        _extraction_tests_fail(tree)
