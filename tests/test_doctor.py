"""The doctor: a missing tool, a wrong kit, a Python without klayout or an old ngspice is a one-line error
naming what is missing and the fix (and the test run stops on it: tests/conftest.py)."""
import ast
import os
import re
import stat
from pathlib import Path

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



# ------------------------------------------------------------------ the kit's contents
def _kit_paths() -> list[str]:
    return [r for rels in kit.KIT_FILES.values() for r in rels]


def _fake_kit(root):
    """A kit of links to this machine's kit holding what the doctor reads and no more: the files of
    KIT_FILES, each folder of it and the models' and OSDI folders as real folders of links to what the real
    ones hold (so a test removes a link, never a file of the kit). Returns $PDK_ROOT."""
    real = kit.pdk_root()
    fake = root / kit.KIT_NAME
    folders = [kit.MODELS, "libs.tech/ngspice/osdi"] + [r.rstrip("/") for r in _kit_paths() if r.endswith("/")]
    for rel in folders:
        (fake / rel).mkdir(parents=True)
        for f in (real / rel).iterdir():
            (fake / rel / f.name).symlink_to(f)
    for rel in _kit_paths():
        p = fake / rel
        if not rel.endswith("/") and not p.is_symlink():
            p.parent.mkdir(parents=True, exist_ok=True)
            p.symlink_to(real / rel)
    return root


def _remove(p: Path) -> None:
    """A link of the fake kit removed; a folder: every link in it."""
    for q in (list(p.iterdir()) if p.is_dir() and not p.is_symlink() else [p]):
        assert q.is_symlink(), q          # never a file of the real kit
        q.unlink()


def test_a_kit_folder_that_is_empty_is_one_line(tmp_path, monkeypatch, capsys):
    """$PDK_ROOT/ihp-sg13g2 present and empty: the doctor names the models and both decks it lacks."""
    (tmp_path / kit.KIT_NAME).mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert cli.main(["doctor"]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and err[0].startswith("zf: error:"), err
    for what in ("the ngspice models", "the DRC deck", "the LVS deck", "libs.tech/ngspice/.spiceinit",
                 "run_drc.py", "run_lvs.py"):
        assert what in err[0], what


def test_the_fake_kit_passes_the_doctor(tmp_path, monkeypatch):
    """The fake kit below holds what the doctor reads: it passes, so each removal after fails for its file."""
    monkeypatch.setenv("PDK_ROOT", str(_fake_kit(tmp_path)))
    assert kit.kit_missing() == []
    kit.doctor()


@pytest.mark.parametrize("rel", _kit_paths())
def test_each_kit_file_missing_is_named(rel, tmp_path, monkeypatch, capsys):
    """Each file and folder of KIT_FILES removed from a kit that has everything else (a folder: left empty)."""
    root = _fake_kit(tmp_path)
    _remove(root / kit.KIT_NAME / rel.rstrip("/"))
    monkeypatch.setenv("PDK_ROOT", str(root))
    missing = [r for _, r in kit.kit_missing()]
    assert rel in missing and set(missing) <= {r for r in _kit_paths() if r.startswith(rel)}   # a folder: what it held
    _one_line_error(capsys, rel)


@pytest.mark.parametrize("damage, named", [
    ("sg13g2_moslv_mod.lib", f"{kit.MODELS}/sg13g2_moslv_mod.lib"),        # included by cornerMOSlv.lib
    ("sg13g2_moslv_parm.lib", f"{kit.MODELS}/sg13g2_moslv_parm.lib"),      # two includes down
    ("capacitors_mod.lib", f"{kit.MODELS}/capacitors_mod.lib"),            # included by cornerCAP.lib
    ("empty:resistors_mod.lib", f"{kit.MODELS}/resistors_mod.lib"),       # present, empty
    ("section:cornerHBT.lib:hbt_wcs_mismatch", f"{kit.MODELS}/cornerHBT.lib: hbt_wcs_mismatch"),
    ("section:cornerMOSlv.lib:mos_fs", f"{kit.MODELS}/cornerMOSlv.lib: mos_fs"),
    ("osdi:psp103.osdi", "libs.tech/ngspice/osdi/psp103.osdi"),
])
def test_what_the_models_load_is_checked(damage, named, tmp_path, monkeypatch, capsys):
    """Beyond KIT_FILES: the model files the listed ones include, a file present but empty, a corner's
    library section, an OSDI model the .spiceinit loads."""
    root = _fake_kit(tmp_path)
    models = root / kit.KIT_NAME / kit.MODELS
    kind, _, arg = damage.rpartition(":") if damage.startswith(("empty", "osdi")) else (None, None, damage)
    if damage.startswith("section:"):
        _, fname, sec = damage.split(":")
        text = (models / fname).read_text()
        _remove(models / fname)
        (models / fname).write_text(re.sub(rf"(?im)^(\s*\.lib\s+){sec}\s*$", rf"\g<1>{sec}_gone", text))
    elif kind == "empty":
        _remove(models / arg)
        (models / arg).write_text("")
    elif kind == "osdi":
        _remove(root / kit.KIT_NAME / "libs.tech/ngspice/osdi" / arg)
    else:
        _remove(models / arg)
    monkeypatch.setenv("PDK_ROOT", str(root))
    assert named in [r for _, r in kit.kit_missing()]
    _one_line_error(capsys, "the ngspice models")


def test_every_kit_path_the_flow_reads_is_checked():
    """Each accessor's file and each model file the flow reads is in KIT_FILES (so the doctor checks it), and
    nothing in src/ builds a path into the kit but kit_file/model_file."""
    listed = set(_kit_paths())
    root = kit.pdk_root()
    for fn in (kit.spiceinit, kit.itf_file, kit.lyp_file, kit.drc_script, kit.lvs_script, kit.magicrc):
        assert str(fn().relative_to(root)) in listed, fn.__name__
    read = [f for f, _ in kit.CORNER_LIBS.values()] + [kit.MISMATCH_INCLUDES[0], "resistors_mod.lib"]
    assert {f"{kit.MODELS}/{f}" for f in read} <= listed
    joins = re.compile(r"(models_dir|klayout_tech_dir|ngspice_dir|pdk_root)\(\)\s*/")
    for py in Path(kit.__file__).parent.rglob("*.py"):
        if py.name != "kit.py":
            assert not joins.search(py.read_text()), py
    text = Path(kit.__file__).read_text()
    tree = ast.parse(text)
    joining = {f.name for f in ast.walk(tree) if isinstance(f, ast.FunctionDef)
               and joins.search(ast.get_source_segment(text, f))}
    # kit_file builds the checked path; the three folders are handed to tools whole (sourcepath, KLAYOUT_PATH)
    assert joining == {"kit_file", "ngspice_dir", "models_dir", "klayout_tech_dir"}
