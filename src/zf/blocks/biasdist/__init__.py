"""Bias distribution: PMOS mirror outputs from the constant-gm generator's gate line vgp, one
per consumer (LNA stage 1, LNA stage 2, output buffer), each sourcing its reference current
into the consumer's diode-connected bias device.

Sizing from the chip profile (zf.profile.load()): the LNA's design gives the reference
current of each of its stages (LnaDesign.ibias_a / ibias2_a: stage current / mirror ratio);
the buffer's is buffer_current / zf.blocks.buffer.MIRROR. Each output is an integer number
PMOS of the generator's mirror length, its width scaled by I_out / I_gen (W rounded to 10 nm).
Pins: vdd vgp vss o_lna1 o_lna2 o_buf.
"""
from __future__ import annotations

from dataclasses import dataclass

from zf import kit
from zf.blocks.bias import BiasDesign, pmos_fingers, design as bias_design

SUBCKT = "zf_biasdist"
OUTPUTS = ("lna1", "lna2", "buf")


@dataclass
class DistDesign:
    i_unit_a: float                 # the generator's branch current (its mirror device, width wp)
    w: dict                         # output -> PMOS width (um), same L as the generator's mirror
    wp_um: float
    lp_um: float

    def currents(self) -> dict:
        return {k: self.w[k] / self.wp_um * self.i_unit_a for k in OUTPUTS}


# Generator branch current at tt, 27 C, 1.2 V (from `zf bench bias`, op point of MPA).
I_UNIT_A = 22.8e-6


def targets(prof=None) -> dict:
    """Reference current (A) per consumer from the chip profile: the LNA's stages from its design
    (design.for_profile; a design that does not load raises its ZfError), the buffer's from the profile."""
    from zf import profile as P
    from zf.blocks import buffer
    from zf.blocks.lna.design import for_profile
    prof = prof or P.load()
    d = for_profile(prof)
    return {"lna1": d.ibias_a, "lna2": d.ibias2_a, "buf": prof.buffer_current_a / buffer.MIRROR}


def design(prof=None, bias: BiasDesign | None = None) -> DistDesign:
    b = bias or bias_design()
    t = targets(prof)
    return DistDesign(I_UNIT_A, {k: round(b.wp_um * v / I_UNIT_A, 2) for k, v in t.items()}, b.wp_um, b.lp_um)


def currents(prof=None) -> dict:
    """Nominal current (A) each output delivers (the python view of the distribution)."""
    return design(prof).currents()


def subckt(d: DistDesign, name: str = SUBCKT) -> str:
    L = [f".subckt {name} vdd vgp vss " + " ".join(f"o_{k}" for k in OUTPUTS)]
    for k in OUTPUTS:
        L.append(f"XM{k} o_{k} vgp vdd vdd {kit.PMOS} w={d.w[k]:g}u l={d.lp_um:g}u ng={pmos_fingers(d.w[k])}")
    L.append(f".ends {name}")
    return "\n".join(L) + "\n"
