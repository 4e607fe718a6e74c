"""PVT points of a bench: the full corner x temperature x supply grid, or the short set: typical plus
the known worst point of each of the block's rows, as the specification table states them (`worst`)."""
from __future__ import annotations

import itertools

from zf.errors import ZfError
from zf.kit import MOS_CORNERS

TEMPS = (-40.0, 27.0, 125.0)
VDDS = (1.08, 1.2, 1.32)
TYPICAL = ("tt", 27.0, 1.2)


def short_points(block: str) -> tuple:
    """Typical, then the block's rows' known worst points (zf.signoff.spec.worst_points)."""
    from zf.signoff import spec
    worst = spec.worst_points(block)
    if not worst:
        raise ZfError(f"the table states no worst point for a row of block '{block}': give its rows a `worst` "
                      f"list (from a full run) before asking for its short bench")
    return tuple([TYPICAL] + [p for p in worst if p != TYPICAL])


def _list(s, conv, name, allowed=None):
    if s is None:
        return None
    try:
        vals = [conv(x) for x in str(s).split(",") if x.strip()]
    except ValueError:
        raise ZfError(f"--{name}: '{s}' is not a comma list; write e.g. --{name} {','.join(map(str, allowed or []))}")
    if allowed is not None:
        bad = [v for v in vals if v not in allowed]
        if bad:
            raise ZfError(f"--{name}: '{bad[0]}' is not one of {','.join(map(str, allowed))}")
    return vals


def points(corners=None, temps=None, vdds=None, short=False, block: str = "lna") -> list[tuple]:
    """[(corner, temp_c, vdd)]. short: the block's short set (short_points), filtered by the given lists."""
    cs = _list(corners, str, "corner", MOS_CORNERS)
    ts = _list(temps, float, "temp")
    vs = _list(vdds, float, "vdd")
    if short:
        pts = [p for p in short_points(block) if (cs is None or p[0] in cs) and (ts is None or p[1] in ts)
               and (vs is None or p[2] in vs)]
    else:
        pts = list(itertools.product(cs or MOS_CORNERS, ts or TEMPS, vs or VDDS))
    if not pts:
        raise ZfError("no PVT point left: the --corner/--temp/--vdd lists exclude every point of the set")
    return pts


def is_full(pts) -> bool:
    """Whether the points are the whole corner x temperature x supply grid of the table."""
    return set(itertools.product(MOS_CORNERS, TEMPS, VDDS)) <= {(c, float(t), float(v)) for c, t, v in pts}


def stated(pts) -> dict:
    """What a results file says of the points its bench ran: `points` and `short` (not the whole grid:
    the rest is not measured, and `zf check` / `zf unmet` say so)."""
    return {"short": not is_full(pts), "points": [list(p) for p in pts]}


def tag(p) -> str:
    c, t, v = p
    return f"{c}_{t:g}C_{v:g}V".replace("-", "m").replace(".", "p")
