"""`zf bench tile|buffer`: hooked onto the shared bench subcommand."""
from __future__ import annotations

from zf.blocks.vref.cli import _extend


def tile_points(short: bool, corners=None, temps=None, vdds=None) -> tuple[list, list]:
    """The tile bench's points from the command line: (RF points, current points). RF: the short set
    (--short) or the full grid, narrowed by the --corner/--temp/--vdd lists; the currents: every
    point of the table's grid the lists allow (all 45 without them)."""
    from zf.bench import fanout
    from zf.blocks.tile import bench
    from zf.errors import ZfError
    grid = fanout.points(corners, temps, vdds)          # validates the lists
    allowed = set(grid)
    pts = [p for p in (bench.SHORT if short else bench.full_points()) if p in allowed]
    if not pts:
        raise ZfError("no PVT point left: the --corner/--temp/--vdd lists exclude every point of the tile's set")
    return pts, grid


def _bench(a):
    import json
    from zf import profile
    from zf.signoff import spec
    prof = profile.load(getattr(a, "chip", None))
    if a.block == "buffer":
        from zf.blocks.buffer import bench
        bench.bench(prof, short=a.short)
    else:
        from zf import RESULTS
        from zf.blocks.tile import bench
        pts, cur = tile_points(a.short, getattr(a, "corner", None), getattr(a, "temp", None),
                               getattr(a, "vdd", None))
        k = getattr(a, "spiral_r", None)
        if k is not None:
            worst = bench.spiral_r_sensitivity(prof, k, cur)
            print(f"the tile's small-signal rows with every spiral's series R x{k:g} at {len(cur)} points "
                  f"(a sensitivity: {RESULTS / 'tile_spiral_r.json'}, it gates nothing):")
            print(spec.worst_markdown(worst))
            return 0
        mc = bench.MC_SAMPLES if a.mc is None else a.mc
        o = bench.run(prof, pts, current_points=cur, mc=mc, mc_seed=bench.MC_SEED if a.seed is None else a.seed)
        bench.print_currents(o["currents"])
        if o["mc"]:
            print(f"under the kit's mismatch ({RESULTS / 'tile_mc.md'}):")
            print((RESULTS / "tile_mc.md").read_text())
        if o["bias"]:
            bench.print_bias_report(o["bias"])
        rows = json.loads((RESULTS / "tile.json").read_text())["rows"]
        table = spec.worst_markdown(spec.worst_entries(rows, spec.bench_rows("tile")))
        (RESULTS / "tile_worst.md").write_text(table)
        print(f"worst case of each row the tile's bench holds ({RESULTS / 'tile_worst.md'}):")
        print(table)
    return 0 if spec.check(a.block) else 1


def add_cli(sub) -> None:
    p = _extend(sub, "bench", ("tile", "buffer"), _bench, "run a block's benches")
    from zf import args as zargs
    p.add_argument("--spiral-r", type=zargs.positive, dest="spiral_r",
                   help="tile: a sensitivity, not a bench: the small-signal rows at every point the lists allow "
                        "with every spiral's series R times this factor (e.g. 1.5); gates nothing")
