"""DRC verdicts: a deck that crashes twice is an error; a result read from the second run after a
first crash says so in its summary. The crash is planted by replacing one deck run."""
import pytest

from zf import BUILD
from zf.errors import ZfError
from zf.signoff import drc

OUT = BUILD / "test_drc"


def _planted_runs(monkeypatch, runs: list):
    """Each call of the deck returns the next (exit code, markers) of `runs` and writes its log."""
    calls = []

    def run_once(cmd, run_dir):
        code, counts = runs[len(calls)]
        calls.append(code)
        run_dir.mkdir(parents=True, exist_ok=True)
        (run_dir / "run_drc.out").write_text(f"planted deck run {len(calls)}: exit {code}\n")
        files = [] if code else [str(run_dir / "zf_tiny_full.lyrdb")]
        return code, {"files": files, "counts": counts}, 1.0
    monkeypatch.setattr(drc, "_run_once", run_once)
    return calls


def _gds():
    OUT.mkdir(parents=True, exist_ok=True)
    g = OUT / "zf_tiny.gds"
    g.write_bytes(b"planted")       # the deck is planted: the file only has to exist
    return g


def test_a_clean_result_after_a_crash_names_the_crash(monkeypatch):
    calls = _planted_runs(monkeypatch, [(1, {}), (0, {})])
    r = drc.run(_gds(), OUT / "rerun")
    assert calls == [1, 0] and r.clean
    assert r.first_crash.endswith("rerun_crash1.out")
    assert "second run, the first crashed" in r.summary() and r.first_crash in r.summary()


def test_two_crashes_are_an_error(monkeypatch):
    _planted_runs(monkeypatch, [(1, {}), (1, {})])
    with pytest.raises(ZfError, match="no report database|exited 1 with an empty report twice"):
        drc.run(_gds(), OUT / "crashes")
