"""The doctor: a missing tool, a wrong kit, a Python without klayout or an old ngspice is a one-line error
naming what is missing and the fix (and the test run stops on it: tests/conftest.py)."""
import os
import stat

import pytest

from zf import cli, kit
from zf.errors import ZfError


def _fake(bin_dir, name, text):
    p = bin_dir / name
    p.write_text("#!/bin/sh\n" + text + "\n")
    p.chmod(p.stat().st_mode | stat.S_IEXEC)
    return p


def _one_line_error(capsys, fragment):
    assert cli.main(["doctor"]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and err[0].startswith("zf: error:") and fragment in err[0], err


def test_the_machine_passes_the_doctor(capsys):
    assert cli.main(["doctor"]) == 0
    assert f"ngspice {kit.ngspice_version()}" in capsys.readouterr().out


def test_a_wrong_kit_is_one_line(tmp_path, monkeypatch, capsys):
    (tmp_path / "nokit").mkdir()                      # a PDK_ROOT that holds some other kit only
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    _one_line_error(capsys, f"$PDK_ROOT/{kit.KIT_NAME} does not exist")


def test_a_missing_tool_is_one_line(tmp_path, monkeypatch, capsys):
    for t in ("klayout", "magic"):                    # every tool but ngspice
        _fake(tmp_path, t, "exit 0")
    monkeypatch.setenv("PATH", str(tmp_path))
    _one_line_error(capsys, "ngspice is not on PATH")


def test_an_old_ngspice_is_one_line(tmp_path, monkeypatch, capsys):
    _fake(tmp_path, "ngspice", "echo '** ngspice-44 : Circuit level simulation program'")
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    _one_line_error(capsys, "ngspice 44 is too old")


def test_a_python_without_klayout_is_one_line(tmp_path, monkeypatch, capsys):
    exe = _fake(tmp_path, "python3", "exit 1")        # cannot import klayout.db
    monkeypatch.setenv("PYTHON_EXE", str(exe))
    _one_line_error(capsys, "cannot import klayout.db")
    monkeypatch.delenv("PYTHON_EXE")
    with pytest.raises(ZfError, match="PYTHON_EXE is not set"):
        kit.doctor()

