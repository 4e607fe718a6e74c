"""The LNA laid out whole from its LnaDesign and signed off: the kit's DRC (0 violations, density
left to the tile), LVS match with device sizes, our layout rules, Magic extraction with every spiral
port reaching a device; and a profile with other bands regenerates spirals and devices and still
passes DRC and LVS. The planted layout faults are in tests/faults/test_layout_faults.py.
Outputs under build/test_lna_layout. About 4 minutes on 2 cores."""
from __future__ import annotations

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from zf import BUILD, profile
from zf.blocks.lna import design
from zf.blocks.lna import layout as LY
from zf.blocks.lna import lvs_netlist as LV
from zf.layout import flow

OUT = BUILD / "test_lna_layout"
CASES = Path(__file__).parent / "cases" / "profiles"



@pytest.fixture(scope="module")
def d():
    """The committed tuned design of the default profile (design_sensor_hub.yaml)."""
    return design.for_profile(profile.load(None))


def test_tuned_design_is_drawable(d):
    """The tuner keeps every din at or above the smallest the jumper staircase can draw."""
    assert not LY.check_spirals(d)


def test_hand_start_is_drawable():
    """The hand sizing picks only drawable spirals (zf.hand.spiral.solve with drawable=fits)."""
    for chip in (None, CASES / "other_bands.yaml"):
        assert not LY.check_spirals(design.starting_design(profile.load(chip)))


@pytest.fixture(scope="module")
def signed(lna_signed):
    """The sign-off with its post-layout re-bench in the tile (the session's lna_signed, tests/conftest.py)."""
    return lna_signed


def test_layout_and_lvs_netlist_come_from_the_design(d):
    b = LY.build(d)
    for k in ("m1", "m2", "m3"):
        m = getattr(d, k)
        copies = [v for v in b.devices.values() if v.get("instance") == k.upper()]
        assert len(copies) == m.m, k
        assert all(v["params"]["w"] == f"{m.w_um:g}u" and v["params"]["ng"] == str(m.ng) for v in copies)
        assert re.search(rf"^M{k.upper()} .* w={m.w_um:g}u l={m.l_um:g}u ng={m.ng} m={m.m} rfmode=1$",
                         b.schematic, re.M)
    for k in LV.SPIRAL_NETS:
        g = getattr(d, k)
        assert re.search(rf"^L{k.upper()} .* inductor w={g.width_um:g}u s={g.space_um:g}u d={g.din_um:g}u "
                         rf"nr_r={g.turns}$", b.schematic, re.M)
    (x0, y0), (x1, y1) = b.top.bounding_box()
    # the LNA leaves the tile (spec rows tile_w, tile_h) a strip for reference, bias and buffer
    assert x1 - x0 <= LY.MAX_W_UM + 0.5 and y1 - y0 <= LY.MAX_H_UM + 0.5, (x1 - x0, y1 - y0)


def test_lna_drc_clean(signed):
    assert signed["drc"]["pass"], signed["drc"]["summary"]
    assert signed["drc"]["counts"] == {}


def test_gate_nets_on_spirals_carry_an_antenna_guard(d):
    """Each MOS gate net that is one piece of metal with a spiral (its own end, or the far end of a spiral
    on it) has an antenna guard on it, an nmos whose drain, gate and source are that net, in the LVS
    netlist, the bench netlist and the layout alike."""
    from zf.blocks.lna import netlist
    metal = {}                                  # net -> the nets one piece of metal with it (through spirals)
    for a, b in LV.SPIRAL_NETS.values():
        for x, y in ((a, b), (b, a)):
            metal.setdefault(x, {x}).add(y)
    changed = True
    while changed:
        changed = False
        for n, group in metal.items():
            more = set().union(*(metal.get(m, {m}) for m in group)) - group
            if more:
                group |= more
                changed = True
    gates = {nets[1] for nets in LV.MOS_NETS.values()}
    exposed = sorted(g for g in gates if g in metal)
    assert exposed == ["g1"], exposed
    assert set(exposed) <= set(LV.GUARD_NETS.values())
    b = LY.build(d)
    block = netlist.block(d)
    for k, n in LV.GUARD_NETS.items():
        assert re.search(rf"^M{k.upper()} {n} {n} {n} vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1$", b.schematic, re.M)
        assert re.search(rf"^X{k.capitalize()} {n} {n} {n} vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1$", block, re.M)
        assert b.devices[k.upper()]["pcell"] == "nmos"


def test_case_c_antenna(signed):
    """The case ../shared/cases/c-antenna as its README gives it: the kit's DRC runner with its antenna
    rules only (the command line read from the case) on the layout the sign-off wrote; no violation, and
    a report that holds the antenna rules' categories and no marker."""
    import json
    import subprocess
    from zf import kit
    from zf.signoff import drc as DRC
    case = Path(__file__).resolve().parents[2] / "shared" / "cases" / "c-antenna" / "README.md"
    assert case.is_file(), f"the case is not beside the repository: {case}"
    line = next(ln.strip() for ln in case.read_text().splitlines() if ln.strip().startswith("run_drc.py"))
    run = OUT / "c_antenna"
    if run.exists():
        import shutil
        shutil.rmtree(run)
    args = re.findall(r"--\w+(?:=<[^>]*>)?", line)
    assert args == ["--path=<the generated lna.gds>", "--run_dir=<a fresh folder>", "--antenna_only"], line
    args = [f"--path={signed['gds']}", f"--run_dir={run}", "--antenna_only"]
    p = subprocess.run([kit.python_exe(), str(kit.drc_script()), *args], stdin=subprocess.DEVNULL, capture_output=True,
                       text=True, env=kit.klayout_env(run.parent / "c_antenna_tmp"))
    log = p.stdout + p.stderr
    assert "Violated rules" not in log and p.returncode == 0, log[-2000:]
    r = subprocess.run([kit.python_exe(), "-c", DRC._READ_RDB, str(run)], capture_output=True, text=True)
    data = json.loads(r.stdout)
    assert data["files"] and all("antenna" in f for f in data["files"]), data["files"]
    assert {"Ant.a", "Ant.b_TopMetal2", "Ant.e_TopMetal2", "Ant.i"} <= set(data["categories"])
    assert data["counts"] == {}, data["counts"]


def test_lna_lvs_match(signed):
    assert signed["lvs"]["pass"], signed["lvs"]["reasons"]


def test_lna_rules_pass(signed, d):
    assert signed["rules"]["pass"], signed["rules"]["checks"]
    gr1 = next(c for c in signed["rules"]["checks"] if c["rule"] == "GR.1")
    fingers = sum(getattr(d, k).m * getattr(d, k).ng for k in ("m1", "m2", "m3", "m4"))
    assert gr1["detail"].startswith(f"{fingers} gate regions")


def test_lna_extraction(signed, d):
    assert signed["extract"]["asked"] == "magic C"
    assert signed["extract"]["method"] == "magic C + route R/L estimate"
    assert signed["summary"]["extraction_asked"] == "magic C" and signed["summary"]["extraction_pass"]
    # the post-layout netlist the re-bench runs carries every RF route's series R and L, each on the
    # extracted device or spiral the route starts from
    rt = signed["extract"]["routes"]
    assert [x[0] for x in rt["rl"]] == list(LY.ROUTE_ANCHORS)
    post = Path(rt["netlist"]).read_text()
    for j, (net, _, r_ohm, l_ph) in enumerate(rt["rl"]):
        assert r_ohm > 0 and (l_ph > 0 or net == "s1")
        assert re.search(rf"^Lroute{j} \S+ \S+_rt{j} ", post, re.M), net
    assert signed["extract"]["pass"], signed["extract"]["connectivity"]
    text = Path(signed["extract"]["netlist"]).read_text()
    for k in ("m1", "m2", "m3"):
        m = getattr(d, k)
        assert f"w={m.w_um:g}u l={m.l_um:g}u ng={m.ng} m={m.m} rfmode=1" in text, k
    assert len(re.findall(r"^X\S+ .* zf_spiral_lna_\w+$", text, re.M)) == 5
    assert len(re.findall(r"^C\d+ ", text, re.M)) > 20


def test_lna_post_layout_rebench_meets_spec(signed, tile_short):
    """The extracted netlist (Magic C, the routes' R and L, our spirals) re-benched in the tile, at its pins, at
    the tile's short RF set: `zf check tile --post` fails no row there that the schematic with the layout's
    wiring estimate (the session's `zf bench tile --short`) passes at the same point, the two agree within
    0.3 dB of NF and 1.5 dB of gain, and the extracted netlist is a different circuit from the bare schematic
    (the parasitics are really in it). A row both fail (IIP3 at the tile's pins) is the unmet list's."""
    import json
    from zf import RESULTS
    from zf.blocks.tile import bench as tile_bench
    from zf.signoff import spec
    pts = signed["rebench"]["points"]
    assert {(e["pre"]["corner"], e["pre"]["temp"], e["pre"]["vdd"]) for e in pts} == set(tile_bench.SHORT)
    for e in pts:
        assert abs(e["post"]["s21_b2"] - e["sch"]["s21_b2"]) > 1.0
        assert abs(e["post"]["nf_b1"] - e["pre"]["nf_b1"]) < 0.3 and abs(e["post"]["nf_b2"] - e["pre"]["nf_b2"]) < 0.3
        assert abs(e["post"]["s21_b1"] - e["pre"]["s21_b1"]) < 1.5 and abs(e["post"]["s21_b2"] - e["pre"]["s21_b2"]) < 1.5
    post = json.loads((RESULTS / "tile_post.json").read_text())
    assert post["post"] is True
    key = lambda m: (m["param"], m["corner"], m["temp"], m["vdd"])  # noqa: E731
    pre_fail = {key(m) for m in tile_short["rows"] if m["param"] in spec.failed_rows([m])}
    post_fail = {key(m) for m in post["rows"] if m["param"] in spec.failed_rows([m])}
    assert post_fail <= pre_fail, sorted(post_fail - pre_fail)
    assert signed["check_post"] is (not post_fail)


def test_post_layout_small_signal_rows_are_the_independent_readings(signed, d):
    """The post-layout small-signal rows (tile_post.json: the extracted LNA, with its routes' R and L, in the
    tile) at all 45 points, and each row's worst over them, against the same extracted netlist read by an
    independent deck (explicit 50 ohm ports driven by AC both ways, its own extraction: tests/sp_indep.py).
    0.02 dB, 0.1 % of mu."""
    import json
    import sp_indep
    from zf import RESULTS
    post = json.loads((RESULTS / "tile_post.json").read_text())
    assert post["post"] is True
    text = Path(signed["extract"]["routes"]["netlist"]).read_text()
    indep = sp_indep.read(sp_indep.grid(), lna_block=(text, LY.build(d).name), tag="post")
    assert len(indep) == 45
    assert sp_indep.compare(post["rows"], indep) == []


def test_other_bands_profile_regenerates_and_passes_drc_lvs(d):
    """A profile with other bands: spirals and devices are regenerated from its design (the hand
    start: no tuned design is committed for it) and pass DRC and LVS as drawn, no size touched."""
    d2 = design.for_profile(profile.load(CASES / "other_bands.yaml"))
    assert d2.bands_ghz != d.bands_ghz
    assert not LY.check_spirals(d2)
    assert any(getattr(d2, k).din_um != getattr(d, k).din_um for k in LV.SPIRAL_NETS)
    b = LY.build(d2)
    assert f"ng={d2.m1.ng} m={d2.m1.m}" in b.schematic
    out = OUT / "other_bands"
    gds, cir = b.write(out)
    with ThreadPoolExecutor(2) as ex:
        rd = ex.submit(flow.check, b, gds, cir, out, "drc")
        rl = ex.submit(flow.check, b, gds, cir, out, "lvs")
        drc, lvs = rd.result(), rl.result()
    assert drc.clean, drc.summary()
    assert lvs.match, lvs.summary()
