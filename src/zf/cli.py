"""zf: the zoned-front command line."""
from __future__ import annotations

import json
import sys
import traceback

from zf import RESULTS, args
from zf.errors import ZfError


def _bands(s: str):
    from zf.profile import check_bands
    try:
        vals = args.comma_list(s, float)
    except ValueError:
        raise ZfError(f"--bands: '{s}' is not a list of GHz figures; write e.g. --bands 2.45,5.3")
    return check_bands(vals, "--bands")


def cmd_size(a):
    from zf import profile
    from zf.hand import area, match, size
    prof = profile.load(a.chip)
    bands = _bands(a.bands) if a.bands else prof.bands_ghz
    ids = profile.parse_current(a.ids) if a.ids else prof.lna_current_a
    out = size.run(bands, ids)
    n = out["input_net"]
    net = match.InputNet(n["C_fF"] * 1e-15, out["op_chosen"]["gm"], n["Ls_nH"] * 1e-9, n["Lg_nH"] * 1e-9,
                         n["Lp_nH"] * 1e-9, n["Cp_pF"] * 1e-12)
    out["area_saving"] = area.saving(net, bands[0] * 1e9, bands[1] * 1e9)
    (RESULTS / "lna_size.json").write_text(json.dumps(out, indent=1))
    size.print_summary(out)
    area.print_saving(out["area_saving"])
    print(f"wrote {RESULTS / 'lna_size.json'} and {RESULTS / 'lna_size_nf_vs_w.png'}")
    return 0


SPICE_NAME = r"[A-Za-z_][A-Za-z0-9_]*"


def _freqs_ghz(s: str) -> list[float]:
    """--freq of `zf spiral`: one frequency or a comma list, GHz, each inside the S-parameter sweep's span
    (where the project uses the model)."""
    import math
    from zf.bench import sparams
    lo, hi = sparams.F_START / 1e9, sparams.F_STOP / 1e9
    try:
        fs = args.comma_list(s, float)
    except ValueError:
        raise ZfError(f"--freq: '{s}' is not a frequency in GHz or a comma list of them; write e.g. --freq 2.45,5.3")
    for f in fs:
        if not (math.isfinite(f) and lo <= f <= hi):
            raise ZfError(f"--freq: {f:g} GHz is outside {lo:g}..{hi:g} GHz, the span the benches sweep; give "
                          f"frequencies inside it")
    return fs


def cmd_spiral(a):
    import re
    from pathlib import Path
    from zf.hand import spiral
    from zf.profile import parse_quantity
    freqs = _freqs_ghz(a.freq)
    geometry = [k for k in ("turns", "width", "space", "din") if getattr(a, k) is not None]
    if a.name is not None and not re.fullmatch(SPICE_NAME, a.name):
        raise ZfError(f"--name: '{a.name}' is not a SPICE subckt name; use letters, digits and _ (not first a digit)")
    if a.out is not None and Path(a.out).is_dir():
        raise ZfError(f"--out: {a.out} is a folder; give the file to write, e.g. {Path(a.out) / 'spiral.sp'}")
    if a.solve:
        if geometry:
            raise ZfError(f"--{geometry[0]}: --solve chooses the geometry; give either --solve or --turns, --width, "
                          f"--space and --din")
        if a.shape not in (None, "octagon"):
            raise ZfError(f"--shape {a.shape}: --solve chooses an octagon, the only shape the layout draws; "
                          f"leave --shape out")
        if len(freqs) > 1:
            raise ZfError(f"--freq {a.freq}: --solve chooses the geometry of the highest Q at one frequency; give "
                          f"one (e.g. --freq {freqs[0]:g}), then report that geometry at a list with --turns, "
                          f"--width, --space and --din")
        L = parse_quantity(a.solve if a.solve.endswith("H") else a.solve + "H", "H", "--solve")
        if not L > 0:
            raise ZfError(f"--solve {a.solve}: give the inductance to reach, > 0 (e.g. 2.5n)")
        from zf.layout.spiral import fits
        m = spiral.solve(L, freqs[0] * 1e9, a.dout_max, drawable=fits)
    else:
        missing = [k for k in ("turns", "width", "space", "din") if k not in geometry]
        if missing:
            raise ZfError(f"--{missing[0]} is missing: give --turns, --width, --space and --din (um), or --solve L")
        m = spiral.build(spiral.Geometry(a.shape or "octagon", a.turns, a.width, a.space, a.din))
        if m.geom.dout_um > a.dout_max:
            raise ZfError(f"--turns/--width/--space/--din: the outer size is {m.geom.dout_um:.1f} um, above "
                          f"--dout-max {a.dout_max:g} um; give a smaller geometry (or a larger --dout-max)")
    r = spiral.report(m, [f * 1e9 for f in freqs])
    g = m.geom
    print(f"{g.shape}: n={g.turns} w={g.width_um} um s={g.space_um} um din={g.din_um} um dout={g.dout_um:.2f} um")
    print(f"L = {r['L_nH']:.4f} nH (modified Wheeler)  Rdc = {r['Rdc_ohm']:.3f} ohm  Cs = {r['Cs_fF']:.2f} fF  "
          f"Cox = {r['Cox_fF']:.2f} fF/port  Csi = {r['Csi_fF']:.2f} fF  Rsi = {r['Rsi_ohm']:.0f} ohm")
    for p in r["points"]:
        print(f"  f = {p['f_ghz']:g} GHz: R = {p['R_ohm']:.3f} ohm (series {p['R_series_ohm']:.3f}), "
              f"L = {p['L_nH']:.4f} nH, Q = {p['Q']:.2f}")
    print(f"peak Q = {r['q_peak']:.2f} at {r['f_q_peak_ghz']:.2f} GHz; self-resonance {r['srf_ghz']:.2f} GHz")
    name = a.name or f"zf_spiral_{g.shape[:3]}_n{g.turns}_w{g.width_um:g}_s{g.space_um:g}_d{g.din_um:g}".replace(".", "p")
    out = a.out or str(RESULTS / f"{name}.sp")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(m.subckt(name))
    print(f"wrote subckt {name} to {out}")
    return 0


def cmd_spec(a):
    from zf.signoff import spec
    spec.print_table(a.block)
    return 0


def cmd_check(a):
    from zf.signoff import spec
    spec.block_arg(a.block)
    return 0 if spec.check(a.block, post=a.post) else 1


def cmd_unmet(a):
    """The list of what is not met and not built; it prints and writes it, then holds the build to the record
    of what the design meets (spec/met.yaml) and the record to its committed versions: exit 1 when they
    differ (a row met there and missed here, or a record out of date) or the record loses what a committed
    version holds, 2 when the record or its history cannot be read; 0 otherwise, whatever the list holds.
    --record writes the record from this build instead, unless it would lose (exit 1, nothing written)."""
    from zf.signoff import unmet
    _, diffs = unmet.main(write=a.record)
    return 1 if diffs else 0


def cmd_profile(a):
    from zf import profile
    p = profile.load(a.chip)
    print(json.dumps(p.__dict__, indent=1))
    return 0


def cmd_doctor(a):
    from zf import kit
    print(kit.doctor())
    return 0


def cmd_gds(a):
    from zf import BUILD
    if a.block == "lna":
        from zf.blocks.lna import layout as lna_layout
        return lna_layout.cmd_gds(a)
    from zf.layout import testblock
    b = testblock.build()
    gds, cir = b.write(BUILD / b.name)
    print(f"wrote {gds} and the LVS netlist {cir} (area {b.area_um2():.0f} um^2)")
    return 0


def cmd_signoff(a):
    from zf import BUILD
    if a.block == "lna":
        from zf.blocks.lna import layout as lna_layout
        return lna_layout.cmd_signoff(a)
    from zf.layout import flow, testblock
    out = BUILD / testblock.NAME
    rep = flow.signoff(testblock.build(), out, extract_rc=a.rc)
    for c in ("drc", "lvs", "rules", "extract"):
        print(f"{c.upper():7s} {'PASS' if rep[c]['pass'] else 'FAIL'}  {rep[c]['summary']}")
    print(f"report: {out / 'signoff.json'}")
    return 0 if rep["pass"] else 1


def build_parser():
    p = args.Parser(prog="zf", description="zoned-front: SG13G2 dual-band receive front-end tile")
    sub = p.add_subparsers(dest="cmd", required=True)

    s = sub.add_parser("size", help="hand analysis: size a block (lna)")
    s.add_argument("block", choices=["lna"])
    s.add_argument("--bands", help="band centres in GHz, e.g. 2.45,5.3 (default: the chip profile's)")
    s.add_argument("--ids", help="LNA current, e.g. 8m (default: the chip profile's)")
    s.add_argument("--chip", help="chip profile YAML (default chips/sensor_hub.yaml)")
    s.set_defaults(fn=cmd_size)

    s = sub.add_parser("spiral", help="our spiral inductor model: L, R(f), C, Q(f), SRF, SPICE subckt")
    s.add_argument("--shape", choices=["square", "hexagon", "octagon"], help="default octagon (--solve: octagon only)")
    s.add_argument("--turns", type=args.count(1))
    s.add_argument("--width", type=args.positive, help="trace width, um")
    s.add_argument("--space", type=args.positive, help="turn spacing, um")
    s.add_argument("--din", type=args.positive, help="inner diameter, um")
    s.add_argument("--freq", default="2.45", help="frequency (GHz), or a comma list (one with --solve); inside the "
                                                  "benches' sweep, 0.1-20 GHz")
    s.add_argument("--solve", help="required inductance (e.g. 2.5n): choose the highest-Q geometry at --freq "
                                   "(instead of --turns, --width, --space, --din)")
    s.add_argument("--dout-max", type=args.positive, default=300.0,
                   help="largest outer size, um: --solve searches within it, a given geometry must lie within it")
    s.add_argument("--name", help="subckt name (letters, digits, _)")
    s.add_argument("--out", help="where to write the subckt (default build/results/<name>.sp)")
    s.set_defaults(fn=cmd_spiral)

    s = sub.add_parser("spec", help="print the specification table, the user's figure beside ours")
    s.add_argument("block", nargs="?")
    s.set_defaults(fn=cmd_spec)

    s = sub.add_parser("check", help="hold build/results/BLOCK.json against the table")
    s.add_argument("block")
    s.add_argument("--post", action="store_true", help="check the post-layout results (BLOCK_post.json)")
    s.set_defaults(fn=cmd_check)

    s = sub.add_parser("unmet", help="every row not met (or not measured at a point it asks for) and every item "
                                     "of spec/deliverables.yaml not built, from this build's results; "
                                     "held to the record spec/met.yaml (exit 1 when they differ), the "
                                     "record to its committed versions (exit 1 when it loses what one holds)")
    s.add_argument("--record", action="store_true", help="write the record spec/met.yaml from this build "
                                                          "(the build of `make test`: ZF_BUILD=build/test-run); "
                                                          "nothing is written when it would lose what a "
                                                          "committed version holds")
    s.set_defaults(fn=cmd_unmet)

    s = sub.add_parser("profile", help="validate a chip profile and print it")
    s.add_argument("--chip")
    s.set_defaults(fn=cmd_profile)

    s = sub.add_parser("gds", help="write a block's layout (GDS) and LVS netlist under build/")
    s.add_argument("block", choices=["testblock", "lna"])
    s.add_argument("--chip", help="chip profile YAML for the LNA (default chips/sensor_hub.yaml)")
    s.set_defaults(fn=cmd_gds)

    s = sub.add_parser("signoff", help="DRC, LVS, layout rules and extraction of a block")
    s.add_argument("block", choices=["testblock", "lna"])
    s.add_argument("--chip", help="chip profile YAML for the LNA (default chips/sensor_hub.yaml)")
    s.add_argument("--no-rebench", action="store_true", help="LNA: skip the post-layout re-bench")
    s.add_argument("--rc", action="store_true", help="testblock: Magic R+C extraction (default C only); "
                                                     "the LNA is extracted C only and refuses --rc")
    s.set_defaults(fn=cmd_signoff)

    s = sub.add_parser("doctor", help="check that the tools and the kit are present")
    s.set_defaults(fn=cmd_doctor)

    # --- LNA benches and tuner (zf.blocks.lna.bench, zf.blocks.lna.tune)
    from zf.blocks.lna.bench import add_cli as _lna_cli
    _lna_cli(sub)
    # `zf bench vref|bias`: reference and bias (zf.blocks.vref.cli)
    from zf.blocks.vref.cli import add_cli as _vref_cli
    _vref_cli(sub)
    # `zf bench tile|buffer` (zf.blocks.tile.cli)
    from zf.blocks.tile.cli import add_cli as _tile_cli
    _tile_cli(sub)
    p.zf_commands = sub.choices
    _mark_takes(sub.choices)
    return p


# The options each block takes, by command (the option's dest): any other option given with the block is a
# one-line error, and each option's help lists the blocks that take it. One table for both.
TAKES = {
    "bench": {
        "lna": ("corner", "temp", "vdd", "short", "rows", "chip"),
        "vref": ("corner", "temp", "vdd", "short", "rows", "mc", "seed", "corner_mc"),
        "bias": ("corner",),
        "tile": ("corner", "temp", "vdd", "short", "chip", "mc", "seed", "spiral_r"),
        "buffer": ("short", "chip"),
    },
    "gds": {"testblock": (), "lna": ("chip",)},
    "signoff": {"testblock": ("rc",), "lna": ("chip", "no_rebench")},
}
# Why a block does not take an option, where the reason is more than that it has no use for it.
WHY_NOT = {("signoff", "lna", "rc"): "the LNA is signed off with Magic C extraction (R+C splits the fingers the "
                                     "rfmode devices are merged from; see signoff's extraction_why)"}


def _options(p) -> list:
    return [act for act in p._actions if act.option_strings and act.dest != "help"]


def _mark_takes(commands) -> None:
    """Each option of a command in TAKES: its help ends with the blocks that take it."""
    for cmd, blocks in TAKES.items():
        for act in _options(commands[cmd]):
            who = [b for b, takes in blocks.items() if act.dest in takes]
            act.help = f"{act.help or ''} [{', '.join(who) if who else 'no block'}]".strip()


def check_takes(commands, a) -> None:
    """An option given (not at its default) with a block that does not take it: a one-line error."""
    blocks = TAKES.get(a.cmd)
    if blocks is None:
        return
    takes = blocks[a.block]
    for act in _options(commands[a.cmd]):
        if act.dest not in takes and getattr(a, act.dest) != act.default:
            why = WHY_NOT.get((a.cmd, a.block, act.dest))
            if why:
                raise ZfError(f"{act.option_strings[0]}: {why}; drop {act.option_strings[0]}")
            names = ", ".join(x.option_strings[0] for x in _options(commands[a.cmd]) if x.dest in takes) or "no option"
            raise ZfError(f"{act.option_strings[0]}: `zf {a.cmd} {a.block}` does not take it (it takes {names}); "
                          f"leave it out")


# The exit statuses of every command: 0 passed; 1 a check ran and failed (a row, a rule, a start-up, a
# record that differs); 2 a one-line error (bad input, a missing tool or file, a deck that failed); 3 a
# crash inside zf (an exception it did not expect, printed with its traceback). A crash never reads as a
# check that failed or as bad input, so `make all` can take `zf unmet`'s 1 (the record differs) and refuse
# the rest.
CRASH = 3


def main(argv=None) -> int:
    p = build_parser()
    try:
        a = p.parse_args(argv)
        check_takes(p.zf_commands, a)
        return a.fn(a)
    except ZfError as e:
        msg = str(e)
        first, _, rest = msg.partition("\n")
        print(f"zf: error: {first}", file=sys.stderr)
        if rest:
            print(rest, file=sys.stderr)
        return 2
    except Exception as e:
        traceback.print_exc()
        print(f"zf: internal error: {type(e).__name__}: {e} (a bug in zf, not in the input; the traceback is "
              f"above); exit {CRASH}", file=sys.stderr)
        return CRASH


if __name__ == "__main__":
    sys.exit(main())
