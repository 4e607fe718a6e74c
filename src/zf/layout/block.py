"""A built layout block: the gdstk library plus what the sign-off needs.

Builders (zf.layout.testblock, zf.blocks.lna.layout) fill a Block: the top cell, the schematic
(LVS) netlist text, the declared pins (the block's ports in call order: the schematic's .SUBCKT
line, the post-layout netlist and every bench calling the block by position follow them, and
the LVS step checks the schematic line against them), the spirals drawn (name, geometry, origin,
nets: the extraction replaces them by our model), the route shapes per net (the routes' series R
and L are estimated from them), the device instances with their kit parameters and boxes, and
which of them are amplifying (our rule script holds those inside a guard ring).
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import gdstk


@dataclass
class Block:
    name: str
    top: gdstk.Cell
    schematic: str                                  # LVS netlist (.SUBCKT name ... .ENDS)
    spirals: list = field(default_factory=list)     # dicts: name, geom, x, y, la, lb, sub, layout (SpiralLayout)
    routes: dict = field(default_factory=dict)      # net -> [(metal, gdstk.Polygon)] route shapes in top
    devices: dict = field(default_factory=dict)     # instance -> dict(pcell, params, ref)
    ground: str = "VSS"
    amplifying: list = field(default_factory=list)  # instance names that must sit in the guard ring
    notes: list = field(default_factory=list)
    pins: tuple = ()                                # declared ports, in call order

    def route(self, net: str, metal: str, poly: gdstk.Polygon) -> gdstk.Polygon:
        self.top.add(poly)
        self.routes.setdefault(net, []).append((metal, poly))
        return poly

    def write(self, out_dir: Path) -> tuple[Path, Path]:
        """Write <out_dir>/<name>.gds and <name>.cir (the schematic netlist)."""
        out_dir = Path(out_dir)
        out_dir.mkdir(parents=True, exist_ok=True)
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        lib.add(self.top, *self.top.dependencies(True))
        gds = out_dir / f"{self.name}.gds"
        lib.write_gds(str(gds))
        cir = out_dir / f"{self.name}.cir"
        cir.write_text(self.schematic)
        return gds, cir

    def area_um2(self) -> float:
        (x0, y0), (x1, y1) = self.top.bounding_box()
        return (x1 - x0) * (y1 - y0)
