# zoned-front specification table - fixed at milestone 1 (docs/milestone1.md).
#
# Every row of the user's table is here with the user's figure (`requested`) beside
# our limit (`limit`); a row the user did not ask for has `requested: null`. A limit
# differs from the user's figure only where the milestone-1 hand analysis gave an
# engineering reason, written in `reason`; after milestone 1 no limit changes.
#
# kind: max  -> value <= limit     min -> value >= limit
#       range -> limit[0] <= value <= limit[1]
#       absmax -> |value| <= limit
# conditions: the PVT points the row must be measured at (all = every corner, temperature or supply
#        of the table below); a point without a measurement is "not measured", never met (zf unmet).
#        mismatch: worst -> the row holds under the kit's mismatch too: at each of its `worst` points, with
#        every library's corner-plus-mismatch section, its figure over the Monte Carlo samples (fixed seeds) is
#        mean + 3 sigma, or the greatest sample if greater (a min row: mean - 3 sigma, or the least sample),
#        the 3-sigma convention of the VREF spread row. Rows whose figure is set by current mirrors of
#        minimum-length devices; until a Monte Carlo covers such a point it is not measured (zf unmet).
#        mc: true -> the row is a Monte Carlo figure itself (the VREF spread). A Monte Carlo figure of either
#        kind states its sample count and needs two samples at least (a sigma divides by n - 1).
# conditions_why: why a row is defined at fewer points than the whole table.
# worst: the row's known worst PVT point(s) [corner, temp C, vdd V], read from the last full run of the
#        bench that measures it (docs/ci_budget.md lists the runs); a short bench runs typical plus these points.
# bench: where the row is measured, the bench whose results hold it (`zf bench <bench>`, results/<bench>.json
#        and, after layout, <bench>_post.json); without it, the block's own bench. The LNA's rows and the
#        buffer's hold at the tile's pins: RFIN to RFOUT through the LNA and the buffer, on the real bias
#        chain, at the operating point the power-up reaches (`zf bench tile`). The LNA's bench between
#        50 ohm ports and the buffer's alone are characterisation: they gate nothing (docs/lna.md, docs/tile.md).
#
# NF convention: noise factor with the source resistor's noise taken at
# T0 = 290 K (IEEE standard), whatever the circuit temperature; benches that
# simulate at -40 or 125 C refer the source noise back to 290 K.
nf_convention: "IEEE: source noise at T0 = 290 K; F = total output noise / output noise of a 290 K 50-ohm source"
supply_v: [1.08, 1.2, 1.32]
temps_c: [-40, 27, 125]
corners: [tt, ss, ff, sf, fs]

rows:
  # ------------------------------------------------------------------ LNA
  - id: lna_idd
    block: lna
    bench: tile
    param: Supply current of the LNA (both gain stages)
    unit: A
    kind: max
    requested: 8.0e-3
    limit: 8.0e-3
    conditions: {corners: all, temps: all, vdd: all, mismatch: worst}
    worst: [[ff, 125, 1.32]]
  - id: s21_b1
    block: lna
    bench: tile
    param: S21 at the lower band centre (2.45 GHz on the default profile)
    unit: dB
    kind: min
    requested: 12
    limit: 12
    conditions: {corners: all, temps: all, vdd: all}
    worst: [[ss, 125, 1.08]]
  - id: s21_b2
    block: lna
    bench: tile
    param: S21 at the upper band centre (5.3 GHz)
    unit: dB
    kind: min
    requested: 8
    limit: 8
    conditions: {corners: all, temps: all, vdd: all}
    worst: [[ss, 125, 1.08]]
  - id: nf_b1
    block: lna
    bench: tile
    param: Noise figure at the lower band centre (2.45 GHz), source at 290 K
    unit: dB
    kind: max
    requested: 4.5
    limit: 4.5
    conditions: {corners: all, temps: all, vdd: all, mismatch: worst}
    worst: [[ss, 125, 1.08]]
  - id: nf_b2
    block: lna
    bench: tile
    param: Noise figure at the upper band centre (5.3 GHz), source at 290 K
    unit: dB
    kind: max
    requested: 5.5
    limit: 5.5
    conditions: {corners: all, temps: all, vdd: all, mismatch: worst}
    worst: [[ss, 125, 1.08]]
  - id: s11_b1
    block: lna
    bench: tile
    param: S11, worst point across the lower band (2.4-2.5 GHz)
    unit: dB
    kind: max
    requested: -10
    limit: -10
    conditions: {corners: all, temps: all, vdd: all}
    worst: [[ff, 125, 1.2]]
  - id: s11_b2
    block: lna
    bench: tile
    param: S11, worst point across the upper band (5.15-5.35 GHz)
    unit: dB
    kind: max
    requested: -10
    limit: -10
    conditions: {corners: all, temps: all, vdd: all}
    worst: [[ss, -40, 1.08]]
  - id: s12
    block: lna
    bench: tile
    param: S12 (reverse isolation), worst point across both bands
    unit: dB
    kind: max
    requested: -25
    limit: -30
    reason: >-
      Tightened. Hand analysis at 5.3 GHz, W = 320 um: the output reaches M1's
      drain node only through the cascode's Cds (about 30 fF, 1 kohm) into
      1/gm2 (about 13 ohm): -38 dB; that node reaches the gate through Cgd1
      (about 120 fF, 250 ohm) into the matched gate (about 25 ohm): -20 dB;
      the second stage adds its own reverse loss. The circuit alone is near
      -60 dB, so the limit is set by layout coupling between the spirals,
      which the reference paper measured at -35 dB: -30 dB keeps 5 dB of
      margin to that and 5 dB inside the user's -25 dB.
    conditions: {corners: all, temps: all, vdd: all}
    worst: [[fs, 125, 1.08]]
  - id: iip3_b1
    block: lna
    bench: tile
    param: Input-referred IP3 at the lower band centre (two tones)
    unit: dBm
    kind: min
    requested: -10
    limit: -10
    conditions: {corners: all, temps: all, vdd: all}
    worst: [[ff, -40, 1.32]]
  - id: lna_mu_min
    block: lna
    bench: tile
    param: Stability, smallest Edwards-Sinsky mu from 0.1 to 20 GHz (mu > 1 is unconditional)
    unit: "-"
    kind: min
    requested: null
    limit: 1.0
    reason: >-
      Not in the user's table: an LNA that can oscillate
      into some source or load meets no other row. mu > 1 over 0.1-20 GHz is
      the single-parameter test of unconditional stability.
    conditions: {corners: all, temps: all, vdd: all}
    worst: [[ff, -40, 1.08]]
  - id: gm_tempvar
    block: bias
    param: LNA M1 transconductance variation over -40..125 C (relative to 27 C)
    unit: "%"
    kind: absmax
    requested: 10
    limit: 10
    conditions: {corners: all, temps: all, vdd: all}
  # ------------------------------------------------------------------ reference
  - id: vref
    block: vref
    param: VREF (bandgap output) at 27 C, 1.2 V
    unit: V
    kind: range
    requested: 0.6
    limit: [0.588, 0.612]
    reason: >-
      The user's table gives the nominal 0.6 V only; the window is +-2 %, the same as
      the table's 3-sigma spread limit, so that a corner-shifted nominal cannot
      use up the spread budget unseen.
    conditions: {corners: all, temps: [27], vdd: all}
    conditions_why: >-
      The nominal at 27 C, where the user states 0.6 V; VREF over temperature is the
      TC row's (vref_tc, every corner, temperature and supply).
    worst: [[ff, 27, 1.08], [ss, 27, 1.32]]
  - id: vref_spread
    block: vref
    param: VREF spread, 3 sigma, Monte Carlo (global + mismatch)
    unit: "%"
    kind: max
    requested: 2
    limit: 2
    conditions: {corners: [tt], temps: [27], vdd: [1.2], mc: true}
    conditions_why: >-
      A 3-sigma spread of the typical process with mismatch, at the nominal point; the
      corners' shifts are the vref row's, temperature the TC row's, and each corner
      plus mismatch is `zf bench vref --corner-mc`.
  - id: vref_tc
    block: vref
    param: VREF temperature coefficient, box method over -40..125 C
    unit: ppm/C
    kind: max
    requested: 60
    limit: 60
    conditions: {corners: all, temps: all, vdd: all}
    worst: [[ss, 27, 1.32]]
  - id: psrr_1k
    block: vref
    param: VREF PSRR at 1 kHz with the real decoupling
    unit: dB
    kind: min
    requested: 40
    limit: 40
    conditions: {corners: all, temps: all, vdd: all}
    worst: [[ss, 125, 1.08]]
  - id: startup
    block: vref
    param: Start-up time, from VDD at the lowest supply (1.08 V) or at 90 % of its final value, whichever comes first, to VREF within 1 % of final (1 us, 100 us, 1 ms ramps from 0 V)
    unit: s
    kind: max
    requested: 20.0e-6
    limit: 20.0e-6
    conditions: {corners: all, temps: all, vdd: all}
    worst: [[fs, -40, 1.08]]
  - id: iref
    block: vref
    param: Reference current (bandgap and start-up, total from VDD)
    unit: A
    kind: max
    requested: 60.0e-6
    limit: 60.0e-6
    conditions: {corners: all, temps: all, vdd: all}
    worst: [[ff, -40, 1.32]]
  - id: vref_pm
    block: vref
    param: Phase margin of the reference's loop (loop gain at the PMOS gate line, Tian's method), at the running state
    unit: deg
    kind: min
    requested: null
    limit: 45
    reason: >-
      The start-up row only sees a loop's ringing through its settling time; measured with a
      loop-gain probe, a design of this loop that passed every other row had 8.6 deg at
      ff/-40 C/1.08 V and rang in every start-up. 45 deg over corners, temperatures, supplies and
      mismatch is the usual floor for a loop whose step response must settle without a long ringing tail.
    conditions: {corners: all, temps: all, vdd: all}
    worst: [[ff, 27, 1.08]]
  # ------------------------------------------------------------------ buffer and chain
  - id: buf_s22_b1
    block: buffer
    bench: tile
    param: S22 at RFOUT (the buffer's output, the tile's pin) into 50 ohm, worst across the lower band
    unit: dB
    kind: max
    requested: null
    limit: -10
    reason: The buffer's output match, S22 <= -10 dB across both bands into 50 ohm.
    conditions: {corners: all, temps: all, vdd: all}
    worst: [[ss, 125, 1.32]]
  - id: buf_s22_b2
    block: buffer
    bench: tile
    param: S22 at RFOUT (the buffer's output, the tile's pin) into 50 ohm, worst across the upper band
    unit: dB
    kind: max
    requested: null
    limit: -10
    reason: The buffer's output match, S22 <= -10 dB across both bands into 50 ohm.
    conditions: {corners: all, temps: all, vdd: all}
    worst: [[ff, -40, 1.2]]
  - id: buf_idd
    block: buffer
    bench: tile
    param: Buffer supply current (from its share of the bias distribution)
    unit: A
    kind: max
    requested: null
    limit: 3.5e-3
    reason: >-
      The buffer's share of the tile budget, set for a 3 mA buffer design:
      the mirror from the bias distribution moves with corner and temperature by about
      +-8 % in simulation, so 3.5 mA bounds it inside the 12 mA tile budget
      (8 + 3.5 + reference < 12 mA).
    conditions: {corners: all, temps: all, vdd: all, mismatch: worst}
    worst: [[ff, 27, 1.32]]
  - id: tile_idd
    block: tile
    param: Tile supply current (LNA, buffer, reference, bias)
    unit: A
    kind: max
    requested: null
    limit: 12.0e-3
    reason: The default chip profile's tile_current_budget.
    conditions: {corners: all, temps: all, vdd: all, mismatch: worst}
    worst: [[ff, 125, 1.32]]
  - id: tile_settle
    block: tile
    param: Power-up settle time, VDD at 90 % to VREF and M1 drain current within 1 % of final
    unit: s
    kind: max
    requested: null
    limit: 30.0e-6
    reason: >-
      The reference itself must start in 20 us (start-up
      row); the bias chain after it (constant-gm start, mirrors, decoupling and
      the M1 gate's RC through the large feed resistor) is given 10 us more.
    conditions: {corners: all, temps: all, vdd: all}
    worst: [[fs, 125, 1.08]]
  - id: tile_op_match
    block: tile
    param: Largest difference between the settled power-up transient and the small-signal operating point on any bias node
    unit: V
    kind: max
    requested: null
    limit: 5.0e-3
    reason: The small-signal figures are only valid at the very operating point the power-up reaches, within a few mV on every bias node.
    conditions: {corners: all, temps: all, vdd: all}
    worst: [[ff, -40, 1.08]]
  # ------------------------------------------------------------------ tile
  - id: tile_w
    block: tile
    param: Tile width (x)
    unit: um
    kind: max
    requested: 1000
    limit: 1000
    conditions: {}
    conditions_why: A dimension of the drawn tile (zf gds tile), one figure at no PVT point.
  - id: tile_h
    block: tile
    param: Tile height (y)
    unit: um
    kind: max
    requested: 900
    limit: 900
    conditions: {}
    conditions_why: A dimension of the drawn tile (zf gds tile), one figure at no PVT point.
