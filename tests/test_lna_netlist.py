"""LNA block generation: one design object, a netlist with no ideal element, PVT fan-out."""
import math
from pathlib import Path

import pytest

from zf import profile
from zf.bench import fanout, sparams, twotone
from zf.blocks.lna import design, netlist
from zf.errors import ZfError

CASES = Path(__file__).parent / "cases" / "profiles"


@pytest.fixture(scope="module")
def committed():
    return design.for_profile(profile.load())


def test_block_has_only_kit_devices_and_spirals(committed):
    text = netlist.block(committed)
    pins, body = netlist.subckt_body(text)
    assert pins == list(netlist.PINS)
    assert netlist.foreign_elements(text) == []
    # every passive family is present as a kit device, every inductor is one of our spirals
    cells = " ".join(body)
    for cell in ("sg13_lv_nmos", "cap_cmim", "rhigh"):
        assert cell in cells
    assert sum(f"{netlist.SUBCKT}_sp_" in ln for ln in body) == 5


@pytest.mark.parametrize("line", ["R9 g1 vss 50", "L9 a b 1n", "C9 a b 1p", "V9 a 0 1", "I9 a 0 1m",
                                  "E9 a 0 b 0 2", "X9 a b somecell", "X9 a b vss rppd_fake w=1u l=1u"])
def test_parser_catches_an_ideal_element(committed, line):
    text = netlist.block(committed).replace(f".ends {netlist.SUBCKT}", f"{line}\n.ends {netlist.SUBCKT}")
    assert netlist.foreign_elements(text) == [line]


def test_rf_devices_split_for_gate_resistance(committed):
    # rfmode=1 gate resistance is divided by m, not ng: M1 must be many parallel copies
    assert committed.m1.rfmode == 1 and committed.m2.rfmode == 1 and committed.m3.rfmode == 1
    assert committed.m1.m >= 8
    line = netlist.mos_line("XM1", "d", "g", "s", "b", committed.m1)
    assert f"m={committed.m1.m}" in line and "rfmode=1" in line


def test_design_roundtrip(tmp_path, committed):
    p = tmp_path / "d.yaml"
    committed.save(p)
    again = design.LnaDesign.load(p)
    assert netlist.block(again) == netlist.block(committed)


def test_committed_design_fits_the_tile_squares(committed):
    for k in ("lg", "lp", "ld1", "ld2"):
        assert getattr(committed, k).geometry().dout_um <= 300.0 + 1e-6, k


def test_profile_mismatch_is_refused(tmp_path):
    p = tmp_path / "sensor_hub.yaml"
    p.write_text((CASES / "other_bands.yaml").read_text().replace("name: other_bands", "name: sensor_hub"))
    with pytest.raises(ZfError, match="tune"):
        design.for_profile(profile.load(p))


def test_other_bands_generate():
    prof = profile.load(CASES / "other_bands.yaml")
    d = design.for_profile(prof)   # no committed tuning: the hand start for these bands
    assert d.bands_ghz == [2.0, 4.5]
    text = netlist.block(d)
    assert netlist.foreign_elements(text) == []
    ref = design.starting_design(profile.load())
    # a lower pair of bands needs larger input spirals
    assert d.lg.geometry().dout_um + d.lp.geometry().dout_um > 0
    assert (design.spiral.wheeler_L(d.lp.geometry()) + design.spiral.wheeler_L(d.lg.geometry())
            > design.spiral.wheeler_L(ref.lp.geometry()) + design.spiral.wheeler_L(ref.lg.geometry()))


def test_fanout_sets():
    assert len(fanout.points()) == 45
    short = fanout.short_points("lna")
    assert fanout.points(short=True) == list(short)
    assert fanout.points("tt,ss", short=True) == [p for p in short if p[0] in ("tt", "ss")]
    assert len(fanout.points("tt", "27", None)) == 3
    with pytest.raises(ZfError):
        fanout.points("xx")
    with pytest.raises(ZfError):
        fanout.points("tt", "125", short=True)     # no short point is typical-process and hot


def test_nf_reference_temperature():
    assert sparams.refer_290(3.0, 290 - 273.15) == pytest.approx(3.0)
    # at 125 C the same added noise is more than at 290 K: the IEEE figure is higher
    assert sparams.refer_290(3.0, 125.0) > 3.0 + 0.5
    assert sparams.refer_290(3.0, -40.0) < 3.0


def test_tones_on_bins():
    f1, f2 = twotone.tones(2.45e9)
    for f in (f1, f2, 2 * f1 - f2, 2 * f2 - f1):
        assert abs(f / twotone.DF - round(f / twotone.DF)) < 1e-9
    with pytest.raises(ValueError):
        twotone.tones(2.4501e9)
    assert 10 * math.log10(twotone.amp_for_dbm(-30) ** 2 / 400 / 1e-3) == pytest.approx(-30)


def test_bench_block_adds_the_wiring_estimate_only_to_the_bench(committed):
    """The layout's wiring capacitors are bench parasitics: block() (LVS, layout, tile) never holds
    them; bench_block() adds each one inside the subckt, on schematic nets."""
    d = committed.copy()
    d.notes = {**{k: v for k, v in d.notes.items() if k != "wiring_rl"},
               "wiring_c": [["g1", "vss", 100.0], ["d1", "dm1", 40.0]]}
    assert netlist.foreign_elements(netlist.block(d)) == []
    bench = netlist.bench_block(d)
    pins, body = netlist.subckt_body(bench)
    caps = [ln for ln in body if ln.startswith("Cwire")]
    assert caps == ["Cwire0 g1 vss 100f", "Cwire1 d1 dm1 40f"]
    assert netlist.foreign_elements(bench) == caps          # the check that guards the block sees them
    d.notes = {k: v for k, v in d.notes.items() if k != "wiring_c"}
    assert netlist.bench_block(d) == netlist.block(d)


def test_wiring_caps_map_extracted_nets_to_schematic_nets(committed):
    """An extraction that swaps M1's drain and source and leaves the cascode node unlabelled: the
    capacitors still land on the schematic's nets (dm1, s1, ...), parallel ones summed, and an
    unknown node counts as vss."""
    from zf.blocks.lna import postlayout as PL
    d = committed.copy()
    d.m1.w_um, d.m1.ng, d.m1.m = 20.0, 8, 14
    d.m2.w_um, d.m2.ng, d.m2.m = 20.0, 8, 8
    text = (Path(__file__).parent / "cases" / "extract" / "swapped_sd.cir").read_text()
    assert PL.net_map(text, "lna", d)["dm1"] == "a_1_2#"
    got = {(a, b): c for a, b, c in PL.wiring_caps(text, "lna", d)}
    assert got == {("dm1", "s1"): 80.0, ("g1", "vss"): 100.0, ("g1", "s1"): 20.0, ("d1", "dm1"): 40.0,
                   ("d1", "vdd"): 36.0}


def test_tuner_never_asks_for_an_undrawable_spiral(committed):
    """Every din knob of the tuner starts at the smallest din the layout can draw."""
    from zf.blocks.lna import tune
    from zf.hand.spiral import Geometry
    from zf.layout.spiral import fits
    for k in tune.knobs(committed):
        if k.name.endswith(".din"):
            sp = getattr(committed, k.name.split(".")[0])
            assert fits(Geometry(sp.shape, sp.turns, sp.width_um, sp.space_um, k.lo)), k.name
            assert k.lo <= k.get(committed) <= k.hi, k.name
