"""50 ohm output buffer: a common-source stage with a resistive back-termination.

    vdd --- Rt (rsil, ~50 ohm) ---+--- Cout (cap_cmim) --- out
                                  |
                      in --- Cin? (no: the LNA's own output DC block drives `in`)
                                  |
                 in ---[Mb gate]  Mf (sg13_lv_nmos, rfmode=1, m copies)
                                  |
                                 vss

Why this and not a source follower: at 1.08 V a follower needs its gate near
Vgs_f + Vds_sink ~ 1.0 V, which leaves the bias mirror no headroom. The
common-source stage needs its gate only at Vgs (~0.5 V), set by a
diode-connected replica Mb fed from the bias distribution and passed to the
gate through a large rhigh resistor; the drain sits at VDD - I Rt ~ 0.9 V.

Known limit (tile bench): the LNA ahead gives 20-25 dB of gain into this
high-impedance gate, so the buffer sees ~+10 dBm-equivalent swings when the
chain input is at -10 dBm; a single common-source stage at 2.5-3 mA cannot stay
linear there: the chain's IIP3 stays 8-13 dB under its row. Terminating the gate in
~50 ohm (tried: rppd to a decoupled bias node) buys only 2 dB of IIP3 and costs
3 dB of gain at 5.3 GHz, below the 8 dB row at ss/125 C. The fix needs the
gain moved after the linear stage or a more linear (degenerated, higher
current) output stage; until then the chain's IIP3 row stays on `zf unmet`.
The output impedance is Rt || ro || 1/(jw Cd): Rt sets S22 across both bands
at once (no tuned element, so no band-dependence). Gain into 50 ohm is
gm (Rt || 50) ~ -3 dB: the buffer isolates, it does not amplify.

Pins: vdd vss in out ibias. `ibias` takes the reference current INTO the pin
(from a PMOS source of the bias distribution): I_buf = MIRROR * I_ibias.

The replica Mb is M_B copies, each its own instance: the buffer's current is the replica's
threshold and length mismatch times gm/I, and a minimum-length replica (it must track Mf over
corner and temperature; a longer one does not, docs/bias.md) has only its area to average with.
The kit draws dw and dl once per instance whatever its m, so copies drawn apart are written apart.
Four copies (a 100 uA reference at 2.5 mA) and 2.5 mA at typical on the default profile: with them the
buffer's current row and the tile's hold at mean + 3 sigma of mismatch at their worst corners; one copy
(a 25 uA reference) spread the buffer's current twice as wide (docs/bias.md, "Under mismatch").
"""
from __future__ import annotations

from dataclasses import dataclass, replace

from zf import kit

PER_COPY = 100        # I_buf : the current of one copy of the replica Mb (Mf's width : wb_um, set with wb_um)
M_B = 4               # copies of the replica Mb
MIRROR = PER_COPY / M_B   # I_buf : I_ibias
FINGER_W_UM = 2.5


@dataclass(frozen=True)
class Buffer:
    i_buf_a: float = 2.5e-3
    wf_copy_um: float = 15.0     # per copy of Mf
    m_f: int = 6                 # copies (rfmode=1: each carries its own gate resistance)
    rt_l_um: float = 13.5        # rsil back-termination, w = rt_w_um
    rt_w_um: float = 2.0
    rg_l_um: float = 40.0        # rhigh gate feed (w 0.5 um): ~110 kohm
    cout_um: float = 80.0        # cap_cmim side (square): ~9.6 pF, 7 ohm at 2.4 GHz
    l_um: float = kit.NMOS_LMIN_UM
    wb_um: float = 1.254         # each copy of Mb: set by simulation (tt, 27 C, 1.2 V, in the tile) so that
    #                              Mf carries MIRROR x its reference

    @property
    def w_f_um(self) -> float:
        return self.wf_copy_um * self.m_f

    @property
    def i_ref_a(self) -> float:
        return self.i_buf_a / MIRROR

    def ng(self, w_um: float) -> int:
        return max(1, int(round(w_um / FINGER_W_UM)))


def for_profile(prof) -> Buffer:
    """Mf copies scale with the profile's buffer current; the reference current per mA stays."""
    base = Buffer()
    m = max(2, int(round(base.m_f * prof.buffer_current_a / base.i_buf_a)))
    return replace(base, i_buf_a=base.i_buf_a * m / base.m_f, m_f=m)


def netlist(b: Buffer, name: str = "zf_buffer") -> str:
    """The buffer subckt: kit devices only (sg13_lv_nmos, rsil, rhigh, cap_cmim)."""
    wb = b.wb_um
    return "\n".join([
        f"* zf 50 ohm output buffer: Ibuf {b.i_buf_a*1e3:g} mA, Mf {b.m_f} x {b.wf_copy_um:g} um",
        f".subckt {name} vdd vss in out ibias",
        f"XMf d in vss vss {kit.NMOS} w={b.wf_copy_um}u l={b.l_um}u ng={b.ng(b.wf_copy_um)} m={b.m_f} rfmode=1",
        *[f"XMb{k} ibias ibias vss vss {kit.NMOS} w={wb:.4g}u l={b.l_um}u ng=1" for k in range(M_B)],
        f"XRg ibias in vss {kit.RHIGH} w=0.5u l={b.rg_l_um}u",
        f"XRt vdd d vss {kit.RSIL} w={b.rt_w_um}u l={b.rt_l_um}u",
        f"XCo d out {kit.CMIM} w={b.cout_um}u l={b.cout_um}u",
        f".ends {name}",
    ]) + "\n"
