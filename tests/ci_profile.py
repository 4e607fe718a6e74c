"""What each test costs: CPU time (this process's threads plus every child it waited for: ngspice,
KLayout, Magic) and the ngspice decks it started, written to build/ci_profile.json and a table
(build/ci_profile.md). The figures are a benchmark: no test asserts on them.

It also writes the run's test record, <build of the run>/tests.json ({nodeid: "passed" | "failed"}):
`zf unmet` counts an item of spec/deliverables.yaml as built only when its proof passed there.

A session-scoped fixture's work is counted in the first test that asks for it.
"""
from __future__ import annotations

import json
import os
import resource
import time
from pathlib import Path

import pytest

from zf import REPO
from zf.bench import runner

BUILD = REPO / "build"

_T0 = time.time()
_ROWS: list[dict] = []


def _cpu() -> tuple[float, float]:
    s = resource.getrusage(resource.RUSAGE_SELF)
    c = resource.getrusage(resource.RUSAGE_CHILDREN)
    return s.ru_utime + s.ru_stime, c.ru_utime + c.ru_stime


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_protocol(item, nextitem):
    s0, c0 = _cpu()
    d0 = runner.DECKS_RUN[0]
    w0 = time.time()
    outcome = {"value": "passed"}
    item._zf_outcome = outcome
    yield
    s1, c1 = _cpu()
    _ROWS.append({"test": item.nodeid, "cpu_s": round(s1 - s0 + c1 - c0, 2), "self_s": round(s1 - s0, 2),
                  "children_s": round(c1 - c0, 2), "wall_s": round(time.time() - w0, 2),
                  "decks": runner.DECKS_RUN[0] - d0, "outcome": outcome["value"]})


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    rep = (yield).get_result()
    if rep.failed and hasattr(item, "_zf_outcome"):
        item._zf_outcome["value"] = "failed"


def table(prof: dict, most: int | None = None) -> str:
    rows = sorted(prof["tests"], key=lambda r: -r["cpu_s"])[:most]
    lines = [f"wall {prof['wall_s'] / 60:.1f} min, CPU {prof['cpu_s'] / 60:.1f} min "
             f"({prof['decks']} ngspice decks, {len(prof['tests'])} tests, ZF_JOBS={prof['jobs']})",
             "", "| CPU s | wall s | decks | test |", "|---:|---:|---:|---|"]
    lines += [f"| {r['cpu_s']:.1f} | {r['wall_s']:.1f} | {r['decks']} | {r['test']} |" for r in rows]
    return "\n".join(lines)


def pytest_terminal_summary(terminalreporter):
    if not _ROWS:            # nothing ran (--collect-only): keep the last run's profile
        return
    run_build = Path(os.environ.get("ZF_BUILD", BUILD))
    run_build.mkdir(parents=True, exist_ok=True)
    (run_build / "tests.json").write_text(json.dumps({r["test"]: r["outcome"] for r in _ROWS}, indent=0))
    s, c = _cpu()
    prof = {"wall_s": round(time.time() - _T0, 1), "cpu_s": round(s + c, 1), "decks": runner.DECKS_RUN[0],
            "jobs": os.environ.get("ZF_JOBS", str(os.cpu_count())), "tests": _ROWS}
    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / "ci_profile.json").write_text(json.dumps(prof, indent=1))
    (BUILD / "ci_profile.md").write_text(table(prof) + "\n")
    terminalreporter.write_sep("-", "CI cost (build/ci_profile.json): the ten most expensive tests")
    terminalreporter.write_line(table(prof, 10))
