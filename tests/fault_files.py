"""What the planted faults' own files, and every text that describes them, must say: read, never run.

- A fault file is a patch in tests/faults/ (*.diff, *.patch) or a layout fault script in tests/faults/layout/
  (every *.py there but the helpers the scripts import, HELPERS). Its first HEAD_LINES lines say that it is
  a deliberate test bug (`unmarked`).
- A patch opens with a header, the text before its first diff line (git apply skips it), that says what it
  changes. Each number the header gives for the change is held to the patch's own changed lines
  (`unsupported`): "A -> B", "from A to B" and "B instead of A" need A on a removed line and B on an added
  one; a factor ("x 1.2", "0.7 of its length", "20 % high", "half its turns", "a quarter of its width")
  needs a removed number and an added number in that ratio (within 0.5 %), or the factor itself on an
  added line (a multiplier written into the code); a count ("12 copies", "8 fingers", "2 turns") needs
  that number on a line of the patch. A test file the header names must name the patch.
- Every other text that names a patch (README.md, docs/, the Markdown files of tests/, the docstrings and
  comments of tests/) is cut into items (a table row, a bullet with its continuation lines, a paragraph); the
  numbers of an item that names patches are held to those patches the same way, and a patch it names must
  exist (`described`).
- Each row of a table whose first column is headed "fault" names its fault's file (`unnamed_rows`), so
  that no description of a fault escapes the check above.

What the numbers cannot say (which device, which net, why a row fails) is held by the fault's own test,
which applies the patch and runs the product's commands on the copy.
"""
from __future__ import annotations

import io
import re
import tokenize
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
FAULTS = REPO / "tests" / "faults"
FIXTURES = REPO / "tests" / "fixtures"
MARK = "deliberate test bug"
HEAD_LINES = 5
HELPERS = ("gdsedit.py", "__init__.py", "conftest.py")   # tests/faults/layout/ modules that plant nothing
PATCH_SUFFIXES = (".diff", ".patch")

WORDS = {"one": 1, "two": 2, "three": 3, "four": 4, "five": 5, "six": 6, "seven": 7, "eight": 8,
         "nine": 9, "ten": 10, "eleven": 11, "twelve": 12}
FRACTIONS = {"half": 0.5, "a quarter of": 0.25, "a third of": 1 / 3, "twice": 2.0, "double": 2.0}
NUM = r"(\d+(?:\.\d+)?(?:e[-+]?\d+)?|" + "|".join(WORDS) + r")"
UNIT = r"(?:\s*(?:um|nm|ohm|kohm|turns?|copies|copy|fingers?|V|mA|uA|fF|pF|nH|pH)\b)?"
ARROW = re.compile(NUM + UNIT + r"\s*->\s*" + NUM, re.I)
FROM_TO = re.compile(r"\bfrom\s+" + NUM + UNIT + r"\s+to\s+" + NUM, re.I)
INSTEAD = re.compile(NUM + UNIT + r"(?:\s+[A-Za-z]+){0,2}\s+instead\s+of\s+" + NUM, re.I)
TIMES = re.compile(r"(?<![\w.])x\s?(\d*\.\d+)\b")
OF_ITS = re.compile(r"(?<![\w.])(\d*\.\d+) of (?:its|their|the design's)\b", re.I)
PERCENT = re.compile(r"(\d+(?:\.\d+)?)\s?% (higher|high|lower|low|wider|narrower|longer|shorter)\b", re.I)
FRACTION = re.compile(r"\b(" + "|".join(FRACTIONS) + r")\s+(?:its|their)\b", re.I)
COUNT = re.compile(r"(?<![\w.])" + NUM + r"\s+(?:cop(?:y|ies)|fingers?|turns?)\b", re.I)
LINE_NUMBER = re.compile(r"(?<![\w.])[-+]?\d+(?:\.\d+)?(?:e[-+]?\d+)?(?![\w])", re.I)
PATCH_NAME = re.compile(r"(?<![\w.-])([\w-]+\.(?:diff|patch))\b")   # a path before it is allowed
TEST_PATH = re.compile(r"\btests/[\w/]+\.py\b")


def fault_files(folder: Path = FAULTS) -> list[Path]:
    """The patches of `folder` and the fault scripts of its layout/ folder; a folder holding neither is an
    error, never an empty list."""
    folder = Path(folder)
    if not folder.is_dir():
        raise FileNotFoundError(f"no folder of planted faults: {folder}")
    patches = sorted(p for p in folder.iterdir() if p.is_file() and p.suffix in PATCH_SUFFIXES)
    layout = folder / "layout"
    scripts = sorted(p for p in layout.glob("*.py") if p.name not in HELPERS) if layout.is_dir() else []
    if not patches and not scripts:
        raise FileNotFoundError(f"no patch (*.diff, *.patch) or layout fault script in {folder}")
    return patches + scripts


def unmarked(files: list[Path]) -> list[str]:
    """The files whose first HEAD_LINES lines do not say they are a deliberate test bug."""
    return [str(f) for f in files
            if not any(MARK in ln.lower() for ln in Path(f).read_text(errors="replace").splitlines()[:HEAD_LINES])]


def split_patch(text: str) -> tuple[str, list[str]]:
    """(the header, the diff's lines): the header is every line before the first `diff --git` line or
    `--- ` line followed by `+++ `. A text without a diff is an error."""
    lines = text.splitlines()
    for i, ln in enumerate(lines):
        if ln.startswith("diff --git ") or (ln.startswith("--- ") and i + 1 < len(lines)
                                            and lines[i + 1].startswith("+++ ")):
            return "\n".join(lines[:i]), lines[i:]
    raise ValueError("no diff in the patch (no `diff --git` or `--- `/`+++ ` line)")


def changed_lines(diff: list[str]) -> dict:
    """The lines of the hunks: {"-": removed, "+": added, " ": context} (file headers and @@ lines left out)."""
    out = {"-": [], "+": [], " ": []}
    in_hunk = False
    for ln in diff:
        if ln.startswith("@@"):
            in_hunk = True
        elif ln.startswith(("diff --git ", "index ")) or (not in_hunk and ln.startswith(("--- ", "+++ "))):
            in_hunk = False
        elif in_hunk and ln[:1] in out:
            out[ln[:1]].append(ln[1:])
    return out


def _numbers(lines: list[str]) -> list[float]:
    return [float(m.group()) for ln in lines for m in LINE_NUMBER.finditer(ln)]


def _num(s: str) -> float:
    return float(WORDS.get(s.lower(), s))


def _close(a: float, b: float, rel: float = 1e-6) -> bool:
    return abs(a - b) <= rel * max(abs(a), abs(b)) + 1e-12


def claims(text: str) -> list[tuple]:
    """The numbers a text gives for a change: ("pair", old, new), ("factor", f, phrase), ("count", n, phrase)."""
    t = " ".join(text.split())
    out = [("pair", _num(m[1]), _num(m[2]), m.group()) for m in ARROW.finditer(t)]
    out += [("pair", _num(m[1]), _num(m[2]), m.group()) for m in FROM_TO.finditer(t)]
    out += [("pair", _num(m[2]), _num(m[1]), m.group()) for m in INSTEAD.finditer(t)]
    out += [("factor", float(m[1]), m.group()) for m in TIMES.finditer(t)]
    out += [("factor", float(m[1]), m.group()) for m in OF_ITS.finditer(t)]
    out += [("factor", 1 + float(m[1]) / 100 * (1 if m[2].lower() in ("higher", "high", "wider", "longer") else -1),
             m.group()) for m in PERCENT.finditer(t)]
    out += [("factor", FRACTIONS[m[1].lower()], m.group()) for m in FRACTION.finditer(t)]
    out += [("count", _num(m[1]), m.group()) for m in COUNT.finditer(t)]
    return out


def unsupported(text: str, patches: list[str]) -> list[str]:
    """The claims of `text` about a change that none of `patches` (patch texts) bears out, each as the
    phrase that makes it."""
    lines = {"-": [], "+": [], " ": []}
    for p in patches:
        for k, v in changed_lines(split_patch(p)[1]).items():
            lines[k] += v
    old, new, every = _numbers(lines["-"]), _numbers(lines["+"]), _numbers(lines["-"] + lines["+"] + lines[" "])
    bad = []
    for c in claims(text):
        if c[0] == "pair":
            ok = any(_close(a, c[1]) for a in old) and any(_close(b, c[2]) for b in new)
        elif c[0] == "factor":   # a removed and an added number in that ratio, or the factor written in
            ok = (any(a and _close(b / a, c[1], 0.005) for a in old for b in new)
                  or any(_close(b, c[1]) for b in new))
        else:
            ok = any(_close(n, c[1]) for n in every)
        if not ok:
            bad.append(c[-1])
    return bad


def header_faults(patch: Path) -> list[str]:
    """What a patch's header says that the patch does not bear out: its change numbers, and each test file it
    names that does not name the patch."""
    text = Path(patch).read_text()
    try:
        head, _ = split_patch(text)
    except ValueError as e:
        return [f"{Path(patch).name}: {e}"]
    if not head.strip():
        return [f"{Path(patch).name}: no header before the diff says what it changes"]
    out = [f"{Path(patch).name}: the header's '{c}' is not what the patch changes" for c in unsupported(head, [text])]
    for t in sorted(set(TEST_PATH.findall(head))):
        f = REPO / t
        if not f.is_file() or Path(patch).name not in f.read_text():
            out.append(f"{Path(patch).name}: the header names {t}, which does not apply it")
    return out


def find_patch(name: str) -> Path | None:
    """A patch named in a text: in tests/faults/ or a case's fixture folder."""
    for p in [FAULTS / name, *sorted(FIXTURES.glob(f"*/{name}"))]:
        if p.is_file():
            return p
    return None


def python_text(source: str) -> str:
    """The comments and docstrings (a string that is a statement of its own) of Python source, in order, a
    docstring its own paragraph; its code, and the strings inside code, left out."""
    out, starts = [], True
    for tok in tokenize.generate_tokens(io.StringIO(source).readline):
        if tok.type == tokenize.COMMENT:
            out.append(tok.string.lstrip("#").strip())
        elif tok.type == tokenize.STRING and starts:
            out.append("\n" + re.sub(r"^[rbfuRBFU]*", "", tok.string).strip("\"'") + "\n")
        if tok.type not in (tokenize.COMMENT, tokenize.NL):
            starts = tok.type in (tokenize.NEWLINE, tokenize.INDENT, tokenize.DEDENT)
    return "\n".join(out)


def items(text: str) -> list[str]:
    """A text cut into items: each table row, each bullet with its continuation lines, each paragraph."""
    out, cur = [], []
    for ln in text.splitlines():
        s = ln.strip()
        starts = s.startswith("|") or s.startswith(("- ", "* ")) or re.match(r"\d+\. ", s)
        if not s or starts:
            if cur:
                out.append("\n".join(cur))
            cur = []
        if s.startswith("|"):
            out.append(s)
        elif s:
            cur.append(s)
    if cur:
        out.append("\n".join(cur))
    return out


def described(path: Path, text: str | None = None) -> list[str]:
    """In the text of `path` (a Markdown file or Python source), each item that names a patch: a patch that
    is not there, and each change number the named patches do not bear out."""
    path = Path(path)
    text = path.read_text() if text is None else text
    if path.suffix == ".py":
        text = python_text(text)
    out = []
    for it in items(text):
        # NAME.diff, BLOCK_WHAT.diff: placeholders of the how-to, no patch
        names = sorted(n for n in set(PATCH_NAME.findall(it)) if not n.split(".")[0].isupper())
        if not names:
            continue
        found = [find_patch(n) for n in names]
        out += [f"{path.name}: names {n}, which is not in tests/faults/ or tests/fixtures/" for n, p in
                zip(names, found) if p is None]
        patches = [p.read_text() for p in found if p is not None]
        if patches:
            out += [f"{path.name}: '{c}' is not what {', '.join(names)} changes"
                    for c in unsupported(it, patches)]
    return out


def fault_names(folder: Path = FAULTS) -> set[str]:
    """What may name a fault in a table row: its patch's file name, its layout script's file name or stem."""
    files = fault_files(folder)
    return {f.name for f in files} | {f.stem for f in files if f.suffix == ".py"}


def unnamed_rows(path: Path, text: str | None = None, names: set | None = None) -> list[str]:
    """The rows of each Markdown table headed `| fault |` that name no fault file (a patch, a layout script)
    and no case (c-...)."""
    text = Path(path).read_text() if text is None else text
    names = fault_names() if names is None else names
    out, in_table = [], False
    for ln in text.splitlines():
        s = ln.strip()
        if not s.startswith("|"):
            in_table = False
            continue
        cells = [c.strip() for c in s.strip("|").split("|")]
        if not in_table:
            in_table, fault_table = True, cells[0].lower() == "fault"
            continue
        if fault_table and not set(cells) <= {"", "---", ":---", "---:"}:
            words = set(re.findall(r"[\w.-]+", s))
            if not (words & names or PATCH_NAME.search(s) or re.search(r"\bc-[a-z0-9-]+", s)):
                out.append(f"{Path(path).name}: a fault row names no fault file: {s[:100]}")
    return out


def texts() -> list[Path]:
    """Every text of the project that may describe a planted fault."""
    return sorted([REPO / "README.md", *(REPO / "docs").rglob("*.md"), *(REPO / "tests").rglob("*.md"),
                   *(REPO / "tests").rglob("*.py")])
