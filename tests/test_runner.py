import numpy as np
import pytest

from zf import kit
from zf.bench.runner import Deck, out, run_deck, run_many
from zf.errors import ZfError



def _divider(name, r2="1k"):
    return Deck(name, "\n".join(["* divider", "V1 a 0 1.2", "R1 a b 1k", f"R2 b 0 {r2}", ".control", "op",
                                 out("vb", "v(b)"), ".endc", ".end"]) + "\n", expect=("vb",))


def test_values_parsed():
    assert run_deck(_divider("div"), group="test").values["vb"] == pytest.approx(0.6)


def test_missing_measurement_raises_with_log_tail():
    d = _divider("div_missing")
    d.expect = ("vb", "nothere")
    with pytest.raises(ZfError) as e:
        run_deck(d, group="test")
    assert "nothere" in str(e.value) and "ngspice log tail" in str(e.value)


def test_failed_run_raises():
    d = Deck("broken", "* broken\nX1 a b nosuchsubckt\n.control\nop\n.endc\n.end\n", expect=("x",))
    with pytest.raises(ZfError) as e:
        run_deck(d, group="test")
    assert "broken" in str(e.value)


def test_parallel_fanout_keeps_order():
    decks = [_divider(f"div{i}", f"{i + 1}k") for i in range(6)]
    res = run_many(decks, group="test", jobs=3, quiet=True)
    for i, r in enumerate(res):
        assert r.values["vb"] == pytest.approx(1.2 * (i + 1) / (i + 2))


def test_monte_carlo_seed_reproducible():
    """KIT_NOTES: setseed + reset per sample gives a reproducible, varying sequence."""
    def deck(name, seed):
        lines = ["* mc", *kit.Corner("tt", mc=True).lib_lines(("mos",)), "Vd d 0 0.6", "Vg g 0 0.6",
                 f"XM1 d g 0 0 {kit.NMOS} w=1u l=0.13u", ".control", f"setseed {seed}", "let k = 0", "let vals = vector(3)",
                 "dowhile k < 3", "reset", "op", "let vals[k] = i(Vd)", "let k = k + 1", "end",
                 out("i0", "vals[0]"), out("i1", "vals[1]"), out("i2", "vals[2]"), ".endc", ".end"]
        return Deck(name, "\n".join(lines) + "\n", expect=("i0", "i1", "i2"))
    a, b, c = run_many([deck("mc_a", 7), deck("mc_b", 7), deck("mc_c", 8)], group="test", quiet=True)
    assert a.values == b.values
    assert len({a.values["i0"], a.values["i1"], a.values["i2"]}) == 3
    assert a.values != c.values


def test_corner_plus_mismatch_sections():
    """kit.Corner(c, mismatch=True) names each library's `<section>_mismatch`, and an MC sample of
    it is the corner moved by mismatch only: a small device varies from seed to seed around the
    corner's own current, and the ss and ff samples stay on their side of typical."""
    lines = kit.Corner("ss", mismatch=True).lib_lines()
    assert lines == [".lib cornerMOSlv.lib mos_ss_mismatch", ".lib cornerHBT.lib hbt_wcs_mismatch",
                     ".lib cornerRES.lib res_wcs_mismatch", ".lib cornerCAP.lib cap_wcs_mismatch"]
    with pytest.raises(ZfError):
        kit.Corner("tt", mc=True, mismatch=True).lib_lines()

    def deck(name, corner, mismatch, seeds):
        lines = ["* corner mc", *kit.Corner(corner, mismatch=mismatch).lib_lines(("mos",)), "Vd d 0 0.6", "Vg g 0 0.5",
                 f"XM1 d g 0 0 {kit.NMOS} w=0.5u l=0.13u", ".control"]
        for k, s in enumerate(seeds):
            lines += [f"setseed {s}", "reset", "op", out(f"i{k}", "i(Vd)")]
        lines += [".endc", ".end"]
        return Deck(name, "\n".join(lines) + "\n", expect=tuple(f"i{k}" for k in range(len(seeds))))
    seeds = (11, 12, 13, 14, 15, 16)
    res = run_many([deck("cm_tt", "tt", False, (1,)), deck("cm_ss", "ss", False, (1,)), deck("cm_ff", "ff", False, (1,)),
                    deck("cm_ss_mm", "ss", True, seeds), deck("cm_ss_mm2", "ss", True, seeds),
                    deck("cm_ff_mm", "ff", True, seeds)], group="test", quiet=True)
    tt, ss, ff = (-r.values["i0"] for r in res[:3])
    ssm = [-res[3].values[f"i{k}"] for k in range(len(seeds))]
    ffm = [-res[5].values[f"i{k}"] for k in range(len(seeds))]
    assert res[3].values == res[4].values                      # same seeds, same samples
    assert len(set(ssm)) == len(seeds)                         # mismatch varies
    assert ss < tt < ff
    assert abs(np.mean(ssm) / ss - 1) < 0.1 and abs(np.mean(ffm) / ff - 1) < 0.1   # centred on the corner
    assert max(ssm) < tt < min(ffm)                            # the corner, not typical, is the centre
