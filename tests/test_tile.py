"""Tile at schematic level: power-up through the whole chain, RF at the reached operating point, faults."""
import json

import pytest

from conftest import needs_ngspice
from zf import RESULTS, profile
from zf.blocks import tile
from zf.blocks.buffer import bench as buffer_bench
from zf.blocks.tile import bench
from zf.signoff import spec

pytestmark = needs_ngspice

# Rows the tile meets at every short point today, and at typical every row but the chain IIP3
# (docs/tile.md; issue 5 is open).
MEETS = ("chain_s11", "chain_s12", "chain_s21_b2", "tile_settle", "tile_op_match")


def test_tile_netlist_has_no_ideal_element():
    from zf.blocks.lna import netlist as lna_netlist
    text = tile.netlist()
    body = text[text.index(f".subckt {tile.SUBCKT}"):]
    for line in body.splitlines()[1:-1]:
        assert line.split()[0][0].upper() == "X", line   # only subckt instances of our blocks
    assert lna_netlist.foreign_elements(text) == []      # and the LNA inside it: kit devices and spirals only


# Open on issue 5 (docs/tile.md). The LNA is now tuned, with its layout's wiring capacitance, for the
# 50 ohm load of its own bench; the buffer's gate is a high-impedance load, so the chain's gain moves
# towards the upper band and the hot slow corner loses gain and NF in the lower band. The buffer needs a
# 50 ohm input (and chain_iip3_b1 cannot be met with any buffer: the LNA's own IIP3 is -9.6 dBm worst).
# With the real bias chain the currents rise with temperature (the constant-gm generator), supply and
# the fast corner: the LNA takes 4.1-11.0 mA over the 45 PVT points, the buffer 2.1-4.4 mA
# (docs/tile.md, "Currents with the real bias chain").
KNOWN_FAILING = {"chain_iip3_b1", "chain_s21_b1", "chain_nf_b1", "chain_nf_b2", "chain_s22", "tile_idd",
                 "lna_idd", "buf_idd"}
PASSING_POINTS = (bench.SHORT[0],)


@pytest.fixture(scope="module")
def short_run():
    return bench.run(points=bench.SHORT, name="tile_test", plots=False, quiet=True)


def test_powerup_settles_and_small_signal_matches_transient(short_run):
    rows = {r["id"]: r for r in spec.rows()}   # tile rows, and the LNA and buffer rows it measures too
    for m in short_run["rows"]:
        at_typ = (m["corner"], m["temp"], m["vdd"]) in PASSING_POINTS
        if m["param"] in MEETS or (at_typ and m["param"] != "chain_iip3_b1"):
            assert spec.margin(rows[m["param"]], m["value"]) >= 0, m
    for d in short_run["detail"]:
        assert 0.588 < d["vref"] < 0.612
        assert d["op_diff_v"] < 5e-3
        if (d["corner"], d["temp"], d["vdd"]) in PASSING_POINTS:
            assert d["ramp_state_diff_v"] < 5e-3


def test_tile_fails_only_the_known_rows(short_run):
    assert set(spec.failed_rows(short_run["rows"])) <= KNOWN_FAILING


def test_currents_cover_every_pvt_point_and_match_the_blocks_at_typical(short_run):
    """The DC sweep reads each block's current through the bench-only ammeters at all 45 points; at
    typical the distribution hands the LNA and the buffer the currents their own designs and benches
    were made for (so the ammeters sit on the right pins), and the parts add up to the tile's supply."""
    from zf.blocks import buffer
    from zf.blocks.lna import design
    split = short_run["currents"]
    assert len({(e["corner"], e["temp"], e["vdd"]) for e in split}) == 45
    typ = next(e for e in split if (e["corner"], e["temp"], e["vdd"]) == ("tt", 27.0, 1.2))
    d = design.for_profile(profile.load())
    lna_typ = d.notes["m1_current_a"] + d.notes["m3_current_a"] + d.ibias_a + d.ibias2_a
    assert abs(typ["lna"] / lna_typ - 1) < 0.05, (typ["lna"], lna_typ)
    assert abs(typ["buf"] / buffer.for_profile(profile.load()).i_buf_a - 1) < 0.05, typ["buf"]
    # the rest (bandgap, constant-gm generator, the buffer's reference) is the reference budget
    assert 0 < typ["rest"] < 0.5e-3
    for e in split:
        assert abs(e["tile"] - e["lna"] - e["buf"] - e["rest"]) < 1e-12


@pytest.mark.xfail(strict=True, reason="issue 5 open: chain IIP3; the buffer's input is not the LNA's 50 ohm load")
def test_tile_meets_every_measured_row(short_run):
    assert spec.failed_rows(short_run["rows"]) == []


@pytest.mark.parametrize("fault", sorted(tile.FAULTS))
def test_tile_fault_caught(fault):
    name = f"tile_test_fault_{fault}"
    bench.run(points=bench.SHORT[:1], faults=(fault,), name=name, plots=False, quiet=True, with_iip3=False,
              with_currents=False)
    failed = spec.failed_rows(json.loads((RESULTS / f"{name}.json").read_text())["rows"])
    assert tile.FAULTS[fault][1] in failed


def test_buffer_short_bench_passes_check():
    buffer_bench.bench(profile.load(), short=True)
    assert spec.check("buffer")
