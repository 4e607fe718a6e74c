"""PVT points of a bench: the full corner x temperature x supply grid, or the short set: typical plus
the known worst point of each of the block's rows, as the specification table states them (`worst`)."""
from __future__ import annotations

import itertools

from zf.args import comma_list
from zf.errors import ZfError

TYPICAL = ("tt", 27.0, 1.2)


def short_points(block: str) -> tuple:
    """Typical, then the block's rows' known worst points (zf.signoff.spec.worst_points)."""
    from zf.signoff import spec
    worst = spec.worst_points(block)
    if not worst:
        raise ZfError(f"the table states no worst point for a row of block '{block}': give its rows a `worst` "
                      f"list (from a full run) before asking for its short bench")
    return tuple([TYPICAL] + [p for p in worst if p != TYPICAL])


def table_grid() -> tuple:
    """The table's corners, temperatures (C) and supplies (V) (spec/spec.yaml corners, temps_c, supply_v)."""
    from zf.signoff import spec
    d = spec.load()
    return (tuple(str(c) for c in d["corners"]), tuple(float(t) for t in d["temps_c"]),
            tuple(float(v) for v in d["supply_v"]))


def _fmt(vals) -> str:
    return ",".join(f"{v:g}" if isinstance(v, float) else str(v) for v in vals)


def _list(s, conv, name, allowed, what, unit=""):
    """A --corner/--temp/--vdd list: None when not given, else its values (each once), each one of the table's."""
    if s is None:
        return None
    eg = f"--{name}={_fmt(allowed[::2])}"
    try:
        vals = comma_list(s, conv)
    except ValueError:
        raise ZfError(f"--{name}: '{s}' is not a comma list of {what}; write e.g. {eg}")
    u = f" {unit}" if unit else ""
    for v in vals:
        if v in allowed:
            continue
        if unit and not min(allowed) <= v <= max(allowed):
            raise ZfError(f"--{name}: {v:g}{u} is outside the table's {what}, {min(allowed):g}..{max(allowed):g}{u}; "
                          f"give some of its points {_fmt(allowed)}{u} (spec/spec.yaml), e.g. {eg}")
        shown = f"{v:g}{u}" if unit else repr(v)
        raise ZfError(f"--{name}: {shown} is not one of the table's {what} ({_fmt(allowed)}{u}, spec/spec.yaml), "
                      f"the points the benches run at; give some of them, e.g. {eg}")
    return list(dict.fromkeys(vals))


def pvt_lists(corners=None, temps=None, vdds=None) -> tuple:
    """The --corner, --temp and --vdd lists of a command, each checked against the table: (corners, temps,
    vdds), each None when not given."""
    cs, ts, vs = table_grid()
    return (_list(corners, str, "corner", cs, "corners"), _list(temps, float, "temp", ts, "temperatures", "C"),
            _list(vdds, float, "vdd", vs, "supplies", "V"))


def points(corners=None, temps=None, vdds=None, short=False, block: str = "lna") -> list[tuple]:
    """[(corner, temp_c, vdd)]. short: the block's short set (short_points), filtered by the given lists."""
    cs, ts, vs = pvt_lists(corners, temps, vdds)
    if short:
        pts = [p for p in short_points(block) if (cs is None or p[0] in cs) and (ts is None or p[1] in ts)
               and (vs is None or p[2] in vs)]
    else:
        all_c, all_t, all_v = table_grid()
        pts = list(itertools.product(cs or all_c, ts or all_t, vs or all_v))
    if not pts:
        raise ZfError("no PVT point left: the --corner/--temp/--vdd lists exclude every point of the set")
    return pts


def is_full(pts) -> bool:
    """Whether the points are the whole corner x temperature x supply grid of the table."""
    return set(itertools.product(*table_grid())) <= {(c, float(t), float(v)) for c, t, v in pts}


def stated(pts) -> dict:
    """What a results file says of the points its bench ran: `points` and `short` (not the whole grid:
    the rest is not measured, and `zf check` / `zf unmet` say so)."""
    return {"short": not is_full(pts), "points": [list(p) for p in pts]}


def tag(p) -> str:
    c, t, v = p
    return f"{c}_{t:g}C_{v:g}V".replace("-", "m").replace(".", "p")
