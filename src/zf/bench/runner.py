"""ngspice runner: one deck per run folder under build/, batch mode, parsed results.

A deck reports a scalar with the lines `out(name, expr)` writes into its control
script (`let zf_name = expr` and `print zf_name`, at 12 digits: ngspice's echo
keeps only 6);
and a curve with `wrdata <file> ...` into its own run folder. The runner raises a
ZfError with the tail of the ngspice log when ngspice fails or when a value the
deck promised is missing. Many decks run in parallel on all cores with a progress
line, the costliest first; a deck's text fully determines its numbers (MC decks carry their seed).

A run is bounded by counts, never by seconds: ngspice's own iteration limits (itl1, itl2, itl4;
a transient that cannot take a step aborts with "timestep too small") and the deck's own stop
time and largest step bound every analysis, so a loaded machine makes a run slower, never failed.
Each deck runs in its own folder, wiped before the run, so no file of an earlier run is read.
"""
from __future__ import annotations

import concurrent.futures as cf
import hashlib
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from zf import BUILD, kit
from zf.errors import ZfError

_ZF_LINE = re.compile(r"^\s*zf_(\w+)\s*=\s*(\S+)\s*$", re.M)
_COUNT_LOCK = threading.Lock()
DECKS_RUN = [0]                 # ngspice decks started by this process (the CI profile reads it)


def out(name: str, expr: str) -> str:
    """Control-script lines that report scalar `expr` as `name` (12 significant digits)."""
    return f"set numdgt=12\nlet zf_{name} = {expr}\nprint zf_{name}"


@dataclass
class Deck:
    name: str                      # unique within a batch; also the run folder name
    text: str                      # full netlist with .control ... .endc
    expect: tuple = ()             # names of scalars the deck must report
    meta: dict = field(default_factory=dict)  # corner, temp, vdd ... carried to results
    cost: float = 1.0              # relative run time: a fan-out starts the costliest decks first


@dataclass
class Result:
    deck: Deck
    values: dict
    run_dir: Path
    log: str
    seconds: float

    def curve(self, fname: str) -> np.ndarray:
        """Read a wrdata file (columns x1 y1 x2 y2 ...) written by the deck."""
        p = self.run_dir / fname
        if not p.exists():
            raise ZfError(f"deck {self.deck.name}: curve file {fname} was not written; see {self.run_dir}/ngspice.log")
        return np.atleast_2d(np.loadtxt(p))


def _tail(text: str, n: int = 15) -> str:
    return "\n".join(text.strip().splitlines()[-n:])


def parse_values(log: str) -> dict:
    vals = {}
    for name, v in _ZF_LINE.findall(log):
        try:
            vals[name] = float(v)
        except ValueError:
            vals[name] = math.nan
    return vals


def run_deck(deck: Deck, group: str = "misc") -> Result:
    run_dir = BUILD / "runs" / group / deck.name
    if run_dir.exists():
        shutil.rmtree(run_dir)
    kit.prepare_run_dir(run_dir)
    (run_dir / "deck.sp").write_text(deck.text)
    with _COUNT_LOCK:
        DECKS_RUN[0] += 1
    t0 = time.time()
    try:
        p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run_dir, env=kit.sim_env(),
                           stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except FileNotFoundError:
        raise ZfError("missing tool: ngspice is not on PATH; install ngspice (45 or newer)")
    log = p.stdout + "\n" + p.stderr
    (run_dir / "ngspice.log").write_text(log)
    fatal = re.search(r"(?i)(fatal|simulation\(s\) aborted|no such vector|doAnalyses: TRAN:  Timestep too small"
                      r"|Error: circuit not parsed|could not find a valid modelname|unknown subckt|gmin stepping failed.*\n.*source stepping failed)", log)
    vals = parse_values(log)
    missing = [e for e in deck.expect if e not in vals or not math.isfinite(vals[e])]
    if p.returncode != 0 or missing or (fatal and not vals):
        why = f"exit {p.returncode}" if p.returncode else (f"missing {','.join(missing)}" if missing else fatal.group(0))
        raise ZfError(f"deck {deck.name} failed ({why}); run folder {run_dir}\n--- ngspice log tail ---\n{_tail(log)}")
    return Result(deck, vals, run_dir, log, time.time() - t0)


def jobs_default() -> int:
    env = os.environ.get("ZF_JOBS")
    if not env:
        return os.cpu_count() or 2
    if not env.strip().isdigit() or int(env) < 1:
        raise ZfError(f"ZF_JOBS='{env}': give the number of ngspice runs at once, a whole number >= 1 (e.g. ZF_JOBS=2)")
    return int(env)


def run_many(decks: list[Deck], group: str, jobs: int | None = None, label: str | None = None,
             quiet: bool = False, tolerant: bool = False) -> list[Result]:
    """Run decks in parallel; results come back in the order of `decks`.
    tolerant: a failed deck gives None in its place instead of raising (optimisers: a knob set
    that does not converge is just a bad point)."""
    names = [d.name for d in decks]
    if len(set(names)) != len(names):
        raise ZfError(f"run group {group}: deck names repeat; every fan-out point needs its own name")
    jobs = jobs or jobs_default()
    label = label or group
    out: list[Result | None] = [None] * len(decks)
    done = 0
    t0 = time.time()
    tty = sys.stderr.isatty()
    errors = []
    order = sorted(range(len(decks)), key=lambda i: -decks[i].cost)   # longest first: no long tail
    with cf.ThreadPoolExecutor(max_workers=jobs) as ex:
        futs = {ex.submit(run_deck, decks[i], group): i for i in order}
        for f in cf.as_completed(futs):
            i = futs[f]
            try:
                out[i] = f.result()
            except ZfError as e:
                errors.append(str(e))
            done += 1
            if not quiet:
                msg = f"[{label}] {done}/{len(decks)} decks, {time.time() - t0:5.1f} s"
                if tty:
                    sys.stderr.write("\r" + msg)
                elif done == len(decks) or done % max(1, round(len(decks) / 10)) == 0:
                    sys.stderr.write(msg + "\n")
                sys.stderr.flush()
    if not quiet and tty:
        sys.stderr.write("\n")
    if errors and not tolerant:
        raise ZfError(f"{len(errors)} of {len(decks)} decks failed in {group}; first:\n{errors[0]}")
    return out  # type: ignore[return-value]


def deck_hash(text: str) -> str:
    return hashlib.sha1(text.encode()).hexdigest()[:10]
