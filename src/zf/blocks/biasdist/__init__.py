"""Bias distribution: two PMOS gate lines and one PMOS output per consumer reference.

    vgp  the constant-gm generator's line (zf.blocks.bias)  -> o_lna1: M1's mirror reference (LNA pin ibias)
    vgb  the bandgap's tap ibg (zf.blocks.vref)             -> o_lna2: M3's mirror reference (LNA pin ibias2)
                                                              o_buf:  the buffer's reference (buffer pin ibias)
                                                              o_cas:  the LNA's cascode-gate stack (pin vcas)

Why two lines: M1's gm must stay within its row over temperature, which takes a current that rises with
temperature (the generator's). Stage 2, the buffer and the cascode stack need a current that holds still:
the bandgap's core current, VBE / R2 + VT ln N / R1, moves about 2 % over -40..125 C and spreads only with
rppd's sheet resistance (+-10 %), where the generator's spreads -13 / +16 % and rises 23 % hot. The
buffer's row (3.5 mA for a 3 mA design) and the LNA's (8 mA) leave no room for the larger spread.

The bandgap line: ibg into the NMOS diode MNG; MNH, NB copies of MNG, sinks NB times ibg from the PMOS
diode MPG, whose gate is the line vgb. MNG and MNH are self-cascoded (a long device under a short wide one
on the same gate, MNGC / MNHC): MNH's drain follows VDD, and its drain-induced barrier lowering would pass
VDD on to every output.

Sizing from the chip profile (zf.profile.load()): the LNA's design gives its two mirror references
(zf.blocks.lna.netlist.ref_currents), the buffer's is buffer_current / zf.blocks.buffer.MIRROR. The cascode
stack's output is a source of CAS_SOURCE_A in saturation: the stack (two diodes, about VGS(M2) + VGS(M1))
asks for more voltage than VDD leaves at 1.08 and 1.2 V, so the source runs out of headroom there and its
gate line holds vcas just under VDD; at 1.32 V and hot it saturates and the stack clamps vcas, and with it
M1's and M3's drains. A stronger source clamps less (40 uA: the LNA 0.5 mA higher at ff, 125 C, 1.32 V), a
weaker one holds vcas further under VDD at 1.08 V, where M1's NF needs its drain voltage. Each output is
one PMOS of its line's length, its width its target over the line's current at tt, 27 C, 1.2 V times the
line device's width (W rounded to 10 nm).
Pins: vdd vgp vss ibg o_lna1 o_lna2 o_buf o_cas.
"""
from __future__ import annotations

from dataclasses import dataclass

from zf import kit
from zf.blocks.bias import BiasDesign, pmos_fingers, design as bias_design

SUBCKT = "zf_biasdist"
OUTPUTS = ("lna1", "lna2", "buf", "cas")
LINE = {"lna1": "vgp", "lna2": "vgb", "buf": "vgb", "cas": "vgb"}

# Line currents at tt, 27 C, 1.2 V (the DC operating point of `zf bench tile`'s sweep; a test holds the
# delivered currents to their targets there): the generator's branch (MPB, width wp of the generator) and
# the bandgap line's diode MPG (NB x the tap's 2.4 uA).
I_UNIT_A = 22.75e-6
I_BG_LINE_A = 19.1e-6
NB = 8                # MNH : MNG
WN_UM, LN_UM = 2.0, 8.0           # MNG, MNH (each copy): long, for the mirror's accuracy
WNC_UM, LNC_UM = 16.0, 0.5        # their self-cascodes MNGC, MNHC (each copy)
WPB_UM, LPB_UM = 10.0, 4.0        # MPG, the bandgap line's PMOS diode; its outputs share LPB
CAS_SOURCE_A = 10e-6              # the cascode stack's source (saturation current; see above)


@dataclass
class DistDesign:
    i_line_a: dict                  # line -> its diode device's current (vgp: the generator's branch)
    w: dict                         # output -> PMOS width (um), its line's length
    w_line: dict                    # line -> its diode device's width
    l_line: dict                    # line -> PMOS length

    def currents(self) -> dict:
        return {k: self.w[k] / self.w_line[LINE[k]] * self.i_line_a[LINE[k]] for k in OUTPUTS}


def targets(prof=None, lna_d=None) -> dict:
    """Reference current (A) per consumer from the chip profile: the LNA's three from its design (`lna_d`, else
    design.for_profile; a design that does not load raises its ZfError), the buffer's from the profile."""
    from zf import profile as P
    from zf.blocks import buffer
    from zf.blocks.lna import netlist
    from zf.blocks.lna.design import for_profile
    prof = prof or P.load()
    r = netlist.ref_currents(lna_d or for_profile(prof))
    return {"lna1": r["ibias"], "lna2": r["ibias2"], "cas": CAS_SOURCE_A, "buf": prof.buffer_current_a / buffer.MIRROR}


def design(prof=None, bias: BiasDesign | None = None, lna_d=None) -> DistDesign:
    b = bias or bias_design()
    t = targets(prof, lna_d)
    i_line = {"vgp": I_UNIT_A, "vgb": I_BG_LINE_A}
    w_line = {"vgp": b.wp_um, "vgb": WPB_UM}
    l_line = {"vgp": b.lp_um, "vgb": LPB_UM}
    w = {k: round(w_line[LINE[k]] * t[k] / i_line[LINE[k]], 2) for k in OUTPUTS}
    return DistDesign(i_line, w, w_line, l_line)


def currents(prof=None) -> dict:
    """Nominal current (A) each output delivers (the python view of the distribution)."""
    return design(prof).currents()


def subckt(d: DistDesign, name: str = SUBCKT) -> str:
    N, P = kit.NMOS, kit.PMOS
    L = [f".subckt {name} vdd vgp vss ibg " + " ".join(f"o_{k}" for k in OUTPUTS),
         "* the bandgap line: ibg -> MNG (diode) ; MNH (NB x) sinks from MPG (diode, gate vgb)",
         f"XMNG ngc ibg vss vss {N} w={WN_UM:g}u l={LN_UM:g}u ng=1",
         f"XMNGC ibg ibg ngc vss {N} w={WNC_UM:g}u l={LNC_UM:g}u ng=2",
         f"XMNH nhc ibg vss vss {N} w={WN_UM:g}u l={LN_UM:g}u ng=1 m={NB}",
         f"XMNHC vgb ibg nhc vss {N} w={WNC_UM:g}u l={LNC_UM:g}u ng=2 m={NB}",
         f"XMPG vgb vgb vdd vdd {P} w={WPB_UM:g}u l={LPB_UM:g}u ng={pmos_fingers(WPB_UM)}"]
    for k in OUTPUTS:
        line = LINE[k]
        L.append(f"XM{k} o_{k} {line} vdd vdd {P} w={d.w[k]:g}u l={d.l_line[line]:g}u ng={pmos_fingers(d.w[k])}")
    L.append(f".ends {name}")
    return "\n".join(L) + "\n"
