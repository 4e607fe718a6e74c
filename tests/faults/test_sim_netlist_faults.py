"""The netlist every LNA bench simulates must be the netlist LVS holds the layout to (zf.signoff.netmatch,
called by zf.blocks.lna.netlist.block and bench_block). Each patch here is a deliberate test bug in the
simulated netlist's generator alone (the design object, the LVS netlist and the layout untouched); on a
copy of the tree the LNA's bench (`zf bench lna` at one point, one row) must refuse to run, naming the
device and its two forms, with no traceback and no results written.

- the case ../shared/cases/c-lvs-sim-netlist (cp_sim_only.diff: Cp 5 % wider and longer in simulation;
  a committed copy in tests/fixtures/c-lvs-sim-netlist, held to the same bytes);
- lna_sim_m2_gate_vdd.diff: M2's gate on vdd instead of vcas;
- lna_sim_m4_gate_vcas.diff: M4's gate on vcas instead of g4;
- lna_sim_mos_width.diff: every MOS one 5 nm grid step wider per copy.
"""
from pathlib import Path

import pytest

from patched import patched, zf

FIXTURES = Path(__file__).resolve().parents[1] / "fixtures"
SHARED_CASES = Path(__file__).resolve().parents[3] / "shared" / "cases"
NETLIST = "src/zf/blocks/lna/netlist.py"


def _refused(tree, named):
    p = zf(tree, "bench", "lna", "--corner", "tt", "--temp", "27", "--vdd", "1.2", "--rows", "s11_b1")
    err = p.stdout + p.stderr
    assert p.returncode != 0, err
    assert "the simulated LNA netlist is not the LVS netlist" in err and named in err, err
    assert "Traceback" not in err, err
    assert not (Path(tree) / "build" / "results" / "lna.json").exists()


def test_case_c_lvs_sim_netlist(tmp_path):
    """The case ../shared/cases/c-lvs-sim-netlist: its patch (a deliberate test bug: Cp 5 % wider and
    longer in the simulated netlist only; a committed copy in tests/fixtures, the same bytes) on a copy of
    the tree; the LNA's bench refuses to run, naming Cp's two sizes."""
    fixture = FIXTURES / "c-lvs-sim-netlist" / "cp_sim_only.diff"
    shared = SHARED_CASES / "c-lvs-sim-netlist" / "cp_sim_only.diff"
    assert shared.is_file(), f"the case is not beside the repository: {shared}"
    assert fixture.read_bytes() == shared.read_bytes()
    tree = patched(tmp_path, str(fixture), NETLIST)
    _refused(tree, "cp: l 28.203u in the simulated netlist, 26.86u in the LVS netlist")


@pytest.mark.parametrize("patch,named", [
    ("lna_sim_m2_gate_vdd.diff", "m2: nets d1 vdd dm1 vss in the simulated netlist, d1 vcas dm1 vss"),
    ("lna_sim_m4_gate_vcas.diff", "m4: nets d3 vcas dm3 vss in the simulated netlist, d3 g4 dm3 vss"),
    ("lna_sim_mos_width.diff", "m1: w 20.005u in the simulated netlist, 20u in the LVS netlist"),
])
def test_planted_simulation_only_faults_are_refused(tmp_path, patch, named):
    """Planted faults in the simulated netlist's generator alone (tests/faults): the bench refuses."""
    tree = patched(tmp_path, patch, NETLIST)
    _refused(tree, named)
