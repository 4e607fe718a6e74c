"""The bandgap's start-up faults, planted as patches on a copy of the tree and caught by the product's own
start-up bench (`zf bench vref --rows startup`, then `zf check vref`): the bench's long ramps run at a
step cap set by the ramp (zf.blocks.vref.bench.su_cap), and these two show that no start-up failure
the 10 ns cap was there for goes unseen.

- vref_full_strength_kick.diff: the kick transistor MS2 driven rail to rail through a second inverter.
  At ff/-40 C it starts a relaxation oscillation after the 1 us ramp (at 1798554 the kick fires every
  0.47-0.49 us to the end of the run, 41 us); on the long ramps the kick releases at VDD 0.36-0.38 V and
  the reference starts cleanly.
- vref_no_startup.diff: the start-up circuit left out: every ramp ends in the zero state.
"""
import json

import pytest

from patched import patched, zf
from zf.blocks.vref import bench
from zf.signoff import spec

VREF = "src/zf/blocks/vref/__init__.py"


def startup_rows(tree):
    return [r for r in json.loads((tree / "build" / "results" / "vref.json").read_text())["rows"]
            if r["param"] == "startup"]


def ramp_of(r) -> float:
    return float(r["extra"].split("ramp=")[1].split("s")[0])


def check_rows(tree, corner, temp, vdd):
    """`zf check vref` on the copy: the start-up entries at the point (the other rows were not benched)."""
    p = zf(tree, "check", "vref")
    assert p.returncode == 1, p.stdout + p.stderr
    out = json.loads((tree / "build" / "results" / "vref_check.json").read_text())["rows"]
    return [o for o in out if o["param"] == "startup" and not o.get("note")]   # not the "not measured" entry


def committed(vref_ci, corner, temp, vdd):
    return [r for r in vref_ci[1]["rows"] if r["param"] == "startup" and (r["corner"], r["temp"], r["vdd"])
            == (corner, temp, vdd)]


def test_a_full_strength_kick_oscillates_after_the_fast_ramp(tmp_path, vref_ci):
    tree = patched(tmp_path, "vref_full_strength_kick.diff", touches=VREF)
    p = zf(tree, "bench", "vref", "--corner", "ff", "--temp", "-40", "--vdd", "1.2", "--rows", "startup")
    assert p.returncode == 0, p.stderr
    rows = startup_rows(tree)
    assert sorted(ramp_of(r) for r in rows) == sorted(bench.RAMPS)
    fast = [r for r in rows if ramp_of(r) < bench.LONG_RAMP]
    slow = [r for r in rows if ramp_of(r) >= bench.LONG_RAMP]
    # the fast ramp never settles (reported as 1 s) and is not the zero state: it oscillates
    assert len(fast) == 1 and fast[0]["value"] == 1.0 and "STUCK" not in fast[0]["extra"]
    assert spec.failed_rows(fast) == ["startup"]
    assert spec.failed_rows(slow) == []
    checked = check_rows(tree, "ff", -40, 1.2)
    assert [o["pass"] for o in checked if "ramp=1e-06s" in o["condition"]] == [False]
    assert all(o["pass"] for o in checked if "ramp=1e-06s" not in o["condition"])
    # the committed design passes the same runs
    ours = committed(vref_ci, "ff", -40, 1.2)
    assert len(ours) == 3 and spec.failed_rows(ours) == []


def test_no_startup_circuit_sticks_at_zero_on_every_ramp(tmp_path, vref_ci):
    tree = patched(tmp_path, "vref_no_startup.diff", touches=VREF)
    p = zf(tree, "bench", "vref", "--corner", "tt", "--temp", "-40", "--vdd", "1.2", "--rows", "startup")
    assert p.returncode == 0, p.stderr
    rows = startup_rows(tree)
    assert len(rows) == len(bench.RAMPS)
    assert all("STUCK" in r["extra"] and r["value"] == 1.0 for r in rows), rows
    assert not any(o["pass"] for o in check_rows(tree, "tt", -40, 1.2))
    ours = committed(vref_ci, "tt", -40, 1.2)
    assert len(ours) == 3 and spec.failed_rows(ours) == []


@pytest.mark.parametrize("patch", ["vref_full_strength_kick.diff", "vref_no_startup.diff"])
def test_the_patch_changes_only_the_start_up(tmp_path, patch):
    """A patch that no longer applies fails; applied, it touches the bandgap's start-up lines only."""
    tree = patched(tmp_path, patch, touches=VREF)
    src = (tree / VREF).read_text()
    from zf import REPO
    ours = (REPO / VREF).read_text()
    gone = set(ours.splitlines()) - set(src.splitlines())
    assert gone and all(("XMS" in ln or "XRS" in ln or "start-up" in ln) for ln in gone), gone
