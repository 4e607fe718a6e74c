# Bias chain: how process, supply and temperature reach the LNA's current and M1's gm

The specification's rows this chain answers to: the LNA's current (supply plus its reference currents) at most
8 mA, the buffer's at most 3.5 mA and the tile's at most 12 mA at all 45 PVT points (5 corners x -40 / 27 /
125 C x 1.08 / 1.2 / 1.32 V); M1's gm within +-10 % of its 27 C value over -40..125 C at every corner and
supply; and the LNA's NF, gain, match, IIP3 and stability rows, which need current where the devices
are slowest. Every figure below is from the real chain (bandgap, constant-gm generator, distribution,
the LNA's own mirrors and cascode bias), in `zf bench tile` (its DC sweep at all 45 points), `zf bench
bias` and `zf bench lna` (whose reference pins now carry, at each point, what the chain delivers there).

## The chain

    bandgap (zf.blocks.vref) ── tap MP5: its core current, 2.4 uA ──┐
    constant-gm generator (zf.blocks.bias) ── vgp ─────────────┐    │
                                                               │    │
    distribution (zf.blocks.biasdist):  vgp ─> o_lna1 ─> LNA ibias  (M1's mirror)
                                        ibg ─> MNG/MNH ─> MPG: vgb ─> o_lna2 ─> LNA ibias2 (M3's mirror)
                                                                 ─> o_buf  ─> buffer ibias
                                                                 ─> o_cas  ─> LNA vcas (cascode gates)
    LNA: Mb1 under Mb1c, Mb2 under Mb2c (wide-swing mirrors: the reference device's drain sits where the
         main device's does); M2's gate on vcas, M4's behind Rg4/Cg4; vcas set by Mbc over Mbx (about
         VGS(M2) + VGS(M1), or just under VDD when the supply is lower).

## What moved the current, and what each part of the design does about it

Measured on the chain as it stood before this design (docs/tile.md): the LNA took 4.1-11.0 mA over the 45
points, the buffer 2.1-4.45 mA, the tile 6.3-15.6 mA. Split into factors against tt, 27 C, 1.2 V (the
LNA's current; the generator's own in brackets):

| cause | factor on the LNA's current (generator's) | where it came from |
|---|---|---|
| process ff / ss | 1.28 / 0.77 (1.25 / 0.79) | RS at res_bcs / res_wcs (rppd -10 / +10 %, rsil -14 / +14 %), and a strong-inversion loop: I ~ 1 / (mu RS^2) |
| 125 C / -40 C | 1.23 / 0.92 (1.20 / 0.94) | the constant-gm principle: holding gm while the mobility falls takes current |
| 1.32 V / 1.08 V | 1.09 / 0.90 (1.02 / 0.97) | the LNA's own mirrors: M1's drain at VDD - VGS(M2) moved 0.44-0.64 V with VDD while Mb1's sat at VGS |
| the LNA's mirrors at ff, 125 C | +3 % over the reference | Mb1 at VDS = VGS (lower when fast and hot), M1 at VDD - VGS(M2) (higher) |

Even on ideal (constant) references the old LNA moved from 6.54 mA at typical to 7.85 mA at ff, 125 C,
1.32 V: no reference could have held the 8 mA row with the NF rows, which need M1 near 3.3 mA at ss, 125 C,
1.08 V (M1's ratio between the two points was 1.31 on a constant reference).

**Supply (the LNA).** The cascode gates moved off VDD onto vcas, and the mirrors became wide-swing.
M1's drain now follows vcas - VGS(M2) and Mb1's drain follows vcas - VGS(Mb1c), the same node through a
copy of M2 at M2's current density, so the mirror ratio holds whatever the supply, corner and temperature:
on constant references the LNA's current stays within 6.46-6.65 mA over all 45 points (it moved up to
7.85 mA, +20 % over its typical, with the gates on VDD); through the whole chain M1's current moves at
most 2.8 % with the supply (was 9 %). vcas cannot rise above VDD, and at 1.08 V M1's NF
wants every millivolt of drain voltage, so the stack asks for more than VDD leaves there and its source
(o_cas) runs short of headroom: vcas sits 45 mV under VDD at 1.08 V (the NF cost: about 0.09 dB at
ss, 125 C, 1.08 V for the same current) and clamps at 1.02-1.18 V at 1.32 V. One shared gate node for M2
and M4 coupled the two stages (mu 0.84 at ff, -40 C, 1.32 V with 4 pF on it); M4's gate behind its own
RC (Rg4 ~5 kohm, Cg4 2.4 pF) removed it (mu >= 1 at all 45 points).

**Supply (the generator).** MNB's drain follows VDD through the PMOS diode; a cascode MNT on it, its gate
on the diode MCG (fed by MPC, a copy of MPA), holds it: the generator's current moves at most 1.2 % over
1.08-1.32 V (4.2 % without MNT).

**Process.** Every on-chip current here is a voltage over a resistor, and the kit pairs the fast MOS corner
with the low resistor corner (spec.yaml), so no reference can spread less than rppd's +-10 %. Two choices
bring the chain close to that floor:
- The generator runs in weak inversion (W/L ~ 50 per copy at 23 uA): the loop forces gm(MNA) = ln(K) / RS,
  and with gm = I / (n UT) that is I = n UT ln(K) / RS, a current that follows 1 / RS, not 1 / (mu RS^2):
  ff / ss 1.18 / 0.86 (was 1.25 / 0.79).
- Only M1's reference comes from the generator. Stage 2, the buffer and the cascode stack take the bandgap's
  core current (VBE / R2 + VT ln N / R1 through a 2.4 uA tap): ff / ss 1.11 / 0.91, the rppd's spread alone.

**Temperature, and how the resistors' TCs enter gm.** In weak inversion I = n UT ln(K) / RS(T) rises as
T / RS(T): with rppd alone (tc1 +170 ppm/K) 33 % from 27 to 125 C. M1 works in strong inversion at the
mirrored current; on a temperature-flat current its gm falls about 10 % at 125 C (the mobility) and rises
5 % at -40 C. RS takes rsil (tc1 +3100 ppm/K) for about 45 % of its resistance: RS then rises about 15 %
from 27 to 125 C, the current about +25 % (and -18 % at -40 C; more than T / RS alone gives, +16 %: the
loop sits where weak inversion meets moderate), and M1's gm stays within -7.6 / +3.9 % at
every corner and supply (the row allows +-10 %). More rsil flattens the current further and moves gm down
hot; less lets it rise hot and fall cold. rsil's own spread (+-14 %) widens the process spread a little
(1.18 against 1.15 with rppd alone). The bandgap's line moves 2 % over temperature; its stage-2 gain loss
hot is what the S21 rows at ss, 125 C, 1.08 V carry.

## The budget, and where the design sits

With the LNA's mirrors exact, the LNA's current is its references' times fixed ratios. The max point is
ff, 125 C, 1.32 V; the NF, S21 and the worst-case points of the old design (ss / sf, 125 C, 1.08 V) need
current at the other end of the same temperature:

    I_LNA(ff,125,1.32) ~ M1(ss,125,1.08) x r1 + M3(ss,125,1.08) x r3 + references
    r1 = 1.43 (generator: process and supply between the two points)
    r3 = 1.32 (bandgap line, and the stage's own residual)

M1's typical reference was then set 12 % under the LNA's former design value (M1 3.18 mA at typical,
3.31 mA at ss, 125 C, 1.08 V, 4.75 mA at ff, 125 C, 1.32 V), the point where the LNA's current row and
its NF / S21 rows at the hot slow corner leave about the same small margin.

### Where it lands (`zf bench tile`, `zf bench bias`, `zf bench lna` over all 45 points)

![currents](img/tile_currents.png)

| block | smallest | largest | row | points over |
|---|---|---|---|---|
| tile | 6.90 mA (ss -40 C 1.08 V) | 11.07 mA (ff 125 C 1.32 V) | <= 12 mA | 0 of 45 |
| LNA | 4.57 mA (ss -40 C 1.08 V) | 7.89 mA (ff 125 C 1.32 V) | <= 8 mA | 0 of 45 |
| buffer | 2.09 mA (ss 125 C 1.08 V) | 2.90 mA (ff 27 C 1.32 V) | <= 3.5 mA | 0 of 45 |

(`zf bench tile` at commit 9166684, the buffer at 2.5 mA: section "Under mismatch".) At typical the LNA
takes 5.88 mA (M1 3.22 mA, its references 68 / 129 / 4.3 uA), the buffer 2.50 mA, the bandgap,
generator, distribution and the buffer's 100 uA reference 0.23 mA: 8.61 mA for the tile.

M1's gm against 27 C over -40..125 C (`zf bench bias`, six temperatures, each corner at each supply):

![gm](img/bias_gm_vs_temp.png)

| corner | worst excursion | where | span over temperature, all three supplies |
|---|---|---|---|
| tt | -7.53 % | -40 C, 1.2 V | -7.53 .. +3.51 % |
| ss | -6.97 % | -40 C, 1.08 V | -6.97 .. +2.65 % |
| ff | -7.56 % | -40 C, 1.08 V | -7.56 .. +3.91 % |
| sf | -7.31 % | -40 C, 1.08 V | -7.31 .. +3.06 % |
| fs | -7.48 % | -40 C, 1.2 V | -7.48 .. +3.70 % |

The generator's current moves at most 1.2 % with the supply (fs, 125 C, 1.08 V), M1's at most 2.8 %
(fs, -40 C, 1.32 V). Its start-up: all 60 ramps (1 and 100 us, -40 and 125 C, three supplies, five
corners) reach the running state.

M1's current, the chain's beside the LNA's design point (its design references on ideal sources;
every point in build/results/tile_bias.md, plotted below): 0.69 of it at ss, -40 C, 1.08 V (2.20 mA,
cold, where NF, gain and IIP3 hold on less) to 1.47 at ff, 125 C, 1.32 V (4.75 mA). At the NF rows'
worst point, ss, 125 C, 1.08 V, the chain gives M1 3.31 mA: the LNA alone into 50 ohm on the chain's
references reads NF 4.41 / 5.39 dB (rows 4.5 / 5.5 dB); on its design references (M1 3.17 mA,
but stage 2 on its full 130 uA) 4.36 / 5.34 dB.

![M1](img/tile_m1.png)

The LNA's rows on the chain's currents at all 45 points (`zf bench lna`, 450 rows, 0 fail):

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

The margins are thin, as they were; the chain did not buy any. NF and S21 at ss, 125 C, 1.08 V and
IIP3 at ss, -40 C, 1.32 V sit 0.07-0.11 dB inside their rows, the LNA's current 0.11-0.12 mA inside its
row (the tile's sweep / the LNA's bench). What would widen them is listed at the end of the attempts;
under mismatch the LNA's current and NF rows do not hold (section "Under mismatch").

## Tried and measured (the design space, in figures)

Each line is a run of the tile's DC sweep at all 45 points (and of the LNA's bench where it says so),
the rest of the chain as it was at the time.

1. **The generator's operating region and its resistor** (old LNA, every consumer on the generator):

   | generator | ff / ss (27 C) | 125 C / -40 C | supply 1.32 / 1.08 V | gm(M1) worst | LNA max |
   |---|---|---|---|---|---|
   | strong inversion, L 0.13 um, K 4, self-cascode (the old one) | 1.25 / 0.79 | 1.20 / 0.94 | 1.02 / 0.97 | +1.8 % | 10.98 mA |
   | moderate inversion, W/L 20/1, K 4, rppd | 1.17 / 0.86 | 1.38 / 0.78 | 1.05 / 0.94 | -10.9 % | 11.90 mA |
   | the same, RS 60 / 80 / 100 % rsil | 1.21 / 1.22 / 1.24 (ff) | 1.15 / 1.09 / 1.03 (125 C) | 1.05 / 0.94 | -3.0 / -5.8 / -8.7 % | 10.56 / 10.19 / 9.84 mA |
   | weak inversion, W/L 100/1, K 8, rppd | 1.15 / 0.87 | 1.33 / 0.79 | 1.04 / 0.96 | -9.4 % | - |
   | weak inversion, W/L 100/2, K 8, 30 % rsil, no cascode | 1.16 / 0.87 | 1.24 / 0.83 | 1.03 / 0.96 | -5.9 % | - |
   | the same, 45 % rsil, MNB cascoded (adopted) | 1.18 / 0.86 | 1.25 / 0.82 | 1.01 / 0.99 | -7.6 % | see below |

   Weak inversion halves the process spread; the temperature rise it brings is what the rsil share trims.
   At 5-10 uA (deeper weak inversion) the start-up's pull-up outran its sense device and the loop did not
   settle where RS puts it: not pursued.

2. **The bandgap's current as the steady reference** (a tap of one core branch): at the tap ff / ss 1.108 /
   0.914, 125 C / -40 C 0.980 / 1.010, supply flat within 0.1 %. Through the distribution's NMOS mirror
   (drain on the PMOS line, which follows VDD) the line moved 0.955 / 1.041 over 1.08 / 1.32 V at L = 2 um,
   0.979 / 1.018 at L = 8 um, 0.993 / 1.005 with the self-cascodes (adopted). The buffer on it: 2.47-3.42 mA
   (it was 2.10-4.45 mA on the generator); its own mirror adds about 3 % at 1.32 V (its drain follows VDD
   through the 50 ohm back-termination).

3. **The cascode gates.** With the gates on an ideal fixed voltage (the LNA alone, ideal references), M1's
   drain voltage and NF at ss, 125 C, 1.08 V:

   | M2 / M4 gate | M1 drain | M1 current | NF b1 / b2 (dB) | S21 b1 / b2 (dB) |
   |---|---|---|---|---|
   | VDD (old) | 0.432 V | 3.35 mA | 4.31 / 5.24 | 13.3 / 9.0 |
   | 1.0 V | 0.369 V | 3.18 mA | 4.44 / 5.41 | 12.6 / 8.4 |
   | 0.9 V | 0.290 V | 2.95 mA | 4.66 / 5.68 | 11.5 / 7.4 |

   So the gates must stay at VDD when VDD is low and be held only when it is high: the stack over a current
   source does that by running out of headroom. On the old mirrors the stack alone took the LNA's maximum
   from 10.98 to 9.4-9.8 mA (stack sizes), M1's drain at 1.08 V 10-25 mV under the gate-on-VDD value.
   With the wide-swing mirrors added, M1's current no longer depends on its drain voltage: on constant
   references M1 stays within 3.94-4.03 mA at six corner points (was 3.18-4.39 mA over the 45) and the
   LNA within 6.46-6.65 mA over all 45. A stronger stack source (20 / 40 uA in place
   of 10) holds vcas nearer VDD at 1.08 V (M1's drain 0.407 / 0.419 against 0.388 V at ss, 125 C) but
   clamps less at 1.32 V: the LNA's maximum 8.12 / 8.37 mA.

4. **Where the margin went.** The combinations, LNA current over 45 points (the NF and S21 rows as the
   LNA's bench measured them on the chain's currents):
   - strong-inversion generator for M1, bandgap line for the rest, stack (old mirrors): 4.43-8.96 mA;
   - weak-inversion generator, bandgap line, stack (old mirrors): 4.26-9.17 mA;
   - the adopted chain (its generator still without the cascode) with M1's reference at the LNA's former
     design value: the LNA's maximum 8.43 mA, NF b1 at ss, 125 C, 1.08 V 4.29 dB; at 0.89 of it 7.93 mA and
     4.43 dB; the adopted design (cascoded generator, 0.88): 4.61-7.89 mA, NF b1 4.41 dB.
   The maximum and the hot slow NF trade about 0.013 dB of NF per 1 % of M1's reference (0.05 mA at ff,
   125 C, 1.32 V): the row pair is met with small margins on both sides, and no bias choice inside a
   gm-referenced M1 reference widens both.
   What would: a process spread under rppd's (none on this kit without a trim), or an LNA that needs less
   current at the hot slow corner for its NF and gain.

## Under mismatch: the rows at mean + 3 sigma at their worst corners

The table's current rows (lna_idd, buf_idd, tile_idd) and NF rows (nf_b1, nf_b2) hold under the kit's
mismatch too (spec.yaml conditions `mismatch: worst`): at each row's worst point, every library from its
corner-plus-mismatch section, the row's figure over the samples is mean + 3 sigma, or the worst sample if
that lies further out (the 3-sigma convention of the VREF spread row). `zf bench tile` runs it every time
(`--short` too, so CI does): 30 samples, sample k drawn by `setseed k` and `reset` (ngspice's reset
restores the options, so the temperature is set after it), every device of the tile its own instance
(the bandgap's diodes not merged), at ff 125 C 1.32 V (lna_idd, tile_idd; the case of the current rows),
ff 27 C 1.32 V (buf_idd) and ss 125 C 1.08 V (nf_b1, nf_b2, a full sp sweep per sample); every current
is judged at every one of these points (build/results/tile_mc.json, .md, .png). A sample whose bandgap did
not start fails its rows.

**Why matching matters here.** Every current the rows count is a mirror of a minimum-length replica:
M1 at 48:1 from Mb1 (5 x 0.13 um), M3 at about 18:1 from Mb2 (5 x 2.5 x 0.13 um), the buffer's Mf from its
replica. Minimum length is forced: the replica must track its RF device over corner and temperature (a
longer replica does not, attempt 1 below). So the replica's threshold mismatch, delvto / sqrt(W L), times
gm / I at the mirrored device, is the spread of the row. zf.hand.mismatch gives it from the kit's
coefficients (delvto 3.9 mV um, factuo 0.5 % um, kit.mos_mismatch) and the operating point: at
ff 125 C 1.32 V 4.5 % of M1's 4.81 mA and 3.3 % of M3's 2.83 mA, 0.237 mA on the LNA's current together;
the Monte Carlo reads 0.220 mA (a test holds the two within 0.7-1.6 of each other).

Where the spread came from on the design before this section's change (the tile's Monte Carlo deck with
every device but the named ones at `mm_ok=0`, 30 samples at ff 125 C 1.32 V; sigma of the LNA's current /
the buffer's): Mb1 0.202 mA, Mb2 0.094 mA, M1 0.080 mA, M3 0.063 mA, the generator 0.022 mA, the
distribution 0.026 mA, the bandgap 0.013 mA; the buffer's replica Mb (1.23 x 0.13 um, one instance)
0.230 mA, Mf 0.043 mA.

### The buffer and the tile: mended

![the tile under mismatch](img/tile_mc.png)

(`zf bench tile` at commit 9166684: each row at its own worst point, 30 samples; every figure of the
"now" column below is that run's, build/results/tile_mc.md. The "before" column: a deck of the same
procedure (the same libraries, setseed 1-30, reset, the temperature, the operating point; it reads the
same 8.528 mA on the LNA as the bench does on the unchanged LNA) on the design at commit bbd5719.)

The buffer's replica is now four copies of its former size, each its own instance (the kit draws dw and dl
once per instance whatever its m), at the same ratio per copy (reference 100 uA for 2.5 mA), and the
buffer runs at 2.5 mA at typical (chips/sensor_hub.yaml `buffer_current`; it was 3 mA). Its nominal
spread over corner and temperature (+16 % at ff 27 C 1.32 V, the bandgap line's rppd and the mirror's
drain on VDD through Rt) leaves 3 mA no room for 3 sigma under a 3.5 mA row; 2.7 mA left the tile's row
0.045 mA short (12.045 mA), 2.6 mA 0.03-0.05 mA inside it (30 and 60 samples), so 2.5 mA. What it costs
at the NF rows' worst point, ss 125 C 1.08 V: NF b2 +0.036 dB (5.427 dB, the buffer's noise is divided by
less gain), S21 b2 0.8 dB (10.35 dB, row 8 dB); S22 gains 0.3 dB; IIP3 at the pins, already failing,
moves 1.5-2.3 dB further under its row (docs/tile.md).

| row (point) | before: nominal / mean + 3 sigma (samples past the limit) | now: nominal / mean + 3 sigma (past) | limit |
|---|---|---|---|
| buf_idd (ff 27 C 1.32 V) | 3.424 / 4.137 mA (9 of 30) | 2.895 / 3.204 mA (0) | <= 3.5 mA |
| buf_idd (ff 125 C 1.32 V) | mean 3.355, 3.998 mA (6 of 30) | 2.891 / 3.152 mA (0) | <= 3.5 mA |
| tile_idd (ff 125 C 1.32 V) | 11.504 / 12.335 mA (2 of 30) | 11.066 / 11.811 mA (0) | <= 12 mA |
| lna_idd (ff 125 C 1.32 V) | 7.897 / 8.529 mA (7 of 30) | 7.892 / 8.528 mA (7 of 30) | <= 8 mA |
| nf_b1 (ss 125 C 1.08 V) | 4.310 / 4.520 dB (0 of 30) | 4.318 / 4.530 dB (0 of 30) | <= 4.5 dB |
| nf_b2 (ss 125 C 1.08 V) | 5.391 / 5.725 dB (7 of 30) | 5.427 / 5.772 dB (10 of 30) | <= 5.5 dB |

### The LNA's current and NF rows: not met under mismatch, and why

lna_idd, nf_b1 and nf_b2 fail at mean + 3 sigma and stay on `zf unmet` with their figures. Nominal, they
pass at every one of the 45 points. The cause is the pair of rows the LNA's bias sits between (section
"The budget" above): the current row at ff 125 C 1.32 V and the NF rows at ss 125 C 1.08 V share about
0.13 mA and 0.07-0.11 dB of margin, and trade 0.013 dB of NF per 1 % of M1's reference (0.05 mA at the
fast hot corner). Under mismatch both ends need three sigma: 0.66 mA of current and 0.31 dB of NF
(sigma 0.10 dB, M1's current spread at the slow corner) today. With the NF spread following the current
spread (0.47 dB per mA here), both rows hold only if the LNA's current sigma is under about 0.05 mA: a
quarter of today's, so a replica of about 20 times the area at minimum length, and 20 times the reference
current (about 2 mA at the fast hot corner), which the 8 mA row cannot pay.

Attempts (variants of the tile's Monte Carlo deck on the design as it stood, 30 samples, seeds 1-30; the
variants were scratch edits, not kept in the tree):

1. **Longer replicas** (Mb1, Mb2 and the buffer's Mb at L 0.2 / 0.26 / 0.39 / 2 um, each width set so that
   M1, stage 2 and the buffer carry their typical currents at tt 27 C 1.2 V): the replica leaves M1's
   minimum-length behaviour (reverse short-channel threshold, mobility) and the ratio moves with
   temperature and corner: the LNA's largest current over the 45 points 9.72 / 11.20 / 13.43 / 20.59 mA
   (row 8 mA). At L 0.2 um the width needed is 3.0 um against 5 um at 0.13 um: no area is gained either.
2. **M1, M3 and Mf written as their copies** (12, 10 and 6 instances, each its own dl and dw draw, as the
   layout draws them): the LNA's sigma 0.220 -> 0.204 mA; lna_idd 8.457 mA, nf_b1 4.494 dB, nf_b2 5.679 dB.
   Not adopted: it does not reach the rows, and it would change the LVS netlist's form for 0.016 mA.
3. **Mb1 at four copies** (reference x4, with attempt 2): sigma 0.137 mA, but the reference adds 0.36 mA:
   lna_idd 8.203 nominal, 8.613 mA at mean + 3 sigma (28 of 30 samples over); nf_b2 5.547 dB (1 over),
   nf_b1 4.408 dB. The current row loses more than the NF row gains.
4. **M1's reference from the bandgap's line** (flat in temperature, ff / ss 1.11 / 0.91 against the
   generator's 1.18 / 0.86): the LNA moves only 5.08-6.66 mA over the 45 points and lna_idd passes under
   mismatch (7.176 mA), but M1 carries 2.76 mA at ss 125 C 1.08 V: NF 4.572 / 5.786 dB nominal there (both
   rows fail without any mismatch), and M1's gm falls with the mobility hot on a flat current (the gm row,
   -10 % at 125 C, section "Temperature" above). Raising that reference 1.22x to give M1 its 3.36 mA back
   would put the LNA near 7.45 mA at ff 27 C 1.32 V and 8.1 mA at mean + 3 sigma (an estimate from the
   figures above, not run).

What would mend it is a bias whose accuracy does not come from a small replica's area: M1's own current
sensed and servoed to a reference (a new block, with its own headroom cost at 1.08 V, where M1's drain
needs every millivolt), or an LNA with NF margin to spend (section "NF" of docs/tile.md). Neither is done.
