"""Exit statuses. `make all` and `make test` are run with GNU make on a copy of the Makefile, in a tree whose
`.venv/bin/zf` and `.venv/bin/python` are stand-ins that log their command line and exit as the test says,
one step failing at a time: every other step still runs, `zf unmet` is printed last, and make exits with
the status the README names (GNU make gives 2 for any recipe that fails). `zf`'s own statuses: a one-line
error is 2 and a crash inside zf is 3, never 1 (a check that ran and failed)."""
import json
import os
import re
import shutil
import stat
import subprocess
import sys
from pathlib import Path

import pytest

from zf import cli
from zf.errors import ZfError

REPO = Path(__file__).resolve().parents[1]
MAKEFILE = (REPO / "Makefile").read_text()
README = (REPO / "README.md").read_text()

STUB = '''#!{python}
"""A stand-in for {name} in a copy of the Makefile (tests/test_exit_status.py): it logs its command line
and exits with the status ZF_STUB gives the first key the line starts with (0 if none). As `zf unmet` it
writes the list <build>/results/unmet.json, unless ZF_STUB holds "no list"."""
import json, os, sys
from pathlib import Path
line = " ".join(["{name}", *sys.argv[1:]])
with open(os.environ["ZF_STUB_LOG"], "a") as f:
    f.write(line + "\\n")
print("stand-in:", line)
rules = json.loads(os.environ.get("ZF_STUB", "{{}}"))
if line.startswith("zf unmet") and not rules.get("no list"):
    build = Path(os.environ.get("ZF_BUILD") or "build")
    (build / "results").mkdir(parents=True, exist_ok=True)
    (build / "results" / "unmet.json").write_text("{{}}")
sys.exit(next((v for k, v in rules.items() if k != "no list" and line.startswith(k)), 0))
'''


def _variables(text):
    out = {}
    for m in re.finditer(r"^(\w+)\s*[:?]?=\s*(.*)$", text, re.M):
        out.setdefault(m.group(1), m.group(2).strip())
    return out


def _expand(s, var):
    for _ in range(5):
        s = re.sub(r"\$\((\w+)\)", lambda m: var.get(m.group(1), m.group(0)), s)
    return s


def _rules(text):
    """Each rule of the Makefile: its prerequisites and its recipe lines, variables expanded, `zf` and
    `python` for the virtual environment's programs (as the stand-ins log them)."""
    var = _variables(text)
    var = {k: _expand(v, var) for k, v in var.items()}
    rules, cur = {}, None
    for line in text.splitlines():
        m = re.match(r"^([^\s#:=][^:=]*):(?![=])\s*(.*)$", line)
        if m and not line.startswith("\t"):
            cur = _expand(m.group(1).strip(), var)
            rules[cur] = ([_expand(d, var) for d in m.group(2).split()], [])
        elif line.startswith("\t") and cur:
            sub = re.search(r"\$\(MAKE\)((?:\s+[\w-]+)+)", line)          # a sub-make: its targets
            if sub:
                rules[cur][0].extend(w for w in sub.group(1).split() if not w.startswith("-"))
            cmd = _expand(line.strip().lstrip("@"), var)
            rules[cur][1].append(cmd.replace(var["ZF"] + " ", "zf ").replace(var["PY"] + " ", "python "))
        elif line.strip() and not line.startswith("#"):
            cur = None
    return rules


def _order(rules, targets):
    """Each target's commands as make runs them, prerequisites first, each target once (make's order for
    `make -k steps`): (target, command) pairs."""
    seen, out = set(), []

    def visit(t):
        if t in seen or t not in rules:
            return
        seen.add(t)
        for d in rules[t][0]:
            visit(d)
        out.extend((t, c) for c in rules[t][1])

    for t in targets:
        visit(t)
    return out


RULES = _rules(MAKEFILE)
STEPS = RULES["steps"][0]
ORDER = _order(RULES, STEPS)
STEP_COMMANDS = [(t, c) for t, c in ORDER if c.startswith("zf ")]


def _needs(t, other):
    """Whether target t is made only after `other` succeeded (t is it or depends on it)."""
    return t == other or any(_needs(d, other) for d in RULES.get(t, ([], []))[0])


def _readme_status():
    """The status README.md's Set-up paragraph on `make all` gives a failed job."""
    para = next(p for p in README.split("\n\n") if p.startswith("`make all` runs"))
    m = re.search(r"\*\*`make` exits (\d+)\*\*", para)
    assert m, "README: the `make all` paragraph names no exit status as **`make` exits N**"
    return int(m.group(1))


FAILED = _readme_status()


@pytest.fixture
def tree(tmp_path):
    """A copy of the Makefile, with a virtual environment of stand-ins that make holds as up to date."""
    t = tmp_path / "tree"
    (t / ".venv" / "bin").mkdir(parents=True)
    shutil.copy(REPO / "Makefile", t / "Makefile")
    for name in ("requirements.txt", "pyproject.toml"):
        (t / name).write_text("")
        os.utime(t / name, (1e9, 1e9))
    (t / ".venv" / ".done").write_text("")
    for name in ("zf", "python"):
        p = t / ".venv" / "bin" / name
        p.write_text(STUB.format(python=sys.executable, name=name))
        p.chmod(p.stat().st_mode | stat.S_IEXEC)
    return t


def _make(tree, target, stub=None, zf_build=None):
    env = {k: v for k, v in os.environ.items() if not k.startswith("MAKE") and k not in ("MFLAGS", "ZF_BUILD")}
    env.update(ZF_STUB=json.dumps(stub or {}), ZF_STUB_LOG=str(tree / "log"))
    if zf_build:
        env["ZF_BUILD"] = zf_build
    (tree / "log").write_text("")
    p = subprocess.run(["make", target], cwd=tree, env=env, capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    return p, (tree / "log").read_text().splitlines()


def test_the_makefile_is_read():
    """The rules this file reads from the Makefile: the steps of `make all` run zf, doctor first."""
    assert STEPS and "all" in RULES and "test" in RULES, RULES.keys()
    assert STEP_COMMANDS[0] == ("doctor", "zf doctor"), STEP_COMMANDS
    assert {t for t, _ in STEP_COMMANDS} == {t for t in STEPS} | {"doctor"}, (STEPS, STEP_COMMANDS)
    assert any(c.startswith("zf bench") for _, c in STEP_COMMANDS), STEP_COMMANDS


def test_make_all_passes_when_every_step_passes(tree):
    p, log = _make(tree, "all")
    assert p.returncode == 0, p.stdout + p.stderr
    assert log == [c for _, c in STEP_COMMANDS] + ["zf unmet"], log
    assert "make all:" not in p.stdout + p.stderr


def test_make_all_takes_the_record_differing(tree):
    """`zf unmet` exits 1 when the build differs from the record (in `make all` every item reads lost):
    the list was printed, and the job passes on its steps."""
    p, log = _make(tree, "all", {"zf unmet": 1})
    assert p.returncode == 0, p.stdout + p.stderr
    assert log[-1] == "zf unmet"


@pytest.mark.parametrize("target,command", STEP_COMMANDS, ids=[c for _, c in STEP_COMMANDS])
def test_make_all_runs_every_other_step_when_one_fails(tree, target, command):
    """One step's command fails (exit 1, a check that failed): make -k goes on with every step that does
    not need it, prints `zf unmet` last, names the failure, and exits with the README's status."""
    p, log = _make(tree, "all", {command: 1})
    out = p.stdout + p.stderr
    assert p.returncode == FAILED, out
    own = [c for t, c in ORDER if t == target]
    skipped = set(own[own.index(command) + 1:])
    want = [c for t, c in STEP_COMMANDS if c not in skipped and (t == target or not _needs(t, target))]
    assert log == want + ["zf unmet"], (log, want)
    assert "make all: a step failed" in out and f"[Makefile:" in out, out


@pytest.mark.parametrize("status", [2, 3, 127])
def test_make_all_fails_on_a_step_that_cannot_run(tree, status):
    """A one-line error (2), a crash (3), a command not found (127) in a step fail the job as a failed
    check does."""
    p, log = _make(tree, "all", {"zf bench": status})
    assert p.returncode == FAILED, p.stdout + p.stderr
    assert log[-1] == "zf unmet" and "make all: a step failed" in p.stdout


@pytest.mark.parametrize("stub,why", [({"zf unmet": 2}, "exit 2"), ({"zf unmet": 3}, "exit 3"),
                                      ({"zf unmet": 1, "no list": True}, "no build/results/unmet.json"),
                                      ({"zf unmet": 0, "no list": True}, "no build/results/unmet.json")],
                         ids=["bad-record", "crash", "differs-without-list", "passes-without-list"])
def test_make_all_fails_on_a_zf_unmet_that_did_not_finish(tree, stub, why):
    """Every step passes, but `zf unmet` did not finish: a record it cannot read (2), a crash (3), or a
    status that says it finished with no list written (an error while Python loads zf gives 1)."""
    p, log = _make(tree, "all", stub)
    out = p.stdout + p.stderr
    assert p.returncode == FAILED, out
    assert "make all: zf unmet did not finish" in out and why in out, out
    assert "make all: a step failed" not in out


def test_make_all_looks_for_the_list_in_zf_build(tree):
    """With ZF_BUILD set the list is looked for there, not in build/ (where a stale one is planted)."""
    (tree / "build" / "results").mkdir(parents=True)
    (tree / "build" / "results" / "unmet.json").write_text("{}")
    p, _ = _make(tree, "all", {"zf unmet": 1}, zf_build="elsewhere")
    assert p.returncode == 0, p.stdout + p.stderr
    assert (tree / "elsewhere" / "results" / "unmet.json").is_file()
    p, _ = _make(tree, "all", {"zf unmet": 1, "no list": True}, zf_build="elsewhere")
    assert p.returncode == FAILED and "no elsewhere/results/unmet.json" in p.stdout, p.stdout + p.stderr


def test_make_all_without_zf(tree):
    """The set-up failed (no .venv/bin/zf): every step fails, the job says the list was not printed."""
    (tree / ".venv" / "bin" / "zf").unlink()
    p, log = _make(tree, "all")
    out = p.stdout + p.stderr
    assert p.returncode == FAILED, out
    assert log == [] and "make all: zf unmet not printed: no .venv/bin/zf" in out, out


@pytest.mark.parametrize("stub,ran", [({}, None), ({"python -m pytest": 1}, "tests"),
                                      ({"zf unmet": 1}, "record"), ({"zf unmet": 3}, "crash")],
                         ids=["passes", "a-test-fails", "record-differs", "unmet-crashes"])
def test_make_test(tree, stub, ran):
    """`make test`: the tests, then `zf unmet` on their build held to the record, whatever the tests gave;
    a failing test or a differing record fails it with make's status."""
    p, log = _make(tree, "test", stub)
    assert log == ["zf doctor", "python -m pytest -v", "zf unmet"], log
    assert p.returncode == (0 if ran is None else FAILED), p.stdout + p.stderr
    assert (tree / "build" / "test-run" / "results" / "unmet.json").is_file()


def test_make_test_stops_on_the_doctor(tree):
    p, log = _make(tree, "test", {"zf doctor": 2})
    assert p.returncode == FAILED and log == ["zf doctor"], (p.stdout + p.stderr, log)


def test_zf_exit_statuses(monkeypatch, capsys):
    """A one-line error is 2; an exception zf did not expect is 3 with its traceback, never 1 or 2."""
    from zf.signoff import unmet

    def bad_record(**_):
        raise ZfError("spec/met.yaml: not YAML; write it with `zf unmet --record`")

    def crash(**_):
        return {}["no such key"]

    monkeypatch.setattr(unmet, "main", bad_record)
    assert cli.main(["unmet"]) == 2
    err = capsys.readouterr().err
    assert err.startswith("zf: error: spec/met.yaml") and "Traceback" not in err, err
    monkeypatch.setattr(unmet, "main", crash)
    assert cli.main(["unmet"]) == cli.CRASH == 3
    err = capsys.readouterr().err
    assert "Traceback" in err and "KeyError" in err and "zf: internal error: KeyError" in err, err
    assert cli.main(["unmet", "--no-such-option"]) == 2             # an option zf does not know: bad input
    assert capsys.readouterr().err.startswith("zf: error: unrecognized arguments: --no-such-option")


def test_the_targets_the_readme_names_run_the_doctor_first():
    """README, Set-up: the targets that run a bench, a check or the tests first run `zf doctor`; the rest
    (venv, spec, unmet, clean) do not need the tools."""
    para = next(p for p in README.split("\n\n") if p.startswith("`make` builds its own virtual environment"))
    m = re.search(r"Every make target that runs a bench, a check or the tests \(([^)]*)\) first runs `zf doctor`",
                  para.replace("\n", " "))
    assert m, "README: the Set-up paragraph no longer names the targets that run the doctor"
    named = set(re.findall(r"`([\w-]+)`", m.group(1)))
    doctored = {t for t in RULES if t not in ("doctor", ".PHONY", "steps") and _needs(t, "doctor")}
    assert named == doctored, (named, doctored)


@pytest.mark.parametrize("failing", [None, "drc", "lvs", "rules", "extract", "check_post"])
def test_zf_signoff_lna_fails_on_each_of_its_checks(monkeypatch, capsys, failing):
    """`zf signoff lna` exits 1 when any of its checks failed, the post-layout `zf check tile --post`
    included, 0 when all passed; one check failing at a time on a
    made-up report (the sign-off itself is run by tests/test_lna_layout.py)."""
    from zf.blocks.lna import layout

    def report(d, out, rebench=True):
        rep = {c: {"pass": c != failing, "summary": c} for c in ("drc", "lvs", "rules")}
        rep["extract"] = {"pass": failing != "extract", "method": "magic C", "netlist": "x.spice",
                          "connectivity": "ok"}
        rep.update({"pass": failing in (None, "check_post"), "size_um": (1, 1), "area_um2": 1.0,
                    "rebench": {"table": ""}, "check_post": failing != "check_post"})
        return rep

    monkeypatch.setattr(layout, "design_for", lambda chip: None)
    monkeypatch.setattr(layout, "signoff", report)
    assert cli.main(["signoff", "lna"]) == (0 if failing is None else 1), capsys.readouterr().out
    out = capsys.readouterr().out
    assert ("FAIL" in out) is (failing is not None), out
