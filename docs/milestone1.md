# Milestone 1: hand analysis and the fixed specification table

Default profile (chips/sensor_hub.yaml): bands 2.45 and 5.3 GHz, LNA 8 mA,
1.2 V. All figures below come from `make all` (`zf size lna --chip
chips/sensor_hub.yaml`, the same as `zf size lna --bands 2.45,5.3 --ids 8m`);
the machine-readable copy is `build/results/lna_size.json`, the plot
`build/results/lna_size_nf_vs_w.png`.

## 1. Noise model (paper eqs. 13 and 14) fitted to sg13_lv_nmos

F = 1 + Rg/Rs + b1 W^-1/2 + b2 w0^2 Leff^2 W^3/2, Wopt = sqrt(b1 / (3 b2 w0^2 Leff^2)).

Derived for an input matched at w0 (Re(Zin) = Rs = 50 ohm, Im(Zin) = 0), with
C = Cgg + Cgsol + Cgdol and, at fixed drain current, gm ~ W^1/2:

| term | physical quantity | expression |
|---|---|---|
| b1 W^-1/2 | gate-induced noise over the source resistance (falls as gm rises) | (delta alpha / 5) / (gm Rs) |
| b2 w0^2 Leff^2 W^3/2 | drain channel noise (and the in-phase part of gate noise) scaled by (w0/wT)^2 | (4 gamma/alpha + delta alpha/5) Rs w0^2 C^2 / gm |
| Rg/Rs | series loss in the input loop: our gate, tank and source spirals, poly gate | from the spiral model at each band |

Bias: Ids = 8 mA, Vds(M1) = 0.5 V (cascode at 1.2 V), L = 0.13 um, fingers of
2.5 um. gm, gds and Cgg(+overlaps) are ngspice op points along a W sweep
(40-400 um; Vgs found for 8 mA at each W). gamma/alpha = S_id/(4kT gm) is measured by
an ngspice .noise of the device at the bias: **0.876**. Assumed: alpha = 0.8 (the
paper's), delta = 2 gamma (long-channel ratio), correlation neglected. Source
Rs = 50 ohm at 290 K. Poly gate resistance (ITF 7 ohm/sq, both ends contacted,
Rsh Wf / (12 L ng)): 0.09 ohm at 320 um, negligible beside the spirals.

| band | b1 | b2 | Wopt | fit rms |
|---|---|---|---|---|
| 2.45 GHz | 9.69e-4 | 4.07e-3 | **141 um** | 0.012 dB |
| 5.3 GHz | 1.02e-3 | 3.91e-3 | **68 um** | 0.012 dB |

Wopt1/Wopt2 = 2.07, close to 5.3/2.45 = 2.16 (the paper had 240/110 um in 0.18 um CMOS).

## 2. Chosen width: 320 um, and why it is not between the two Wopt

Wopt comes from the transistor terms alone. Each candidate W also needs its own
input network (series gate spiral Lg + Lp||Cp tank + source spiral Ls, from
`hand/match.py`) to resonate its Cgs in both bands, and a narrower M1 (less
Cgs) needs larger spirals that lose more. With that loss priced in (each W
gets its own spirals from our solver, and the lowest-loss tank margin), the
worst-band NF margin to our limits is largest at **W = 320 um**, above both
Wopt. The gain and Cgs go the same way: more gm for S21 in the lower band.

| W (um) | Rg/Rs 2.45 / 5.3 | model NF (dB) 2.45 / 5.3 | ngspice NF (dB) | ngspice S11 of the hand match (dB) |
|---|---|---|---|---|
| 100 | 0.95 / 0.97 | 3.15 / 3.31 | 5.17 / 7.50 | -5.1 / -1.6 |
| 200 | 0.41 / 0.40 | 1.84 / 2.26 | 2.93 / 4.78 | -10.1 / -3.2 |
| 280 | 0.29 / 0.28 | 1.53 / 2.26 | 2.27 / 4.09 | -11.9 / -4.1 |
| **320** | **0.26 / 0.25** | **1.49 / 2.38** | **1.90 / 3.13** | -14.2 / -6.8 |
| 400 | 0.22 / 0.21 | 1.45 / 2.65 | 1.60 / 2.80 | -13.7 / -8.0 |

**Model vs ngspice.** The ngspice check is the inductively degenerated M1 with
exactly these spirals (our subckts) and a cap_cmim Cp, drain held by a
noiseless 1 ohm (an ideal cascode), source noise at 290 K. At the chosen W the
model is 0.4 dB optimistic at 2.45 GHz and 0.75 dB at 5.3 GHz. The S11 column
shows why: the closed-form match uses Cgg as one capacitor and ignores that
Cgd shunts the gate and that the spirals carry capacitance, so the real match
misses, worst in the upper band, and a mismatched input adds noise the model
does not have. The model is good for the trend and the width; the LNA issue
matches numerically in ngspice.

## 3. Spirals for the LNA input (our model, 300 um square each; drawable geometries only since session 3)

| spiral | L | geometry (octagon) | dout | Q at 2.45 / 5.3 GHz | peak Q | SRF |
|---|---|---|---|---|---|---|
| Lg (series gate) | 5.50 nH | n=4, w=14, s=2, din=173.17 um | 297 um | 12.3 / 10.7 | 12.6 at 3.0 GHz | 13.6 GHz |
| Lp (tank) | 2.98 nH | n=3, w=20, s=2, din=167.62 um | 296 um | 14.2 / 14.8 | 15.5 at 3.9 GHz | 16.5 GHz |
| Ls (source) | 0.19 nH | n=1, w=16, s=2, din=88.67 um | 121 um | 4.8 / 7.7 | - | 147 GHz |

Session 3: the solver takes only geometries the layout can draw (`zf.layout.spiral.fits`, the
jumper staircase on the bottom flats); Lg and Lp were already drawable, Ls moved from w=20 to w=16.

Cp = 0.567 pF (cap_cmim, about 19.4 x 19.4 um), tank resonance 3.87 GHz, C = 396 fF.
Ls = 0.19 nH is small enough that the layout's own source and ground-return
inductance is part of it: the layout issue must extract it.

Spiral model (`hand/spiral.py`): L from the modified Wheeler expression (Mohan
1999, K1/K2 per shape); R(f) from TopMetal2 sheet resistance with the Yue-Wong
skin term plus the TopMetal1 underpass and TopVia2 stacks; Cs (underpass
overlap, TM1-TM2 gap from the ITF), Cox (TM2 height 11.23 um from the ITF
stack, eps 4.1), substrate Rsi||Csi (50 ohm cm, depth half the mean
diameter). R(f) enters SPICE as an R/L ladder so the subckt is only R, L, C:
its noise is in every NF. Against the one measured SG13G2 octagon (2 nH, Q 23.5
near 9 GHz) the model gives L 1.81 nH and Q 16 at 9 GHz: pessimistic by about
30 %, which we keep (NF errs high, not low).

## 4. Lg||Cp area saving (paper Table 1, recomputed)

| | Lg alone | Lp \|\| Cp |
|---|---|---|
| inductance | 4.96 nH | 2.98 nH |
| spiral outer size | 393 um | 296 um |
| area with 50 um keep-out | 0.2434 mm2 | 0.1565 mm2 |
| Cp area | 0 | 0.0004 mm2 |
| sum | 0.2434 mm2 | 0.1569 mm2 |
| saved | | **36 %** (paper: 56 %) |

"Lg alone" is the plain spiral with the tank's reactance at 2.45 GHz. Our
saving is smaller than the paper's because our tank resonates higher (3.87 GHz,
chosen for the least loss), so it multiplies Lp less.

## 5. Specification table (spec/spec.yaml), fixed from here on

NF convention: IEEE, source noise at 290 K at every circuit temperature.
Conditions: corners tt/ss/ff/sf/fs, -40/27/125 C, 1.08/1.2/1.32 V; Monte Carlo
(global + mismatch) for the VREF spread.

| row | user's figure | ours | status |
|---|---|---|---|
| LNA current | <= 8 mA | <= 8 mA | confirmed |
| S21 2.45 / 5.3 GHz | >= 12 / 8 dB | >= 12 / 8 dB | confirmed (hand: gm 77 mS at 320 um) |
| NF 2.45 / 5.3 GHz | <= 4.5 / 5.5 dB | <= 4.5 / 5.5 dB | confirmed: stage-1 NF 1.9/3.1 dB (ngspice) leaves room for stage 2, PVT and the 125 C point, not enough to tighten |
| S11 both bands | <= -10 dB | <= -10 dB | confirmed |
| S12 | <= -25 dB | **<= -30 dB** | tightened: circuit path near -60 dB by hand, spiral coupling (paper: -35 dB) dominates |
| IIP3 2.45 GHz | >= -10 dBm | >= -10 dBm | confirmed |
| VREF | 0.6 V | **0.588-0.612 V** | window made explicit: +-2 %, the brief's spread figure |
| VREF spread 3 sigma | <= 2 % | <= 2 % | confirmed |
| VREF TC | <= 60 ppm/C | <= 60 ppm/C | confirmed |
| PSRR 1 kHz | >= 40 dB | >= 40 dB | confirmed |
| start-up | <= 20 us | <= 20 us | confirmed |
| reference current | <= 60 uA | <= 60 uA | confirmed |
| gm over temperature | +-10 % | +-10 % | confirmed |
| tile | <= 1.0 x 0.9 mm | <= 1000 x 900 um | confirmed: 3 x 300 um spirals + 2 x 50 um gaps = 1000 um across, 2 rows + 50 um = 650 um high: six spiral slots (three input, two loads, one spare) leave a 1000 x 250 um strip for devices, bias and reference - tight, no room for larger spirals |
