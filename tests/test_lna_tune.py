"""The LNA tuner reports what it could not do: a first round that does not run is an error (no
untuned design handed back as tuned), and re-picking a spiral family lets only 'no drawable family'
pass, any other failure through."""
import pytest

from zf import profile
from zf.blocks.lna import design, tune
from zf.errors import ZfError


def _design_without_wiring():
    d = design.for_profile(profile.load()).copy()
    d.notes = {k: v for k, v in d.notes.items() if k not in ("wiring_c", "wiring_rl")}
    return d


def test_first_round_failing_is_an_error(monkeypatch):
    def lm(d, *a, **k):
        raise ZfError("zf tune lna: planted: the starting design does not simulate")
    monkeypatch.setattr(tune, "_tune_lm", lm)
    with pytest.raises(ZfError, match="planted: the starting design does not simulate"):
        tune.tune(_design_without_wiring(), verbose=False)


def test_a_later_round_failing_keeps_the_best_round(monkeypatch):
    d0 = _design_without_wiring()
    tuned = d0.copy()
    tuned.notes = {**tuned.notes, "planted": "round 0"}
    calls = []

    def lm(d, *a, **k):
        calls.append(1)
        if len(calls) == 1:
            return tuned, 1.0
        raise ZfError("planted: the new spiral family does not simulate")
    monkeypatch.setattr(tune, "_tune_lm", lm)
    monkeypatch.setattr(tune, "refamily", lambda d, verbose=True: (d, ["lg: planted"]))
    out = tune.tune(d0, verbose=False)
    assert len(calls) == 2 and out.notes.get("planted") == "round 0"


def _lg_on_its_bound():
    d = _design_without_wiring()
    k = next(k for k in tune.knobs(d) if k.name == "lg.din")
    k.put(d, k.hi)
    return d


def test_refamily_keeps_the_family_when_none_is_drawable(monkeypatch):
    from zf.hand import spiral

    def solve(*a, **k):
        raise ZfError("planted: no spiral gives that inductance")
    monkeypatch.setattr(spiral, "solve", solve)
    d = _lg_on_its_bound()
    out, changed = tune.refamily(d, verbose=False)
    assert changed == [] and out.lg.turns == d.lg.turns and out.lg.width_um == d.lg.width_um


def test_refamily_lets_other_failures_through(monkeypatch):
    from zf.hand import spiral

    def solve(*a, **k):
        raise RuntimeError("planted: a fault in the solver")
    monkeypatch.setattr(spiral, "solve", solve)
    with pytest.raises(RuntimeError, match="planted: a fault in the solver"):
        tune.refamily(_lg_on_its_bound(), verbose=False)
