# Reference and bias (issue 4)

Sub-1 V Banba bandgap (`src/zf/blocks/vref/`), constant-gm bias for the LNA
(`src/zf/blocks/bias/`) and the bias distribution (`src/zf/blocks/biasdist/`).
Every block element is a kit device (sg13_lv_nmos/pmos, npn13G2, rppd, rhigh,
cap_cmim); ideal sources live only in the benches. Figures below come from
`zf bench vref --mc 30 --seed 7` (the CI form, all five corners, 12
temperatures, three supplies), `zf bench bias`, and one 500-sample Monte
Carlo run at typical (build/results/vref_mc500.json).

## 1. Bandgap circuit

    I = VBE1/R2 + VT ln(N)/R1,   VREF = R3 I,   N = (72 x Nx10)/(24 x Nx1) = 30

| element | value | why |
|---|---|---|
| Q1 | 24 x npn13G2 Nx=1 | the kit's HBT mismatch gives **every instance** a 10 % (1 sigma) emitter-area error whatever its Nx (`sg13g2_hbt_mod_mismatch.lib`: `area=agauss(1,0.1,1)`); only separate instances average it |
| Q2 | 72 x npn13G2 Nx=10 | N = 30: ln N = 3.4 halves the offset gain R3/R1 against N = 8 |
| R1, R2A/R2B, R3 (+R3T) | rppd w=1 um: 44 k, 222.4 k (R2A x1.06), 124.9 k (+15 %) | R2/R1 sets the TC, R3 the value; R2A > R2B and R3T are explained below |
| MP1-MP3 | pmos 2 x 20/8 um | 4.8 uA each; long and large for matching and output resistance |
| OTA stage 1 | nmos pair 2 x 8/20 um, pmos load 20/8 um, tail 0.3 uA | NMOS input: the inputs sit at VBE (0.44-0.70 V), a PMOS pair has no headroom at -40 C, 1.08 V |
| OTA stage 2 | pmos M6 4 x 40/4 um, nmos sink 8x the bias diode (tail 2x, session 5) | single-stage gain of the kit's lv nmos is only ~50 (even at L = 16 um); the 2nd stage takes the loop's input error from 1-2 mV to ~0.1 mV, and its current is a copy of the tail so the stage-1 drains stay balanced over PVT (the systematic offset cancels) |
| compensation | Cc 7.35 pF (cmim 70x70) + Rz 20 k rppd (Miller zero), Ca 5.4 pF on node A | Ca rolls the A branch off before B, so the net feedback (Z_B - Z_A) stays negative at high frequency |
| start-up | RS rppd 650 k pull-up, MS3 = 4 x bias-diode copy (sense), MS2 kick on vg; hysteresis: inverter MSIP/MSIN on nx switches in MS4 + MS5 (MS5 a second sense copy) | releases when the core carries > ~77 % of its current, and fires again only well below that (session 5) |

Three findings shaped it:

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

### Headroom at -40 C, 1.08 V

| node | value (sim, ss, -40 C, 1.08 V) |
|---|---|
| VBE1 = na = nb (Q1 at ~90 nA per device, lower than KIT_NOTES' 0.79 V at 5 uA) | 0.70 V |
| MP1/MP2 Vds = VDD - VBE | 0.38 V (Vdsat ~0.1 V, moderate inversion, L = 8 um) |
| MP3 Vds (drain at VREF x 1.15 through R3T) | 0.39 V |
| OTA tail node nt = VBE - VGS(pair) | ~0.45 V; pair drain o1 ~0.6 V: 0.15 V across the pair (smallest margin of the design) |
| vg = VDD - VSG(MP) | ~0.55 V |

With the 5 uA figure of KIT_NOTES (0.79 V) the PMOS sources would keep
0.29 V; we run Q1 at a lower density (24 instances share 2 uA), which buys
~90 mV.

R3T: MP3's drain is lifted from 0.60 V to 0.69 V by a small rppd above the
VREF tap, close to na/nb at cold, so the three sources see similar Vds; this
took the worst PSRR at 1 kHz from 39 to >40 dB.

## 2. Results (all corners, -40..125 C, 1.08/1.2/1.32 V)

| corner | VREF at 27 C (V), 3 supplies | TC box (ppm/C) worst supply | PSRR 1 kHz worst (dB) | start-up worst (us) | iref max (uA) |
|---|---|---|---|---|---|
| tt | 0.5984-0.5991 | 9.8 | 40.9 | 16.9 | 24.8 |
| ss | 0.6015-0.6023 | 26.9 | 40.6 | 17.9 | 22.4 |
| ff | 0.5965-0.5972 | 19.4 | 40.9 | 18.7 | 27.8 |
| sf | 0.5984-0.5992 | 9.6 | 41.0 | 16.9 | 24.9 |
| fs | 0.5983-0.5991 | 10.6 | 40.8 | 17.1 | 24.8 |

Limits: VREF 0.588-0.612 V, TC <= 60 ppm/C, PSRR >= 40 dB, start-up <= 20 us,
iref <= 60 uA. TC typical (tt, 1.2 V): 4.8 ppm/C. Line regulation (tt, 27 C,
1.08 -> 1.32 V): ~0.7 mV.

![VREF vs T](img/vref_vs_temp.png)

PSRR (tt/ss/..., 1.2 V, three temperatures): ~50 dB below 1 kHz, falling to
about 17-20 dB between 100 kHz and 1 MHz (loop crossover), back to ~40 dB
above 10 MHz where the 1.35 pF VREF cmim and vg's coupling take over. The 1
kHz figure passes with only ~0.5 dB margin at the worst corner.

![PSRR](img/vref_psrr.png)

Start-up: VDD ramps of 1 us, 100 us and 1 ms from 0, at -40 and 125 C, every
corner, no nodeset; time from VDD = 90 % to VREF within 1 % of its final
value. A run that ends below 0.3 V is reported as stuck (value 1 s).

**Session 2 correction.** The start-up bench ran only at 1.2 V and with a 25 ns
maximum step. With 10, 5, 2 or 1 ns steps, the design as signed off in session 1
(kick MS2 4/0.5 um) went into a relaxation oscillation at ff/-40 C after the 1 us
ramp: VREF swung 0.2-1.1 V for the whole 60 us window, at 1.2 V and at 1.32 V. The
tile's power-up bench showed it first. The 25 ns step had damped it into a clean
start. The bench now caps the step at 10 ns and ramps each of the three supplies
(90 runs). MS2 is 3/1 um, chosen from a sweep at the five worst points (1 us ramp):

| MS2 W/L (um) | ss -40 1.08 | ff -40 1.32 | ff -40 1.2 | tt -40 1.08 | ss 125 1.08 |
|---|---|---|---|---|---|
| 4/0.5 (session 1) | - | oscillates | oscillates | - | - |
| 4/1 | 16.1 | oscillates | 13.6 | 13.6 | 18.7 |
| 3/1 (chosen) | 18.5 | 14.2 | 13.3 | 14.9 | 19.2 |
| 2/0.75 | 22.4 | 13.3 | 13.4 | 17.5 | 19.9 |
| 1/2 | 32 | 17.9 | 20.3 | 27 | - |

Start-up times are in us. With the 3/1 um kick, all 90 start-up runs pass; the worst is
19.2 us at ss/125 C/1.08 V with the 1 us ramp, against a 20 us limit. That margin is thin, and
W/L 4 oscillates again, so the kick sits between two failures about a factor of 1.5 apart. A
start-up that switches itself off by hysteresis would be sturdier: session 5 added it, with the
OTA at twice its current so that the loop no longer needs the kick to fire again (section 6):
worst 18.7 us, none stuck.

**Session 4: the 1 ms ramp runs at 1.2 V only** (the table's condition for this row), 70 runs
instead of 90. At a 10 ns step a 1 ms-ramp run costs 110 s, eight times a 1 us-ramp run, and the 30
of them were most of the CI time on 2 cores. In all 30 (five corners, -40 and 125 C, three supplies)
VREF had settled before VDD reached 90 %: start-up 0 us. The 100 us ramp gives 0-10 us and the 1 us
ramp 10-19.2 us, so the fast ramps, where the loop can ring, keep all three supplies.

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

| run | mean | sigma | 3 sigma |
|---|---|---|---|
| 500 samples, seed 7 | 0.5990 V | 3.40 mV | **1.70 %** |
| 30 samples, seed 7 (CI) | 0.5984 V | 2.99 mV | 1.50 % |

![MC](img/vref_mc500_hist.png)

## 4. Constant-gm bias and distribution

Beta multiplier (MNA 1.35/0.13 um, MNB 4x with its self-cascode MNT 4 x 5.4/0.3 um on the same
gate, PMOS 1:1 mirror 40/2 um, RS = rppd 20.9 um at w = 2 um + rsil 30 um at w = 1 um, own
start-up RSU/MSS/MSK), at the LNA M1's length and about its current density. Its current (22.9 uA
at tt) goes through the distribution (PMOS of the generator's length, width scaled by
I_out/I_gen, fingers <= 10 um; `zf.blocks.biasdist.currents()` -> lna1 71.9 uA, lna2 141.8 uA,
buffer 30.0 uA from the chip profile, the LNA design's ibias/ibias2 and buffer_current/100) into
the LNA's diode MB1 and its rhigh RB1 into M1's gate (`zf.blocks.lna` design: M1 14 x 20 um,
L 0.13 um, mirror 1:56). M1's drain is held at 0.5 V.

gm = 2(1 - 1/sqrt K)/RS in the square-law limit, so gm(T) follows 1/RS(T). How the resistor TC
enters: the kit's rppd has tc1 = +170 ppm/K and rsil +3100 ppm/K (resistors_mod.lib). Session 4's
generator needed gm pulled up when hot, and had a short rhigh (-2300 ppm/K) in RS. Session 5's
generator holds MNB's drain fixed (below), and then the loop's own gm rises with temperature, so
RS takes an rsil share instead. Both shares were set by simulating the whole chain.

**Supply (session 5).** MNB's drain used to sit on vgp = VDD - VSG, and at L = 0.13 um its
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
against the 8 mA row, docs/tile.md), which is decision 3 of issue 5.

![gm vs T](img/bias_gm_vs_temp.png)

## 5. Planted faults (`zf fault vref --list`)

| fault | change to the design object | caught by |
|---|---|---|
| r2_ratio_skew | both R2 x 1.2 | vref_tc 265-282 ppm/C (and VREF 0.542 V) |
| no_startup | RS, MS2, MS3 removed | startup: stuck at zero |

## 6. Known weaknesses

* PSRR at 1 kHz has ~0.6 dB margin; start-up 1.3 us margin (18.7 us, ff, 125 C, 1.08 V, 1 us ramp).
* **Start-up (session 5).** Until session 5, after a 1 us ramp VREF overshot by up to 62 % (fs,
  -40 C, 1.32 V) and rang for ~10 us. The kick released, the core dipped, and the kick fired
  again. The 19.2 us worst start-up came from that relaxation, and session 2 had found that a
  1.5x stronger kick oscillates for ever. Variants measured over the 70 start-up runs:

  | variant | stuck (of 70) | worst start-up | worst overshoot after 90 % VDD |
  |---|---|---|---|
  | session 4's design | 0 | 19.2 us | 62 % |
  | plain latch (an inverter on nx holds it low) | 50 | - | - |
  | hysteresis (MS4 + MS5 switched in once started) | 0 | 45.3 us (ss, -40 C) | 13 % |
  | twice that hysteresis | 1 | - | 26 % |
  | **hysteresis + OTA tail and stage-2 sink x2 (adopted)** | 0 | **18.7 us** (ff, 125 C, 1.08 V) | 40 % |
  | the same + Cc 70 -> 50 um | 10 | - | 211 % (unstable) |
  | OTA x2 without hysteresis | 0 | 36.2 us | 34 % |

  The loop alone is slew-limited (the tail into Cc), so hysteresis on its own made the start-up
  slow. With twice the OTA current it is 18.7 us without the kick firing again. The DC benches
  hold the hysteresis in its "started" state through the nodeset (ny = VDD); without that,
  ngspice's op once found the other state at one TC point (3952 ppm/C). The tile's power-up and
  current benches do the same.
* **Still open: the loop rings while VDD ramps slowly** (img/vref_startup.png, 100 us and 1 ms
  ramps), with VDD at about 0.5-0.85 V, below the operating range, both before and after the
  change. Its phase margin with too little headroom is the cause; the kick is not. It settles
  before VDD reaches 90 % (start-up 0-10 us on those ramps).
* **Start-up under Monte Carlo** (`zf bench vref --startup-mc 20`: global + mismatch, the kit's
  stat models at typical process; -40 and 125 C, 1.08 and 1.32 V, 1 us ramp; 80 runs): none stuck,
  worst **19.58 us**, overshoot up to 48 %, VREF 0.5905-0.6091 V. Mismatch alone takes the typical
  corner from 16.9 to 19.6 us. The slow and fast corners (17.9 / 18.7 us without mismatch) cannot
  be combined with the kit's stat models here, but mismatch on top of them would very likely
  cross 20 us. That and the ringing below the operating supply keep issue 4 open: the loop needs
  more speed at low current (or the row a reason to move, which only the user can give).
* The bias generator's DC points use a nodeset. Its start-up is a transient of its own
  (`zf bench bias`, session 5): VDD ramps of 1 and 100 us at every corner, -40 and 125 C and
  three supplies. All 60 reach the DC operating point's M1 current within 1 %. Without the
  start-up circuit, 30 of them stay at zero (tested).
* DC/AC/MC benches start from a nodeset at the operating point; ngspice's
  plain op found the high-current state at ss/fs, -40 C, 1.08 V. The start-up
  transients (no nodeset) are the proof that the circuit reaches the right
  state.
* Area: about 8000 um^2 of cmim (Cc, Ca) and 96 HBT instances.
* HBT mismatch is taken as the kit models it (10 % area per instance,
  independent of Nx), which dominates the spread budget.
