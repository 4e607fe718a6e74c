"""The netlist the benches simulate is the netlist LVS holds the layout to (zf.signoff.netmatch): the
committed designs pass; each kind of difference, one step past equal, is named; garbled input is a
difference, never a pass; every LNA deck the benches build carries the checked block; the sign-off
records the comparison. The generators' refusal of a text that differs, on patched copies of the tree:
tests/faults/test_sim_netlist_faults.py."""
import re
from pathlib import Path

import pytest

from zf import profile
from zf.blocks.lna import design, lvs_netlist as LV, netlist
from zf.errors import ZfError
from zf.signoff import netmatch

CASES = Path(__file__).parent / "cases" / "profiles"


@pytest.fixture(scope="module")
def d():
    return design.for_profile(profile.load())


@pytest.fixture(scope="module")
def texts(d):
    return netlist.block(d), LV.text(d)


def diffs(sim: str, lvs: str) -> list[str]:
    return netmatch.differences(sim, netlist.SUBCKT, lvs, LV.NAME)


def edit(text: str, old: str, new: str) -> str:
    """`text` with the one line that starts with `old` (an instance and its leading tokens) rewritten so
    that those tokens read `new`."""
    lines = text.split("\n")
    hits = [i for i, ln in enumerate(lines) if ln.startswith(old + " ") or ln == old]
    assert len(hits) == 1, (old, hits)
    lines[hits[0]] = new + lines[hits[0]][len(old):]
    return "\n".join(lines)


def test_the_committed_designs_pass(d, texts):
    assert diffs(*texts) == []
    # every device of the design is in both: MOS, the caps and resistors it has, guards, spirals
    n = (len(LV.MOS_NETS) + sum(getattr(d, k) is not None for k in (*LV.CAP_NETS, *LV.RES_NETS))
         + len(LV.GUARD_NETS) + len(LV.SPIRAL_NETS))
    assert len(netmatch.subckts(texts[1])[LV.NAME][1]) == n
    assert len(netmatch.subckts(texts[0])[netlist.SUBCKT][1]) == n
    other = design.for_profile(profile.load(CASES / "other_bands.yaml"))
    assert netmatch.differences(netlist.block(other), netlist.SUBCKT, LV.text(other), LV.NAME) == []


# (what is changed, the line's start in the simulated block, what it reads instead, what must be named)
SIM_EDITS = [
    ("Cp 5 nm wider (one grid step)", "XCp na g1 cap_cmim w=26.86u", "XCp na g1 cap_cmim w=26.865u", "cp: w 26.865u"),
    ("Cp 5 nm longer", "XCp na g1 cap_cmim w=26.86u l=26.86u", "XCp na g1 cap_cmim w=26.86u l=26.865u",
     "cp: l 26.865u"),
    ("M1 L one grid step", "XM1 dm1 g1 s1 vss sg13_lv_nmos w=20u l=0.13u",
     "XM1 dm1 g1 s1 vss sg13_lv_nmos w=20u l=0.135u", "m1: l 0.135u"),
    ("M1 W one grid step", "XM1 dm1 g1 s1 vss sg13_lv_nmos w=20u", "XM1 dm1 g1 s1 vss sg13_lv_nmos w=20.005u",
     "m1: w 20.005u"),
    ("M1 one copy more", "XM1 dm1 g1 s1 vss sg13_lv_nmos w=20u l=0.13u ng=8 m=12",
     "XM1 dm1 g1 s1 vss sg13_lv_nmos w=20u l=0.13u ng=8 m=13", "m1: m 13"),
    ("M1 one finger more", "XM1 dm1 g1 s1 vss sg13_lv_nmos w=20u l=0.13u ng=8",
     "XM1 dm1 g1 s1 vss sg13_lv_nmos w=20u l=0.13u ng=9", "m1: ng 9"),
    ("M1 without rfmode", "XM1 dm1 g1 s1 vss sg13_lv_nmos w=20u l=0.13u ng=8 m=12 rfmode=1",
     "XM1 dm1 g1 s1 vss sg13_lv_nmos w=20u l=0.13u ng=8 m=12", "m1: rfmode 0 (default)"),
    ("Mb1 with rfmode", "XMb1 nb1 ibias vss vss sg13_lv_nmos w=5u l=0.13u ng=2 m=1",
     "XMb1 nb1 ibias vss vss sg13_lv_nmos w=5u l=0.13u ng=2 m=1 rfmode=1", "mb1: rfmode 1"),
    ("M2's gate on vdd", "XM2 d1 vcas", "XM2 d1 vdd", "m2: nets d1 vdd dm1 vss"),
    ("M4's gate on vcas", "XM4 d3 g4", "XM4 d3 vcas", "m4: nets d3 vcas dm3 vss"),
    ("M1's drain and source swapped", "XM1 dm1 g1 s1", "XM1 s1 g1 dm1", "m1: nets s1 g1 dm1 vss"),
    ("M1 as a pmos", "XM1 dm1 g1 s1 vss sg13_lv_nmos", "XM1 dm1 g1 s1 vss sg13_lv_pmos",
     "m1: sg13_lv_pmos in the simulated netlist, sg13_lv_nmos"),
    ("Rb1 as rppd", "XRb1 ibias g1 vss rhigh", "XRb1 ibias g1 vss rppd", "rb1: rppd in the simulated"),
    ("Rd1's ends swapped", "XRd1 vdd d1", "XRd1 d1 vdd", "rd1: nets d1 vdd vss"),
    ("Rb1 on another substrate net", "XRb1 ibias g1 vss", "XRb1 ibias g1 vdd", "rb1: nets ibias g1 vdd"),
    ("Cp's plate moved to g3", "XCp na g1", "XCp na g3", "cp: plates on na g3"),
    ("Cc with two copies", "XCc d1 g3 cap_cmim w=60u l=60u", "XCc d1 g3 cap_cmim w=60u l=60u m=2", "cc: m 2"),
    ("the guard's gate on vss", "XMant1 g1 g1 g1", "XMant1 g1 vss g1", "mant1: nets g1 vss g1 vss"),
    ("Lg's ends swapped", "XLg nin na", "XLg na nin", "lg: nets na nin vss in the simulated netlist, nin na vss"),
    ("Lg calling Lp's model", "XLg nin na vss zf_lna_sp_lg", "XLg nin na vss zf_lna_sp_lp",
     "lg: subckt zf_lna_sp_lp is not our model of the drawn spiral"),
    ("Lg as an ideal inductor", "XLg nin na vss zf_lna_sp_lg", "LLg nin na 2.4n",
     "'LLg nin na 2.4n' is not an instance"),
    ("an ideal capacitor added", ".ends zf_lna", "C9 g1 vss 50f\n.ends zf_lna", "'C9 g1 vss 50f' is not an instance"),
    ("a device added", ".ends zf_lna", "XM9 d1 g1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1\n.ends zf_lna",
     "m9: in the simulated netlist"),
    ("Rd1 dropped", "XRd1 vdd d1 vss rppd w=2u l=20u", "", "rd1: in the LVS netlist"),
    ("two pins swapped", ".subckt zf_lna vdd vss rfin rfout", ".subckt zf_lna vdd vss rfout rfin",
     "pins vdd vss rfout rfin"),
    ("Mb1 with another cell", "XMb1 nb1 ibias vss vss sg13_lv_nmos", "XMb1 nb1 ibias vss vss sg13_lv_nmosx",
     "mb1: cell sg13_lv_nmosx in the simulated netlist is neither a kit device nor a spiral"),
    ("Mb1 twice", ".ends zf_lna", "XMb1 nb1 ibias vss vss sg13_lv_nmos w=5u l=0.13u ng=2 m=1\n.ends zf_lna",
     "instance mb1 appears twice"),
]


@pytest.mark.parametrize("what,old,new,named", SIM_EDITS, ids=[e[0] for e in SIM_EDITS])
def test_each_difference_in_the_simulated_netlist_is_named(texts, what, old, new, named):
    sim, lvs = texts
    got = diffs(edit(sim, old, new), lvs)
    assert got and any(named in g for g in got), got


def test_the_same_differences_in_the_lvs_netlist_are_named(texts):
    """Each side is read: a size, a net and a device changed in the LVS netlist alone."""
    sim, lvs = texts
    assert any("cp: w 26.86u in the simulated netlist, 26.865u" in g
               for g in diffs(sim, edit(lvs, "CCP g1 na cap_cmim w=26.86u", "CCP g1 na cap_cmim w=26.865u")))
    assert any("m2: nets d1 vcas dm1 vss in the simulated netlist, d1 vdd dm1 vss" in g
               for g in diffs(sim, edit(lvs, "MM2 d1 vcas", "MM2 d1 vdd")))
    assert any("rg4: in the simulated netlist" in g
               for g in diffs(sim, edit(lvs, "RRG4 vcas g4 vss rppd w=1u l=20u b=0 m=1", "")))
    assert any("lp: subckt zf_lna_sp_lp is not our model of the drawn spiral" in g
               for g in diffs(sim, edit(lvs, "LLP g1 na vss inductor w=18u s=2u d=224u",
                                        "LLP g1 na vss inductor w=18u s=2u d=224.005u")))
    assert any("ld2: subckt zf_lna_sp_ld2 is not our model" in g
               for g in diffs(sim, edit(lvs, "LLD2 d3 vdd vss inductor w=12u s=2u d=192u nr_r=4",
                                        "LLD2 d3 vdd vss inductor w=12u s=2u d=192u nr_r=3")))
    assert any("rb1: b 0 (default) in the simulated netlist, 1 in the LVS netlist" in g
               for g in diffs(sim, edit(lvs, "RRB1 ibias g1 vss rhigh w=0.5u l=10u b=0", "RRB1 ibias g1 vss rhigh w=0.5u l=10u b=1")))


def test_a_spiral_model_one_digit_off_is_named(texts):
    """The simulated spiral's subckt is our model of the drawn geometry, digit for digit: its series L
    one unit in the sixth digit, a resistor dropped, or a line added, are each a difference."""
    sim, lvs = texts
    body = netmatch.subckts(sim)["zf_lna_sp_lg"][1]
    l0 = next(ln for ln in body if ln.startswith("L0 "))
    val = l0.split()[-1]
    mant, exp = val.split("e")
    last = mant[-1]
    off = mant[:-1] + str((int(last) + 1) % 10) + "e" + exp
    assert any("lg: subckt zf_lna_sp_lg is not our model" in g for g in diffs(sim.replace(l0, l0.replace(val, off)), lvs))
    ra = next(ln for ln in body if ln.startswith("Ra "))
    assert any("lg: subckt zf_lna_sp_lg is not our model of the drawn spiral: it lacks ['Ra " in g
               for g in diffs(sim.replace(ra + "\n", ""), lvs))
    assert any("lg: subckt zf_lna_sp_lg is not our model of the drawn spiral: it adds ['Rx n0 b 1k']" in g
               for g in diffs(sim.replace(ra + "\n", ra + "\nRx n0 b 1k\n"), lvs))


def test_what_is_the_same_element_passes(texts):
    """Written another way, the same circuit: cap_cmim's plates in either order (its model is a series R-C
    with no substrate node), a resistor's noise switched off in a spiral (the noise-split bench), case."""
    sim, lvs = texts
    assert diffs(edit(sim, "XCp na g1", "XCp g1 na"), lvs) == []
    assert diffs(sim.replace("tc1=0.00353", "tc1=0.00353 noisy=0"), lvs) == []
    assert diffs(edit(sim, "XM1 dm1 g1 s1 vss sg13_lv_nmos w=20u", "xm1 DM1 g1 s1 vss sg13_lv_nmos w=20e-6"), lvs) == []


@pytest.mark.parametrize("what,old,new,named", [
    ("a parameter with no value", "XM1 dm1 g1 s1 vss sg13_lv_nmos w=20u l=0.13u",
     "XM1 dm1 g1 s1 vss sg13_lv_nmos w=20u l=", "does not parse"),
    ("a value that is no number", "XM1 dm1 g1 s1 vss sg13_lv_nmos w=20u", "XM1 dm1 g1 s1 vss sg13_lv_nmos w=2o0u",
     "'2o0u' is not a number"),
    ("a net after the parameters", "XCg4 g4 vss cap_cmim w=40u l=40u", "XCg4 g4 cap_cmim w=40u l=40u vss",
     "a parameter before a net"),
    ("a parameter given twice", "XCg4 g4 vss cap_cmim w=40u l=40u", "XCg4 g4 vss cap_cmim w=40u l=40u w=41u",
     "parameter w given twice"),
    ("a dot card in the block", ".ends zf_lna", ".param x=1\n.ends zf_lna", "'.param x=1' is not an instance"),
    ("the block renamed", ".subckt zf_lna", ".subckt zf_lnb", "no subckt zf_lna in the simulated netlist"),
    ("a spiral's subckt missing", ".subckt zf_lna_sp_ls", ".subckt zf_lna_sp_lsx",
     "ls: an inductor in the LVS netlist, zf_lna_sp_ls"),
])
def test_garbled_input_is_a_difference(texts, what, old, new, named):
    sim, lvs = texts
    got = diffs(edit(sim, old, new), lvs)
    assert any(named in g for g in got), got


def test_an_empty_or_missing_netlist_is_a_difference(texts):
    sim, lvs = texts
    assert diffs("", lvs) == [f"no subckt {netlist.SUBCKT} in the simulated netlist"]
    assert diffs(sim, "") == [f"no subckt {LV.NAME} in the LVS netlist"]
    assert diffs(sim, lvs.replace(".SUBCKT lna", ".SUBCKT lna2")) == [f"no subckt {LV.NAME} in the LVS netlist"]


def test_bench_only_elements_are_undone_exactly(d):
    """bench_block's wiring capacitors and route pairs are what without_bench_only takes out, and only
    those: a route whose L no longer ends on the moved terminal leaves the terminal on its own net,
    a difference."""
    bench = netlist.bench_block(d)
    assert "Rroute0" in bench and "Cwire0" in bench
    back = netlist.without_bench_only(bench)
    assert diffs(back, LV.text(d)) == []
    assert "Rroute" not in back and "Cwire" not in back and "_rt" not in back
    lr = next(ln for ln in bench.split("\n") if ln.startswith("Lroute0 "))
    net = lr.split()[2]
    broken = bench.replace(lr, lr.replace(net, net + "x"))
    got = diffs(netlist.without_bench_only(broken), LV.text(d))
    assert any(net in g and not g.startswith("simulated netlist") for g in got), got


def test_every_lna_deck_carries_the_checked_block(d):
    """Each deck the LNA's and the tile's benches build (sp and two-tone benches, operating points,
    the tuner's, the tile's small-signal, power-up, current, mismatch and two-tone decks) holds the LNA
    subckt that is the LVS netlist device by device."""
    from zf.blocks.lna import bench as lna_bench, sim, tune
    from zf.blocks.tile import bench as tile_bench
    prof = profile.load()
    pt = ("tt", 27.0, 1.2)
    decks = [*lna_bench.decks_for(d, [pt]), sim.op_deck(d, "op", *pt), sim.sp_deck(d, "sp", *pt),
             tune.op_deck(d, "tune_op"), *tune._decks(d, "t", prof),
             tile_bench.sp_deck(prof, *pt, {}, lna_d=d), tile_bench.powerup_deck(prof, *pt, 1e-6, lna_d=d),
             *tile_bench.current_decks(prof, d, [pt], [pt]), *tile_bench.mc_decks(prof, {pt: ["lna_idd"]}, [1], d),
             *tile_bench.iip3_decks(prof, *pt, {}, lna_d=d)]
    assert len(decks) >= 10
    for k in decks:
        assert f".subckt {netlist.SUBCKT} " in k.text, k.name
        assert diffs(netlist.without_bench_only(k.text), LV.text(d)) == [], k.name


def test_the_sign_off_records_the_comparison(lna_signed, texts):
    """The sign-off's LVS entry says the benched netlist was compared with the LVS netlist, and how many
    devices (those of the LVS netlist of the design it signed off)."""
    sim = lna_signed["lvs"]["simulated"]
    n = len(netmatch.subckts(texts[1])[LV.NAME][1])
    assert sim == f"the benched netlist is the LVS netlist device by device ({n} devices)"
    assert re.search(r"device by device \(\d+ devices\)", lna_signed["lvs"]["summary"])
