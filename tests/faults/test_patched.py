"""The patch mechanism itself (tests/patched.py): a patch that no longer applies fails, so does one that
changes a file its test does not name, and a copy inside another git repository is patched all the same."""
import subprocess

import pytest

from patched import FAULTS, changed, copy_tree, patched

DESIGN = "src/zf/blocks/lna/design_sensor_hub.yaml"


def test_a_patch_that_no_longer_applies_fails(tmp_path):
    stale = tmp_path / "stale.diff"
    stale.write_text((FAULTS / "lna_m1_quarter.diff").read_text().replace("-  w_um: 20.0", "-  w_um: 21.0"))
    with pytest.raises(AssertionError, match="no longer applies"):
        patched(tmp_path, str(stale), touches=DESIGN)


def test_a_patch_must_change_the_file_it_names_and_no_other(tmp_path):
    with pytest.raises(AssertionError, match="changes"):
        patched(tmp_path / "a", "lna_m1_quarter.diff", touches="src/zf/blocks/vref/__init__.py")
    tree = copy_tree(tmp_path / "b")
    assert changed(tree) == []
    (tree / "src" / "zf" / "extra.py").write_text("")
    (tree / "README.md").write_text("")
    assert changed(tree) == ["README.md", "src/zf/extra.py"]


def test_a_copy_inside_a_repository_is_patched(tmp_path):
    """git apply inside a repository skips the paths outside the folder it runs in, and succeeds: the copy
    is patched as a plain folder whatever is around it."""
    subprocess.run(["git", "init", "-q", str(tmp_path)], stdin=subprocess.DEVNULL, check=True)
    tree = patched(tmp_path / "in_a_repo", "lna_m1_quarter.diff", touches=DESIGN)
    from zf import REPO
    ours = (REPO / DESIGN).read_text()
    m1 = ours[ours.index("\nm1:\n"):ours.index("\nm2:\n")]
    assert "  w_um: 20.0\n" in m1
    assert m1.replace("  w_um: 20.0\n", "  w_um: 5.0\n") in (tree / DESIGN).read_text()
