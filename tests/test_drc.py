"""DRC verdicts (zf.signoff.drc).

Planted deck runs (one deck run replaced by a stub that writes the runner's log and the report it would
have written): a deck that crashes twice is an error; a result read from the second run after a first
crash says so; a run whose log names no run of one rule group, a group whose log never closes, and a
report without the antenna rules' categories are errors, never a clean result.

Real runs of the kit's deck, the sign-off's own call (drc.run), on small layouts drawn here: an nmos gate
(GatPoly over Activ, 0.13 x 10 um = 1.3 um2) whose poly runs to a contact under a Metal1 plate. The
plate's area sets the ratio of the kit's antenna rules: Ant.b (no diode on the net) at 200, Ant.e (a
diode of at least 0.16 um2 on the net) at 20000, both read from the kit's rule values. Each limit is
planted one per cent under and one per cent past; only the run past it is flagged.
"""
from concurrent.futures import ThreadPoolExecutor

import gdstk
import pytest

from zf import BUILD, kit
from zf.bench.runner import jobs_default
from zf.errors import ZfError
from zf.signoff import drc

OUT = BUILD / "test_drc"
ALL_ANT = ("Ant.a", "Ant.b_Metal1", "Ant.e_Metal1", "Ant.i")


def _planted_runs(monkeypatch, runs: list, groups=drc.GROUPS, closed=drc.GROUPS, categories=ALL_ANT):
    """Each call of the deck returns the next (exit code, markers) of `runs` and writes the runner's log
    (naming `groups`), each group's own log (closed for those in `closed`) and a report holding
    `categories`."""
    calls = []

    def run_once(cmd, run_dir):
        code, counts = runs[len(calls)]
        calls.append(code)
        run_dir.mkdir(parents=True, exist_ok=True)
        log = [f"planted deck run {len(calls)}: exit {code}"]
        log += [f"INFO | Running IHP-SG13G2 {g} checks on design zf_tiny.gds, topcell: zf_tiny" for g in groups]
        (run_dir / "run_drc.out").write_text("\n".join(log) + "\n")
        for g in groups:
            end = drc._LOG_END.get(g, "") if g in closed else ""
            (run_dir / f"zf_tiny_zf_tiny_{g}.log").write_text(f"rules of {g}\n{end}\n")
        files = [] if code else [str(run_dir / "zf_tiny_full.lyrdb")]
        return code, {"files": files, "counts": counts, "categories": list(categories)}, 1.0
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


def test_the_sign_off_asks_for_the_antenna_rules(monkeypatch):
    seen = []

    def run_once(cmd, run_dir):
        seen.append(cmd)
        raise ZfError("stop")
    monkeypatch.setattr(drc, "_run_once", run_once)
    with pytest.raises(ZfError):
        drc.run(_gds(), OUT / "cmd")
    assert "--antenna" in seen[0] and "--no_density" in seen[0] and "--antenna_only" not in seen[0]
    assert set(drc.GROUPS) == {"main", "sg13g2_maximal", "antenna"}


@pytest.mark.parametrize("group", drc.GROUPS)
def test_a_rule_group_that_did_not_run_is_an_error(monkeypatch, group):
    _planted_runs(monkeypatch, [(0, {})], groups=[g for g in drc.GROUPS if g != group])
    with pytest.raises(ZfError, match=f"no run of rule group\\(s\\) {group}"):
        drc.run(_gds(), OUT / f"no_{group}")


@pytest.mark.parametrize("group", sorted(drc._LOG_END))
def test_a_rule_group_that_did_not_finish_is_an_error(monkeypatch, group):
    _planted_runs(monkeypatch, [(0, {})], closed=[g for g in drc.GROUPS if g != group])
    with pytest.raises(ZfError, match=f"rule group {group} did not finish"):
        drc.run(_gds(), OUT / f"open_{group}")


@pytest.mark.parametrize("drop", ["Ant.a", "Ant.i"])
def test_a_report_without_the_antenna_categories_is_an_error(monkeypatch, drop):
    _planted_runs(monkeypatch, [(0, {})], categories=[c for c in ALL_ANT if c != drop])
    with pytest.raises(ZfError, match=f"categories {drop} are not in the report"):
        drc.run(_gds(), OUT / f"cat_{drop}")


def test_a_report_from_one_group_only_is_an_error(monkeypatch):
    calls = _planted_runs(monkeypatch, [(0, {})])
    orig = drc._run_once

    def one_file(cmd, run_dir):
        code, data, dt = orig(cmd, run_dir)
        return code, {**data, "files": [str(run_dir / "zf_tiny_zf_tiny_main.lyrdb")]}, dt
    monkeypatch.setattr(drc, "_run_once", one_file)
    with pytest.raises(ZfError, match="no merged report"):
        drc.run(_gds(), OUT / "one_file")
    assert calls == [0]


# ---------------------------------------------------------------- the antenna limits, on the kit's deck
GATE_W, GATE_L = 10.0, 0.13          # um: the gate polygon 1.3 um2


def _antenna_gds(name: str, ratio: float, diode: bool) -> tuple:
    """A gate and a Metal1 plate of `ratio` times its area on its net (plus a 0.78 um dantenna under the
    plate when `diode`); the GDS and the plate's area / the gate's area as drawn."""
    lay = lambda n: dict(zip(("layer", "datatype"), kit.layer(n)))  # noqa: E731
    c = gdstk.Cell(name)
    c.add(gdstk.rectangle((0, 0), (2.0, GATE_W), **lay("Activ")))
    x0 = 1.0 - GATE_L / 2
    c.add(gdstk.rectangle((x0, -0.18), (x0 + GATE_L, GATE_W + 0.5), **lay("GatPoly")))
    c.add(gdstk.rectangle((0.85, GATE_W + 0.5), (1.15, GATE_W + 0.8), **lay("GatPoly")))
    c.add(gdstk.rectangle((0.92, GATE_W + 0.57), (1.08, GATE_W + 0.73), **lay("Cont")))
    area = ratio * GATE_W * GATE_L
    width = 10.0 if area < 1000 else 50.0
    h = round(area / width / 0.005) * 0.005
    y0 = GATE_W + 0.4
    c.add(gdstk.rectangle((0.5, y0), (0.5 + width, y0 + h), **lay("Metal1")))
    if diode:
        dx, dy = 4.0, y0 + 2.0
        c.add(gdstk.rectangle((dx, dy), (dx + 0.78, dy + 0.78), **lay("Activ")))
        c.add(gdstk.rectangle((dx - 0.02, dy - 0.02), (dx + 0.8, dy + 0.8), **lay("Recog.diode")))
        for ox in (0.14, 0.48):
            for oy in (0.14, 0.48):
                c.add(gdstk.rectangle((dx + ox, dy + oy), (dx + ox + 0.16, dy + oy + 0.16), **lay("Cont")))
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(c)
    OUT.mkdir(parents=True, exist_ok=True)
    path = OUT / f"{name}.gds"
    lib.write_gds(str(path))
    return path, width * h / (GATE_W * GATE_L)


@pytest.fixture(scope="module")
def antenna_runs():
    """name -> (drawn ratio, the Ant.* counts of drc.run), for each limit one per cent under and past."""
    lim_b, lim_e = kit.drc_rules()["Ant_b"], kit.drc_rules()["Ant_e"]
    plan = {"b_under": (0.99 * lim_b, False), "b_past": (1.01 * lim_b, False),
            "e_under": (0.99 * lim_e, True), "e_past": (1.01 * lim_e, True)}

    def one(name):
        ratio, diode = plan[name]
        gds, drawn = _antenna_gds(f"zf_ant_{name}", ratio, diode)
        r = drc.run(gds, OUT / f"ant_{name}", top=f"zf_ant_{name}")
        return name, (drawn, {k: v for k, v in r.counts.items() if k.startswith("Ant.")})
    with ThreadPoolExecutor(min(4, jobs_default())) as ex:
        return dict(ex.map(one, plan))


def test_antenna_without_a_diode_flagged_just_past_its_limit(antenna_runs):
    lim = kit.drc_rules()["Ant_b"]
    (r_under, under), (r_past, past) = antenna_runs["b_under"], antenna_runs["b_past"]
    assert r_under < lim < r_past and abs(r_past / lim - 1.01) < 1e-3
    assert under == {}, under
    # the plate is Metal1: every cumulative step from Metal1 up holds it, one marker (the one gate) each
    assert past == {f"Ant.b_{m}": 1 for m in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5",
                                               "TopMetal1", "TopMetal2")}, past


def test_antenna_with_a_diode_flagged_just_past_its_limit(antenna_runs):
    lim = kit.drc_rules()["Ant_e"]
    (r_under, under), (r_past, past) = antenna_runs["e_under"], antenna_runs["e_past"]
    assert r_under < lim < r_past and abs(r_past / lim - 1.01) < 1e-3
    assert under == {}, under
    assert past.get("Ant.e_Metal1") == 1 and not [k for k in past if k.startswith("Ant.b")], past
