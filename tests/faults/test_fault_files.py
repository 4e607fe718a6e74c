"""The planted faults' own files, and every text of the project that describes one (tests/fault_files.py):
each fault file says in its first lines that it is a deliberate test bug; each patch opens with a header
whose change numbers are the patch's own; every item of the README, docs/ and tests/ that names a patch
gives the patch's numbers; every row of a fault table names its fault's file. Each check is also run on
planted input (a mark one line too late, a garbled header, a garbled description) and must name it."""
import subprocess
from pathlib import Path

import pytest

import fault_files as F

HERE = Path(__file__).parent


def _patch(tmp_path, name, header, like):
    """A copy of tests/faults/`like` under `name` whose header is `header` (its diff unchanged)."""
    _, diff = F.split_patch((F.FAULTS / like).read_text())
    p = tmp_path / name
    p.write_text(header + "\n".join(diff) + "\n")
    return p


# ---------------------------------------------------------------- the mark
def test_every_fault_file_says_it_is_a_deliberate_test_bug():
    files = F.fault_files()
    assert {f.suffix for f in files} == {".diff", ".py"}
    assert F.unmarked(files) == []


def test_every_layout_script_is_a_fault_the_tests_plant():
    """A .py in tests/faults/layout/ is either a fault script test_layout_faults.py runs or one of the
    helpers the scripts import, so the mark's check leaves out no fault."""
    runs = (HERE / "test_layout_faults.py").read_text()
    scripts = [f for f in F.fault_files() if f.suffix == ".py"]
    assert scripts and all(f'"{f.stem}":' in runs for f in scripts), scripts
    helpers = [p for p in (F.FAULTS / "layout").glob("*.py") if p.name in F.HELPERS]
    assert helpers and all(any(f"import {h.stem}" in f.read_text() or f"from {h.stem} " in f.read_text()
                                for f in scripts) for h in helpers)


def test_the_mark_is_looked_for_in_the_first_five_lines(tmp_path):
    (tmp_path / "layout").mkdir()
    body = "--- a/x\n+++ b/x\n@@ -1 +1 @@\n-a\n+b\n"
    (tmp_path / "line5.diff").write_text("#\n#\n#\n#\n# A Deliberate Test Bug: marked on its fifth line.\n" + body)
    (tmp_path / "line6.diff").write_text("#\n#\n#\n#\n#\n# DELIBERATE TEST BUG: marked one line too late.\n" + body)
    (tmp_path / "none.patch").write_text(body)
    (tmp_path / "layout" / "marked.py").write_text('"""A deliberate test bug (a planted layout fault)."""\n')
    (tmp_path / "layout" / "bare.py").write_text('"""Planted layout fault: a shape moved."""\n')
    (tmp_path / "layout" / "gdsedit.py").write_text('"""What the scripts share."""\n')
    files = F.fault_files(tmp_path)
    assert [f.name for f in files] == ["line5.diff", "line6.diff", "none.patch", "bare.py", "marked.py"]
    assert sorted(Path(f).name for f in F.unmarked(files)) == ["bare.py", "line6.diff", "none.patch"]


def test_a_folder_without_faults_is_an_error(tmp_path):
    with pytest.raises(FileNotFoundError, match="no folder"):
        F.fault_files(tmp_path / "missing")
    (tmp_path / "layout").mkdir()
    (tmp_path / "layout" / "gdsedit.py").write_text("")
    with pytest.raises(FileNotFoundError, match="no patch"):
        F.fault_files(tmp_path)


# ---------------------------------------------------------------- the patches' headers
def test_every_patch_header_says_what_it_changes():
    patches = [f for f in F.fault_files() if f.suffix in F.PATCH_SUFFIXES]
    assert patches
    assert [x for p in patches for x in F.header_faults(p)] == []


def test_every_patch_applies_and_is_applied_by_a_test_and_listed():
    """Each patch applies to the tree as it is (git apply --check), a test module names it, and the table
    of tests/faults/README.md does."""
    tests = [p.read_text() for p in (F.REPO / "tests").rglob("test_*.py") if p.name != Path(__file__).name]
    table = (F.FAULTS / "README.md").read_text()
    for p in (f for f in F.fault_files() if f.suffix in F.PATCH_SUFFIXES):
        r = subprocess.run(["git", "apply", "--check", str(p)], cwd=F.REPO, stdin=subprocess.DEVNULL,
                           capture_output=True, text=True)
        assert r.returncode == 0, (p.name, r.stderr)
        assert any(p.name in t for t in tests), f"no test applies {p.name}"
        assert f"`{p.name}`" in table, f"{p.name} is not in the table of tests/faults/README.md"


GARBLED = [
    # a number that is not the patch's, each kind of claim
    ("lna_load2_half_turns.diff", "# DELIBERATE TEST BUG: Ld2 turns 3 -> 1.\n", "3 -> 1"),
    ("lna_load2_half_turns.diff", "# DELIBERATE TEST BUG: Ld2 from 4 to 3 turns.\n", "from 4 to 3"),
    ("lna_m1_quarter.diff", "# DELIBERATE TEST BUG: each of its 14 copies.\n", "14 copies"),
    ("lna_m1_quarter.diff", "# DELIBERATE TEST BUG: M1 5 um wide instead of 21 um.\n", "5 um wide instead of 21"),
    ("vref_r2_ratio_skew.diff", "# DELIBERATE TEST BUG: R2 x 1.21.\n", "x 1.21"),
    ("vref_r2_ratio_skew.diff", "# DELIBERATE TEST BUG: R2 21 % high.\n", "21 % high"),
    ("bias_rs_low.diff", "# DELIBERATE TEST BUG: RS at 0.71 of its length.\n", "0.71 of its"),
    ("lna_load2_half_turns.diff", "# DELIBERATE TEST BUG: Ld2 at a quarter of its turns.\n", "a quarter of its"),
    # the sense swapped: old for new
    ("lna_load2_half_turns.diff", "# DELIBERATE TEST BUG: Ld2 turns 2 -> 4.\n", "2 -> 4"),
    ("lna_m1_quarter.diff", "# DELIBERATE TEST BUG: M1 20 um wide instead of 5 um.\n", "20 um wide instead of 5"),
    ("bias_rs_low.diff", "# DELIBERATE TEST BUG: RS 30 % longer.\n", "30 % longer"),
]


@pytest.mark.parametrize("like,header,named", GARBLED, ids=[g[2] for g in GARBLED])
def test_a_header_number_the_patch_does_not_bear_out_is_named(tmp_path, like, header, named):
    p = _patch(tmp_path, like, header, like)
    assert [x for x in F.header_faults(p) if f"'{named}" in x], F.header_faults(p)
    # the same header with the patch's own number passes (each case just past what the patch holds)
    good = {"3 -> 1": "4 -> 2", "from 4 to 3": "from 4 to 2", "14 copies": "12 copies",
            "5 um wide instead of 21": "5 um wide instead of 20", "x 1.21": "x 1.2", "21 % high": "20 % high",
            "0.71 of its": "0.7 of its", "a quarter of its": "half its", "2 -> 4": "4 -> 2",
            "20 um wide instead of 5": "5 um wide instead of 20", "30 % longer": "30 % shorter"}[named]
    ok = _patch(tmp_path, "ok_" + like, header.replace(named, good), like)
    assert F.header_faults(ok) == []


def test_a_factor_is_held_within_half_a_percent(tmp_path):
    """R2 goes 111.2e3 -> 133.44e3: x 1.2048 (0.4 % off) passes, x 1.2072 (0.6 % off) is named; a pair is
    held exactly (4 -> 2.001 turns is named)."""
    assert F.header_faults(_patch(tmp_path, "a.diff", "# DELIBERATE TEST BUG: R2 x 1.2048.\n", "vref_r2_ratio_skew.diff")) == []
    assert F.header_faults(_patch(tmp_path, "b.diff", "# DELIBERATE TEST BUG: R2 x 1.2072.\n", "vref_r2_ratio_skew.diff"))
    assert F.header_faults(_patch(tmp_path, "c.diff", "# DELIBERATE TEST BUG: turns 4 -> 2.001.\n",
                                  "lna_load2_half_turns.diff"))


def test_a_header_that_is_missing_or_names_the_wrong_test_is_named(tmp_path):
    bare = _patch(tmp_path, "bare.diff", "", "lna_cp_dropped.diff")
    assert [x for x in F.header_faults(bare) if "no header" in x]
    wrong = _patch(tmp_path, "lna_cp_dropped.diff", "# DELIBERATE TEST BUG: a planted fault for a test "
                   "(tests/faults/test_vref_faults.py).\n", "lna_cp_dropped.diff")
    assert [x for x in F.header_faults(wrong) if "tests/faults/test_vref_faults.py" in x]
    (tmp_path / "right").mkdir()
    right = _patch(tmp_path / "right", "lna_cp_dropped.diff", "# DELIBERATE TEST BUG: a planted fault for a test "
                   "(tests/faults/test_lna_faults.py).\n", "lna_cp_dropped.diff")
    assert F.header_faults(right) == []
    nodiff = tmp_path / "nodiff.diff"
    nodiff.write_text("# DELIBERATE TEST BUG: a header and nothing after it.\n")
    assert [x for x in F.header_faults(nodiff) if "no diff" in x]


# ---------------------------------------------------------------- every text that names a patch
def test_every_text_that_names_a_patch_gives_its_numbers():
    found = F.texts()
    assert F.REPO / "README.md" in found and F.FAULTS / "README.md" in found and F.FAULTS / "test_lna_faults.py" in found
    assert [x for t in found for x in F.described(t)] == []


def test_every_row_of_a_fault_table_names_its_file():
    tables = [t for t in F.texts() if t.suffix == ".md" and "| fault |" in t.read_text()]
    assert F.FAULTS / "README.md" in tables and len(tables) >= 4, tables
    assert [x for t in tables for x in F.unnamed_rows(t)] == []


def test_a_description_the_patch_does_not_bear_out_is_named(tmp_path):
    """A fault test's docstring with two numbers that are not its patches' (14 copies, 3 -> 1 turns), a table
    row and a bullet's continuation line; the forms with the patches' numbers pass."""
    doc = ('"""The LNA\'s planted faults.\n\n'
           '- lna_m1_quarter.diff: M1 at a quarter of its width (14 copies: each copy a quarter wide), the same\n'
           '  bias reference: NF and S11 of band 1 fail.\n'
           '- lna_cp_dropped.diff: Cp of the Lp||Cp gate tank removed.\n'
           '- lna_load2_half_turns.diff: the stage-2 load spiral Ld2 at half its turns (3 -> 1; same width,\n'
           '  space and inner diameter).\n"""\nX = "lna_m1_quarter.diff: 13 copies, in code: not a description"\n')
    py = tmp_path / "test_x.py"
    py.write_text(doc)
    bad = F.described(py)
    assert len(bad) == 2 and "'14 copies' is not what lna_m1_quarter.diff" in bad[0] and "'3 -> 1'" in bad[1], bad
    py.write_text(doc.replace("14 copies", "12 copies").replace("3 -> 1", "4 -> 2"))
    assert F.described(py) == []
    md = tmp_path / "x.md"
    md.write_text("| fault | change |\n|---|---|\n| `vref_r2_ratio_skew.diff` | both R2 x 1.25 |\n\n"
                  "* `bias_rs_low.diff`: the gm-setting resistor\n  at 0.8 of its length\n\n"
                  "A paragraph on `tests/faults/gone_away.diff`.\n")
    bad = F.described(md)
    assert [b.split(": ", 1)[1] for b in bad] == [
        "'x 1.25' is not what vref_r2_ratio_skew.diff changes", "'0.8 of its' is not what bias_rs_low.diff changes",
        "names gone_away.diff, which is not in tests/faults/ or tests/fixtures/"], bad
    md.write_text(md.read_text().replace("1.25", "1.2").replace("0.8", "0.7").replace("gone_away", "lna_cp_dropped"))
    assert F.described(md) == []


def test_a_fault_table_row_without_its_file_is_named(tmp_path):
    md = tmp_path / "x.md"
    md.write_text("| fault | change |\n|---|---|\n| `lna_cp_dropped.diff` | Cp removed |\n"
                  "| net_open | a route cut |\n| m1_quarter | M1 a quarter wide |\n\n"
                  "| other | table |\n|---|---|\n| m1_quarter | not a fault table |\n")
    bad = F.unnamed_rows(md)
    assert len(bad) == 1 and "m1_quarter | M1 a quarter wide" in bad[0], bad
