"""PVT points of a bench: the full corner x temperature x supply grid, or the short CI set."""
from __future__ import annotations

import itertools

from zf.errors import ZfError
from zf.kit import MOS_CORNERS

TEMPS = (-40.0, 27.0, 125.0)
VDDS = (1.08, 1.2, 1.32)
TYPICAL = ("tt", 27.0, 1.2)
SHORT = (TYPICAL, ("ss", 125.0, 1.08), ("ff", -40.0, 1.32))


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


def points(corners=None, temps=None, vdds=None, short=False) -> list[tuple]:
    """[(corner, temp_c, vdd)]. short: typical + the two extreme corners, filtered by the given lists."""
    cs = _list(corners, str, "corner", MOS_CORNERS)
    ts = _list(temps, float, "temp")
    vs = _list(vdds, float, "vdd")
    if short:
        pts = [p for p in SHORT if (cs is None or p[0] in cs) and (ts is None or p[1] in ts)
               and (vs is None or p[2] in vs)]
    else:
        pts = list(itertools.product(cs or MOS_CORNERS, ts or TEMPS, vs or VDDS))
    if not pts:
        raise ZfError("no PVT point left: the --corner/--temp/--vdd lists exclude every point of the set")
    return pts


def tag(p) -> str:
    c, t, v = p
    return f"{c}_{t:g}C_{v:g}V".replace("-", "m").replace(".", "p")
