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
    from zf import profile
    from zf.signoff import spec
    prof = profile.load(getattr(a, "chip", None))
    if a.block == "buffer":
        from zf.blocks.buffer import bench
        bench.bench(prof, short=a.short)
    else:
        from zf.blocks.tile import bench
        pts, cur = tile_points(a.short, getattr(a, "corner", None), getattr(a, "temp", None),
                               getattr(a, "vdd", None))
        o = bench.run(prof, pts, current_points=cur)
        bench.print_currents(o["currents"])
        if o["bias"]:
            bench.print_bias_report(o["bias"])
    return 0 if spec.check(a.block) else 1


def add_cli(sub) -> None:
    _extend(sub, "bench", ("tile", "buffer"), _bench, "run a block's benches")
