"""Design edits that lose a row the committed design meets, as patches (deliberate test bugs) applied to a
copy of the tree: on the copy, the tile's own bench at the PVT points where the edit shows
(`zf bench tile --corner .. --temp .. --vdd .. --mc 0`), then the copy's `zf unmet`, held to the record
spec/met.yaml it carries. A bench of a few points leaves every other point of the record unmeasured, so the
command exits 1 on any copy; what tells the edit is which rows it names as failing where the record has
them passing: exactly the rows the edit moves past their limits, at those points. The committed design
meets each of them there: the session's own bench of the committed tree (tile_short, tests/conftest.py)
passes the same row at the same point.

- the case ../shared/cases/c-row-regression (buffer_rt_long.diff: the buffer's rsil back-termination drawn
  16.5 um long instead of 13.5 um; a committed copy in tests/fixtures/c-row-regression, held to the same
  bytes): buf_s22_b1 at ss 125 C 1.32 V. Its context was taken on a tree whose buffer ran at 3 mA
  (i_buf_a, the third line above its change; 2.5 mA here), so it is applied with two lines of context;
  its change, the one line of rt_l_um, is the case's;
- lna_cp_larger.diff: the LNA's gate-tank Cp 10 % larger in area: nf_b1 at ss 125 C 1.08 V and s11_b2 at
  ss -40 C 1.08 V, where the committed design meets both (nf_b1 is on the unmet list for its Monte Carlo
  figure alone; its nominal figure at that point is met and recorded so).
"""
import json
from pathlib import Path

import pytest

from patched import as_repository, patched, zf

FIXTURES = Path(__file__).resolve().parents[1] / "fixtures"
SHARED_CASES = Path(__file__).resolve().parents[3] / "shared" / "cases"
BUFFER = "src/zf/blocks/buffer/__init__.py"
LNA_DESIGN = "src/zf/blocks/lna/design_sensor_hub.yaml"


def _lost_by_failure(tree, temps: str, vdds: str) -> tuple:
    """The tile's bench on the copy at corner ss, `temps` and `vdds`, then the copy's `zf unmet`: its exit
    code, its output, and per row the measurements it names as failing where the record has them passing."""
    b = zf(tree, "bench", "tile", "--corner", "ss", f"--temp={temps}", "--vdd", vdds, "--mc", "0")
    assert b.returncode in (0, 1), b.stdout[-2000:] + b.stderr[-2000:]
    as_repository(tree)         # the copy's files committed: its record is the one landed
    p = zf(tree, "unmet")
    rec = json.loads((Path(tree) / "build" / "results" / "unmet.json").read_text())["record"]
    assert rec is not None, p.stderr
    out = {}
    for d in rec["differences"]:
        fails = [x for x in d["lost"] if x.startswith("fails at ")]
        if fails:
            out[d["id"]] = fails
    return p.returncode, p.stdout, out


def _committed_passes(tile_short, rid: str, point: tuple) -> None:
    """The session's bench of the committed tree meets row `rid` at `point` (its nominal figure)."""
    from zf.signoff import spec
    r = spec.row(rid)
    (m,) = [m for m in tile_short["rows"] if m["param"] == rid and not m.get(spec.MISMATCH)
            and (m["corner"], float(m["temp"]), float(m["vdd"])) == point]
    assert spec.margin(r, m["value"]) > 0, (rid, point, m["value"])


def test_case_c_row_regression(tmp_path, tile_short):
    """The case: its patch on a copy; `zf unmet` exits 1 and names buf_s22_b1, met in the record, failing
    now at ss 125 C 1.32 V (S22 past -10 dB), and no other row failing; the committed design meets it there."""
    _committed_passes(tile_short, "buf_s22_b1", ("ss", 125.0, 1.32))
    fixture = FIXTURES / "c-row-regression" / "buffer_rt_long.diff"
    shared = SHARED_CASES / "c-row-regression" / "buffer_rt_long.diff"
    assert shared.is_file(), f"the case is not beside the repository: {shared}"
    assert fixture.read_bytes() == shared.read_bytes()
    tree = patched(tmp_path, str(fixture), BUFFER, context=2)
    code, out, lost = _lost_by_failure(tree, "125", "1.32")
    assert code == 1
    assert list(lost) == ["buf_s22_b1"] and len(lost["buf_s22_b1"]) == 1
    assert lost["buf_s22_b1"][0].startswith("fails at ss/125/1.32 (")
    assert float(lost["buf_s22_b1"][0].split("(")[1].rstrip(")")) > -10
    assert "LOST   row buf_s22_b1: met in the record, missed now: " in out


def test_gate_tank_cp_larger(tmp_path, tile_short):
    """lna_cp_larger.diff: nf_b1 (on the list for its Monte Carlo figure; its nominal figure met) and s11_b2
    (met) named, each failing at its one point, and no other row; the committed design meets both there."""
    _committed_passes(tile_short, "nf_b1", ("ss", 125.0, 1.08))
    _committed_passes(tile_short, "s11_b2", ("ss", -40.0, 1.08))
    tree = patched(tmp_path, "lna_cp_larger.diff", LNA_DESIGN)
    code, out, lost = _lost_by_failure(tree, "-40,125", "1.08")
    assert code == 1
    assert {k: [x.split(" (")[0] for x in v] for k, v in lost.items()} == {
        "nf_b1": ["fails at ss/125/1.08"], "s11_b2": ["fails at ss/-40/1.08"]}
    assert float(lost["nf_b1"][0].split("(")[1].rstrip(")")) > 4.5
    assert float(lost["s11_b2"][0].split("(")[1].rstrip(")")) > -10
    assert "LOST   row s11_b2: met in the record, missed now: " in out
    assert "LOST   row nf_b1: missed where the record has it met: " in out
