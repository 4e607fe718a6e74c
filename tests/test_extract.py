"""Extraction runs the method asked or raises: a Magic that is missing, fails, crashes in R+C or writes
no netlist is a ZfError naming its run folder, never a switch to the KLayout estimator or to C only;
the estimator runs only when asked and names itself; a report whose extraction is not the method
asked cannot read PASS. The faults are planted as a fake `magic` first on PATH."""
from __future__ import annotations

import os
import shutil
from pathlib import Path

import gdstk
import pytest

from zf import BUILD, kit
from zf.errors import ZfError
from zf.layout import flow
from zf.layout.block import Block
from zf.signoff import extract

OUT = BUILD / "test_extract"
NAME = "zf_tiny"


def _tiny_block() -> Block:
    """A Metal1 plate labelled `a` and its schematic: enough for every extraction path."""
    top = gdstk.Cell(NAME)
    a, d = kit.layer("Metal1")
    top.add(gdstk.rectangle((0, 0), (20, 20), layer=a, datatype=d))
    a, d = kit.layer("Metal1.text")
    top.add(gdstk.Label("a", (10, 10), layer=a, texttype=d))
    sch = f".SUBCKT {NAME} a VSS\nC1 a VSS cap_cmim w=5u l=5u\n.ENDS\n"
    return Block(NAME, top, sch, pins=("a", "VSS"))


def _fake_magic(monkeypatch, folder: Path, script: str, keep_path: bool = True) -> Path:
    """Put an executable `magic` running `script` (sh) first on PATH; with keep_path=False it is
    the only thing on PATH."""
    bin_dir = folder / "bin"
    bin_dir.mkdir(parents=True, exist_ok=True)
    exe = bin_dir / "magic"
    exe.write_text("#!/bin/sh\n" + script + "\n")
    exe.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}" if keep_path else str(bin_dir))
    return exe


def test_magic_failing_is_an_error(monkeypatch):
    run = OUT / "fails"
    _fake_magic(monkeypatch, OUT / "fake_fails", "echo 'planted failure' >&2; exit 1")
    with pytest.raises(ZfError) as e:
        extract.run(_tiny_block(), run)
    msg = str(e.value)
    assert "\n" not in msg
    assert f"Magic C extraction of {NAME} failed (exit 1)" in msg and str(run / "magic.log") in msg
    assert "planted failure" in (run / "magic.log").read_text()
    assert not (run / f"{NAME}_post.spice").exists()        # no netlist from any other method


def test_magic_missing_is_an_error(monkeypatch):
    empty = OUT / "empty_path"
    empty.mkdir(parents=True, exist_ok=True)
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(ZfError, match=r"magic is not on PATH") as e:
        extract.run(_tiny_block(), OUT / "missing")
    assert str(OUT / "missing") in str(e.value)
    assert not (OUT / "missing" / f"{NAME}_post.spice").exists()


def test_magic_writing_no_netlist_is_an_error(monkeypatch):
    _fake_magic(monkeypatch, OUT / "fake_silent", "exit 0")
    with pytest.raises(ZfError, match=rf"Magic C extraction of {NAME} wrote no subckt to {NAME}_flat.spice"):
        extract.run(_tiny_block(), OUT / "silent")


def test_magic_rc_crashing_is_an_error_not_c_only(monkeypatch):
    """The fake crashes (SIGSEGV) on an R+C script and hands a C-only script to the real Magic: the
    R+C run must raise, where C only would have succeeded."""
    real = shutil.which("magic")
    assert real, "magic is not on PATH"
    _fake_magic(monkeypatch, OUT / "fake_rc",
                f'if grep -q extresist extract.tcl; then kill -SEGV $$; fi\nexec "{real}" "$@"')
    run = OUT / "rc_crash"
    with pytest.raises(ZfError) as e:
        extract.run(_tiny_block(), run, rc=True)
    msg = str(e.value)
    assert f"Magic R+C (extresist) extraction of {NAME} failed (killed by signal 11)" in msg
    assert str(run / "magic.log") in msg
    assert not (run / f"{NAME}_post.spice").exists()


def test_flow_signoff_stops_on_a_magic_failure(monkeypatch):
    _fake_magic(monkeypatch, OUT / "fake_flow", "exit 1")
    with pytest.raises(ZfError, match="Magic C extraction"):
        flow.signoff(_tiny_block(), OUT / "flow_fails", checks=("extract",))
    assert not (OUT / "flow_fails" / "signoff.json").exists()


def test_klayout_estimator_runs_only_when_asked_and_is_named():
    e = extract.run(_tiny_block(), OUT / "klayout", method="klayout")
    assert e.method == e.asked == "klayout estimator" and e.ok
    text = e.netlist.read_text()
    assert text.splitlines()[0] == f"* post-layout netlist of {NAME}: method = klayout estimator"
    assert "XC1 a VSS cap_cmim" in text and "Cpar" in text
    assert e.summary().startswith("klayout estimator -> ")
    rep = flow.signoff(_tiny_block(), OUT / "flow_klayout", checks=("extract",), extract_method="klayout")
    assert rep["extract"]["method"] == rep["extract"]["asked"] == "klayout estimator"
    assert rep["extract"]["pass"] and rep["pass"]


def test_method_asked_is_checked():
    with pytest.raises(ZfError, match="gives C only"):
        extract.run(_tiny_block(), OUT / "klayout_rc", method="klayout", rc=True)
    with pytest.raises(ZfError, match="choose 'magic' or 'klayout'"):
        extract.run(_tiny_block(), OUT / "other", method="fastcap")


def test_report_not_from_the_method_asked_cannot_pass(monkeypatch):
    """Whatever produced it, an extraction that is not the method asked (or lost a port) fails the report."""
    def substituted(b, out_dir, method="magic", rc=False):
        out_dir.mkdir(parents=True, exist_ok=True)
        p = out_dir / f"{b.name}_post.spice"
        p.write_text("* stand-in\n")
        return extract.Extracted(extract.method_name(method, rc), "klayout estimator", p, [])

    monkeypatch.setattr(extract, "run", substituted)
    rep = flow.signoff(_tiny_block(), OUT / "flow_substituted", checks=("extract",))
    assert rep["extract"]["asked"] == "magic C" and rep["extract"]["method"] == "klayout estimator"
    assert not rep["extract"]["pass"] and not rep["pass"]
    assert "(asked magic C)" in rep["extract"]["summary"]
    lost = extract.Extracted("magic C", "magic C", Path("x.spice"), [], ["ports not found in the Magic netlist: ['a']"])
    assert not lost.ok


def test_lna_signoff_refuses_rc_rather_than_ignoring_it(capsys):
    """The LNA is signed off with Magic C; `--rc` is an error, not a flag that is dropped."""
    from zf.cli import main
    assert main(["signoff", "lna", "--rc", "--no-rebench"]) == 2
    assert "zf: error: --rc: the LNA is signed off with Magic C extraction" in capsys.readouterr().err
