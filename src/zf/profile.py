"""Chip profiles (chips/*.yaml): what a chip that adopts the tile asks of it.

Every field is checked; a broken profile stops with one line that names the
field and says how to fix it.
"""
from __future__ import annotations

import math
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

def _field(field: str) -> str:
    """How an error names the input: a command-line option as itself, a profile field as one."""
    return field if field.startswith("--") else f"profile field '{field}'"


def _number(x) -> bool:
    """A plain finite number (YAML int or float; not a bool, a string or .nan/.inf)."""
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


_EXAMPLE = {"A": "8mA", "V": "1.2V", "m": "100um", "H": "2.5nH"}
_SI = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "M": 1e6, "G": 1e9}


def parse_quantity(value, unit: str, field: str) -> float:
    """'8mA', '8m', '8e-3' (A) -> 8e-3. `unit` is the SI unit the field wants (A, Hz, m, V)."""
    f = _field(field)
    eg = _EXAMPLE.get(unit, f"1{unit}")
    if isinstance(value, bool) or (isinstance(value, (int, float)) and not math.isfinite(value)):
        raise ZfError(f"{f}: got {value!r}; give a finite number in {unit}, e.g. '{eg}'")
    if isinstance(value, (int, float)):
        return float(value)
    s = str(value).strip()
    m = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*([fpnumkMG]?)(\w*)", s)
    if not m:
        raise ZfError(f"{f}: '{s}' is not a quantity; write it like '{eg}' (unit {unit})")
    num, pre, u = m.groups()
    if u and u != unit:
        raise ZfError(f"{f}: unit '{u}' is wrong; this field is in {unit} (e.g. '{eg}')")
    v = float(num) * _SI[pre]
    if not math.isfinite(v):
        raise ZfError(f"{f}: '{s}' is not a finite quantity; write it like '{eg}'")
    return v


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
    f_ = _field(field)
    if not isinstance(bands, (list, tuple)) or len(bands) != 2:
        raise ZfError(f"{f_}: give exactly two band centres in GHz, e.g. [2.45, 5.3]")
    if not all(_number(x) for x in bands):
        raise ZfError(f"{f_}: band centres must be plain finite numbers in GHz, e.g. [2.45, 5.3]")
    b = tuple(float(x) for x in bands)
    for f in b:
        if not 1.0 <= f <= 10.0:
            raise ZfError(f"{f_}: band {f} GHz is outside 1-10 GHz; the tile covers 1 to 10 GHz")
    if b[1] / b[0] < 1.5:
        raise ZfError(f"{f_}: bands {b[0]} and {b[1]} GHz are closer than 1.5:1; "
                      "the Lg||Cp input tank needs the upper band at least 1.5x the lower")
    return b


def load(path: str | Path | None = None) -> Profile:
    p = Path(path) if path else DEFAULT
    if not p.exists():
        raise ZfError(f"chip profile {p} not found: give --chip chips/<name>.yaml")
    if not p.is_file():
        raise ZfError(f"chip profile {p} is not a file: give --chip chips/<name>.yaml")
    try:
        d = yaml.load(p.read_text(), Loader=_UniqueKeys)
    except UnicodeDecodeError:
        raise ZfError(f"chip profile {p}: not a text file (not UTF-8); give a YAML profile like chips/sensor_hub.yaml")
    except OSError as e:
        raise ZfError(f"chip profile {p} cannot be read ({e.strerror}); give --chip chips/<name>.yaml")
    except yaml.YAMLError as e:
        raise ZfError(f"chip profile {p}: not valid YAML ({' '.join(str(e).split())}); fix the syntax")
    if not isinstance(d, dict):
        raise ZfError(f"chip profile {p}: the top level must be a mapping of fields")
    for f in REQUIRED:
        if f not in d:
            raise ZfError(f"profile field '{f}' is missing in {p.name}; add it (see chips/sensor_hub.yaml)")
    unknown = sorted(set(d) - set(REQUIRED))
    if unknown:
        raise ZfError(f"profile field '{unknown[0]}' is not known; remove it or check the spelling")
    name = d["name"]
    if not (isinstance(name, str) and re.fullmatch(NAME, name)):
        raise ZfError(f"profile field 'name': {name!r} is not a name of letters, digits and _ (first a letter); it "
                      f"names the chip's design files (src/zf/blocks/lna/design_<name>.yaml), e.g. sensor_hub")
    bands = check_bands(d["bands_ghz"])
    edges = d["band_edges_ghz"]
    if (not isinstance(edges, (list, tuple)) or len(edges) != 2
            or not all(isinstance(e, (list, tuple)) and len(e) == 2 for e in edges)):
        raise ZfError("profile field 'band_edges_ghz': give two [low, high] pairs in GHz, e.g. [[2.4, 2.5], [5.15, 5.35]]")
    if not all(_number(x) for e in edges for x in e):
        bad = next(x for e in edges for x in e if not _number(x))
        raise ZfError(f"profile field 'band_edges_ghz': {bad!r} is not a plain finite number; give two [low, high] "
                      f"pairs in GHz, e.g. [[2.4, 2.5], [5.15, 5.35]]")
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
    check_current(i_lna, "lna_current")
    lo, hi = buffer_current_window()
    if not lo <= i_buf <= hi:
        raise ZfError(f"profile field 'buffer_current': {i_buf*1e3:g} mA is outside {lo*1e3:.3g} to {hi*1e3:g} mA: "
                      f"at least the buffer's two copies of Mf, at most the table's buf_idd limit; e.g. '2.5mA'")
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


def lna_current_window() -> tuple:
    """The LNA currents a chip may ask (A): from the hand analysis' least (LNA_I_MIN) to the lower of its
    greatest (LNA_I_MAX) and the table's lna_idd limit, which the LNA's current must meet."""
    from zf.signoff import spec
    return LNA_I_MIN, min(LNA_I_MAX, float(spec.row("lna_idd")["limit"]))


def buffer_current_window() -> tuple:
    """The buffer currents a chip may ask (A): the buffer is Mf copies of one current each
    (zf.blocks.buffer.for_profile), at least two; at most the table's buf_idd limit."""
    from zf.blocks.buffer import Buffer
    from zf.signoff import spec
    base = Buffer()
    return 2 * base.i_buf_a / base.m_f, float(spec.row("buf_idd")["limit"])


def check_current(i: float, field: str) -> float:
    lo, hi = lna_current_window()
    if not lo <= i <= hi:
        why = "the table's lna_idd limit" if hi < LNA_I_MAX else "the hand analysis' headroom"
        raise ZfError(f"{_field(field)}: {i*1e3:g} mA cannot be met; the LNA needs {lo*1e3:g} to {hi*1e3:g} mA "
                      f"(at most {why})")
    return i


def parse_current(s: str, field="--ids") -> float:
    """A current on the command line: '8m', '8mA' or '8e-3' (A), inside lna_current_window."""
    try:
        i = parse_quantity(s if s.endswith("A") else s + "A", "A", field)
    except ZfError:
        raise ZfError(f"{_field(field)}: '{s}' is not a current; write it like 8m or 8mA")
    return check_current(i, field)


NAME = r"[A-Za-z][A-Za-z0-9_]*"


class _UniqueKeys(yaml.SafeLoader):
    """YAML's safe loader that refuses a key given twice (plain YAML keeps the last silently)."""


def _mapping(loader, node, deep=False):
    seen = set()
    for k, _ in node.value:
        key = loader.construct_object(k, deep=deep)
        if not isinstance(key, str):
            raise ZfError(f"chip profile: the key on line {k.start_mark.line + 1} is not a field name; write the "
                          f"fields as chips/sensor_hub.yaml does")
        if key in seen:
            raise ZfError(f"profile field '{key}' is given twice (again on line {k.start_mark.line + 1}); keep one")
        seen.add(key)
    return loader.construct_mapping(node, deep=deep)


_UniqueKeys.add_constructor(yaml.resolver.BaseResolver.DEFAULT_MAPPING_TAG, _mapping)
