"""The bandgap's planted faults in its loop and its resistors: each a patch of its design module
(src/zf/blocks/vref/__init__.py), caught by the product's own `zf bench vref --rows ROW` at the point
where it shows and `zf check vref`; the committed design passes the same row at the same point (the
reference's CI form, tests/conftest.py). Its start-up faults: test_vref_startup_faults.py.

- vref_r2_ratio_skew.diff: both R2 resistors 20 % high (R2A and R2B; R2/R1 and R2/R3 skewed): the
  temperature coefficients of the PTAT and CTAT currents no longer cancel; the TC fails.
- vref_rz_shorted.diff: the Miller zero resistor Rz shorted (Cc straight from o1 onto vg): the loop's
  phase margin fails.
"""
import pytest

from patched import at, checked, failing, patched, python, results, zf
from zf.signoff import spec

VREF = "src/zf/blocks/vref/__init__.py"
SUBCKT = "from zf.blocks import vref; print(vref.subckt(), end='')"
# name: patch, row, the bench's point (--corner, --temp, --vdd), what the patched netlist holds
FAULTS = {"r2_ratio_skew": ("vref_r2_ratio_skew.diff", "vref_tc", ("tt", None, 1.2)),
          "rz_shorted": ("vref_rz_shorted.diff", "vref_pm", ("tt", 27.0, 1.2))}


@pytest.mark.parametrize("name", list(FAULTS))
def test_vref_fault_is_caught(tmp_path, vref_ci, name):
    patch, row, (corner, temp, vdd) = FAULTS[name]
    tree = patched(tmp_path, patch, touches=VREF)
    pt = ["--corner", corner, "--vdd", f"{vdd:g}"] + (["--temp", f"{temp:g}"] if temp is not None else [])
    p = zf(tree, "bench", "vref", "--rows", row, *pt)
    assert p.returncode == 0, p.stdout + p.stderr
    point = (corner, temp if temp is not None else 27.0, vdd)
    benched = [r for r in results(tree, "vref")["rows"] if r["param"] == row]
    assert benched and all(at(r, point) for r in benched), benched
    assert row in failing(checked(tree, "vref")), p.stdout
    # the committed design passes the same row at the same point (its Monte Carlo samples left out)
    ours = [r for r in vref_ci[1]["rows"] if r["param"] == row and at(r, point) and "mc=" not in r.get("extra", "")]
    assert len(ours) == len(benched) and spec.failed_rows(ours) == []


def test_the_patches_change_what_they_name(tmp_path):
    """Applied, the R2 patch redraws R2A and R2B and no other element of the netlist; the Rz patch leaves
    Cc from o1 straight onto vg and no Rz."""
    from zf.blocks import vref
    base = vref.subckt()
    skew = python(patched(tmp_path / "r2", "vref_r2_ratio_skew.diff", touches=VREF), SUBCKT)
    assert sorted(ln.split()[0] for ln in set(skew.splitlines()) - set(base.splitlines())) == ["XR2A", "XR2B"]
    rz = python(patched(tmp_path / "rz", "vref_rz_shorted.diff", touches=VREF), SUBCKT)
    assert "XRZ" in base and "XRZ" not in rz and "\nXCC o1 vg " in rz
