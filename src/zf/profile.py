"""Chip profiles (chips/*.yaml): what a chip that adopts the tile asks of it.

Every field is checked; a broken profile stops with one line that names the
field and says how to fix it.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import yaml

from zf import REPO
from zf.errors import ZfError

DEFAULT = REPO / "chips" / "sensor_hub.yaml"
PIN_SIDES = ("north", "south", "east", "west")

# Feasible LNA current window (hand analysis, docs/milestone1.md): below 3 mA the
# first stage's gm at the noise-optimum width cannot give Re(Zin)=50 ohm with a
# degeneration spiral of useful Q and S21 >= 12 dB; above 16 mA the supply drop in
# the load spirals and the current density in the minimum-length device leave no
# headroom at 1.08 V.
LNA_I_MIN, LNA_I_MAX = 3e-3, 16e-3
# What the tile spends beside the LNA core: reference + bias (<= 60 uA spec, with
# margin) and the output buffer (its own budget field).
REF_BIAS_OVERHEAD_A = 0.1e-3

_SI = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "M": 1e6, "G": 1e9}


def parse_quantity(value, unit: str, field: str) -> float:
    """'8mA', '8m', '8e-3' (A) -> 8e-3. `unit` is the SI unit the field wants (A, Hz, m, V)."""
    if isinstance(value, bool):
        raise ZfError(f"profile field '{field}': got {value!r}; give a number in {unit}, e.g. '8mA'")
    if isinstance(value, (int, float)):
        return float(value)
    s = str(value).strip()
    m = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*([fpnumkMG]?)(\w*)", s)
    if not m:
        raise ZfError(f"profile field '{field}': '{s}' is not a quantity; write it like '8mA' (unit {unit})")
    num, pre, u = m.groups()
    if u and u != unit:
        raise ZfError(f"profile field '{field}': unit '{u}' is wrong; this field is in {unit} (e.g. '8m{unit}')")
    return float(num) * _SI[pre]


@dataclass(frozen=True)
class Profile:
    name: str
    bands_ghz: tuple            # centre frequencies, ascending
    band_edges_ghz: tuple       # ((lo, hi), (lo, hi))
    lna_current_a: float
    buffer_current_a: float
    tile_current_budget_a: float
    supply_v: float
    pin_side: str
    pad_pitch_um: float
    path: str = ""


REQUIRED = ("name", "bands_ghz", "band_edges_ghz", "lna_current", "buffer_current",
            "tile_current_budget", "supply", "pin_side", "pad_pitch")


def check_bands(bands, field="bands_ghz") -> tuple:
    if not isinstance(bands, (list, tuple)) or len(bands) != 2:
        raise ZfError(f"profile field '{field}': give exactly two band centres in GHz, e.g. [2.45, 5.3]")
    try:
        b = tuple(float(x) for x in bands)
    except (TypeError, ValueError):
        raise ZfError(f"profile field '{field}': band centres must be plain numbers in GHz, e.g. [2.45, 5.3]")
    for f in b:
        if not 1.0 <= f <= 10.0:
            raise ZfError(f"profile field '{field}': band {f} GHz is outside 1-10 GHz; the tile covers 1 to 10 GHz")
    if b[1] / b[0] < 1.5:
        raise ZfError(f"profile field '{field}': bands {b[0]} and {b[1]} GHz are closer than 1.5:1; "
                      "the Lg||Cp input tank needs the upper band at least 1.5x the lower")
    return b


def load(path: str | Path | None = None) -> Profile:
    p = Path(path) if path else DEFAULT
    if not p.exists():
        raise ZfError(f"chip profile {p} not found: give --chip chips/<name>.yaml")
    try:
        d = yaml.safe_load(p.read_text())
    except yaml.YAMLError as e:
        raise ZfError(f"chip profile {p}: not valid YAML ({str(e).splitlines()[0]}); fix the syntax")
    if not isinstance(d, dict):
        raise ZfError(f"chip profile {p}: the top level must be a mapping of fields")
    for f in REQUIRED:
        if f not in d:
            raise ZfError(f"profile field '{f}' is missing in {p.name}; add it (see chips/sensor_hub.yaml)")
    unknown = sorted(set(d) - set(REQUIRED))
    if unknown:
        raise ZfError(f"profile field '{unknown[0]}' is not known; remove it or check the spelling")
    bands = check_bands(d["bands_ghz"])
    edges = d["band_edges_ghz"]
    if (not isinstance(edges, (list, tuple)) or len(edges) != 2
            or not all(isinstance(e, (list, tuple)) and len(e) == 2 for e in edges)):
        raise ZfError("profile field 'band_edges_ghz': give two [low, high] pairs in GHz, e.g. [[2.4, 2.5], [5.15, 5.35]]")
    edges = tuple((float(a), float(b)) for a, b in edges)
    for c, (lo, hi) in zip(bands, edges):
        if not lo < c < hi:
            raise ZfError(f"profile field 'band_edges_ghz': [{lo}, {hi}] does not contain the band centre {c} GHz")
        if (hi - lo) / c > 0.15:
            raise ZfError(f"profile field 'band_edges_ghz': [{lo}, {hi}] GHz is wider than 15 % of {c} GHz; "
                          "a tuned input cannot hold S11 over it - split the band")
    from zf.bench import sparams
    for field, fs in (("bands_ghz", bands), ("band_edges_ghz", [f for e in edges for f in e])):
        for f in fs:
            if not sparams.on_grid(f):
                step = sparams.F_STEP / 1e9
                near = sparams.F_START / 1e9 + round((f * 1e9 - sparams.F_START) / sparams.F_STEP) * step
                raise ZfError(f"profile field '{field}': {f:g} GHz is not a point of the S-parameter sweep "
                              f"({step * 1e3:g} MHz steps from {sparams.F_START / 1e9:g} GHz), where the rows are read "
                              f"at the band centres and at every point across each band; give a multiple of "
                              f"{step:g} GHz, e.g. {near:g}")
    i_lna = parse_quantity(d["lna_current"], "A", "lna_current")
    i_buf = parse_quantity(d["buffer_current"], "A", "buffer_current")
    budget = parse_quantity(d["tile_current_budget"], "A", "tile_current_budget")
    if not LNA_I_MIN <= i_lna <= LNA_I_MAX:
        raise ZfError(f"profile field 'lna_current': {i_lna*1e3:g} mA cannot be met; the LNA needs "
                      f"{LNA_I_MIN*1e3:g} to {LNA_I_MAX*1e3:g} mA")
    if i_buf <= 0:
        raise ZfError("profile field 'buffer_current': must be positive, e.g. '3mA'")
    need = i_lna + i_buf + REF_BIAS_OVERHEAD_A
    if need > budget:
        raise ZfError(f"profile field 'tile_current_budget': {budget*1e3:g} mA cannot be met; LNA + buffer + "
                      f"reference need {need*1e3:.2f} mA - raise the budget or lower lna_current/buffer_current")
    vdd = parse_quantity(d["supply"], "V", "supply")
    if abs(vdd - 1.2) > 1e-6:
        raise ZfError(f"profile field 'supply': {vdd:g} V is not supported; the tile is specified at 1.2 V +-10 %")
    side = str(d["pin_side"]).lower()
    if side not in PIN_SIDES:
        raise ZfError(f"profile field 'pin_side': '{d['pin_side']}' is unknown; use one of {', '.join(PIN_SIDES)}")
    pitch = parse_quantity(d["pad_pitch"], "m", "pad_pitch") * 1e6
    if not 50 <= pitch <= 200:
        raise ZfError(f"profile field 'pad_pitch': {pitch:g} um is outside 50-200 um; give e.g. '100um'")
    return Profile(str(d["name"]), bands, edges, i_lna, i_buf, budget, vdd, side, pitch, str(p))


def parse_current(s: str, field="--ids") -> float:
    i = parse_quantity(s.rstrip("A") + "A" if s and s[-1] != "A" else s, "A", field)
    if not LNA_I_MIN <= i <= LNA_I_MAX:
        raise ZfError(f"{field}: {i*1e3:g} mA cannot be met; the LNA needs {LNA_I_MIN*1e3:g} to {LNA_I_MAX*1e3:g} mA")
    return i
