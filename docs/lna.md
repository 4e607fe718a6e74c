# The dual-band LNA (issue 3): schematic level, benches over PVT, planted faults

Default profile (chips/sensor_hub.yaml): 2.4-2.5 and 5.15-5.35 GHz, LNA 8 mA, 1.2 V.
Design file: `src/zf/blocks/lna/design_sensor_hub.yaml` (the one source of truth: the bench
netlist, the faults and later the LVS netlist are generated from it by `zf.blocks.lna.netlist`).

## Circuit (subckt `zf_lna`, pins vdd vss rfin rfout ibias ibias2)

    rfin -Cin- Lg -(Lp||Cp)- g1;  M1 (14 x 20 um, ng=8, rfmode=1) source -Ls- vss
    M1 -> cascode M2 (8 x 20 um, gate at vdd) -> d1;  stage-1 load Ld1 || Rd1 to vdd
    d1 -Cc- g3;  M3 (40 x 10 um, ng=4, rfmode=1, common source);  load Ld2 || Rd2 to vdd;  d3 -Cout- rfout
    ibias  -> Mb1 (5 um diode, ratio 56)  decoupled by Cb1, -> Rb1 (rhigh) -> g1
    ibias2 -> Mb2 (5 x 2.5 um diode, ratio 32) decoupled by Cb2, -> Rb2 (rhigh) -> g3;  Cdec vdd-vss

| element | value |
|---|---|
| Lg | octagon n=5 w=14 s=2 din=58.5 um (dout 214.5 um), 3.19 nH |
| Lp | octagon n=4 w=20 s=2 din=81.9 um (dout 253.9 um), 2.69 nH; Cp cap_cmim 23.41 um square, 0.82 pF |
| Ls | octagon n=1 w=20 din=110 um (dout 150 um), 0.24 nH |
| Ld1, Ld2 | octagon n=3 w=16 s=2 din=196 um (dout 300 um), 3.62 nH; Rd1 rppd 2 x 1.03 um, Rd2 rppd 2 x 1.48 um |
| Cin / Cc / Cout | cap_cmim 3.92 / 1.50 / 4.92 pF |
| bias | ibias 64.1 uA (M1 3.52 mA), ibias2 51.7 uA (M3 2.88 mA) at typical |

Every inductor is one of our spirals (zf.hand.spiral model subckt), every C a cap_cmim, every R
an rppd/rhigh: `tests/test_lna_netlist.py` parses the subckt and fails on any other element.
M1 is 14 parallel copies because the rfmode=1 gate resistance (rgo) is divided by m, not ng; the
layout must draw 14 cells wired in parallel (one X line, m=14).

**Second stage and the current split.** The first tuned design put 6 mA in M1 and 1.3 mA in a
common-source M3: NF 2.7/2.7 dB, but IIP3 -18 dBm. The two-tone probe at the nodes showed stage
1 to be linear (IM3 56 dB down at g3 at -35 dBm) and stage 2 the limit: a class-A stage into
50 ohm has an OIP3 set by its current. The current went to 4.0 mA (M1) / 3.3 mA (M3, wide, 400 um)
and Rd1 low (stage-1 gain down, so less swing at g3): IIP3 -3.3 dBm at typical as then measured
(the old, optimistic two-tone bench: see below), at the cost of
NF in the upper band (2.7 -> 3.6 dB). The load is a low-Q broadband one (Ld || Rd to vdd on
both stages); the dual-band selectivity comes from the input network (Lp||Cp gate tank).

**Tuning** (`zf tune lna`, src/zf/blocks/lna/tune.py): the inner diameters of the five
spirals, Cp, Cin, Cout, Rd1, Rd2 are adjusted in ngspice at the typical point (Nelder-Mead on
S11/S21/NF, then Gauss-Newton with a parallel Jacobian and the band-1 two-tone IIP3 in the
cost), with the two references recalibrated to their current shares. It takes 10-30 min on a
loaded 8-core machine, so its result is committed; tests/test_lna_bench.py re-checks it.

## Worst case over the full PVT run (5 corners x -40/27/125 C x 1.08/1.2/1.32 V, 45 points)

`zf bench lna` (151 s on 6 cores), then `zf check lna`: **435 rows pass, 15 fail (all
iip3_b1, every -40 C point)**.

| row | limit | worst | where | margin | points |
|---|---|---|---|---|---|
| lna_idd | <= 0.008 A | 7.872 mA | ff_125C_1p32V | +0.128 mA | 45 |
| s21_b1 | >= 12 dB | 17.18 dB | sf_125C_1p08V | +5.18 | 45 |
| s21_b2 | >= 8 dB | 8.62 dB | ff_125C_1p08V | +0.62 | 45 |
| nf_b1 | <= 4.5 dB | 3.81 dB | ss_125C_1p08V | +0.69 | 45 |
| nf_b2 | <= 5.5 dB | 5.12 dB | ff_125C_1p08V | +0.38 | 45 |
| s11_b1 | <= -10 dB | -10.51 dB | ff_125C_1p32V | +0.51 | 45 |
| s11_b2 | <= -10 dB | -10.29 dB | ff_125C_1p08V | +0.29 | 45 |
| s12 | <= -30 dB | -48.47 dB | fs_125C_1p08V | +18.47 | 45 |
| iip3_b1 | >= -10 dBm | **-12.58 dBm** | sf_m40C_1p32V | **-2.58** | 45 |
| lna_mu_min | >= 1 - | 1.00 - | ff_m40C_1p32V | +0.00 | 45 |

**Current.** The references were cut to 0.44/0.36 of the profile's 8 mA (M1 3.52 mA, M3
2.88 mA at typical, 6.40 mA supply + references): with ideal constant references the current
still rises 23 % to ff/125 C/1.32 V (M3's drain at VDD against its diode mirror at Vgs,
output conductance at L = 0.13 um; mirror drift with temperature), and the worst point now
sits at 7.87 mA. A cascoded M3 or a Vds-matched mirror would take most of that spread away
and give the current back to the devices: not done.

**IIP3: fails at -40 C.** Session 2 found the two-tone bench optimistic: at 8 steps per
period of 3 f2 the trapezoidal error of ngspice's uneven time steps left a floor near
-85 dBm on the IM3 bins, so at -35/-30 dBm the IM3 read was partly that floor (band-2 slopes
of -0.2 to -1 gave it away). The bench now takes 32 steps per period (64 agrees within
0.4 dB), a Hann window and cubic resampling, and measures band 1 at -50/-45 dBm and band 2
at -40/-35 dBm; tests/test_twotone.py reads a cubic of known IIP3 to 0.1 dB. With it the IM3
slopes are 2.79-2.98 (band 1) and 2.54-3.32 (band 2) over the 45 points, and band 1 is -12.6
to -11.1 dBm at every -40 C point (the other 30 points pass; typical -6.6 dBm, owed partly to
an IM3 cancellation that moves with temperature and bias). Sweeping the M3 width (10-72
copies) and the two currents (0.8-1.4x) moved the cold figure only between -10.4 and -15 dBm
with no setting above -10 at all four probe points: the fix needs a change of topology
(more linear second stage, e.g. degenerated or cascoded, or stage-1 gain moved after it),
open on issue 3.

Design-margin goals of the issue, against this run: NF margin 0.69/0.38 dB (goal 1 dB:
missed), S21 margin 5.2/0.6 dB (goal 3 dB: missed in the upper band), S11 at typical
-13.9/-11.7 dB (goal -12: missed in the upper band), S11 <= -10 everywhere (met), mu > 1 at
every point (met, but the minimum is 1.003 at 0.1 GHz, where the DC-blocked input is nearly
lossless: |S11| ~ 1, so mu -> 1 from above; K >= 14 everywhere).

## Typical figures (tt, 27 C, 1.2 V)

| figure | 2.45 GHz band | 5.3 GHz band |
|---|---|---|
| S21 (centre / worst in band) | 19.5 / 19.3 dB | 10.4 / 10.2 dB |
| NF (centre / worst in band), source at 290 K | 2.76 / 2.87 dB | 3.84 / 3.87 dB |
| NFmin | 2.37 dB | 3.83 dB |
| S11 worst in band | -13.9 dB | -11.7 dB |
| S22 worst in band | -6.4 dB | -13.1 dB |
| S12 worst over both bands | -50.8 dB | |
| IIP3 (two tones 50 MHz apart; -50/-45 and -40/-35 dBm; IM3 slope) | -6.6 dBm (slope 2.89) | +8.4 dBm (slope 3.08) |
| input P1dB | -9.0 dBm | - |
| current (supply + references) | 6.53 mA | |
| mu min / K min (0.1-20 GHz) | 1.003 / 19.8 | |

## Noise split at typical (ngspice .noise, per-generator output noise, source at 290 K)

Share of the added noise (F - 1) by instance group; the groups add to the total exactly.

| group | 2.45 GHz | 5.3 GHz |
|---|---|---|
| M1 (channel, induced gate, rgo/rshg, substrate) | 21.9 % | 33.4 % |
| gate spirals Lg + Lp (+ Cp, Cin) | 57.4 % | 25.3 % |
| Ls | 0.9 % | 1.0 % |
| cascode M2 | 7.3 % | 14.1 % |
| stage-1 load Ld1 / Rd1 | 5.8 % | 14.3 % |
| stage 2 (M3, Ld2, Rd2, Cc, Cout) | 5.3 % | 11.5 % |
| bias (Rb1, Rb2, mirrors) | 1.4 % | 0.4 % |

So: M1 22/33 %, the gate spirals 57/25 %, the rest 21/41 %. The gate spirals come from our
spiral model, which is pessimistic by ~30 % in Q against the one measured SG13G2 octagon
(docs/milestone1.md): the lower-band NF should improve on silicon.

## Planted faults (`zf fault lna NAME`, typical point, results build/results/lna_fault_NAME.json)

| fault | change | must fail | failed |
|---|---|---|---|
| m1_quarter | M1 at a quarter width: 14 copies of 5 um instead of 20 um (14 is not divisible by 4), same reference | nf_b1, s11_b1 | nf_b1, nf_b2, s11_b1, s11_b2, s21_b1, s21_b2 |
| cp_dropped | Cp removed | s11_b1 | s11_b1, s11_b2, s21_b2, nf_b2 |
| load2_half_turns | Ld2 3 -> 1 turn | s21_b1 | s21_b1, s21_b2, iip3_b1 |

All three are caught (tests/test_lna_bench.py).

## Plots (full PVT run, typical bold, spec masks in red)

![S11](img/lna_s11.png)
![S21](img/lna_s21.png)
![NF](img/lna_nf.png)
