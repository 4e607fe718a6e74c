"""The tile at schematic level: LNA + buffer + bandgap + constant-gm bias + bias distribution.

    VDD VSS RFIN RFOUT VREF(out)

    Xref  bandgap (zf_vref)          -> VREF: a pin, for the chip's other blocks (ADC, LO bias);
                                        ibg: its core current's tap, into the distribution
    Xcgm  constant-gm generator      -> vgp (PMOS gate line)
    Xdist distribution (vgp, ibg)    -> ib_lna1 (from vgp), ib_lna2, ib_buf, ib_cas (from the bandgap's line)
    Xlna  dual-band LNA              RFIN -> lna_out (DC-blocked inside the LNA)
    Xbuf  50 ohm buffer              lna_out -> RFOUT

Pins chosen: VDD, VSS, RFIN, RFOUT as the issue asks, plus VREF as an output:
the bandgap serves the rest of the chip and a probe point for test. No enable
pin: the tile is on whenever VDD is (the reference and bias start by
themselves, the start-up benches prove it); a chip that needs power-down
gates VDD. Every block is generated from the chip profile.
"""
from __future__ import annotations

from zf import profile as P
from zf.blocks import bias, biasdist, buffer, vref
from zf.blocks.lna import design as lna_design
from zf.blocks.lna import netlist as lna_netlist

SUBCKT = "zf_tile"
PINS = ("vdd", "vss", "rfin", "rfout", "vref")


# Bench-only 0 V ammeters (probes=True), each between the tile's node and the block pin it feeds:
# the LNA's supply pin and its two reference inputs, and the buffer's supply pin, so that a bench
# reads each block's current with the real bias chain driving it: i(v.<tile instance>.<name>).
PROBES = ("vp_lna", "vp_ib1", "vp_ib2", "vp_cas", "vp_buf")


def netlist(prof=None, lna_d=None, bench: bool = False, probes: bool = False, lna_block=None,
            mismatch: bool = False) -> str:
    """All block subckts and the tile subckt.
    bench: the LNA as its benches simulate it, with its layout's wiring capacitors
    (zf.blocks.lna.netlist.bench_block), and the bandgap's diode instances merged (zf.blocks.vref.subckt:
    the same devices without mismatch); the tile itself (bench=False) holds kit devices only.
    probes: bench-only 0 V sources in series with the LNA's supply and reference pins and the buffer's supply
    (PROBES; read as i(v.<tile instance>.<source>)).
    lna_block: (netlist text, subckt name) of the LNA in place of the design's, its .subckt line in the
    LNA's declared pin order (the extracted layout: its post-layout bench at the tile's pins).
    mismatch: a bench under the kit's mismatch: every device its own instance (the bandgap's diodes not
    merged, as in the tile itself: the kit draws mismatch once per instance)."""
    prof = prof or P.load()
    d = lna_d or lna_design.for_profile(prof)
    lna_text, lna_sub = lna_block or ((lna_netlist.bench_block(d) if bench else lna_netlist.block(d)),
                                      lna_netlist.SUBCKT)
    parts = [vref.subckt(merged=bench and not mismatch), bias.subckt(), biasdist.subckt(biasdist.design(prof, lna_d=d)),
             lna_text.rstrip() + "\n", buffer.netlist(buffer.for_profile(prof))]
    # with probes, each block pin sits on its own node behind a 0 V source
    pv_lna, pi1, pi2, pcas, pv_buf = (("vdd_lna", "ib_lna1_p", "ib_lna2_p", "ib_cas_p", "vdd_buf") if probes
                                      else ("vdd", "ib_lna1", "ib_lna2", "ib_cas", "vdd"))
    meters = ([f"{PROBES[0]} vdd vdd_lna 0", f"{PROBES[1]} ib_lna1 ib_lna1_p 0",
               f"{PROBES[2]} ib_lna2 ib_lna2_p 0", f"{PROBES[3]} ib_cas ib_cas_p 0",
               f"{PROBES[4]} vdd vdd_buf 0"] if probes else [])
    parts.append("\n".join([
        f".subckt {SUBCKT} {' '.join(PINS)}",
        "Xref vdd vref vss ibg zf_vref",
        "Xcgm vdd vgp vss zf_cgm",
        "Xdist vdd vgp vss ibg ib_lna1 ib_lna2 ib_buf ib_cas zf_biasdist",
        f"Xlna {pv_lna} vss rfin lna_out {pi1} {pi2} {pcas} {lna_sub}",
        f"Xbuf {pv_buf} vss lna_out rfout ib_buf zf_buffer",
        *meters,
        f".ends {SUBCKT}"]) + "\n")
    return "\n".join(parts)


def total_current_budget(prof=None) -> float:
    return (prof or P.load()).tile_current_budget_a
