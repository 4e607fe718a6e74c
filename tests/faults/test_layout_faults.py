"""Planted layout faults: each is a KLayout script in tests/faults/layout/ that edits a copy of the GDS
the product generated; the product's own checks (zf.layout.flow.check: the kit's DRC and LVS, our rule
script) then run on the edited copy, as the sign-off runs them on the design. Each test asserts that
the check the fault is aimed at fails, for the fault's reason, and that the checks the fault must not
touch still pass on the same copy; the committed layout passes every one of them (the sign-off runs of
tests/test_lna_layout.py and tests/test_layout.py, the session fixtures lna_signed and testblock_signed).
Outputs under build/test-run/test_layout_faults/<block>/<fault> (zf.BUILD, which tests/conftest.py points at
build/test-run).
"""
from __future__ import annotations

import hashlib
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from zf import BUILD, kit
from zf.blocks.lna import layout as LY
from zf.blocks.lna import lvs_netlist as LV
from zf.layout import flow, testblock
from zf.layout import pcells as P

SCRIPTS = Path(__file__).parent / "layout"
OUT = BUILD / "test_layout_faults"

# fault -> (the script's options, the check that must fail, the checks that must still pass)
LNA = {
    "spiral_turn_short": (["--cell", "lna_lg"], "lvs", ["rules"]),
    "guard_ring_removed": (["--cells", "lna_guard1", "lna_guard3"], "rules", ["lvs"]),
    "net_short": (["--nets", "vdd", "--metal", "TopMetal2"], "lvs", ["rules"]),
    "net_open": (["--net", "ibias"], "lvs", ["rules"]),
    "device_missized": (["--ring", "lna_guard1", "--row", "0", "--factor", "0.9"], "lvs", ["drc", "rules"]),
    "spacing_cut": (["--metal", "TopMetal2"], "drc", ["lvs", "rules"]),
    "antenna_guard_removed": (["--cell", P.key("nmos", LV.mos_params(LV.netlist.guard_mos()))], "drc", ["rules"]),
}
# The test block's VSS pin sits on its guard ring, so removing the ring also takes the pin: LVS is not
# asked to pass there. No shape of the test block can be moved to another net without changing a
# connection (spacing_cut.py finds none), so spacing_cut is planted on the LNA only.
TESTBLOCK = {
    "spiral_turn_short": (["--cell", "cs_stage_L1"], "lvs", ["rules"]),
    "guard_ring_removed": (["--cells", "cs_stage_guard"], "rules", []),
    "net_short": (["--nets", "OUT", "VSS"], "lvs", ["rules"]),
    "net_open": (["--net", "OUT"], "lvs", ["rules"]),
    "device_missized": (["--ring", "cs_stage_guard", "--row", "0", "--factor", "0.9"], "lvs", ["drc", "rules"]),
}


def _sha(p: Path) -> str:
    return hashlib.sha256(Path(p).read_bytes()).hexdigest()


def plant(fault: str, gds: Path, out: Path, options: list) -> tuple[Path, str]:
    """Copy the generated GDS into out/, run the fault's script on the copy; the edited copy and the
    line the script printed. The generated GDS itself is left as it was."""
    out.mkdir(parents=True, exist_ok=True)
    before = _sha(gds)
    copy = out / "generated.gds"
    shutil.copyfile(gds, copy)
    edited = out / gds.name
    p = subprocess.run([kit.python_exe(), str(SCRIPTS / f"{fault}.py"), str(copy), str(edited), *options],
                       stdin=subprocess.DEVNULL, capture_output=True, text=True)
    assert p.returncode == 0 and edited.is_file(), p.stdout + p.stderr
    assert _sha(gds) == before
    (out / "fault.txt").write_text(p.stdout)
    return edited, p.stdout.strip()


def run_checks(b, gds: Path, cir: Path, out: Path, which: list) -> dict:
    """The sign-off's checks (zf.layout.flow.check) on the edited copy, two at a time."""
    with ThreadPoolExecutor(2) as ex:
        futs = {c: ex.submit(flow.check, b, gds, cir, out, c) for c in sorted(which, key=lambda c: c != "drc")}
        return {c: f.result() for c, f in futs.items()}


def caught(fault: str, block, b, signed: dict, options: list, must_fail: str, must_pass: list, reason) -> None:
    gds, cir = Path(signed["gds"]), Path(signed["schematic"])
    for c in [must_fail, *must_pass]:     # the committed layout passes every check run here
        assert signed[c]["pass"], (c, signed[c]["summary"])
    out = OUT / block / fault
    edited, did = plant(fault, gds, out, options)
    res = run_checks(b, edited, cir, out, [must_fail, *must_pass])
    assert not flow.passed(must_fail, res[must_fail]), f"{did}: {res[must_fail].summary()}"
    reason(res[must_fail], did)
    for c in must_pass:
        assert flow.passed(c, res[c]), f"{did}: {c} must still pass: {res[c].summary()}"


# ---------------------------------------------------------------- the reason each fault must be caught for
def spiral_turns(spiral: str, turns: int):
    def check(r, did):
        props = r.property_errors()
        assert len(props) == 1 and "inductor $" in props[0] and f"<->{spiral} " in props[0], (did, r.reasons)
        assert f"nr_r=({turns - 1}, {turns})" in props[0], (did, props)
    return check


def rules_failed(rules: set, gates: int | None = None):
    def check(r, did):
        assert {c["rule"] for c in r.failed()} == rules, (did, r.summary())
        gr1 = next(c for c in r.checks if c["rule"] == "GR.1")
        n = int(gr1["detail"].split()[0])
        assert n > 0 and gr1["detail"].startswith(f"{n} gate regions checked, {n} not inside"), gr1
        assert gates is None or n == gates, (gates, gr1)
    return check


def nets_mismatch(*nets: str):
    def check(r, did):
        net_reasons = [x for x in r.reasons if x.startswith("net ")]
        for n in nets:
            assert any(re.search(rf"<->{n} ", x) for x in net_reasons), (did, n, r.reasons)
    return check


def width_only(inst: str, w_layout: float, w_schematic: float):
    def check(r, did):
        props = r.property_errors()
        assert len(props) == 1, (did, r.reasons)
        assert re.search(rf"sg13_lv_nmos \S+<->{inst} property mismatch \(layout, schematic\)"
                         rf" past the deck's tolerance: "
                         rf"W=\({w_layout:g}, {w_schematic:g}\)$", props[0]), (did, props)
        assert not [x for x in r.reasons if "unmatched" in x or "connect differently" in x], (did, r.reasons)
    return check


def antenna_only(rule: str, gates: int):
    """The kit's antenna rule `rule` alone, on `gates` gate polygons (one marker each)."""
    def check(r, did):
        assert r.counts == {rule: gates}, (did, r.counts)
    return check


def space_rule_only(rule: str, minimum: float):
    def check(r, did):
        assert set(r.counts) == {rule}, (did, r.counts)
        assert f"-> {minimum - 0.005:g} um" in did and f"({rule}: minimum space {minimum:g} um)" in did, did
    return check


# ---------------------------------------------------------------- the LNA
@pytest.fixture(scope="module")
def lna():
    """The committed design the sign-off ran on, and its Block (the rule script's amplifying devices)."""
    from zf import profile
    from zf.blocks.lna import design
    d = design.for_profile(profile.load())
    return d, LY.build(d)


def reason_on_lna(fault: str, d):
    w = d.m1.w_um * d.m1.m
    return {"spiral_turn_short": spiral_turns("LG", d.lg.turns),
            "guard_ring_removed": rules_failed({"GR.1"}, sum(getattr(d, k).m * getattr(d, k).ng
                                                              for k in ("m1", "m2", "m3", "m4"))),
            "net_short": nets_mismatch("VDD", "D1"),
            "net_open": nets_mismatch("IBIAS"),
            "device_missized": width_only("M1", round(0.9 * w, 6), w),
            "spacing_cut": space_rule_only("TM2.b", kit.drc_rules()["TM2_b"]),
            "antenna_guard_removed": antenna_only("Ant.b_TopMetal2", d.m1.m * d.m1.ng)}[fault]


@pytest.mark.parametrize("fault", list(LNA))
def test_lna_layout_fault(fault, lna, lna_signed):
    d, b = lna
    options, must_fail, must_pass = LNA[fault]
    caught(fault, "lna", b, lna_signed, options, must_fail, must_pass, reason_on_lna(fault, d))


# ---------------------------------------------------------------- the test block
def reason_on_testblock(fault: str):
    w = float(testblock.MOS["w"].rstrip("u")) * testblock.M
    return {"spiral_turn_short": spiral_turns("1", testblock.SPIRAL.turns),
            "guard_ring_removed": rules_failed({"GR.1", "GR.2"}, testblock.M * int(testblock.MOS["ng"])),
            "net_short": nets_mismatch("OUT", "VSS"),
            "net_open": nets_mismatch("OUT"),
            "device_missized": width_only("M1", round(0.9 * w, 6), w)}[fault]


@pytest.mark.parametrize("fault", list(TESTBLOCK))
def test_testblock_layout_fault(fault, testblock_signed):
    options, must_fail, must_pass = TESTBLOCK[fault]
    caught(fault, "cs_stage", testblock.build(), testblock_signed, options, must_fail, must_pass,
           reason_on_testblock(fault))
