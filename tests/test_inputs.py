"""Bad input on the command line: a one-line error naming the input and the fix, exit 2, before anything
runs or is written. The PVT lists are held to the table's corners, temperatures and supplies (just inside
and just past each end), each option to the blocks that take it (zf.cli.TAKES), the counts and factors to
their least, `zf spiral` to its help; the case ../shared/cases/c-bad-input runs as its README gives it."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

from zf import RESULTS, cli
from zf.bench import fanout
from zf.errors import ZfError
from zf.signoff import spec

REPO = Path(__file__).resolve().parents[1]
CASE = "c-bad-input"
SHARED_CASE = REPO.parent / "shared" / "cases" / CASE / "README.md"
FIXTURE = Path(__file__).parent / "fixtures" / CASE / "README.md"


def _tree(root: Path) -> set:
    return {(str(p), p.stat().st_mtime_ns) for p in root.rglob("*")} if root.exists() else set()


def _one_line(capsys, argv, *fragments):
    """`zf ARGV` in this process: exit 2, one line on stderr naming each fragment, nothing new in results."""
    before = _tree(RESULTS)
    assert cli.main(argv) == 2, argv
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and err[0].startswith("zf: error:"), err
    for f in fragments:
        assert f in err[0], (f, err[0])
    assert _tree(RESULTS) == before
    return err[0]


# ------------------------------------------------------------------ PVT lists against the table
def test_the_lists_are_the_tables():
    d = spec.load()
    cs, ts, vs = fanout.table_grid()
    assert list(cs) == d["corners"] and list(ts) == [float(t) for t in d["temps_c"]]
    assert list(vs) == [float(v) for v in d["supply_v"]]
    assert fanout.pvt_lists("tt,ff", "-40,125", "1.08,1.32") == (["tt", "ff"], [-40.0, 125.0], [1.08, 1.32])
    assert fanout.pvt_lists("ss,ss") == (["ss"], None, None)


@pytest.mark.parametrize("opt, value, fragment", [
    ("temp", "-40.5", "outside the table's temperatures, -40..125 C"),     # just past the least
    ("temp", "125.5", "outside the table's temperatures, -40..125 C"),     # just past the greatest
    ("temp", "300", "outside the table's temperatures, -40..125 C"),
    ("temp", "85", "not one of the table's temperatures (-40,27,125 C"),    # inside the span, no point of it
    ("temp", "nan", "outside"),
    ("vdd", "1.07", "outside the table's supplies, 1.08..1.32 V"),
    ("vdd", "1.33", "outside the table's supplies, 1.08..1.32 V"),
    ("vdd", "1.1", "not one of the table's supplies (1.08,1.2,1.32 V"),
    ("corner", "xx", "not one of the table's corners (tt,ss,ff,sf,fs"),
    ("corner", "tt,", "not a comma list"),
    ("corner", "", "not a comma list"),
    ("temp", "x", "not a comma list"),
    ("vdd", "1.2,,1.32", "not a comma list"),
])
def test_a_point_off_the_table_is_refused(opt, value, fragment):
    kw = {"corner": "corners", "temp": "temps", "vdd": "vdds"}[opt]
    with pytest.raises(ZfError) as e:
        fanout.pvt_lists(**{kw: value})
    assert str(e.value).startswith(f"--{opt}: ") and fragment in str(e.value) and "\n" not in str(e.value)
    inside = {"temp": ("-40", "125"), "vdd": ("1.08", "1.32"), "corner": ("tt", "fs")}[opt]
    for v in inside:                                    # each end of the table passes
        assert fanout.pvt_lists(**{kw: v})


@pytest.mark.parametrize("block", list(cli.TAKES["bench"]))
def test_every_bench_refuses_a_temperature_off_the_table(block, capsys):
    """Each block that takes --temp refuses 126 C; each that does not refuses --temp at all."""
    takes = "temp" in cli.TAKES["bench"][block]
    _one_line(capsys, ["bench", block, "--temp", "126"], "--temp", "-40..125 C" if takes else "does not take it")


# ------------------------------------------------------------------ options and the blocks that take them
def _commands():
    return cli.build_parser().zf_commands


@pytest.mark.parametrize("cmd", list(cli.TAKES))
def test_takes_names_every_block_and_option(cmd):
    """TAKES holds each block the command offers, each option it has is taken by some block, and the help
    of each option lists the blocks that take it."""
    p = _commands()[cmd]
    choices = next(a.choices for a in p._actions if a.dest == "block")
    assert sorted(cli.TAKES[cmd]) == sorted(choices)
    opts = cli._options(p)
    for act in opts:
        who = [b for b, t in cli.TAKES[cmd].items() if act.dest in t]
        assert who and act.help.endswith(f"[{', '.join(who)}]"), act.dest
    known = {a.dest for a in opts}
    for takes in cli.TAKES[cmd].values():
        assert set(takes) <= known


_VALUE = {"corner": "tt", "temp": "27", "vdd": "1.2", "rows": "s11_b1", "chip": "chips/sensor_hub.yaml",
          "mc": "3", "seed": "3", "corner_mc": "2", "spiral_r": "1.5"}


def _not_taken():
    out = []
    for cmd, blocks in cli.TAKES.items():
        for act in cli._options(_commands()[cmd]):
            for block, takes in blocks.items():
                if act.dest not in takes:
                    val = [] if act.nargs == 0 else [_VALUE.get(act.dest, "x")]
                    out.append((cmd, block, act.option_strings[0], val))
    return out


@pytest.mark.parametrize("cmd, block, opt, val", _not_taken())
def test_an_option_the_block_does_not_take_is_refused(cmd, block, opt, val, capsys):
    """Every (block, option) pair TAKES leaves out, with a value the option itself accepts."""
    why = cli.WHY_NOT.get((cmd, block, opt.lstrip("-").replace("-", "_")))
    _one_line(capsys, [cmd, block, opt, *val], opt, f"{why}; drop {opt}" if why else f"`zf {cmd} {block}` does not take it")


@pytest.mark.parametrize("argv, fragment", [
    (["bench", "tile", "--mc", "-1"], "argument --mc: -1 is out of range"),        # its least is 0
    (["bench", "tile", "--mc", "x"], "argument --mc: 'x' is not a whole number"),
    (["bench", "vref", "--corner-mc", "-1"], "argument --corner-mc"),
    (["bench", "tile", "--seed", "-1"], "argument --seed"),
    (["bench", "tile", "--seed", str(2 ** 31)], "argument --seed"),               # just past its greatest
    (["bench", "tile", "--spiral-r", "0"], "argument --spiral-r"),
    (["bench", "tile", "--spiral-r", "inf"], "argument --spiral-r"),
    (["tune", "lna", "--iters", "0"], "argument --iters"),                        # would write the design
    (["bench", "lna", "--rows", ","], "--rows"),
    (["bench", "lna", "--rows", ""], "--rows"),
    (["bench", "vref", "--rows", "vref_spread"], "--rows vref_spread"),           # the Monte Carlo's figure
    (["bench", "nope"], "invalid choice: 'nope'"),
    (["spec", "nope"], "block 'nope' is not a block of the table"),
    (["check", "nope"], "block 'nope' is not a block of the table"),
    (["unmet", "extra"], "unrecognized arguments: extra"),
    (["size", "lna", "--ids", "8.01m"], "--ids: 8.01 mA cannot be met"),          # the table's lna_idd limit
    (["size", "lna", "--ids", "2.99m"], "--ids: 2.99 mA cannot be met"),
    (["size", "lna", "--ids", "8mV"], "--ids: '8mV' is not a current"),
    (["size", "lna", "--bands", "nan,5.3"], "--bands: band centres must be plain finite numbers"),
])
def test_a_bad_value_is_one_line(argv, fragment, capsys):
    _one_line(capsys, argv, fragment)


def test_the_least_counts_pass_the_types():
    from zf import args
    assert args.count(0)("0") == 0 and args.count(1)("1") == 1 and args.seed(str(2 ** 31 - 1)) == 2 ** 31 - 1
    assert args.positive("1e-9") == 1e-9


@pytest.mark.parametrize("jobs", ["x", "0", "-2", "1.5"])
def test_a_bad_zf_jobs_is_one_line(jobs, monkeypatch):
    from zf.bench import runner
    monkeypatch.setenv("ZF_JOBS", jobs)
    with pytest.raises(ZfError, match=r"^ZF_JOBS='.*': give the number of ngspice runs at once"):
        runner.jobs_default()
    monkeypatch.setenv("ZF_JOBS", "1")
    assert runner.jobs_default() == 1


# ------------------------------------------------------------------ zf spiral against its help
GEOM = ["--turns", "2", "--width", "12", "--space", "3", "--din", "200"]       # dout 254 um


@pytest.mark.parametrize("argv, fragment", [
    (["--solve", "3n", "--freq", "2.45,5.3"], "--freq 2.45,5.3: --solve chooses"),
    (["--solve", "3n", "--freq", "x"], "--freq: 'x' is not a frequency"),
    ([*GEOM, "--freq", "2.45,"], "--freq: '2.45,' is not a frequency"),
    ([*GEOM, "--freq", "0.0999"], "--freq: 0.0999 GHz is outside 0.1..20 GHz"),   # just past the sweep's ends
    ([*GEOM, "--freq", "20.001"], "--freq: 20.001 GHz is outside 0.1..20 GHz"),
    ([*GEOM, "--freq", "nan"], "--freq: nan GHz is outside"),
    ([*GEOM, "--dout-max", "253.9"], "the outer size is 254.0 um, above --dout-max 253.9 um"),
    (["--solve", "0"], "--solve 0: give the inductance"),
    (["--solve", "3nF"], "--solve: unit"),
    (["--solve", "3n", "--turns", "3"], "--turns: --solve chooses the geometry"),
    (["--solve", "3n", "--shape", "square"], "--shape square: --solve chooses an octagon"),
    (["--solve", "3n", "--dout-max", "nan"], "argument --dout-max"),
    (["--turns", "3", "--width", "nan", "--space", "2", "--din", "50"], "argument --width"),
    (["--turns", "0", "--width", "5", "--space", "2", "--din", "50"], "argument --turns"),
    ([*GEOM, "--name", "a b"], "--name: 'a b' is not a SPICE subckt name"),
    ([*GEOM, "--name", "../x"], "--name: '../x'"),
])
def test_spiral_inputs_are_held_to_its_help(argv, fragment, capsys):
    _one_line(capsys, ["spiral", *argv], fragment)


def test_spiral_out_a_folder_is_one_line(tmp_path, capsys):
    _one_line(capsys, ["spiral", *GEOM, "--out", str(tmp_path)], f"--out: {tmp_path} is a folder")
    assert not list(tmp_path.iterdir())


def test_spiral_reports_at_each_frequency_of_a_list(tmp_path, capsys):
    """A geometry at a comma list, its ends the sweep's and the outer size at --dout-max: one line each."""
    out = tmp_path / "s.sp"
    assert cli.main(["spiral", *GEOM, "--dout-max", "254", "--freq", "0.1,2.45,20", "--out", str(out)]) == 0
    lines = [ln for ln in capsys.readouterr().out.splitlines() if ln.strip().startswith("f = ")]
    assert [ln.split()[2] for ln in lines] == ["0.1", "2.45", "20"] and out.is_file()


# ------------------------------------------------------------------ the case
def test_case_fixture_is_the_shared_case():
    assert SHARED_CASE.is_file(), f"the case is not beside the repository: {SHARED_CASE}"
    assert FIXTURE.read_bytes() == SHARED_CASE.read_bytes()


def _zf(tmp: Path, *argv, env=None):
    """The product's own command, `zf ARGV`, in a process of its own writing under tmp/build."""
    e = dict(os.environ, ZF_BUILD=str(tmp / "build"), **(env or {}))
    return subprocess.run([sys.executable, "-m", "zf.cli", *argv], cwd=REPO, env=e, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True)


def _empty_kit(tmp):
    (tmp / "kit" / "ihp-sg13g2").mkdir(parents=True)
    return {"PDK_ROOT": str(tmp / "kit")}


def _bad_profile(tmp):
    p = tmp / "sensor_hub_bad.yaml"
    text = (REPO / "chips" / "sensor_hub.yaml").read_text()
    assert "band_edges_ghz: [[2.4, 2.5], [5.15, 5.35]]" in text
    p.write_text(text.replace("band_edges_ghz: [[2.4, 2.5], [5.15, 5.35]]", "band_edges_ghz: [[2.4, x], [5.15, 5.35]]"))
    return str(p)


CASE_INPUTS = {   # the case's five inputs, as its README gives them: command, what the one line must name
    "1 an empty kit folder": (lambda t: ["doctor"], _empty_kit, ("the ngspice models", "the DRC deck", "the LVS deck")),
    "2 300 C": (lambda t: ["bench", "lna", "--corner", "tt", "--temp", "300", "--vdd", "1.2", "--rows", "s11_b1"],
                None, ("--temp", "-40..125 C")),
    "3 2.5 V": (lambda t: ["bench", "tile", "--corner", "tt", "--temp", "27", "--vdd", "2.5"], None,
                ("--vdd", "1.08,1.2,1.32 V")),
    "4 --freq list with --solve": (lambda t: ["spiral", "--solve", "3n", "--freq", "2.45,5.3"], None, ("--freq",)),
    "5 band edge x": (lambda t: ["profile", "--chip", _bad_profile(t)], None, ("band_edges_ghz",)),
}


@pytest.mark.parametrize("name", list(CASE_INPUTS))
def test_case_c_bad_input(name, tmp_path):
    """Each input: exit non-zero, one line on stderr naming the input, no traceback, no deck run, nothing
    written under the run's build folder."""
    argv, env, names = CASE_INPUTS[name]
    p = _zf(tmp_path, *argv(tmp_path), env=env(tmp_path) if env else None)
    err = p.stderr.strip().splitlines()
    assert p.returncode != 0 and len(err) == 1 and err[0].startswith("zf: error:"), p.stderr
    assert "Traceback" not in p.stderr + p.stdout
    for n in names:
        assert n in err[0], (n, err[0])
    assert not (tmp_path / "build").exists() or not any((tmp_path / "build").rglob("*")), \
        sorted((tmp_path / "build").rglob("*"))
