# The dual-band LNA: schematic level, benches over PVT, planted faults

**Where the LNA's rows hold.** At the tile's pins, RFIN to RFOUT through the LNA and the 50 ohm
buffer, on the real bias chain at the operating point the power-up reaches (spec/spec.yaml,
`bench: tile`; `zf bench tile`, docs/tile.md). The LNA's output network is tuned into the buffer's
gate, not into 50 ohm, and `zf tune lna` tunes it inside the tile. `zf bench lna`, the LNA alone
between 50 ohm ports, is characterisation: `zf check lna` prints its figures against the limits and
gates nothing. The tables below that come from the 50 ohm bench describe the LNA before its output
network was tuned into the buffer; docs/tile.md holds the figures that count.

Default profile (chips/sensor_hub.yaml): 2.4-2.5 and 5.15-5.35 GHz, LNA 8 mA, 1.2 V.
Design file: `src/zf/blocks/lna/design_sensor_hub.yaml` (the one source of truth: the bench
netlist, the LVS netlist, the layout and the faults are generated from it by `zf.blocks.lna`).

## Circuit (subckt `zf_lna`, pins vdd vss rfin rfout ibias ibias2 vcas)

    rfin -Cin- Lg -(Lp||Cp)- g1;  M1 (12 x 20 um, ng=8, rfmode=1) source -Ls- vss
    M1 -> cascode M2 (8 x 20 um, gate at vcas) -> d1;  stage-1 load Ld1 || Rd1 to vdd
    d1 -Cc- g3;  M3 (10 x 22.08 um, ng=8) -> cascode M4 (5 x 23.28 um, gate g4) -> d3
    load Ld2 || Rd2 to vdd;  d3 -Cout- rfout (into the buffer's gate, in the tile)
    ibias  -> Mb1c (copy of M2) over Mb1 (5 um, copy of M1): a wide-swing mirror; Cb1; -> Rb1 (rhigh) -> g1
    ibias2 -> Mb2c (copy of M4) over Mb2 (5 x 2.5 um, copy of M3) likewise; Cb2; -> Rb2 (rhigh) -> g3
    vcas   -> Mbc (0.5 um, M2's current density) over Mbx (0.8 um, M1's): the cascode gates' bias; Ccas
              (4 pF) to vss; vcas -Rg4 (rppd ~5 kohm)- g4, Cg4 (2.4 pF) to vss;  Cdec vdd-vss

The cascode gates sit on vcas, not on VDD, and the mirrors are wide-swing, so M1's and M3's currents
are their references' times fixed ratios at every supply, corner and temperature (docs/bias.md: on
constant references M1 moves 3.94-4.03 mA over the 45 points, where it moved 3.18-4.39 mA with the
gates on VDD). The stack asks for more voltage than VDD leaves at 1.08 and 1.2 V, so there vcas sits
just under VDD (M1 keeps the drain voltage its NF needs), and it clamps at 1.32 V. M4's gate has its own
RC: one shared gate node coupled the stages (mu < 1 at ff, -40 C, 1.32 V).

`zf bench lna` drives the three reference pins, at each PVT point, with the currents the tile's bias
chain delivers there (`zf.blocks.lna.sim.on_chain`, the tile's DC operating point): the LNA's rows hold
with the real bias chain, not with ideal references. Its design file's references are the chain's at
tt, 27 C, 1.2 V (the ideal-source benches of the tuner use them).

| element | value (our spiral model at 27 C) |
|---|---|
| Lg | octagon n=3 w=14 s=2 din=134.7 um (dout 227 um), 2.42 nH, Q 11.5 / 15.1 at 2.45 / 5.3 GHz |
| Lp, Cp | octagon n=2 w=18 s=2 din=224 um (dout 300 um), 1.96 nH, Q 12.5 / 16.8; Cp cap_cmim 26.86 um square, 1.08 pF |
| Ls | octagon n=2 w=8 s=2 din=89.1 um (dout 125 um), 0.76 nH, Q 5.1 / 8.1 |
| Ld1 | octagon n=3 w=12 s=2 din=127.0 um (dout 207 um), 2.30 nH; Rd1 rppd 2 x 20 um |
| Ld2 | octagon n=4 w=12 s=2 din=192 um (dout 300 um), 6.25 nH, Q 11.7 / 10.5 (tuned into the buffer's gate); Rd2 rppd 2 x 20 um |
| Cin / Cc / Cout | cap_cmim 8.42 / 5.40 / 8.42 pF (Cin and Cout at the kit's largest MIM, MIM.g) |
| bias | ibias 68.3 uA (M1 3.24 mA at 48:1), ibias2 130.1 uA (M3 2.49 mA), vcas 4.3 uA, at typical on the chain |

Every inductor is one of our spirals (zf.hand.spiral, now with the kit's aluminium TC1 on its
metal), every C a cap_cmim, every R an rppd/rhigh; `tests/test_lna_netlist.py` parses the block
and fails on anything else. Every spiral is one the layout can draw: the solver and the tuner only
take geometries `zf.layout.spiral.fits` accepts.

## The routes' series R and L in the bench

**The routes' series R and L are in the bench and in the post-layout netlist.** Magic gives the
routes' capacitance; their inductance it cannot give, and its R network cannot be merged back into
the rfmode=1 devices (docs/lna_signoff.md). The LNA's RF routes are 100-700 um of 8 um top metal:
2.4 nH over nine routes (d1 0.68 nH between M2 and Ld1, na 0.40 nH between Lg and Lp, g3 0.30,
d3 0.28, g1 0.26 nH ...), beside 1-4 nH spirals. `zf.hand.route` estimates each (partial
self-inductance of every segment; sheet R with the skin effect, from the kit's ITF), `zf signoff lna`
writes them (build/lna/wiring_rl.json) and inserts them into the extracted netlist, and the design
carries them (`notes.wiring_rl`) so every bench and the tuner see them (`netlist.bench_block`, each
route between the device at its near end and the rest of its net).

The design signed off with capacitance only reads with its routes NF 4.48 / 5.67 dB and
S11 -8.2 dB at 5.3 GHz at ss/125 C/1.08 V, S11 -9.2 dB at 5.3 GHz at typical: it would have failed
on silicon. Re-tuned against them (`zf tune lna --wiring build/lna/wiring_c.json` takes
wiring_rl.json beside it; two tune/extract rounds): Lg 2.84 -> 2.28 nH (the na route adds to it),
Ls 0.92 -> 0.99 nH, Ld1 2.10 -> 2.18 nH, Cp 1.04 -> 0.97 pF, Cout 0.78 -> 0.68 pF. The re-tune (whose third
round left Lp's and Ld2's families where they were, from a different start) also found a better point
than the earlier one, so every margin grew: NF 0.07 -> 0.19 dB (2.45 GHz) and 0.18 -> 0.20 dB (5.3 GHz), S21 0.64 -> 1.15 and 0.35 -> 1.02 dB,
S11 0.45 -> 0.93 and 0.55 -> 0.63 dB, IIP3 0.23 -> 0.37 dB. The block is 938 x 702 um.

## Layout parasitics in the bench, and the hot corners

1. **Layout parasitics are in the bench.** The extracted wiring capacitance of the LNA's own
   layout is about 1.3 pF over the RF nets (g1 106 fF to ground plus 25 fF to s1, d1 96 + 36 to
   vdd + 49 to dm1, g3 143, d3 126, na 55 fF ...). Benched without it, the design before this lost
   7 dB of S11 and 10 dB of upper-band gain after layout. `zf signoff lna` now writes the
   extracted capacitors on schematic nets (build/lna/wiring_c.json, `postlayout.wiring_caps`,
   which also survives the extractor swapping a device's drain and source); the design file keeps
   them (`notes.wiring_c`), and `netlist.bench_block()` adds them to every bench, the tuner and the
   tile bench. The block itself (`netlist.block()`: LVS, layout, the no-ideal-element check) never
   holds them. Two tune/extract rounds made them consistent: the layout of the final design
   extracts 1284 fF, the estimate it was tuned with 1283 fF.
2. **The spiral metal has a temperature coefficient**: TC1 = 3.53e-3/K, read from the kit's
   `Rparasitic` model. At 125 C a spiral loses 35 % more than at 27 C; the hot-corner NF of a model without it
   was optimistic by about 0.4 dB.
3. **Unconditional stability is held by the tuner**, over 0.1-20 GHz at every tune point. A
   design tuned without it showed |S22| = 1.48 at 3.7 GHz (M3's Cgd with an inductive gate
   network): mu 0.59. Damping it with Rd1/Rd2 cost 2 dB of gain at 125 C; **cascoding M3 (M4)**
   removes the feedback instead and the second stage keeps its gain.
4. **Drawable spirals only**; the tuner moves a spiral to another drawable family (turns, width)
   when its din sits on a bound (`tune.refamily`).
5. **The tuner holds the worst PVT points, not typical** (TUNE_POINTS: tt, ss/125/1.08,
   ff/125/1.08, ff/125/1.32, ff/-40/1.32, sf/-40/1.32, fs/-40/1.08): a design tuned at typical passed
   at typical and lost IIP3 at every -40 C point.

## Worst case over the full PVT run, the LNA alone into 50 ohm (characterisation; the design before its output network was tuned into the buffer)

`zf bench lna` on the real bias chain's currents at every point (docs/bias.md), then `zf check lna`:
**450 rows pass, 0 fail.** With the layout's wiring capacitors and route R/L.

| row | limit | worst | where | margin |
|---|---|---|---|---|
| lna_idd | <= 8 mA | 7.880 mA | ff 125 C 1.32 V | +0.12 mA |
| s21_b1 | >= 12 dB | 12.50 dB | ss 125 C 1.08 V | +0.50 |
| s21_b2 | >= 8 dB | 8.069 dB | ss 125 C 1.08 V | +0.069 |
| nf_b1 | <= 4.5 dB | 4.414 dB | ss 125 C 1.08 V | +0.086 |
| nf_b2 | <= 5.5 dB | 5.387 dB | ss 125 C 1.08 V | +0.113 |
| s11_b1 | <= -10 dB | -11.71 dB | ff 125 C 1.32 V | +1.71 |
| s11_b2 | <= -10 dB | -11.44 dB | ff -40 C 1.32 V | +1.44 |
| s12 | <= -30 dB | -57.4 dB | fs 125 C 1.08 V | +27.4 |
| iip3_b1 | >= -10 dBm | -9.900 dBm | ss -40 C 1.32 V | +0.100 |
| lna_mu_min | >= 1 | 1.00005 | ff -40 C 1.32 V (at 0.1 GHz) | +0.00005 |

mu's minimum is at 0.1 GHz, where both DC-blocked ports reflect almost fully (|S11| -> 1, so
mu -> 1 from above); K >= 7.3 at every point.

**The margins are thin, and that is the state of this design, not a target met with room.** The
ask was 1 dB of NF and 3 dB of S21 margin at the worst point and S11 <= -12 dB: reached at
typical, not at the hot slow corner. With the layout's parasitics, the metal TC and mu > 1 held, the
tuner stalled with every one of those targets short (tune.py's header), so its targets sit just inside
the table. The hot, slow, low-supply corner is the binding one: the spirals lose 35 % more there, and M1's
drain sits at 0.39 V (vcas just under VDD). The LNA's 8 mA row takes the rest: with the real bias chain
the current at ff, 125 C, 1.32 V is 1.43 times M1's at ss, 125 C, 1.08 V (the resistors' process spread
and the generator's supply and corner moves between the two points, docs/bias.md), so every 1 % of hot
slow current costs 1 % at the hot fast corner. What would buy margin: spirals with TopMetal1 strapped
under TopMetal2 (a 40 % lower series R; it needs the drawer and the LVS recognition to agree on it), a
floorplan with stage 1 under Lp (g1's route is 54 fF of its 131 fF), a larger M2 (a lower VGS(M2) gives M1
drain voltage at 1.08 V), and a trimmed reference (the next release), which takes the resistor spread
out of the current budget.

## Typical figures (tt, 27 C, 1.2 V, on the chain's references)

| figure | 2.45 GHz band | 5.3 GHz band |
|---|---|---|
| S21 (centre / worst in band) | 15.2 / 14.5 dB | 10.4 / 10.1 dB |
| NF (centre / worst in band), source at 290 K | 3.05 / 3.06 dB | 4.14 / 4.19 dB |
| NFmin | 2.90 dB | 4.11 dB |
| S11 worst in band | -13.6 dB | -14.1 dB |
| S22 worst in band (no LNA row: the buffer sets the tile's S22) | -2.5 dB | -1.5 dB |
| S12 worst over both bands | -58.9 dB | |
| IIP3 (two tones 50 MHz apart; -50/-45 and -40/-35 dBm; IM3 slope) | -8.7 dBm (3.00) | -3.4 dBm (2.99) |
| input P1dB | -11.1 dBm | - |
| current (supply + references) | 5.90 mA (M1 3.18 mA) | |
| mu min / K min (0.1-20 GHz) | 1.00007 / 18.8 | |

The typical NF is 0.2-0.3 dB above the former design's because M1's reference is set for the hot corners
(docs/bias.md): M1 runs 3.18 mA at 27 C and 3.3-4.7 mA at 125 C.

IM3 slopes over the 45 points: 2.98-3.00 (band 1): every IIP3 comes from the
small-signal region.

## Noise split at typical (ngspice .noise, per-generator output noise, source at 290 K)

The `.noise` deck runs the circuit at the typical point's own 27 C; only the source resistor sits at
290 K (its `dtemp`, -10.15 K). Its own F = total / source is then the IEEE figure with no referral,
and it is the table's NF above: 3.05 / 4.14 dB, equal to the sp bench's to 1e-12 dB (also at -40 and
125 C). The bench prints the table's NF beside the split and keeps the split's F as the cross-check
(detail `nf_split_db`; tests/test_nf_one_figure.py holds them within 0.05 dB). With the whole circuit
at 290 K the split reads about 0.11 dB low: the devices and spirals 10 K cooler than the benched point.

Share of the added noise (F - 1) by instance group; the groups add to the total exactly.

| group | 2.45 GHz | 5.3 GHz |
|---|---|---|
| M1 (channel, induced gate, rgo/rshg, substrate) | 19.2 % | 31.7 % |
| gate spirals Lg + Lp (+ Cp, Cin) | 27.5 % | 13.7 % |
| Ls | 2.9 % | 3.4 % |
| cascode M2 | 9.0 % | 22.1 % |
| stage-1 load Ld1 / Rd1 | 6.3 % | 5.9 % |
| stage 2 (M3, M4, Ld2, Rd2, Cc, Cout) | 28.9 % | 19.5 % |
| bias (Rb1, Rb2, mirrors, the cascode-gate stack and its RC) | 0.8 % | 0.5 % |
| routes (their series R) | 5.5 % | 3.1 % |

So: M1 19/32 %, the gate spirals 28/14 %, the rest 53/54 %.

## Planted faults (patches of design_sensor_hub.yaml, tests/faults; caught at the tile's pins)

| fault | change | must fail |
|---|---|---|
| `lna_m1_quarter.diff` | M1 at a quarter width (12 copies of 5 um, same reference) | nf_b1, s11_b1 |
| `lna_cp_dropped.diff` | Cp removed | s11_b1 |
| `lna_load2_half_turns.diff` | Ld2 4 -> 2 turns | s21_b1 |

All three are caught (tests/faults/test_lna_faults.py): each patch is applied to a copy of the tree,
whose own `zf bench tile --corner tt --temp 27 --vdd 1.2` and `zf check tile` fail the rows at the
tile's pins, where they hold; see tests/faults/README.md and docs/tile.md.

## Tuning (`zf tune lna [--wiring build/lna/wiring_c.json] [--iters N]`)

Since the rows hold at the tile's pins the tuner simulates the tile (the buffer and the real bias chain)
at ten points, the rows' worst over all 45, without a two-tone (docs/tile.md); what follows describes
the tuner as it ran on the LNA alone, whose structure (knobs, rounds, the wiring ramp) it keeps.


Levenberg-Marquardt with a parallel forward-difference Jacobian over 16 knobs (five spiral inner
diameters bounded below by what the layout draws, Cp, Cin, Cc, Cout, Rd1, Rd2, M3's width per copy,
the two references) and one-sided residuals at the seven TUNE_POINTS (sp 0.1-20 GHz with noise,
and a band-1 two-tone transient at five of them). Between rounds a spiral whose din sits on a
bound moves to the drawable family that holds the inductance it asks for. When the design is far
from its targets with the wiring capacitors, they are ramped in (25/50/75/100 %). About 45 s per
iteration on 8 cores; the committed design took five tune/extract rounds, and two
more with the route R/L. When wiring_rl.json lies beside the --wiring file, it is
taken in too.

## Plots (full PVT run, typical bold, spec masks in red)

![S11](img/lna_s11.png)
![S21](img/lna_s21.png)
![NF](img/lna_nf.png)
