# Reference and bias

Sub-1 V Banba bandgap (`src/zf/blocks/vref/`), constant-gm bias for the LNA
(`src/zf/blocks/bias/`) and the bias distribution (`src/zf/blocks/biasdist/`).
Every block element is a kit device (sg13_lv_nmos/pmos, npn13G2, rppd, rhigh,
cap_cmim); ideal sources live only in the benches. Figures below come from
`zf bench vref --mc 30 --seed 7` (the CI form, all five corners, 12
temperatures, three supplies), `zf bench bias`, and one 500-sample Monte
Carlo run at typical (build/results/vref_mc500.json); the mismatch at every corner from
`zf bench vref --mc 30 --seed 7 --corner-mc 20` (section 3b).

## 1. Bandgap circuit

    I = VBE1/R2 + VT ln(N)/R1,   VREF = R3 I,   N = (144 x Nx10)/(48 x Nx1) = 30

| element | value | why |
|---|---|---|
| Q1 | 48 x npn13G2 Nx=1 (24 before the HBT/current doubling) | the kit's HBT mismatch gives **every instance** a 10 % (1 sigma) emitter-area error whatever its Nx (`sg13g2_hbt_mod_mismatch.lib`: `area=agauss(1,0.1,1)`); only separate instances average it, and it sets the TC's spread (section 3b) |
| Q2 | 144 x npn13G2 Nx=10 (72 before the HBT/current doubling) | N = 30: ln N = 3.4 halves the offset gain R3/R1 against N = 8 |
| R1, R2A/R2B, R3 (+R3T) | rppd w=2 um: 22 k, 111.2 k (R2A x1.06), 62.45 k (+15 %); before the HBT/current doubling: twice the values at w=1 um, the same area | R2/R1 sets the TC, R3 the value; R2A > R2B and R3T are explained below |
| MP1-MP3 | pmos 4 x 20/8 um (2 x before the HBT/current doubling) | 9.6 uA each (4.8 before the doubling); long and large for matching and output resistance |
| MP5 (tap, pin ibg) | pmos 1 x 20/8 um | a quarter of one core branch, 2.4 uA, out to the bias distribution: the core current is flat in temperature and spread only by rppd, the steadiest current on the chip for the LNA's second stage, the buffer and the LNA's cascode stack (docs/bias.md); its gate adds 8 % to the PMOS gates on vg, and the loop's rows hold (the reference's own benches tie ibg to vss) |
| OTA stage 1 | nmos pair 2 x 8/20 um, pmos load 20/8 um, tail 0.3 uA | NMOS input: the inputs sit at VBE (0.44-0.70 V), a PMOS pair has no headroom at -40 C, 1.08 V |
| OTA stage 2 | pmos M6 40/1 um (4 x 40/4 um before the loop compensation), nmos sink 8x the bias diode (tail 2x, doubled for start-up slew) | single-stage gain of the kit's lv nmos is only ~50 (even at L = 16 um); the 2nd stage takes the loop's input error from 1-2 mV to ~0.1 mV, and its current is a copy of the tail so the stage-1 drains stay balanced over PVT (the systematic offset cancels) |
| compensation | Cc 7.35 pF (cmim 70x70) + Rz 45 k rppd (Miller zero; 20 k before the loop compensation), Ca 5.4 pF on node A | Ca rolls the A branch off before B, so the net feedback (Z_B - Z_A) stays negative at high frequency; M6's short gate and Rz give >= 62 deg of phase margin (section 2a) |
| start-up | RS rppd 650 k pull-up, MS3 = 4 x bias-diode copy (sense), MS2 3/1 um kick on vg; inverter MSIP/MSIN (ny = not nx) drives MSO 1/1 um, which holds o1 at VDD while nx is high | releases when the core carries > ~77 % of its current; while it kicks, M6 cannot pull vg back up (section 2b) |

Four findings shaped it:

* A single-stage OTA whose tail was mirrored from the core had a second,
  high-current operating point (all PMOS on, OTA input in triode); a tail
  fed from an rhigh avoided it but left a systematic offset that moved with
  VDD (line regulation ~40 dB) and corner (TC 80 ppm/C at ff). The two-stage
  OTA with a core-derived bias fixed both.
* With both diodes nearly off (VA = VB = I R2 for any I) the Banba has a
  continuum of low-current states up to about VBE_on/R2 (~50 % of the
  nominal current at -40 C). The OTA's own offset held the circuit there
  against the kick at -40 C / 100 us ramp. R2A is 6 % above R2B, so in that
  region VA > VB and the OTA itself pushes the current up; at the operating
  point the skew is trimmed into R2/R3.
* The kit's lv MOS model gives nonphysical currents for fingers wider than
  ~10 um (a 37 um pmos finger carried less than a 2 x 10 um device at the
  same bias): every generated device uses fingers <= 10 um.
* The loop before its compensation had 8.6 deg of phase margin: measured
  with a loop-gain probe (section 2a), it explained the ringing and the
  slow start-ups of every earlier design.

### Headroom at -40 C, 1.08 V

| node | value (sim, ss, -40 C, 1.08 V) |
|---|---|
| VBE1 = na = nb (Q1 at ~90 nA per device, lower than KIT_NOTES' 0.79 V at 5 uA) | 0.70 V (the density is kept: twice the devices at twice the current) |
| MP1/MP2 Vds = VDD - VBE | 0.38 V (Vdsat ~0.1 V, moderate inversion, L = 8 um) |
| MP3 Vds (drain at VREF x 1.15 through R3T) | 0.39 V |
| OTA tail node nt = VBE - VGS(pair) | ~0.45 V; pair drain o1 ~0.6 V: 0.15 V across the pair (smallest margin of the design) |
| vg = VDD - VSG(MP) | ~0.55 V |

With the 5 uA figure of KIT_NOTES (0.79 V) the PMOS sources would keep
0.29 V; we run Q1 at a lower density (48 instances share 4 uA), which buys
~90 mV.

R3T: MP3's drain is lifted from 0.60 V to 0.69 V by a small rppd above the
VREF tap, close to na/nb at cold, so the three sources see similar Vds; this
took the worst PSRR at 1 kHz from 39 to >40 dB.

## 2. Results (all corners, -40..125 C, 1.08/1.2/1.32 V)

`zf bench vref --mc 30 --seed 7` (the current design: 256 rows, all pass; TC from dc sweeps every
5 C, start-ups timed from VDD = 1.08 V (0.972 V on the ramp to 1.08 V), section 2b):

| corner | VREF at 27 C (V), 3 supplies | TC box (ppm/C) worst supply | PSRR 1 kHz worst (dB) | start-up worst (us) | phase margin worst (deg) | iref max (uA) |
|---|---|---|---|---|---|---|
| tt | 0.5988-0.5995 | 9.7 (1.32 V) | 41.32 (125 C, 1.08 V) | 2.60 (-40 C, 1.08 V) | 60.5 (125 C, 1.08 V) | 39.3 |
| ss | 0.6020-0.6026 | 27.9 (1.32 V) | 41.10 (125 C, 1.08 V) | 4.43 (-40 C, 1.08 V) | 61.6 (125 C, 1.08 V) | 35.6 |
| ff | 0.5969-0.5975 | 18.1 (1.08 V) | 41.32 (125 C, 1.08 V) | 1.94 (125 C, 1.32 V) | 58.2 (27 C, 1.08 V) | 43.8 |
| sf | 0.5989-0.5995 | 10.8 (1.32 V) | 41.44 (125 C, 1.08 V) | 3.15 (125 C, 1.08 V) | 59.5 (125 C, 1.08 V) | 39.3 |
| fs | 0.5988-0.5994 | 9.6 (1.08 V) | 41.19 (125 C, 1.08 V) | 4.50 (-40 C, 1.08 V) | 61.9 (125 C, 1.08 V) | 39.3 |

Limits: VREF 0.588-0.612 V, TC <= 60 ppm/C, PSRR >= 40 dB, start-up <= 20 us, phase margin >=
45 deg (vref_pm, the loop-stability row), iref <= 60 uA. TC typical (tt, 1.2 V): 6.75 ppm/C. Line
regulation (tt, 27 C, 1.08 -> 1.32 V): 0.64 mV. The earlier design (before the loop compensation), for comparison: TC 4.8 ppm/C
typical and 26.9 worst, PSRR 40.57 dB worst, start-up 18.7 us worst, phase margin 8.6 deg worst,
iref 27.8 uA.

![VREF vs T](img/vref_vs_temp.png)

PSRR (tt/ss/..., 1.2 V, three temperatures): ~50 dB below 1 kHz, falling to
about 17-20 dB between 100 kHz and 1 MHz (loop crossover), back to ~40 dB
above 10 MHz where the 1.35 pF VREF cmim and vg's coupling take over. The 1
kHz figure passes with 1.07 dB of margin at the worst corner (0.6 dB before the loop compensation).

![PSRR](img/vref_psrr.png)

### 2a. Loop stability

Every loop of the reference (the main loop through the OTA, the core-current copies that bias the
OTA's tail and stage-2 sink, and the kick) passes through the PMOS gate line. `loop_deck` cuts it
there (`subckt(loop_break=True)`: the OTA's output vg on one side, the gates of MP1-MP4 and Cg on the
other) and measures the loop gain at the running state by Tian's two-injection method
(`zf.bench.loopgain`, checked against hand-solved one- and two-pole loops in
tests/test_loopgain.py). Every operating point is checked to be the started state before its
margins count.

The design before the loop compensation had **8.6 deg** of phase margin at ff/-40 C/1.08 V and 32.5 deg at best, with a
gain margin of 0.8 dB: the ringing in every start-up plot of the earlier designs, and the reason
a stronger kick had oscillated for ever in an earlier start-up study. The cause was the stage-2 PMOS M6 (4 x 40/4 um):
its 640 um^2 gate put ~5 pF on o1, and with ~8 pF of PMOS gates on vg the split second pole,
gm6 Cc / (C_o1 C_vg + Cc (C_o1 + C_vg)), fell to about 1.1 MHz, on top of the loop's unity-gain
frequency (0.2-0.7 MHz). Measured steps (worst over 5 corners x 3 temperatures x 2 supplies):

| change | PM worst (deg) | UGF (kHz) |
|---|---|---|
| before the loop compensation (M6 4 x 40/4, Rz 20 k) | 8.6 | 195-674 |
| Cc 70 -> 100 um | 45.0 | 91-313 (less loop gain at 1 kHz, where PSRR had 0.6 dB of margin; twice the area) |
| M6 40/1 um (same W/L) | 40.1 | 172-554 |
| M6 40/1, MP1-3 2 x 10/4 (a quarter of the gate area) | 48.8 | 172-555 (costs PMOS matching) |
| M6 40/1, Rz 30 k | 51.4 | 166-715 |
| **M6 40/1, Rz 45 k (adopted)** | **62.0** | 166-609 |
| M6 40/1, Cc 85 um, Rz 45 k | 66.0 | 110-777 |
| the adopted step, then twice the HBTs and core current (section 3b), all 3 supplies | **58.3** | 163-579 |

The adopted step keeps Cc and the loop gain at 1 kHz (PSRR went up 0.5 dB). Final design: gain
margin >= 10.1 dB, low-frequency loop gain 69-77 dB.

![loop gain](img/vref_loop.png)

### 2b. Start-up

VDD ramps of 1 us, 100 us and 1 ms from 0 V to each of the three supplies, at -40 and 125 C,
every corner, no nodeset (90 runs). The start-up time runs from the moment VDD reaches the
table's lowest supply (1.08 V), or 90 % of its final value where that comes first (the ramp to
1.08 V), to VREF staying within 1 % of its final value for at least 20 us; it is 0 when VREF
was there already. A run that ends below 0.3 V is reported as stuck, one that never holds its
band (an oscillation) as never settled: both read 1 s. Each row carries the VDD at which VREF
settled, its overshoot over the settled value and the peak supply current (averaged over each
time step).

The step cap: on the 1 us ramp the kick's release is a fast edge, and a 25 ns cap once damped a
relaxation oscillation of the start-up loop into a clean start (10, 5, 2 and 1 ns all showed it),
so the fast ramp runs at 10 ns. A long ramp is followed quasi-statically (the kick releases at
VDD of about 0.3-0.4 V and the loop tracks the supply from there); its cap is 1/2000 of the ramp,
which gave the same peak VREF, peak current and release time as 10 ns at 5-40x less cost
(docs/ci_budget.md, with the patched copies that still oscillate and still stick).

Now, over all 90 runs (the CI form, `zf bench vref --mc 30 --seed 7`):

| ramp | start-up worst | VDD when VREF settled | overshoot worst | peak current worst |
|---|---|---|---|---|
| 1 us | 4.50 us (fs, -40 C, 1.08 V) | at or after 1.08 V | 86.5 % (fs, -40 C, 1.32 V) | 187.1 uA (fs, -40 C, 1.32 V) |
| 100 us | 0 (all 30) | 0.87-0.93 V | 17.2 % (fs, -40 C, 1.32 V) | 76.6 uA (ff, -40 C, 1.32 V) |
| 1 ms | 0 (all 30) | 0.86-0.93 V | 14.1 % (fs, -40 C, 1.2 V) | 73.2 uA (ff, -40 C, 1.32 V) |

None stuck. On the slow ramps VREF has settled while VDD is still 0.15-0.2 V below the lowest
supply; the overshoot there is the loop following the ramp's last stretch before the supply
levels (VREF peaks at about 0.68 V while VDD is below 1 V). After the fast ramp VREF overshoots
for about 1 us and the supply current peaks at 4.3x its settled value (43.8 uA worst). The first
design of the start-up took 10-18.7 us after the fast ramp; the table below was measured before
the HBT/current doubling of section 3b, which took the worst from 3.9 to 4.5 us.

Where the first start-up spent its time (waveforms of ss/125 C/1.08 V): the kick fired during the
ramp, the core overshot, the sense released, and the core fell back to about 20 % of its
current, where the diodes are off (na, nb = I R2 ~ 0.2 V) and the OTA's NMOS pair sits below its
threshold. There the OTA's tail, a copy of the starved core current (~0.14 uA), slewed vg through
the Miller capacitor at I/Cc ~ 0.02 V/us, while M6 held vg up against a kick that the
hysteresis (latched by the ramp's first spike) had weakened: 10-12 us of creep, then the 8.6 deg
loop rang for 5 us more. Measured over the 30 fast-ramp runs at 1.2 V:

| variant | worst (us) | stuck | what it showed |
|---|---|---|---|
| the design before the loop compensation, with hysteresis | 18.7 | 0 | |
| + a PMOS current floor (0.5/20 um, gate at vss) into the OTA bias | 5.6 | 0 | fast, but the floor's 0.5-1.3 uA made the sense hold the kick off for good: the start then rested on the ramp alone, and without the kick 1-8 of 30 runs stuck at 0.05-0.07 V |
| the floor with a sense of its own (core current only) | 9.2-17.5 | 0 | the 7 deg loop rang |
| well-compensated loop (M6 40/1, Rz 45 k), start-up with hysteresis | 31.9 | 0 | slower: M6 at L = 1 um pulls vg up harder in the creep |
| the same, hysteresis off | 24.4 | 0 | the kick alone is too weak in the creep |
| the same with a digital kick (second inverter) | - | 10 | full-strength kick: runs end stuck, oscillating or high (VREF 0.02-1.1 V) |
| **well-compensated loop + MSO holding o1 up while nx is high, no hysteresis (adopted)** | **3.9** | **0** | the kick is unopposed until the sense releases it; the loop settles the rest |

With the loop at >= 62 deg the release no longer rings down into the kick's threshold, which
is what the hysteresis guarded against, so MS4, MS5 and the latch went.

How it got here: the kick was sized between a 4/1 um kick that oscillated and a 2/0.75 um kick
that was slow at ss/-40 C (MS2 3/1 um); the hysteresis and the doubled OTA tail and stage-2 sink
came next (18.7 us worst); the loop compensation and MSO last. The tail and sink stay doubled.

![start-up](img/vref_startup.png)

## 3. Monte Carlo (global + mismatch, tt, 27 C, 1.2 V)

Models: `sg13g2_moslv_mismatch.lib` and `sg13g2_moslv_mod_mismatch.lib`
before `mos_tt_stat` (zf.kit.Corner(mc=True)); the HBT and rppd stat
sections rebuilt with the kit's `*_mod_mismatch.lib` model files (including
them ahead of the kit's stat section does not parse); cap stat. Each sample:
`setseed S*100003+k+1`, `reset`, `op` - same seed, identical numbers
(tested).

**pmos stat bug.** `sg13g2_moslv_stat.lib` writes
`gauss(sg13g2_lv_pmos_muew_norm, 0.0235  num_sigmas)` (no comma). Measured:
that call returns its first argument, so pmos muew never varies (pmos MC
otherwise runs). In ngspice a later `.param` of the same name wins, so the
bench re-declares `mc_sg13g2_lv_pmos_muew` and `sg13g2_lv_pmos_muew` with the
comma after the `.lib` line (verified: with an exaggerated sigma the pmos
current spread grows). The kit file is untouched.

| run | mean | sigma | 3 sigma | TC per sample (ppm/C), 1.2 V |
|---|---|---|---|---|
| 500 samples, seed 7 (design before the HBT change of 3b) | 0.5994 V | 3.41 mV | **1.70 %** | mean 15.8, sigma 8.7, max 50.7 (495 sweeps; 5 not smooth, below) |
| 30 samples, seed 7 (CI) | 0.5991 V | 2.98 mV | 1.49 % | max 31.4 (every sample a vref_tc row) |

Each sample also gets a TC: one dc sweep per sample (every 5 C). In 5 of the 500 samples
(ngspice seeds 700126, 700200, 700290, 700355, 700433) the sweep jumped by ~14 mV after its first
point and then jittered by +-1 mV from point to point while VREF at 27 C by `op` was normal: a
numerical fault of the continued sweep, not a curve. `zf.blocks.vref.bench.smooth` refuses such a
sweep (its TC becomes NaN, which fails the row) rather than reading 88-154 ppm/C from it; the CI
form's 30 seeds have none. Why the sweep jumps there is open.

![MC](img/vref_mc500_hist.png)

## 3b. Every corner plus mismatch

KIT_NOTES: each corner library has a `<section>_mismatch` (mos_ss_mismatch, hbt_wcs_mismatch,
res_wcs_mismatch, cap_wcs_mismatch, ...): the corner's parameters plus per-device mismatch.
`kit.Corner(c, mismatch=True)` selects them (tested: an MC sample moves around the corner's own
current, not typical's), and `zf bench vref --corner-mc N` runs N samples at every corner and supply
(seed from `--seed`, one ngspice seed per sample at every point). Final design,
`zf bench vref --mc 30 --seed 7 --corner-mc 10`:

| figure | runs | worst | where | limit |
|---|---|---|---|---|
| start-up, 1 us ramp, -40 and 125 C | 300 | **4.81 us**, none stuck | fs, -40 C, 1.08 V | 20 us |
| phase margin, -40/27/125 C | 450 | **57.5 deg** | ff, 27 C, 1.08 V | 45 deg |
| PSRR at 1 kHz, -40/27/125 C | 450 | **40.65 dB** | ss, 125 C, 1.08 V | 40 dB |
| TC, box, -40..125 C | 150 | **38.8 ppm/C** | ss, 1.32 V | 60 ppm/C |
| reference current | 150 | 44.2 uA | | 60 uA |

`zf check vref` on that run: 1736 passed, 0 failed. The design before the HBT/current change below
(same start-up and compensation), with 20 samples: start-up 4.17 us of 600, phase margin 61.6 deg
of 900, PSRR 40.63 dB, TC 44.7 ppm/C of 300, 3236 rows passing. The earlier start-up (with the hysteresis, before the loop compensation), by the same kind of run
(8 samples per point): 19.04 us worst (ff, 125 C, 1.08 V) against 20 us.

**TC under mismatch.** The first run of this kind (before the change below)
failed one row: with 30 samples per point, at ss/1.32 V, ngspice seed 700051 had **63.5 ppm/C**
(a smooth, straight tilt of 6.4 mV over 165 C, with VREF 0.6084 V at 27 C); ss/1.32 V had a mean
of 29.5 and a sigma of 12.4 ppm/C. What sets it (ss, 1.32 V, 24 samples per source of mismatch
alone): HBT mismatch TC sigma 11.1 ppm/C, MOS 3.9, resistors 3.0, all 10.2; nominal 28.1. The
kit gives every npn13G2 instance a 10 % area error, so Q1 (24 instances, 2.0 %) and Q2 (72,
1.2 %) put a 2.4 % error on N, a VT x 0.024 = 0.6 mV error on the PTAT voltage (88 mV): a PTAT
tilt of about 10 ppm/C per sigma, with a VREF error of the same sign (the failing sample was
1.1 % high). Three attempts:

| attempt | TC at ss/1.32 V under mismatch (30 samples) | other effect |
|---|---|---|
| Q1/Q2 at 48/144 at the same current | not run | half the density: the curvature rose, tt 17.8 ppm/C at zero tilt (was 6.7) |
| sources at L = 16 um (the supply-dependent tilt, below) | not run | the tilt's supply dependence only 7.5 -> 6.8 uV/C |
| **Q1/Q2 at 48/144 at twice the current** (R halved; sources m = 4) | rppd at w = 1 um: mean 28.8, sigma 10.7, max 50.4; **at w = 2 um (same R area): mean 27.8, sigma 9.9, max 49.9 (adopted)** | PM 58.3 deg worst, PSRR unchanged, reference current 28 -> 44 uA |

The adopted design over every corner and supply, 30 samples each (seed 7), TC in ppm/C:

| corner | 1.08 V mean / sigma / max | 1.2 V | 1.32 V |
|---|---|---|---|
| tt | 12.9 / 5.6 / 26.8 | 11.6 / 5.0 / 26.5 | 13.0 / 6.7 / 31.6 |
| ss | 16.0 / 8.0 / 36.4 | 23.0 / 9.7 / 44.9 | 27.8 / 9.9 / **49.9** |
| ff | 18.8 / 7.9 / 35.5 | 13.4 / 5.7 / 27.7 | 12.0 / 4.5 / 23.0 |
| sf | 12.9 / 5.2 / 26.2 | 12.0 / 5.2 / 27.5 | 13.7 / 6.9 / 32.6 |
| fs | 12.8 / 5.7 / 26.8 | 11.5 / 5.0 / 26.3 | 12.8 / 6.6 / 31.4 |

ss at 1.32 V keeps the thinnest margin: mean + 3 sigma is 57.5 ppm/C. Its nominal 28 ppm/C is a
tilt that grows with the supply (5.0 to 12.6 uV/C from 1.08 to 1.32 V at ss, 7.5 uV/C per 0.24 V
at every corner). Moving the supply of the OTA and start-up alone
(1.08 -> 1.32 V, the rest at 1.2 V) shifts VREF by a constant -0.3 mV at every temperature; moving
the supply of the PMOS sources MP1-MP4 alone shifts it by +0.15 mV at -40 C and +1.5 mV at 125 C:
the sources carry it. A difference in their Vsd (MP1/MP2 at VDD - VBE, MP3 at VDD - 0.69 V, equal
only when VBE = 0.69 V, near -40 C) would give exactly a tilt whose change with VDD does not depend
on R3T (measured: R3T 0, 0.15 and 0.3 give 8.4, 7.5 and 7.7 uV/C), but sources at L = 16 um moved it
only from 7.5 to 6.8 uV/C, so the mechanism is not settled. Removing it would take the ss mean
towards 15 ppm/C; a VREF trim (not in this design) would remove the PTAT error with the VREF error it comes with.

![corners + mismatch](img/vref_corner_mc.png)

## 4. Constant-gm bias and distribution

Beta multiplier (MNA 1.35/0.13 um, MNB 4x with its self-cascode MNT 4 x 5.4/0.3 um on the same
gate, PMOS 1:1 mirror 40/2 um, RS = rppd 20.9 um at w = 2 um + rsil 30 um at w = 1 um, own
start-up RSU/MSS/MSK), at the LNA M1's length and about its current density. Its current (22.9 uA
at tt) goes through the distribution (PMOS of the generator's length, width scaled by
I_out/I_gen, fingers <= 10 um; `zf.blocks.biasdist.currents()` -> lna1 71.9 uA, lna2 141.8 uA,
buffer 100 uA from the chip profile, the LNA design's ibias/ibias2 and buffer_current/25) into
the LNA's diode MB1 and its rhigh RB1 into M1's gate (`zf.blocks.lna` design: M1 14 x 20 um,
L 0.13 um, mirror 1:56). M1's drain is held at 0.5 V.

gm = 2(1 - 1/sqrt K)/RS in the square-law limit, so gm(T) follows 1/RS(T). How the resistor TC
enters: the kit's rppd has tc1 = +170 ppm/K and rsil +3100 ppm/K (resistors_mod.lib). The earlier
generator (MNB's drain on vgp) needed gm pulled up when hot, and had a short rhigh (-2300 ppm/K) in RS. The current
generator holds MNB's drain fixed (below), and then the loop's own gm rises with temperature, so
RS takes an rsil share instead. Both shares were set by simulating the whole chain.

**Supply.** MNB's drain used to sit on vgp = VDD - VSG, and at L = 0.13 um its
drain-induced barrier lowering set the loop's current: +-10 % for +-10 % VDD, handed to every
consumer. The tile bench found it. MNT holds MNB's drain near nga - VGS(MNT), a self-cascode with
no extra headroom (a true cascode needs a gate near 1.05 V, which 1.08 V does not leave), and the
PMOS mirror went from 20/1 to 40/2 um. The line sensitivity of the generator's and M1's current
is now -3.7 % at worst (ss, -40 C, 1.08 V; `zf bench bias` reports it, and
tests/test_vref_bias.py holds it under 5 % and shows the old generator above 8 %).

| corner | gm(M1) at 27 C | worst (gm(T) - gm27)/gm27 over -40..125 C |
|---|---|---|
| tt | 45.1 mS | +1.05 % (125 C) |
| ss | 38.6 mS | +1.42 % (125 C) |
| ff | 53.8 mS | +0.66 % (-40 C) |
| sf | 44.3 mS | +1.06 % (-40 C) |
| fs | 46.4 mS | +1.07 % (125 C) |

Over process corners the generator holds gm only as well as the short-channel loop does: gm at
27 C spans 39-54 mS, and the current -21 / +24 %. A fixed reference current gives 45-47 mS. With
the +25 % hot rise of a constant gm, this sets the LNA's current over PVT in the tile (4.1-11.0 mA
against the 8 mA row, docs/tile.md), which is decision 3 (bias concept) of docs/tile.md.

![gm vs T](img/bias_gm_vs_temp.png)

## 5. Planted faults (patches of src/zf/blocks/vref/__init__.py and bias/__init__.py, tests/faults)

| fault | change (the patch) | caught by |
|---|---|---|
| `vref_r2_ratio_skew.diff` | both R2 x 1.2 | vref_tc 275.6 ppm/C at tt, 1.2 V, against 6.7 committed (and VREF 0.543 V, against 0.599) |
| `vref_no_startup.diff` | RS, MS3, MS2, the inverter and MSO removed | startup: stuck at zero on each of the three ramps at tt/-40 C/1.2 V |
| `vref_full_strength_kick.diff` | MS2 driven rail to rail through a second inverter | startup: oscillates after the 1 us ramp at ff/-40 C/1.2 V (a kick every 0.48 us to the end of the run, VREF -0.25 to 1.13 V); the long ramps start |
| `vref_rz_shorted.diff` | the Miller zero resistor Rz shorted (Cc straight from o1 onto vg) | vref_pm 9.7-34.0 deg at tt (9 points), against 59.9-67.0 committed |
| `bias_no_startup.diff` | the generator's RSU, MSS and MSK removed | `zf bench bias --corner ss`: one of its 12 start-up ramps ends with M1 at zero (ss/-40 C/1.08 V, the 1 us ramp: 1.6 uA against 2.3 mA); at tt all 12 start |

Each patch is applied to a copy of the tree, whose own `zf bench vref --rows ...` and `zf check vref`
must fail (for the generator, `zf bench bias --corner ss` must exit 1 naming the stuck run); see
tests/faults/README.md. The figures above: copies of commit 1798554 with the patch applied, `zf bench vref
--rows vref_tc --corner tt --vdd 1.2`, `zf bench vref --rows vref_pm --corner tt`, `zf bench vref --corner
tt --temp -40 --vdd 1.2 --rows startup`, `zf bench vref --corner ff --temp -40 --vdd 1.2 --rows startup`
(the kick's period and VREF's swing read from the bench's start-up waveform of the 1 us ramp), `zf bench
bias --corner ss` and `zf bench bias --corner tt`; the committed figures from the same commands on the
unpatched copy.

## 6. Known weaknesses

* **TC under mismatch at ss, 1.32 V** has the thinnest margin: 49.9 ppm/C worst of 30 samples,
  mean + 3 sigma 57.5 ppm/C against 60 (section 3b); its nominal 28 ppm/C comes from a
  supply-dependent tilt in the PMOS sources whose mechanism is not settled.
* PSRR at 1 kHz: 41.10 dB worst nominal, 40.65 dB worst under mismatch.
* The reference now draws up to 43.8 uA (was 28 uA) against 60 uA: the price of the TC spread.
* After a 1 us ramp VREF overshoots by up to 86.5 % for about 1 us before it settles, and the
  supply current peaks at 187 uA, 4.3x its settled value (no row limits either; a consumer that
  cannot take that for 1 us should know).
* The loop still rings briefly while VDD ramps slowly through 0.4-0.5 V, below the operating range
  (img/vref_startup.png, 1 ms ramp); VREF has settled by VDD = 0.86-0.93 V.
* 5 of 500 global-MC TC sweeps jumped (section 3); refused, not explained.
* The bias generator's DC points use a nodeset. Its start-up is a transient of its own
  (`zf bench bias`): VDD ramps of 1 and 100 us at every corner, -40 and 125 C and
  three supplies. All 60 reach the DC operating point's M1 current within 1 %. Without the
  start-up circuit, 30 of them stay at zero (tested).
* DC/AC/MC benches start from a nodeset at the operating point; ngspice's
  plain op found the high-current state at ss/fs, -40 C, 1.08 V. The start-up
  transients (no nodeset) are the proof that the circuit reaches the right
  state.
* Area: about 8000 um^2 of cmim (Cc, Ca) and 192 HBT instances (96 before the HBT/current doubling).
* HBT mismatch is taken as the kit models it (10 % area per instance,
  independent of Nx), which dominates the spread budget.
