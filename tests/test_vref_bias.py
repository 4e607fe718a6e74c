"""Constant-gm bias and bias distribution (issue 4)."""
import pytest

from conftest import needs_ngspice
from zf import profile
from zf.blocks import biasdist


def test_distribution_currents_follow_the_profile():
    prof = profile.load()
    t = biasdist.targets(prof)
    c = biasdist.currents(prof)
    assert set(c) == {"lna1", "lna2", "buf"}
    for k in c:
        assert c[k] == pytest.approx(t[k], rel=0.01)
    from zf.blocks import buffer
    assert t["buf"] == pytest.approx(prof.buffer_current_a / buffer.MIRROR)


@needs_ngspice
def test_bias_bench_and_check_pass():
    from zf.cli import main
    assert main(["bench", "bias"]) == 0
    assert main(["check", "bias"]) == 0
