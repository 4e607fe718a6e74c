"""The command line's input types and its one-line errors.

Each type takes the text given and returns its value, or says in one line what the option wants;
Parser turns argparse's own errors (an unknown option, a missing or misspelt choice, a type's refusal)
into a ZfError: one line naming the option and where its help is, exit 2 (zf.cli.main).
"""
from __future__ import annotations

import argparse
import math

from zf.errors import ZfError

SEED_MAX = 2 ** 31 - 1


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise ZfError(f"{' '.join(message.split())} (`{self.prog} -h` lists the inputs)")


def count(least: int, most: int | None = None):
    """A whole number from `least` (to `most`)."""
    span = f">= {least}" if most is None else f"from {least} to {most}"

    def conv(s: str) -> int:
        try:
            v = int(s)
        except ValueError:
            raise argparse.ArgumentTypeError(f"'{s}' is not a whole number; give one {span}")
        if v < least or (most is not None and v > most):
            raise argparse.ArgumentTypeError(f"{v} is out of range; give a whole number {span}")
        return v
    conv.__name__ = "count"
    return conv


def comma_list(s, conv=str) -> list:
    """A comma list given on the command line, each item stripped and converted; ValueError on an empty
    item (a stray comma) or one conv refuses. The caller names the option in its one-line error."""
    parts = [x.strip() for x in str(s).split(",")]
    if not all(parts):
        raise ValueError(f"an empty item in '{s}'")
    return [conv(x) for x in parts]


def mc_count(s: str) -> int:
    """A Monte Carlo sample count: 0 (no Monte Carlo) or a whole number >= spec.MC_LEAST (one sample gives no
    sigma)."""
    from zf.signoff import spec
    try:
        v = int(s)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{s}' is not a whole number; give 0 (no Monte Carlo) or a whole number "
                                         f">= {spec.MC_LEAST}")
    why = spec.mc_refusal(v)
    if why:
        raise argparse.ArgumentTypeError(why)
    return v


def seed(s: str) -> int:
    return count(0, SEED_MAX)(s)


def positive(s: str) -> float:
    """A finite number > 0."""
    try:
        v = float(s)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{s}' is not a number; give a finite number > 0")
    if not (math.isfinite(v) and v > 0):
        raise argparse.ArgumentTypeError(f"{s} is not a finite number > 0; give one")
    return v
