"""Planted faults as patches: copy the tree, apply a patch with `git apply`, run the product's own
commands on the copy. The copy holds the files git tracks plus the untracked ones it does not ignore
(the working tree as it is), never build/ or .venv/; its commands write into the copy's own build/.
A patch that no longer applies fails the test that uses it.
"""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
from pathlib import Path

from zf import REPO
from zf.bench import runner

FAULTS = Path(__file__).parent / "faults"


def copy_tree(dst: Path) -> Path:
    files = subprocess.run(["git", "ls-files", "-co", "--exclude-standard"], cwd=REPO, capture_output=True,
                           text=True, check=True).stdout.split("\n")
    dst = Path(dst)
    for f in filter(None, files):
        src = REPO / f
        if src.is_file():
            (dst / f).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(src, dst / f)
    return dst


def apply(tree: Path, patch: str) -> None:
    p = subprocess.run(["git", "apply", "--verbose", str(FAULTS / patch)], cwd=tree, capture_output=True, text=True)
    assert p.returncode == 0, f"patch {patch} no longer applies:\n{p.stderr}"


def patched(tmp: Path, patch: str) -> Path:
    tree = copy_tree(Path(tmp) / "tree")
    apply(tree, patch)
    return tree


def zf(tree: Path, *args: str) -> subprocess.CompletedProcess:
    """`zf ARGS` on the copy (its src/ first on the path, its build/ for every output). The decks it
    ran are added to this process's tally (the CI profile's count)."""
    env = dict(os.environ, PYTHONPATH=str(Path(tree) / "src"), ZF_BUILD=str(Path(tree) / "build"))
    runs = Path(tree) / "build" / "runs"
    before = len(list(runs.rglob("deck.sp"))) if runs.exists() else 0
    p = subprocess.run([sys.executable, "-m", "zf.cli", *args], cwd=tree, env=env, capture_output=True, text=True)
    runner.DECKS_RUN[0] += (len(list(runs.rglob("deck.sp"))) if runs.exists() else 0) - before
    return p
