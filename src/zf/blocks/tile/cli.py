"""`zf bench tile|buffer` and `zf fault tile NAME`: hooked onto the shared bench/fault subcommands."""
from __future__ import annotations

from zf.blocks.vref.cli import _extend


def _bench(a):
    from zf import profile
    from zf.signoff import spec
    prof = profile.load(getattr(a, "chip", None))
    if a.block == "buffer":
        from zf.blocks.buffer import bench
        bench.bench(prof, short=a.short)
    else:
        from zf.blocks.tile import bench
        pts = bench.SHORT if a.short else bench.full_points()
        o = bench.run(prof, pts)
        bench.print_currents(o["currents"])
    return 0 if spec.check(a.block) else 1


def _fault(a):
    from zf.blocks import tile
    from zf.blocks.tile import bench
    from zf.signoff import spec
    if a.list or not a.name:
        for k, (what, row) in tile.FAULTS.items():
            print(f"{k:12s} {what}; must fail: {row}")
        return 0
    if a.name not in tile.FAULTS:
        from zf.errors import ZfError
        raise ZfError(f"unknown tile fault '{a.name}'; known: {', '.join(tile.FAULTS)}")
    name = f"tile_fault_{a.name}"
    bench.run(points=bench.SHORT[:1], faults=(a.name,), name=name, plots=False, with_iip3=False,
              with_currents=False)
    import json

    from zf import RESULTS
    failed = spec.failed_rows(json.loads((RESULTS / f"{name}.json").read_text())["rows"])
    caught = tile.FAULTS[a.name][1] in failed
    print(f"fault {a.name}: rows failing: {', '.join(failed) or 'none'} -> {'CAUGHT' if caught else 'MISSED'}")
    return 0 if caught else 1


def add_cli(sub) -> None:
    _extend(sub, "bench", ("tile", "buffer"), _bench, "run a block's benches")
    _extend(sub, "fault", ("tile",), _fault, "planted faults")
