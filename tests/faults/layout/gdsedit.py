"""What the layout fault scripts share (klayout.db only): the kit's layer numbers and DRC rule values,
read from the IHP SG13G2 kit under $PDK_ROOT; the GDS in and out; and the metal connectivity of the
top cell, so that a script finds a net's shapes by the net's pin label and tells two shapes' nets apart.

A fault script reads the GDS named by its first argument and writes the edited copy to the second:

    $PYTHON_EXE tests/faults/layout/<fault>.py in.gds out.gds [options]

It prints one line saying what it changed, and exits with status 2 and the reason when the layout
holds no place to plant its fault: a fault that could not be planted is never written as one.
"""
from __future__ import annotations

import json
import os
import re
import sys
from pathlib import Path

import klayout.db as db

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]   # VIAS[i] joins METALS[i] and METALS[i + 1]
GRID_UM = 0.005


def fail(msg: str):
    print(f"{Path(sys.argv[0]).name}: {msg}", file=sys.stderr)
    sys.exit(2)


def _tech() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        fail("PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"


def layers() -> dict:
    """'TopMetal2' (drawing) / 'TopMetal2.text' / 'IND.pin' -> (layer, datatype), from the kit's sg13g2.lyp."""
    out = {}
    text = (_tech() / "sg13g2.lyp").read_text()
    for name, src in re.findall(r"<name>([^<]+)</name>\s*<source>(\d+/\d+)[^<]*</source>", text):
        a, b = (int(v) for v in src.split("/"))
        out[name.strip()] = (a, b)
        if name.strip().endswith(".drawing"):
            out[name.strip()[:-len(".drawing")]] = (a, b)
    return out


def drc_rules() -> dict:
    """The rule values (um) of the kit's DRC deck, from the rule file the deck reads (its values win)."""
    return json.loads((_tech() / "drc" / "rule_decks" / "sg13g2_tech_default.json").read_text())["drc_rules"]


def space_rule(metal: str) -> tuple[str, float, float]:
    """(the rule's name as the deck reports it, the metal's minimum space um, the parallel run in um
    above which the deck's wide-metal space rules apply) of a metal's plain space rule."""
    r = drc_rules()
    if metal == "Metal1":
        return "M1.b", r["M1_b"], min(r["M1_e_cr"], r["M1_f_cr"])
    if metal == "TopMetal1":
        return "TM1.b", r["TM1_b"], float("inf")
    if metal == "TopMetal2":
        return "TM2.b", r["TM2_b"], r["TM2_bR_cr"]
    return f"M{metal[-1]}.b", r["Mn_b"], min(r["Mn_e_cr"], r["Mn_f_cr"])


def via_enclosure() -> float:
    """The largest enclosure (um) the kit's deck asks of any metal around a contact or via."""
    r = drc_rules()
    return max(r[k] for k in ("M1_c", "M1_c1", "V1_c", "V1_c1", "Mn_c", "Vn_c", "Vn_c1", "TV1_c", "TV1_d",
                                "TV2_c", "TV2_d"))


def min_width(metal: str) -> float:
    r = drc_rules()
    return {"Metal1": r["M1_a"], "TopMetal1": r["TM1_a"], "TopMetal2": r["TM2_a"]}.get(metal, r["Mn_a"])


class Gds:
    """The layout read from a file and its (single) top cell; lengths in database units unless named _um."""

    def __init__(self, path):
        self.ly = db.Layout()
        self.ly.read(str(path))
        tops = self.ly.top_cells()
        if len(tops) != 1:
            fail(f"{path}: expected one top cell, found {[c.name for c in tops]}")
        self.top = tops[0]
        self.dbu = self.ly.dbu
        self.lmap = layers()

    def li(self, name: str) -> int:
        return self.ly.layer(*self.lmap[name])

    def region(self, name: str, cell=None) -> db.Region:
        """Every shape of a layer under a cell (the top cell by default), flattened."""
        return db.Region((cell or self.top).begin_shapes_rec(self.li(name)))

    def um(self, v: float) -> int:
        return int(round(v / self.dbu))

    def snap(self, v: float) -> int:
        """A length in database units snapped to the kit's 5 nm grid."""
        step = self.um(GRID_UM)
        return int(round(v / step)) * step

    def box_um(self, b) -> str:
        return f"({b.left * self.dbu:g}, {b.bottom * self.dbu:g})-({b.right * self.dbu:g}, {b.top * self.dbu:g}) um"

    def cell(self, name: str):
        c = self.ly.cell(name)
        if c is None:
            fail(f"no cell named {name} in the layout")
        return c

    def instances_of(self, cell) -> list:
        return [i for i in self.top.each_inst() if i.cell_index == cell.cell_index()]

    def placed_once(self, name: str):
        """(cell, its one reference in the top cell); any other count is a one-line failure."""
        c = self.cell(name)
        refs = self.instances_of(c)
        if len(refs) != 1:
            fail(f"{name} is placed {len(refs)} times in the top cell; expected once")
        return c, refs[0]

    def top_boxes(self, metal: str) -> list:
        """The box shapes of a metal drawn in the top cell itself (routes, buses, via-stack pads)."""
        return [s for s in self.top.shapes(self.li(metal)).each() if s.is_box()]

    def write(self, path) -> None:
        self.ly.write(str(path))


class Nets:
    """Connectivity of the top cell as drawn: diffusion, poly, contacts and the metal stack with its vias,
    named by the pin labels on the metals' text layers. Inside an inductor's IND marker the metal is the
    inductor, not a wire (as for the kit's LVS), so the two ends of a spiral are two nets."""

    def __init__(self, g: Gds):
        self.g = g
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(g.ly, g.top, []))
        self.l2n = l2n
        mk = lambda name: l2n.make_polygon_layer(g.li(name), name)
        activ, poly, cont, ind = mk("Activ"), mk("GatPoly"), mk("Cont"), mk("IND")
        sd = activ - poly
        l2n.register(sd, "sd")
        self.layer = {}
        for m in METALS:
            self.layer[m] = l2n.make_polygon_layer(g.li(m), m + "_drawn") - ind
            l2n.register(self.layer[m], m)
        vias = {v: mk(v) for v in VIAS}
        for r in [sd, poly, cont, *self.layer.values(), *vias.values()]:
            l2n.connect(r)
        l2n.connect(cont, sd)
        l2n.connect(cont, poly)
        l2n.connect(cont, self.layer["Metal1"])
        for i, v in enumerate(VIAS):
            l2n.connect(vias[v], self.layer[METALS[i]])
            l2n.connect(vias[v], self.layer[METALS[i + 1]])
        for m in METALS:
            l2n.connect(self.layer[m], l2n.make_text_layer(g.li(m + ".text"), m + "_text"))
        l2n.extract_netlist()
        self.circuit = l2n.netlist().circuit_by_name(g.top.name)

    def at(self, metal: str, p: db.Point):
        """The net on a metal at a point (None where that metal is not)."""
        return self.l2n.probe_net(self.layer[metal], p)

    def named(self, name: str):
        for n in self.circuit.each_net():
            if name in n.expanded_name().split(","):
                return n
        fail(f"no net labelled {name} in the top cell")

    def shapes(self, net, metal: str) -> db.Region:
        """The net's shapes on a metal, flattened and merged."""
        return self.l2n.shapes_of_net(net, self.layer[metal], True).merged()


def same_net(a, b) -> bool:
    return a is not None and b is not None and a.cluster_id == b.cluster_id
