# The dual-band LNA (issue 3): schematic level, benches over PVT, planted faults

Default profile (chips/sensor_hub.yaml): 2.4-2.5 and 5.15-5.35 GHz, LNA 8 mA, 1.2 V.
Design file: `src/zf/blocks/lna/design_sensor_hub.yaml` (the one source of truth: the bench
netlist, the LVS netlist, the layout and the faults are generated from it by `zf.blocks.lna`).

## Circuit (subckt `zf_lna`, pins vdd vss rfin rfout ibias ibias2)

    rfin -Cin- Lg -(Lp||Cp)- g1;  M1 (14 x 20 um, ng=8, rfmode=1) source -Ls- vss
    M1 -> cascode M2 (8 x 20 um, gate at vdd) -> d1;  stage-1 load Ld1 || Rd1 to vdd
    d1 -Cc- g3;  M3 (10 x 22.72 um, ng=8) -> cascode M4 (5 x 23.28 um, gate at vdd) -> d3
    load Ld2 || Rd2 to vdd;  d3 -Cout- rfout
    ibias  -> Mb1 (5 um diode) decoupled by Cb1, -> Rb1 (rhigh) -> g1
    ibias2 -> Mb2 (5 x 2.5 um diode) decoupled by Cb2, -> Rb2 (rhigh) -> g3;  Cdec vdd-vss

| element | value (our spiral model at 27 C) |
|---|---|
| Lg | octagon n=3 w=14 s=2 din=155.9 um (dout 248 um), 2.84 nH, Q 11.9 / 15.0 at 2.45 / 5.3 GHz |
| Lp, Cp | octagon n=2 w=18 s=2 din=224 um (dout 300 um), 1.96 nH, Q 12.5 / 16.8; Cp cap_cmim 26.32 um square, 1.04 pF |
| Ls | octagon n=2 w=8 s=2 din=105 um (dout 141 um), 0.92 nH, Q 5.5 / 8.6 |
| Ld1 | octagon n=3 w=12 s=2 din=117.3 um (dout 197 um), 2.10 nH; Rd1 rppd 2 x 20 um |
| Ld2 | octagon n=3 w=14 s=2 din=208 um (dout 300 um), 3.93 nH; Rd2 rppd 2 x 20 um |
| Cin / Cc / Cout | cap_cmim 8.42 / 5.40 / 0.78 pF (Cin at the kit's largest MIM, MIM.g) |
| bias | ibias 73.5 uA (M1 3.78 mA), ibias2 135.7 uA (M3 2.56 mA) at typical |

Every inductor is one of our spirals (zf.hand.spiral, now with the kit's aluminium TC1 on its
metal), every C a cap_cmim, every R an rppd/rhigh; `tests/test_lna_netlist.py` parses the block
and fails on anything else. Every spiral is one the layout can draw: the solver and the tuner only
take geometries `zf.layout.spiral.fits` accepts.

## What changed in session 3, and why

1. **Layout parasitics are in the bench.** The extracted wiring capacitance of the LNA's own
   layout is about 1.3 pF over the RF nets (g1 106 fF to ground plus 25 fF to s1, d1 96 + 36 to
   vdd + 49 to dm1, g3 143, d3 126, na 55 fF ...). Benched without it, the session-2 design lost
   7 dB of S11 and 10 dB of upper-band gain after layout. `zf signoff lna` now writes the
   extracted capacitors on schematic nets (build/lna/wiring_c.json, `postlayout.wiring_caps`,
   which also survives the extractor swapping a device's drain and source); the design file keeps
   them (`notes.wiring_c`), and `netlist.bench_block()` adds them to every bench, the tuner and the
   tile bench. The block itself (`netlist.block()`: LVS, layout, the no-ideal-element check) never
   holds them. Two tune/extract rounds made them consistent: the layout of the final design
   extracts 1284 fF, the estimate it was tuned with 1283 fF.
2. **The spiral metal has a temperature coefficient**: TC1 = 3.53e-3/K, read from the kit's
   `Rparasitic` model. At 125 C a spiral loses 35 % more than at 27 C; session 2's hot-corner NF
   was optimistic by about 0.4 dB.
3. **Unconditional stability is held by the tuner**, over 0.1-20 GHz at every tune point. A
   design tuned without it showed |S22| = 1.48 at 3.7 GHz (M3's Cgd with an inductive gate
   network): mu 0.59. Damping it with Rd1/Rd2 cost 2 dB of gain at 125 C; **cascoding M3 (M4)**
   removes the feedback instead and the second stage keeps its gain.
4. **Drawable spirals only**; the tuner moves a spiral to another drawable family (turns, width)
   when its din sits on a bound (`tune.refamily`).
5. **The tuner holds the worst PVT points, not typical** (TUNE_POINTS: tt, ss/125/1.08,
   ff/125/1.08, ff/125/1.32, ff/-40/1.32, sf/-40/1.32, fs/-40/1.08): session 2's design passed
   at typical and lost IIP3 at every -40 C point.

## Worst case over the full PVT run (5 corners x -40/27/125 C x 1.08/1.2/1.32 V, 45 points)

`zf bench lna` (161 s on 8 cores), then `zf check lna`: **450 rows pass, 0 fail.**

| row | limit | worst | where | margin | points |
|---|---|---|---|---|---|
| lna_idd | <= 8 mA | 7.869 mA | ff_125C_1p32V | +0.131 mA | 45 |
| s21_b1 | >= 12 dB | 12.64 dB | ss_125C_1p08V | +0.64 | 45 |
| s21_b2 | >= 8 dB | 8.35 dB | ss_125C_1p08V | +0.35 | 45 |
| nf_b1 | <= 4.5 dB | 4.43 dB | ss_125C_1p08V | +0.07 | 45 |
| nf_b2 | <= 5.5 dB | 5.32 dB | sf_125C_1p08V | +0.18 | 45 |
| s11_b1 | <= -10 dB | -10.45 dB | ff_125C_1p32V | +0.45 | 45 |
| s11_b2 | <= -10 dB | -10.55 dB | ff_m40C_1p32V | +0.55 | 45 |
| s12 | <= -30 dB | -59.14 dB | fs_125C_1p08V | +29.14 | 45 |
| iip3_b1 | >= -10 dBm | -9.77 dBm | tt_m40C_1p32V | +0.23 | 45 |
| lna_mu_min | >= 1 | 1.00005 | every point, at 0.1 GHz | +0.0001 | 45 |

mu's minimum is at 0.1 GHz, where both DC-blocked ports reflect almost fully (|S11| -> 1, so
mu -> 1 from above); K >= 4.45 at every point.

**The margins are thin, and that is the state of this design, not a target met with room.** Issue
3 asks 1 dB of NF and 3 dB of S21 margin at the worst point and S11 <= -12 dB: reached at typical
(S11 -12.4/-12.6 dB), not at the hot slow corner. With the layout's parasitics, the metal TC and
mu > 1 held, the tuner stalled with every one of those targets short (session 3, tune.py's header),
so its targets sit just inside the table. The hot, slow, low-supply corner is the binding one: the
mirrors give M1 10 % less current there than at typical (M1 sits at Vds = VDD - Vgs(M2), 0.43 V at
ss/125 C/1.08 V against 0.54 V at typical) while the spirals lose 35 % more. What would buy margin:
a supply-independent gate bias for M2 and M4 (the current spread between ss/125/1.08 and
ff/125/1.32 is 31 %; with it flat the typical current could rise ~10 %), spirals with TopMetal1
strapped under TopMetal2 (a 40 % lower series R; it needs the drawer and the LVS recognition to
agree on it), and a floorplan with stage 1 under Lp (g1's route is 54 fF of its 131 fF).

## Typical figures (tt, 27 C, 1.2 V)

| figure | 2.45 GHz band | 5.3 GHz band |
|---|---|---|
| S21 (centre / worst in band) | 15.8 / 15.2 dB | 10.9 / 10.6 dB |
| NF (centre / worst in band), source at 290 K | 2.87 / 2.89 dB | 3.83 / 3.89 dB |
| NFmin | 2.73 dB | 3.78 dB |
| S11 worst in band | -12.4 dB | -12.6 dB |
| S22 worst in band (no LNA row: the buffer sets the tile's S22) | -2.7 dB | -1.3 dB |
| S12 worst over both bands | -60.8 dB | |
| IIP3 (two tones 50 MHz apart; -50/-45 and -40/-35 dBm; IM3 slope) | -9.2 dBm (2.98) | -4.1 dBm (2.98) |
| input P1dB | -10.5 dBm | - |
| current (supply + references) | 6.55 mA | |
| mu min / K min (0.1-20 GHz) | 1.00005 / 10.2 | |

IM3 slopes over the 45 points: 2.97-3.01 (band 1) and 2.95-3.01 (band 2): every IIP3 comes from the
small-signal region.

## Noise split at typical (ngspice .noise, per-generator output noise, source at 290 K)

Share of the added noise (F - 1) by instance group; the groups add to the total exactly.

| group | 2.45 GHz | 5.3 GHz |
|---|---|---|
| M1 (channel, induced gate, rgo/rshg, substrate) | 19.9 % | 35.0 % |
| gate spirals Lg + Lp (+ Cp, Cin) | 33.4 % | 16.4 % |
| Ls | 3.0 % | 3.9 % |
| cascode M2 | 7.6 % | 18.8 % |
| stage-1 load Ld1 / Rd1 | 5.8 % | 6.6 % |
| stage 2 (M3, M4, Ld2, Rd2, Cc, Cout) | 29.5 % | 18.8 % |
| bias (Rb1, Rb2, mirrors) | 0.8 % | 0.5 % |

So: M1 20/35 %, the gate spirals 33/16 %, the rest 47/49 %. Stage 2 weighs more than in session 2
because stage 1's gain in the lower band is lower (the band-1 excess of session 2 went into IIP3).

## Planted faults (`zf fault lna NAME`, typical point, results build/results/lna_fault_NAME.json)

| fault | change | must fail | failed |
|---|---|---|---|
| m1_quarter | M1 at a quarter width (14 copies of 5 um, same reference) | nf_b1, s11_b1 | nf_b1, nf_b2, s11_b1, s11_b2, s21_b1, s21_b2 |
| cp_dropped | Cp removed | s11_b1 | s11_b1, s11_b2 |
| load2_half_turns | Ld2 3 -> 1 turn | s21_b1 | s21_b1, s21_b2 |

All three are caught (tests/test_lna_bench.py), through the same bench (with the wiring estimate)
and `zf check`.

## Tuning (`zf tune lna [--wiring build/lna/wiring_c.json] [--iters N]`)

Levenberg-Marquardt with a parallel forward-difference Jacobian over 16 knobs (five spiral inner
diameters bounded below by what the layout draws, Cp, Cin, Cc, Cout, Rd1, Rd2, M3's width per copy,
the two references) and one-sided residuals at the seven TUNE_POINTS (sp 0.1-20 GHz with noise,
and a band-1 two-tone transient at five of them). Between rounds a spiral whose din sits on a
bound moves to the drawable family that holds the inductance it asks for. When the design is far
from its targets with the wiring capacitors, they are ramped in (25/50/75/100 %). About 45 s per
iteration on 8 cores; the committed design took five tune/extract rounds in session 3.

## Plots (full PVT run, typical bold, spec masks in red)

![S11](img/lna_s11.png)
![S21](img/lna_s21.png)
![NF](img/lna_nf.png)
