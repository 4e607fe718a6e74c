"""The netlist the benches simulate held to the netlist LVS holds the layout to, device by device.

LVS (zf.signoff.lvs) compares a layout with its LVS netlist; the benches simulate another text, in
the forms ngspice reads (X instances of the kit's subckts, our spiral models). Both are generated from
one design object, by two generators: nothing but this comparison ties the figures a bench reports to
the circuit that was laid out. `differences(sim, sim_top, lvs, lvs_top)` lists every way the two differ;
empty means every device of one is a device of the other:

- the pins of the two subckts: the same names in the same order (the benches call the block by position);
- devices paired by instance name, the SPICE letter dropped and the case folded (XM1 and MM1 are m1,
  XCp and CCP are cp, XLg and LLG are lg); a device in one and not the other is a difference;
- a kit device (zf.kit: MOS, resistors, MIM capacitors, HBT): the same cell, the same nets in the same
  order, and every parameter either gives equal as a number (relative 1e-9: the two texts print the same
  six digits), a parameter one line leaves out taken at the kit's default where it has one (m=1, ng=1,
  rfmode=0, b=0). The one exception is the order of cap_cmim's two plates: its model (the kit's
  capacitors_mod.lib) is a 55 mOhm resistor in series with a linear capacitor (cmim_core, no voltage
  coefficient) between PLUS and MINUS and nothing to the substrate, so the two orders are the same
  two-terminal element in every analysis; they are compared as a pair. The LVS deck itself holds the
  plates' order to the layout (top plate first);
- a spiral: the simulated instance calls a subckt of the same text, the LVS line is an `inductor`
  (zf.layout.spiral.lvs_line: nets LA = inner end, LB = outer end, substrate; w, s, d, nr_r). The model's
  nets are (a = outer end, b = inner end, substrate), so (a, b, sub) must be (LB, LA, sub); and the
  called subckt's elements must be, line by line, those of our model of that drawn spiral,
  zf.hand.spiral.build of the octagon (the only shape the layout draws) with turns nr_r, width w,
  space s and inner diameter d. A resistor's noise switched off (noisy=0, the noise-split bench) is
  the same element;
- an element of either that is none of these (an ideal R, L or C, a source, another cell), a line that
  does not parse, a subckt missing: each a difference.
"""
from __future__ import annotations

import functools
import math
import re

from zf import kit
from zf.errors import ZfError

MOS_CELLS = (kit.NMOS, kit.PMOS)
RES_CELLS = (kit.RPPD, kit.RHIGH, kit.RSIL)
KIT_CELLS = (*MOS_CELLS, *RES_CELLS, kit.CMIM, kit.RFCMIM, kit.NPN)     # the project's one list of them
_KIT = {c.lower() for c in KIT_CELLS}
SPIRAL_LVS = "inductor"                        # the deck's spiral class (zf.layout.spiral.lvs_line)
SPIRAL_SHAPE = "octagon"                       # the only shape zf.layout.spiral draws
DEFAULTS = {"m": 1.0, "ng": 1.0, "rfmode": 0.0, "b": 0.0}
REL = 1e-9
_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_NUM = re.compile(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?", re.I)


def number(text: str) -> float:
    """A SPICE number ('26.86u', '8', '1.2e-3', '5meg') as a float; ZfError for anything else."""
    m = _NUM.fullmatch(text.strip())
    if not m:
        raise ZfError(f"netlist value '{text}' is not a number")
    return float(m.group(1)) * _SCALE.get((m.group(2) or "").lower(), 1.0)


def _lines(text: str) -> list[str]:
    out = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] += " " + s[1:]
        else:
            out.append(s)
    return out


def subckts(text: str) -> dict:
    """{subckt name: (pins, element lines)} of every subckt in `text` (names case-folded; continuations
    joined, comments dropped)."""
    out, cur = {}, None
    for s in _lines(text):
        tok = s.split()
        head = tok[0].lower()
        if head == ".subckt":
            if len(tok) < 2:
                raise ZfError(f"netlist line '{s}': a .subckt without a name")
            cur = tok[1].lower()
            out[cur] = ([t.lower() for t in tok[2:] if "=" not in t], [])
        elif head == ".ends":
            cur = None
        elif cur is not None:
            out[cur][1].append(s)
    return out


def element(line: str) -> tuple:
    """(name: letter dropped, case folded; cell; nets; {param: value}) of one instance line; ZfError if
    it does not parse."""
    tok = line.split()
    pos = [t for t in tok[1:] if "=" not in t]
    kv = [t for t in tok[1:] if "=" in t]
    if len(tok[0]) < 2 or not pos or any(t.count("=") != 1 or t.startswith("=") or t.endswith("=") for t in kv):
        raise ZfError(f"netlist line '{line}' does not parse as an instance")
    first = next((i for i, t in enumerate(tok) if "=" in t), len(tok))
    if any("=" not in t for t in tok[first:]):
        raise ZfError(f"netlist line '{line}': a parameter before a net or the cell")
    params = {}
    for t in kv:
        k, v = t.split("=")
        if k.lower() in params:
            raise ZfError(f"netlist line '{line}': parameter {k} given twice")
        params[k.lower()] = v
    return tok[0][1:].lower(), pos[-1], [p.lower() for p in pos[:-1]], params


@functools.lru_cache(maxsize=256)
def spiral_lines(turns: int, w: float, s: float, d: float, cell: str) -> tuple:
    """The element lines of our model of a drawn spiral, as subckt `cell`."""
    from zf.hand import spiral
    model = spiral.build(spiral.Geometry(SPIRAL_SHAPE, turns, w, s, d))
    return tuple(subckts(model.subckt(cell))[cell.lower()][1])


def _same(a: float, b: float) -> bool:
    return math.isclose(a, b, rel_tol=REL, abs_tol=0.0)


def _params(name: str, sim: dict, lvs: dict) -> list[str]:
    out = []
    for k in sorted(set(sim) | set(lvs)):
        try:
            a = number(sim[k]) if k in sim else DEFAULTS.get(k)
            b = number(lvs[k]) if k in lvs else DEFAULTS.get(k)
        except ZfError as e:
            out.append(f"{name}: {e}")
            continue
        if a is None or b is None:
            where = "simulated" if b is None else "LVS"
            out.append(f"{name}: parameter {k} only in the {where} netlist")
        elif not _same(a, b):
            out.append(f"{name}: {k} {sim.get(k, f'{a:g} (default)')} in the simulated netlist, "
                       f"{lvs.get(k, f'{b:g} (default)')} in the LVS netlist")
    return out


def _spiral(name: str, sim_el, lvs_el, cells: dict) -> list[str]:
    _, cell, snets, sparams = sim_el
    _, _, lnets, lparams = lvs_el
    out = []
    if sparams:
        out.append(f"{name}: parameters {sorted(sparams)} on the simulated spiral's instance")
    if len(snets) != 3 or len(lnets) != 3:
        return out + [f"{name}: a spiral has three nets (two ends, substrate); simulated {snets}, LVS {lnets}"]
    want = [lnets[1], lnets[0], lnets[2]]          # model (a, b, sub) = LVS (LB, LA, sub)
    if snets != want:
        out.append(f"{name}: nets {' '.join(snets)} in the simulated netlist, {' '.join(want)} in the LVS netlist "
                   f"(outer end, inner end, substrate)")
    try:
        geo = [number(lparams[k]) * 1e6 for k in ("w", "s", "d")]
        turns = number(lparams["nr_r"])
    except KeyError as e:
        return out + [f"{name}: the LVS spiral has no {e.args[0]}"]
    except ZfError as e:
        return out + [f"{name}: {e}"]
    unknown = set(lparams) - {"w", "s", "d", "nr_r"}
    if unknown:
        out.append(f"{name}: LVS spiral parameters {sorted(unknown)} are not drawn")
    if turns != int(turns):
        return out + [f"{name}: nr_r {lparams['nr_r']} is not a whole number of turns"]
    try:
        want_lines = spiral_lines(int(turns), *(round(x, 6) for x in geo), cell)
    except ZfError as e:
        return out + [f"{name}: the LVS spiral is not a spiral we draw ({e})"]
    have = [re.sub(r"\s+noisy=0\b", "", ln) for ln in cells[cell.lower()][1]]
    if cells[cell.lower()][0] != ["a", "b", "sub"]:
        out.append(f"{name}: subckt {cell} has pins {cells[cell.lower()][0]}, not our model's a b sub")
    if sorted(have) != sorted(want_lines):
        miss = [ln for ln in want_lines if ln not in have]
        extra = [ln for ln in have if ln not in want_lines]
        model = f"our model of the drawn spiral (w={lparams['w']} s={lparams['s']} d={lparams['d']} nr_r={lparams['nr_r']})"
        shown = (f"'{extra[0]}' where {model} has '{miss[0]}'" if miss and extra else
                 f"it adds {extra} to {model}" if extra else f"it lacks {miss} of {model}")
        out.append(f"{name}: subckt {cell} is not our model of the drawn spiral: {shown}")
    return out


def differences(sim: str, sim_top: str, lvs: str, lvs_top: str) -> list[str]:
    """Every difference between subckt `sim_top` of the simulated text and subckt `lvs_top` of the LVS
    text (module docstring); empty when they are the same circuit device by device."""
    scells, lcells = subckts(sim), subckts(lvs)
    out = []
    for which, cells, top in (("simulated", scells, sim_top), ("LVS", lcells, lvs_top)):
        if top.lower() not in cells:
            out.append(f"no subckt {top} in the {which} netlist")
    if out:
        return out
    spins, sbody = scells[sim_top.lower()]
    lpins, lbody = lcells[lvs_top.lower()]
    if spins != lpins:
        out.append(f"pins {' '.join(spins)} in the simulated netlist, {' '.join(lpins)} in the LVS netlist")
    sdev, ldev = {}, {}
    for which, body, into, letters in (("simulated", sbody, sdev, "X"), ("LVS", lbody, ldev, "MCRLQ")):
        for ln in body:
            if ln[0].upper() not in letters:
                out.append(f"{which} netlist: '{ln}' is not an instance of a kit device or a spiral")
                continue
            try:
                el = element(ln)
            except ZfError as e:
                out.append(f"{which} netlist: {e}")
                continue
            if el[0] in into:
                out.append(f"{which} netlist: instance {el[0]} appears twice")
            into[el[0]] = el
    for name in sorted(set(sdev) - set(ldev)):
        out.append(f"{name}: in the simulated netlist ('{' '.join([sdev[name][1], *sdev[name][2]])}'), "
                   f"not in the LVS netlist")
    for name in sorted(set(ldev) - set(sdev)):
        out.append(f"{name}: in the LVS netlist ('{' '.join([ldev[name][1], *ldev[name][2]])}'), "
                   f"not in the simulated netlist")
    for name in sorted(set(sdev) & set(ldev)):
        s, l_ = sdev[name], ldev[name]
        scell, lcell = s[1].lower(), l_[1].lower()
        if lcell == SPIRAL_LVS:
            if scell in _KIT or scell not in scells:
                out.append(f"{name}: an inductor in the LVS netlist, {scell} in the simulated netlist")
            else:
                out += _spiral(name, s, l_, scells)
            continue
        if scell not in _KIT or lcell not in _KIT:
            bad = scell if scell not in _KIT else lcell
            where = "simulated" if bad == scell else "LVS"
            out.append(f"{name}: cell {bad} in the {where} netlist is neither a kit device nor a spiral")
            continue
        if scell != lcell:
            out.append(f"{name}: {scell} in the simulated netlist, {lcell} in the LVS netlist")
            continue
        sn, ln_ = s[2], l_[2]
        if scell == kit.CMIM.lower() and len(sn) == 2 and len(ln_) == 2:
            if sorted(sn) != sorted(ln_):
                out.append(f"{name}: plates on {' '.join(sn)} in the simulated netlist, {' '.join(ln_)} in the "
                           f"LVS netlist")
        elif sn != ln_:
            out.append(f"{name}: nets {' '.join(sn)} in the simulated netlist, {' '.join(ln_)} in the LVS netlist")
        out += _params(name, s[3], l_[3])
    return out
