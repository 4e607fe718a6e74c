"""LVS damages: what only LVS can catch, planted in a COPY of a generated LVS netlist and run through
the product's own LVS step (zf.layout.flow.check(..., "lvs"): the kit's deck plus our port-order check).

- One device's W or L moved one 5 nm grid step, past the deck's tolerance (none for MOS W/L and poly
  resistors), fails with the property named; the spiral's w or d moved just past the deck's 5 % fails
  and one grid step less (just inside) passes. The tolerances come from the deck
  (zf.signoff.lvs.deck_tolerances), the spiral's edge from its extracted value in the committed run.
- Two ports swapped in the `.SUBCKT` line: the kit's deck still matches (it pairs pins by net), our
  step fails naming the ports and positions.

On the test block (zf.layout.testblock) and on the LNA as `zf gds lna` generates it. The layout is
generated once per block and never touched: the damage is in the netlist copy only, so DRC, our
layout rules and the spec checks (which read the layout or the benches) cannot be what catches it;
each test asserts the GDS is the committed one, the committed netlist passes the same step, and the
failing check is LVS. Outputs under build/test_lvs_damage. See tests/faults/README.md."""
from __future__ import annotations

import hashlib
import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import pytest

from zf import BUILD
from zf.blocks.lna import layout as LY
from zf.layout import flow, testblock
from zf.layout.block import Block
from zf.layout.spiral import GRID
from zf.signoff import lvs

OUT = BUILD / "test_lvs_damage"


@dataclass
class Generated:
    block: Block
    gds: Path
    cir: Path
    sha: str                  # of the GDS: the damages never touch it
    result: lvs.LvsResult     # the product's LVS step on the committed netlist


def _sha(p: Path) -> str:
    return hashlib.sha256(Path(p).read_bytes()).hexdigest()


def _generate(name: str) -> Generated:
    d = OUT / name
    if name == "cs_stage":
        b = testblock.build()
        gds, cir = b.write(d)
    else:  # what `zf gds lna` writes: the layout and the LVS netlist from the same LnaDesign
        b, gds, cir, _ = LY.write_gds(LY.design_for(None), d, png=False)
    r = flow.check(b, gds, cir, d / "committed", "lvs")
    return Generated(b, gds, cir, _sha(gds), r)


@pytest.fixture(scope="module")
def generated() -> dict:
    with ThreadPoolExecutor(2) as ex:
        return dict(zip(("cs_stage", "lna"), ex.map(_generate, ("cs_stage", "lna"))))


def _um(v: str) -> float:
    v = v.strip().lower()
    assert v.endswith("u"), v
    return float(v[:-1])


def _value(text: str, inst: str, param: str) -> float:
    m = re.search(rf"^{re.escape(inst)}\s.*?\s{param}=(\S+)", text, re.M)
    assert m, (inst, param)
    return _um(m.group(1))


def plant_param(text: str, inst: str, param: str, value_um: float) -> str:
    """The netlist with `param=` of the one line of instance `inst` set to value_um (um)."""
    new, n = re.subn(rf"^({re.escape(inst)}\s.*?\s{param}=)\S+", rf"\g<1>{round(value_um, 6):g}u", text, flags=re.M)
    assert n == 1, (inst, param, n)
    return new


def plant_swap(text: str, top: str, a: str, b: str) -> str:
    """The netlist with ports a and b swapped in its `.SUBCKT <top>` line only."""
    m = re.search(rf"^\.SUBCKT\s+{re.escape(top)}\s+(.*)$", text, re.M | re.I)
    ports = m.group(1).split()
    i, j = ports.index(a), ports.index(b)
    ports[i], ports[j] = ports[j], ports[i]
    return text[:m.start(1)] + " ".join(ports) + text[m.end(1):]


def _run_copy(g: Generated, text: str, tag: str) -> lvs.LvsResult:
    d = OUT / g.block.name / tag
    d.mkdir(parents=True, exist_ok=True)
    cir = d / f"{g.block.name}_damaged.cir"
    cir.write_text(text)
    r = flow.check(g.block, g.gds, cir, d, "lvs")
    print(f"{g.block.name} {tag}: {r.summary()}")
    return r


def _committed_passes(g: Generated, text: str) -> None:
    """The same step passes the committed netlist, the copy differs from it, the layout is untouched."""
    assert flow.passed("lvs", g.result), g.result.summary()
    assert text != g.cir.read_text()
    assert _sha(g.gds) == g.sha


# (block, damage id) -> (netlist instance, parameter, the deck's name of the schematic device, model)
WL = {
    ("cs_stage", "mos_l"): ("MM1", "l", "M1", "sg13_lv_nmos"),     # 0.13u -> 0.135u
    ("cs_stage", "res_w"): ("RR1", "w", "R1", "rppd"),             # 1u -> 1.005u
    ("cs_stage", "spiral_w"): ("L1", "w", "1", "inductor"),
    ("lna", "mos_w"): ("MMB1", "w", "MB1", "sg13_lv_nmos"),        # m=1: the device's W moves one step
    ("lna", "res_l"): ("RRD1", "l", "RD1", "rppd"),                # 20u -> 20.005u
    ("lna", "spiral_d"): ("LLG", "d", "LG", "inductor"),
}


@pytest.mark.parametrize("block,damage", list(WL), ids=[f"{b}-{d}" for b, d in WL])
def test_wl_just_past_tolerance_fails_lvs(generated, block, damage):
    g = generated[block]
    inst, param, dev, model = WL[(block, damage)]
    text = g.cir.read_text()
    tol = lvs.tolerance_for(model, param)
    assert tol is not None, (model, param)
    pair = g.result.paired(dev)
    drawn = next(v for k, v in pair["layout_params"].items() if k.lower() == param)   # extracted from the layout
    sch = _value(text, inst, param)

    if damage.startswith("spiral"):
        # the deck's spiral tolerance: 5 % of the mean of both values on w, s and d; the turns exact
        kind = lvs.deck_tolerances()["inductor"]
        assert {k: (t.absolute, t.relative) for k, t in kind.params.items()} == \
            {"w": (0.0, 0.05), "s": (0.0, 0.05), "d": (0.0, 0.05), "nr_r": (0.0, 0.0)}
        edge = tol.upper_edge(drawn)
        past = math.ceil(edge / GRID - 1e-9) * GRID
        inside = math.floor(edge / GRID + 1e-9) * GRID
        if past - edge < 1e-6:
            past += GRID
        if edge - inside < 1e-6:
            inside -= GRID
        assert tol.allows(drawn, inside) and not tol.allows(drawn, past)
        assert past - inside <= 2 * GRID + 1e-9
        with ThreadPoolExecutor(2) as ex:
            r, ok = ex.map(lambda v: _run_copy(g, plant_param(text, inst, param, v[1]), f"{damage}_{v[0]}"),
                           (("past", past), ("inside", inside)))
        # just inside the deck's tolerance: the same step passes
        assert flow.passed("lvs", ok), (f"{param}={inside:g}u ({(inside / sch - 1) * 100:.2f} % from the schematic's "
                                        f"{sch:g}u, extracted {drawn:g}u): {ok.summary()}")
        new = past
    else:
        # the deck sets no tolerance on MOS W/L or on poly resistors: one grid step is past it
        assert tol.absolute == 0.0 and tol.relative == 0.0 and tol.guard <= 1e-6, tol
        assert abs(drawn - sch) < 1e-6, (drawn, sch)      # the layout draws the schematic's value
        new = sch + GRID
        assert not tol.allows(drawn, new)
        r = _run_copy(g, plant_param(text, inst, param, new), damage)

    damaged = plant_param(text, inst, param, new)
    _committed_passes(g, damaged)
    assert not flow.passed("lvs", r), f"{inst} {param}={new:g}u: {r.summary()}"
    assert not r.log_match, "the kit's deck itself must report the mismatch"
    assert not r.port_errors(), r.port_errors()
    named = [e for e in r.property_errors() if f"<->{dev} " in e and re.search(rf"\b{param}=\(", e, re.I)]
    assert named, r.reasons
    assert f", {new:.7g})" in named[0], named[0]


PORTS = [("cs_stage", "IN", "OUT"), ("lna", "vdd", "vss")]


@pytest.mark.parametrize("block,a,b", PORTS, ids=[f"{b}-{x}-{y}" for b, x, y in PORTS])
def test_swapped_ports_fail_lvs(generated, block, a, b):
    g = generated[block]
    text = g.cir.read_text()
    damaged = plant_swap(text, g.block.name, a, b)
    _committed_passes(g, damaged)
    assert not g.result.port_errors() and g.result.ports["schematic"] == list(g.block.pins)
    r = _run_copy(g, damaged, f"swap_{a}_{b}")
    assert not flow.passed("lvs", r), r.summary()
    # the kit's deck alone still matches (pins are paired by net); our step's port check fails it
    assert r.log_match, r.summary()
    assert r.reasons == r.port_errors(), r.reasons
    pins = list(g.block.pins)
    i, j = pins.index(a) + 1, pins.index(b) + 1
    msg = r.port_errors()[0]
    assert f"{i}: {a} declared, {b} in the line" in msg and f"{j}: {b} declared, {a} in the line" in msg, msg
