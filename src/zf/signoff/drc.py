"""DRC with the kit's deck (run_drc.py); the result is read from the report database.

Rule groups run at block level (the runner's own names): `main` (ihp-sg13g2.drc: every table, FEOL, BEOL,
forbidden layers, pins, off-grid, angles, recommended rules), `sg13g2_maximal` (its remaining rules) and
`antenna` (antenna.drc: Ant.a-i, gate area against connected poly, contact, metal and via area, with and
without a protection diode). `density` (density.drc) runs only with density=True: density and fill
belong to a finished tile. Each KLayout runs on one thread (--density_thr=1; see run()). The count
per rule comes from <run_dir>/*_full.lyrdb, read with klayout.rdb under $PYTHON_EXE (the kit's python),
never from the exit code alone; a run whose log does not name every group asked for, or whose report
lacks the antenna rules' categories, is an error, never a clean result.
"""
from __future__ import annotations

import json
import re
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from zf import kit
from zf.errors import ZfError

_READ_RDB = r"""
import sys, json, glob
import klayout.rdb as rdb
out = {}
cats = set()
files = sorted(glob.glob(sys.argv[1] + "/*.lyrdb"))
full = [f for f in files if f.endswith("_full.lyrdb")] or files
for f in full:
    db = rdb.ReportDatabase("")
    db.load(f)
    for cat in db.each_category():
        def walk(c):
            n = c.num_items()
            subs = list(c.each_sub_category())
            cats.add(c.name())
            if subs:
                for s in subs:
                    walk(s)
            elif n:
                out[c.name()] = out.get(c.name(), 0) + n
        walk(cat)
print(json.dumps({"files": full, "counts": out, "categories": sorted(cats)}))
"""


@dataclass
class DrcResult:
    gds: str
    top: str
    run_dir: str
    counts: dict = field(default_factory=dict)   # rule -> number of markers
    seconds: float = 0.0
    exit_code: int = 0
    lyrdb: list = field(default_factory=list)
    first_crash: str = ""       # log of a first run that crashed (the result is the second run's)

    @property
    def total(self) -> int:
        return sum(self.counts.values())

    @property
    def clean(self) -> bool:
        return self.total == 0 and bool(self.lyrdb)

    def summary(self) -> str:
        rerun = f"; second run, the first crashed (log {self.first_crash})" if self.first_crash else ""
        if self.clean:
            return f"DRC clean (0 violations, {self.seconds:.0f} s, report {self.lyrdb[0]}){rerun}"
        rules = ", ".join(f"{k}: {v}" for k, v in sorted(self.counts.items()))
        return f"DRC {self.total} violations ({rules}) [{self.seconds:.0f} s]{rerun}"


def _tail(path: Path, n: int = 6) -> str:
    try:
        lines = [l for l in path.read_text(errors="replace").splitlines() if l.strip()]
    except OSError:
        return "(no log)"
    return " | ".join(lines[-n:])


def _run_once(cmd: list, run_dir: Path) -> tuple:
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    t0 = time.time()
    p = subprocess.run(cmd, cwd=run_dir, env=kit.klayout_env(run_dir / "klayout_tmp"), stdin=subprocess.DEVNULL,
                       capture_output=True, text=True)
    (run_dir / "run_drc.out").write_text(p.stdout + p.stderr)
    dt = time.time() - t0
    r = subprocess.run([kit.python_exe(), "-c", _READ_RDB, str(run_dir)], stdin=subprocess.DEVNULL,
                       capture_output=True, text=True)
    if r.returncode != 0:
        raise ZfError(f"DRC: could not read the report database in {run_dir}: {r.stderr.strip().splitlines()[-1:]}")
    data = json.loads(r.stdout)
    return p.returncode, data, dt


# The rule groups a block-level run asks for (run_drc.py's names) and how each shows it ran to its end:
# `main` and `sg13g2_maximal` write a closing line to their own log; `antenna` writes none, so its report's
# first and last rule categories must both be there.
GROUPS = ("main", "sg13g2_maximal", "antenna")
_LOG_END = {"main": "KLayout DRC run for tables 'main' completed",
            "sg13g2_maximal": "KLayout DRC run for maximum ruleSet completed"}
_CATEGORIES = {"antenna": ("Ant.a", "Ant.i")}


def groups_problem(run_dir: Path, data: dict, groups) -> str:
    """'' when every rule group in `groups` ran to its end (the runner's log names it, its own log closes,
    its categories are in the report), else what is missing."""
    out = (run_dir / "run_drc.out").read_text(errors="replace") if (run_dir / "run_drc.out").is_file() else ""
    ran = set(re.findall(r"Running IHP-SG13G2 (\S+) checks", out))
    miss = [g for g in groups if g not in ran]
    if miss:
        return f"the runner's log names no run of rule group(s) {', '.join(miss)}"
    if len(groups) > 1 and not any(str(f).endswith("_full.lyrdb") for f in data.get("files", [])):
        return "no merged report (*_full.lyrdb) of the rule groups"
    cats = set(data.get("categories", []))
    for g in groups:
        if g in _LOG_END:
            logs = list(run_dir.glob(f"*_{g}.log"))
            if not logs or not any(_LOG_END[g] in f.read_text(errors="replace") for f in logs):
                return f"rule group {g} did not finish (its log lacks '{_LOG_END[g]}')"
        lacking = [c for c in _CATEGORIES.get(g, ()) if c not in cats]
        if lacking:
            return f"rule group {g}'s categories {', '.join(lacking)} are not in the report"
    return ""


def run(gds: Path, run_dir: Path, top: str | None = None, density: bool = False) -> DrcResult:
    """Run the kit's deck on gds (top cell top); density off unless density=True.

    A deck that exits non-zero with no marker in its report crashed (a rule deck did not
    finish, so the merged *_full report is missing): that is never read as clean. It is
    run once more, because a first run on a fresh machine was seen to do this once in CI;
    a second crash raises with the tail of the deck's own log. A result read from the second
    run says so in its summary (first_crash: the first run's log).
    """
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    if not gds.is_file():
        raise ZfError(f"DRC: no layout at {gds}")
    # One thread inside each KLayout (the kit's --density_thr sets every table's `threads`, the machine's
    # core count when not given); run_drc.py still runs its tables side by side, one process each. Deep
    # mode on several threads has crashed at random on this kit's deck, and a KLayout that crashes runs a
    # handler that forks addr2line and allocates on the heap that failed; on one thread the LNA's DRC takes
    # 34.5 s against 31.6 s on eight (6 cores).
    cmd = [kit.python_exe(), str(kit.drc_script()), f"--path={gds}", f"--run_dir={run_dir}", "--density_thr=1",
           "--antenna"]
    groups = list(GROUPS) + (["density"] if density else [])
    if top:
        cmd.append(f"--topcell={top}")
    if not density:
        cmd.append("--no_density")
    first_crash = ""
    for attempt in (1, 2):
        code, data, dt = _run_once(cmd, run_dir)
        total = sum(data["counts"].values())
        crashed = code != 0 and total == 0
        if not crashed:
            break
        if attempt == 1:
            crash_log = run_dir.parent / f"{run_dir.name}_crash1.out"
            crash_log.write_text((run_dir / "run_drc.out").read_text())
            first_crash = str(crash_log)
    if not data["files"]:
        raise ZfError(f"DRC: the deck wrote no report database in {run_dir}: {_tail(run_dir / 'run_drc.out')}")
    if crashed:
        raise ZfError(f"DRC: the deck exited {code} with an empty report twice; its log ends: "
                      f"{_tail(run_dir / 'run_drc.out')}")
    bad = groups_problem(run_dir, data, groups)
    if bad:
        raise ZfError(f"DRC: {bad} in {run_dir}; the result is not read as clean or counted: "
                      f"{_tail(run_dir / 'run_drc.out')}")
    return DrcResult(str(gds), top or "", str(run_dir), data["counts"], dt, code, data["files"], first_crash)
