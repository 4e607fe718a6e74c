"""Layout and sign-off: our spiral is extracted by the kit's LVS at its drawn geometry, the test
block passes the kit's DRC and LVS and our layout rules, and extraction runs. The planted layout
faults are in tests/faults/test_layout_faults.py. Outputs go under build/test_layout."""
from __future__ import annotations

import re
from pathlib import Path

import gdstk
import pytest

from zf import BUILD, kit
from zf.hand.spiral import Geometry
from zf.layout import spiral as S
from zf.signoff import lvs

OUT = BUILD / "test_layout"



def _spiral_cell(geo: Geometry, name: str, short: bool = False) -> Path:
    sl = S.draw(geo, name)
    top = sl.cell
    for port, (x, y, metal, _) in sl.ports.items():
        a, b = kit.layer(metal + ".text")
        top.add(gdstk.Label(port, (x, y + 0.5), layer=a, texttype=b))
    if short:  # a TopMetal2 bar across the two outer turns on the top flat
        (ro0, _), (_, ri1) = sl.expected["turn_apothems"][:2]
        top.add(gdstk.rectangle((-geo.width_um / 2, ri1), (geo.width_um / 2, ro0), **S.L("TopMetal2")))
    d = OUT / name
    d.mkdir(parents=True, exist_ok=True)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(top)
    lib.write_gds(str(d / f"{name}.gds"))
    (d / f"{name}.cir").write_text(f".SUBCKT {name} LA LB\n{S.lvs_line('L1', 'LA', 'LB', 'sub', geo)}\n.ENDS {name}\n")
    return d


def _extracted_inductor(run_dir: Path) -> dict:
    text = next(Path(run_dir).glob("*_extracted.cir")).read_text()
    m = re.search(r"inductor w=([\d.]+)u s=([\d.]+)u d=([\d.]+)u nr_r=(\d+)", text)
    assert m, text
    return {"w": float(m.group(1)), "s": float(m.group(2)), "d": float(m.group(3)), "nr_r": int(m.group(4))}


@pytest.mark.parametrize("geo", [Geometry("octagon", 3, 8.0, 3.0, 120.0), Geometry("octagon", 2, 12.0, 2.0, 150.0)],
                         ids=["n3w8", "n2w12"])
def test_spiral_extracted_at_model_geometry(geo):
    name = f"spl_n{geo.turns}w{geo.width_um:g}"
    d = _spiral_cell(geo, name)
    r = lvs.run(d / f"{name}.gds", d / f"{name}.cir", d / "lvs")
    assert r.match, r.summary()
    ex = _extracted_inductor(d / "lvs")
    assert ex["nr_r"] == geo.turns
    for k, v in (("w", geo.width_um), ("s", geo.space_um), ("d", geo.din_um)):
        assert abs(ex[k] - v) <= 0.01 * v, (k, ex[k], v)


def test_spiral_shorted_turn_fails_lvs():
    geo = Geometry("octagon", 3, 8.0, 3.0, 120.0)
    d = _spiral_cell(geo, "spl_short", short=True)
    r = lvs.run(d / "spl_short.gds", d / "spl_short.cir", d / "lvs")
    assert not r.match
    assert any("inductor" in x.lower() for x in r.reasons), r.reasons


def test_spiral_fit_and_netlist_line():
    assert not S.fits(Geometry("octagon", 4, 20.0, 3.0, 60.0))
    line = S.lvs_line("L3", "a", "b", "VSS", Geometry("octagon", 2, 6.0, 2.5, 80.0))
    assert line == "L3 a b VSS inductor w=6u s=2.5u d=80u nr_r=2"


@pytest.fixture(scope="module")
def signed(testblock_signed):
    """The test block's sign-off (the session's testblock_signed, tests/conftest.py)."""
    return testblock_signed


def test_testblock_drc_clean(signed):
    assert signed["drc"]["pass"], signed["drc"]["summary"]
    assert signed["drc"]["counts"] == {}
    # every table's KLayout ran on one thread (zf.signoff.drc: deep mode on several has crashed)
    logs = "".join(f.read_text() for f in (OUT / "cs_stage" / "drc").glob("*.log"))
    said = re.findall(r"will use (\d+) thread", logs)
    assert said and set(said) == {"1"}, said


def test_testblock_lvs_match(signed):
    assert signed["lvs"]["pass"], signed["lvs"]["reasons"]


def test_testblock_rules_pass(signed):
    assert signed["rules"]["pass"], signed["rules"]["checks"]
    assert {c["rule"] for c in signed["rules"]["checks"]} == {"GR.1", "GR.2", "SP.1", "SP.2"}


def test_testblock_extraction(signed):
    text = Path(signed["extract"]["netlist"]).read_text()
    # the method asked is the one that ran, and both are in the report, whose verdict holds it
    assert signed["extract"]["asked"] == signed["extract"]["method"] == "magic C"
    assert signed["extract"]["pass"] and signed["pass"], signed["extract"]["summary"]
    assert text.splitlines()[0].endswith("method = magic C")
    assert "rfmode=1" in text and "cap_cmim" in text and "rppd" in text
    assert re.search(r"^XL1 OUT VDD VSS zf_spiral_", text, re.M)
    assert re.search(r"^C\d+ ", text, re.M)  # parasitic capacitors


def test_plain_nmos_finger_strapping_drc_lvs():
    """nmos PCell with ng=4 (fingers and gates unwired by the kit) strapped by strap_nmos,
    inside our ptap ring: DRC clean and LVS equal to one sg13_lv_nmos w=10u ng=4 (rfmode 0)."""
    from zf.layout import pcells as P
    from zf.signoff import drc
    prm = {"w": "10u", "l": "0.13u", "ng": "4"}
    d = P.generate([("nmos", prm)])
    top = gdstk.Cell("sn")
    st = P.strap_nmos(top, P.place(top, d[P.key("nmos", prm)], 0, 0))
    P.ptap_ring(top, -4, -4, 6.5, 6.5, 1.5)
    for net, (m, b) in (("D", st.d), ("G", st.g), ("S", st.s)):
        P.pin(top, net, m, *b)
    P.pin(top, "VSS", "Metal1", -4, -4, -2.5, -2.5)
    out = OUT / "sn"
    out.mkdir(parents=True, exist_ok=True)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(top, *top.dependencies(True))
    lib.write_gds(str(out / "sn.gds"))
    (out / "sn.cir").write_text(".SUBCKT sn D G S VSS\nMM1 D G S VSS sg13_lv_nmos w=10u l=0.13u ng=4 m=1\n.ENDS sn\n")
    assert lvs.run(out / "sn.gds", out / "sn.cir", out / "lvs").match
    r = drc.run(out / "sn.gds", out / "drc")
    assert r.clean, r.summary()


def test_pcells_started_together_all_load_the_library(tmp_path):
    """Six PCell generations at once, each into a build folder of its own (none reuses another's cells):
    every KLayout comes up with the kit's SG13_dev library and leaves no temp folder behind. Each has a
    temp folder of its own (kit.klayout_env); on one shared temp folder 7 of 48 such starts came up
    without it, and nothing retries a start."""
    from concurrent.futures import ThreadPoolExecutor
    from zf.layout import pcells as P
    prm = {"w": "1u", "l": "0.13u", "ng": "1"}
    with ThreadPoolExecutor(6) as ex:
        got = list(ex.map(lambda i: P.generate([("nmos", prm)], tmp_path / f"b{i}"), range(6)))
    assert all(set(d) == {P.key("nmos", prm)} and d[P.key("nmos", prm)].bbox for d in got)
    assert not list(tmp_path.rglob("*.tmp"))


def test_extraction_runs_in_a_shell_without_home(monkeypatch, signed):
    """Magic 8.3 started with HOME unset dies at start (signal 11); the extraction gives it its run folder
    as HOME (kit.magic_env), so a shell without HOME extracts the test block to the same netlist (the
    same elements: Magic's order and numbering of them change from run to run)."""
    from zf.layout import testblock
    from zf.signoff import extract

    def elements(path):
        return sorted(ln.split(None, 1)[1] for ln in Path(path).read_text().splitlines()
                      if ln.strip() and ln[0] not in "*." and len(ln.split()) > 1)
    monkeypatch.delenv("HOME", raising=False)
    got = extract.run(testblock.build(), OUT / "no_home")
    assert got.ok, got.summary()
    ref = elements(signed["extract"]["netlist"])
    assert len(ref) > 20 and elements(got.netlist) == ref
