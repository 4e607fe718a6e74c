"""Command-line hook for the reference and bias blocks: `zf bench vref|bias`.

Other blocks may already own the `bench` subcommand; we extend its block choices and dispatch
on the block, or create the subcommand when nobody has.
"""
from __future__ import annotations

BENCH_BLOCKS = ("vref", "bias")


def _bench(a):
    if a.block == "vref":
        from zf.blocks.vref import bench
        return bench.main(a)
    from zf.blocks.bias import bench as bbench
    return bbench.main(a)


def _has(p, opt):
    return any(opt in act.option_strings for act in p._actions)


def _extend(sub, name, blocks, handler, help_):
    p = sub.choices.get(name)
    if p is None:
        p = sub.add_parser(name, help=help_)
        p.add_argument("block", choices=list(blocks))
        old = None
    else:
        for act in p._actions:
            if act.dest == "block" and act.choices is not None:
                act.choices = list(act.choices) + [b for b in blocks if b not in act.choices]
        old = p.get_default("fn")

    def dispatch(a, _old=old):
        if a.block in blocks:
            return handler(a)
        return _old(a)
    p.set_defaults(fn=dispatch)
    return p


def add_cli(sub) -> None:
    from zf import args as zargs
    p = _extend(sub, "bench", BENCH_BLOCKS, _bench, "run a block's benches")
    if not _has(p, "--corner"):
        p.add_argument("--corner", help="comma list of tt,ss,ff,sf,fs (default all)")
    if not _has(p, "--mc"):
        p.add_argument("--mc", type=zargs.mc_count, default=None,
                       help="Monte Carlo samples, 0 (none) or 2 and more (one sample gives no sigma). vref: global + "
                            "mismatch, tt, 27 C (default none); tile: samples of each corner plus mismatch at the worst "
                            "points of the rows that hold under it (default 30)")
    if not _has(p, "--seed"):
        p.add_argument("--seed", type=zargs.seed, default=None,
                       help="Monte Carlo seed, same seed same samples (vref: default 7; tile: the first sample's, "
                            "default 1)")
    if not _has(p, "--short"):
        p.add_argument("--short", action="store_true", help="vref: typical and each row's known worst point (spec.yaml `worst`)")
    if not _has(p, "--rows"):
        p.add_argument("--rows", help="vref: comma list of the reference's spec rows to measure (default all): "
                                      "vref_pm, vref, vref_tc, iref, psrr_1k, startup")
    if not _has(p, "--corner-mc"):
        p.add_argument("--corner-mc", type=zargs.mc_count, default=0, metavar="N",
                       help="vref: N samples, 0 (none, the default) or 2 and more, of each corner plus mismatch at "
                            "each supply (seeds from --seed): "
                            "start-up (1 us ramp, -40/125 C), loop gain and PSRR, TC and current")
