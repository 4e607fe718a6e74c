"""Noise contributions of a two-port: ngspice `.noise` and its per-generator output vectors.

The deck drives the input from a 50 ohm source, loads the output with a noiseless
50 ohm, runs `noise v(out) Vs lin ...` and writes the noise1 plot as an ASCII raw
file. Each noise generator has a vector onoise_<kind>.<path> (its output noise
density, V/sqrt(Hz)) and components onoise_<...>_<part>; the totals (vectors that
are not a component of another) are grouped by the block instance they sit in
(x1.<inst>...). Their squares add up to the total output noise, so each group's
share of the added noise is exact (no correlation between generators of
different instances in ngspice's noise analysis).

Temperatures: the circuit runs at the bench point's own temperature (its devices,
spiral resistances and bias as the S-parameter bench sees them); only the source
resistor is held at T0 = 290 K, by its `dtemp` instance parameter (source_lines).
F = total / source is then the IEEE figure directly (spec nf_convention), with no
referral. The NF the bench reports is the S-parameter bench's (zf.bench.sparams,
referred to 290 K by refer_290); this F is the split's cross-check of it, and the
split itself only gives the shares.
"""
from __future__ import annotations

import re

import numpy as np

from zf.bench.runner import Deck, Result, out
from zf.bench.sparams import T0


def source_lines(temp_c: float, node: str = "in", r_ohm: float = 50.0) -> list[str]:
    """The input drive: `Vs` (ac 1) behind the source resistor `Rs` held at T0 whatever the
    circuit temperature temp_c (dtemp = T0 - T, in kelvin)."""
    return ["Vs src 0 dc 0 ac 1", f"Rs src {node} {r_ohm:g} dtemp={round(T0 - (temp_c + 273.15), 6):g}"]


def noise_deck(name: str, libs: list[str], bench: list[str], freqs_hz, temp_c: float, meta=None) -> Deck:
    """`bench` drives the input through source_lines(temp_c); the deck runs at temp_c."""
    f = sorted(freqs_hz)
    fl = [f"{x:.6g}" for x in f]
    lines = [f"* {name}: noise contributions at {temp_c:g} C, source at {T0:g} K", *libs, *bench,
             ".control", f"option temp={temp_c:g}",
             f"noise v(outp) Vs lin {len(f)} {fl[0]} {fl[-1]} 1",
             "setplot noise1", "set filetype=ascii", "write noise.txt all",
             out("done", "1"), ".endc", ".end"]
    return Deck(name, "\n".join(lines) + "\n", expect=("done",), meta=meta or {})


def read_ascii_raw(path) -> dict:
    text = open(path).read()
    nvar = int(re.search(r"No\. Variables:\s*(\d+)", text).group(1))
    npts = int(re.search(r"No\. Points:\s*(\d+)", text).group(1))
    vsec = text.split("Variables:", 2)[2].split("Values:")[0]
    names = [ln.split()[1] for ln in vsec.strip().splitlines()[:nvar]]
    vals = text.split("Values:")[1].split()
    data = np.zeros((npts, nvar))
    k = 0
    for p in range(npts):
        k += 1  # point index
        for v in range(nvar):
            tok = vals[k]
            data[p, v] = float(tok.split(",")[0])
            k += 1
    return {n: data[:, i] for i, n in enumerate(names)}


def split(res: Result, inst: str = "x1", source: str = "rs", depth: int = 1) -> dict:
    """Output noise power per group (the source resistor's as "source") per frequency, the total,
    and the split's own F = total / source (IEEE when the source sits at T0, source_lines). A group is
    the instance path `depth` levels below `inst` (x1.xm1 -> m1; depth 2: xt.xlna.xm1 -> lna.m1); a
    generator with no deeper path (an element that is no instance) is "bench:<path>"."""
    vec = read_ascii_raw(res.run_dir / "noise.txt")
    f = vec["frequency"]
    names = [n for n in vec if n.startswith("onoise_") and n != "onoise_spectrum"]
    totals = [n for n in names if not any(o != n and n.startswith(o + "_") for o in names)]
    groups: dict[str, np.ndarray] = {}
    for n in totals:
        path = n[len("onoise_"):]
        path = path.split(".", 1)[1] if "." in path else path
        parts = path.split(".")
        if parts[0] == inst and len(parts) > depth + 1:
            g = ".".join(q[1:] if q.startswith("x") else q for q in parts[1:depth + 1])
        elif parts[0] == source:
            g = "source"
        else:
            g = "bench:" + path
        groups[g] = groups.get(g, 0) + vec[n] ** 2
    tot = vec["onoise_spectrum"] ** 2
    src = groups.get("source")
    return {"f": f, "total": tot, "groups": groups, "F": tot / src if src is not None else None,
            "sum_check": sum(groups.values()) / tot}
