"""Planted faults as patches: copy the tree, apply a patch with `git apply`, run the product's own
commands on the copy. The copy holds the files git tracks plus the untracked ones it does not ignore
(the working tree as it is), never build/ or .venv/; its commands write into the copy's own build/.
A patch that no longer applies fails the test that uses it, and so does one that changes any file but
the one its test names (tests/faults/README.md).
"""
from __future__ import annotations

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

from zf import REPO
from zf.bench import runner

FAULTS = Path(__file__).parent / "faults"
TYPICAL = ("tt", 27.0, 1.2)


def _files() -> list[str]:
    out = subprocess.run(["git", "ls-files", "-co", "--exclude-standard"], cwd=REPO, stdin=subprocess.DEVNULL,
                         capture_output=True, text=True, check=True).stdout.split("\n")
    return [f for f in out if f and (REPO / f).is_file()]


def copy_tree(dst: Path) -> Path:
    dst = Path(dst)
    for f in _files():
        (dst / f).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(REPO / f, dst / f)
    return dst


def apply(tree: Path, patch: str, context: int | None = None) -> None:
    """`git apply` in the copy, as a plain patch: the copy is no repository, and git must not take a
    repository around it for its own (inside one, git apply skips the paths outside the folder it runs
    in and still succeeds). `context`: the context lines that must match around each change (git apply
    -C), for a patch written on an earlier tree; None, all of them."""
    env = dict(os.environ, GIT_CEILING_DIRECTORIES=str(Path(tree).resolve().parent))
    opt = [] if context is None else [f"-C{context}"]
    p = subprocess.run(["git", "apply", "--verbose", *opt, str(FAULTS / patch)], cwd=tree, stdin=subprocess.DEVNULL,
                       capture_output=True, text=True, env=env)
    assert p.returncode == 0, f"patch {patch} no longer applies:\n{p.stderr}"
    assert "Skipped" not in p.stderr and "Applied patch" in p.stderr, p.stderr


def changed(tree: Path) -> list[str]:
    """The files of the copy that differ from the working tree it was copied from (its build/ left out):
    changed, removed or added."""
    tree = Path(tree)
    ours = _files()
    out = [f for f in ours if not (tree / f).is_file() or (tree / f).read_bytes() != (REPO / f).read_bytes()]
    known = set(ours)
    out += [p.relative_to(tree).as_posix() for p in tree.rglob("*")
            if p.is_file() and p.relative_to(tree).as_posix() not in known
            and p.relative_to(tree).parts[0] != "build" and "__pycache__" not in p.parts]
    return sorted(out)


def patched(tmp: Path, patch: str, touches: str, context: int | None = None) -> Path:
    """A copy of the tree with `patch` applied (`context`: as apply's); the patch must change the file
    `touches` and no other."""
    tree = copy_tree(Path(tmp) / "tree")
    apply(tree, patch, context)
    assert changed(tree) == [touches], f"patch {patch} changes {changed(tree)}, not {touches} alone"
    return tree


GIT_ENV = {"GIT_AUTHOR_NAME": "zf test", "GIT_AUTHOR_EMAIL": "zf-test@localhost",
           "GIT_COMMITTER_NAME": "zf test", "GIT_COMMITTER_EMAIL": "zf-test@localhost"}


def git(cwd: Path, *args: str) -> str:
    """`git ARGS` in `cwd` (a test's own repository: its author and committer named here); its output."""
    p = subprocess.run(["git", *args], cwd=cwd, env=dict(os.environ, **GIT_ENV), stdin=subprocess.DEVNULL,
                       capture_output=True, text=True)
    assert p.returncode == 0, f"git {' '.join(args)}: {p.stderr}"
    return p.stdout.strip()


def as_repository(folder: Path, commit: bool = True) -> str:
    """`folder` made a git repository of its own (`zf unmet` reads the records landed before the record from
    the history of the repository holding it; a copy outside every repository has none to read), its files
    as they are committed (`commit`), or none: the short commit, or ''."""
    git(folder, "init", "-q")
    if not commit:
        return ""
    git(folder, "add", "-A")
    git(folder, "commit", "-q", "-m", "the files as they are")
    return git(folder, "rev-parse", "--short", "HEAD")


def zf(tree: Path, *args: str) -> subprocess.CompletedProcess:
    """`zf ARGS` on the copy (its src/ first on the path, its build/ for every output). The decks it
    ran are added to this process's tally (the CI profile's count)."""
    env = dict(os.environ, PYTHONPATH=str(Path(tree) / "src"), ZF_BUILD=str(Path(tree) / "build"))
    runs = Path(tree) / "build" / "runs"
    before = len(list(runs.rglob("deck.sp"))) if runs.exists() else 0
    p = subprocess.run([sys.executable, "-m", "zf.cli", *args], cwd=tree, env=env, stdin=subprocess.DEVNULL,
                       capture_output=True, text=True)
    runner.DECKS_RUN[0] += (len(list(runs.rglob("deck.sp"))) if runs.exists() else 0) - before
    return p


def results(tree: Path, block: str) -> dict:
    """The copy's build/results/BLOCK.json, as its bench wrote it."""
    return json.loads((Path(tree) / "build" / "results" / f"{block}.json").read_text())


def checked(tree: Path, block: str) -> list[dict]:
    """`zf check BLOCK` on the copy: its entries for the values measured (the not-measured and missing
    entries left out). A bench of a few points leaves points unmeasured: the check exits 1 whatever
    the measured values hold."""
    p = zf(tree, "check", block)
    assert p.returncode == 1, p.stdout + p.stderr
    out = json.loads((Path(tree) / "build" / "results" / f"{block}_check.json").read_text())["rows"]
    return [o for o in out if not o.get("note")]


def failing(entries: list[dict]) -> set[str]:
    """The rows of `zf check` entries that fail."""
    return {o["param"] for o in entries if not o["pass"]}


def at(row: dict, point: tuple) -> bool:
    """Whether a results row is at the PVT point (corner, temp, vdd); a row spanning the temperatures
    (temp '-40..125') is at the point of its corner and supply whatever the point's temperature."""
    c, t, v = point
    temp_ok = isinstance(row["temp"], str) or float(row["temp"]) == float(t)
    return row["corner"] == c and temp_ok and float(row["vdd"]) == float(v)


def python(tree: Path, code: str) -> str:
    """Python code run on the copy (its src/ first on the path): its standard output."""
    env = dict(os.environ, PYTHONPATH=str(Path(tree) / "src"), ZF_BUILD=str(Path(tree) / "build"))
    p = subprocess.run([sys.executable, "-c", code], cwd=tree, env=env, stdin=subprocess.DEVNULL,
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    return p.stdout


def pytest_on(tree: Path, *tests: str) -> subprocess.CompletedProcess:
    """The copy's own tests `tests` (paths in the copy) run by pytest on the copy: its src/ first on the path,
    its conftest, its build/test-run."""
    env = dict(os.environ, PYTHONPATH=str(Path(tree) / "src"))
    env.pop("ZF_BUILD", None)
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", *tests], cwd=tree,
                          env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True)
