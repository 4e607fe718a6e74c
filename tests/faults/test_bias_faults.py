"""The constant-gm generator without its start-up circuit (bias_no_startup.diff: RSU, MSS and MSK
removed from src/zf/blocks/bias/__init__.py), caught by the product's own `zf bench bias --corner ss`:
of its 12 start-up ramps (1 and 100 us, -40 and 125 C, every supply, no nodeset) at least one ends with
M1 near zero, and only at -40 C, where the devices leak least (at 1798554: one, -40 C, 1.08 V, the 1 us
ramp; the other eleven start from leakage); the bench exits 1 naming it. The committed generator starts
from every one of the same ramps (the session's `zf bench bias`, tests/conftest.py)."""
from patched import patched, results, zf

BIAS = "src/zf/blocks/bias/__init__.py"


def key(e):
    return e["corner"], e["temp"], e["vdd"], e["ramp"]


def test_generator_without_start_up_stays_at_zero(tmp_path, bias_ci):
    tree = patched(tmp_path, "bias_no_startup.diff", touches=BIAS)
    p = zf(tree, "bench", "bias", "--corner", "ss")
    assert p.returncode == 1 and "STUCK" in p.stdout, p.stdout + p.stderr
    runs = results(tree, "bias")["startup"]
    stuck = [e for e in runs if not e["ok"]]
    assert stuck and all(e["id_m1_end"] < 0.01 * e["id_m1_dc"] for e in stuck), stuck   # near zero, not slow
    assert {e["temp"] for e in stuck} == {-40.0}
    # the committed generator starts from the same ramps
    ours = {key(e): e for e in bias_ci[1]["startup"] if e["corner"] == "ss"}
    assert set(ours) == {key(e) for e in runs} and all(e["ok"] for e in ours.values())
