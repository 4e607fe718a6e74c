# The tile at schematic level: where the LNA's rows hold

The product is the tile; a user sees its pins. The user's LNA rows (S21, NF, S11, S12, IIP3, the LNA's
current and mu) and the buffer's rows (S22, its current) hold **at the tile's pins**: RFIN to RFOUT
through the LNA and the 50 ohm buffer, with the real bias chain (bandgap, constant-gm generator,
distribution) and at the operating point the power-up reaches. spec/spec.yaml says so for each row
(`bench: tile`); every row keeps its id and its limit, and the chain rows the tile once carried beside
them (the same figures measured at RFOUT) are merged into them: one row per figure. The LNA's own bench
between 50 ohm ports (`zf bench lna`) and the buffer's (`zf bench buffer`) are characterisation: `zf
check lna` / `zf check buffer` print their figures against the limits and gate nothing, and `zf unmet`
never counts them.

`zf bench tile` on the default profile (chips/sensor_hub.yaml), every block generated from the profile,
no ideal element inside the tile (the bench holds only VDD's source and the 50 ohm ports, and the LNA's
layout wiring estimate as bench parasitics, docs/lna_signoff.md):

- at every PVT point (5 corners x -40/27/125 C x 1.08/1.2/1.32 V): power-up from VDD = 0 (1 us and
  100 us ramps, every capacitor at 0 V), then at the state the 100 us ramp reached the chain's
  S-parameters and noise from 0.1 to 20 GHz and the two-tone IIP3 (tones on exact FFT bins, two input
  levels, the IM3 slope reported); and each block's DC current through bench-only ammeters;
- `--short` (CI) runs the power-up and the two-tone at typical and at the known worst points of the
  rows measured only there (iip3_b1 ff -40 C 1.32 V, tile_settle fs 125 C 1.08 V, tile_op_match
  ff -40 C 1.08 V), and still the small-signal rows and the currents at all 45 points: each point's DC
  operating point (from the bandgap's running-state nodeset) followed by the sp deck, about 2 CPU-s a
  point. At the RF set the two ways to the operating point agree to under a microvolt (row
  tile_op_match), and the sp figures from either deck agree to 0.02 dB (tests/test_tile.py);
- in both, the current and NF rows under the kit's mismatch at their worst points (30 samples of each
  corner plus mismatch, seeds 1-30: mean + 3 sigma or the worst sample; spec.yaml `mismatch: worst`);
  docs/bias.md, "Under mismatch", has the figures and why the LNA's rows fail there.

## What changed in the design to hold the rows there

- **The LNA's output network is tuned into the buffer's gate.** The buffer's input is a transistor gate
  behind its 110 kohm bias resistor, not 50 ohm: Ld2 went from 3.93 nH (3 turns, w 14 um, din 208 um)
  to 6.25 nH (4 turns, w 12 um, din 192 um, dout 300 um), Cout from 21 to 75 um a side. Stage 2 now
  works into the gate with voltage gain, so the buffer's noise is divided by the LNA's gain: the
  buffer (Mf and its back-termination Rt) adds 3 % of the source noise at 2.45 GHz and 20 % at 5.3 GHz
  at ss 125 C 1.08 V (noise split below), against the +0.2 to 0.9 dB a 50 ohm buffer input cost.
- **M1 is 12 copies of 20 um (was 14), at 48:1 from its reference.** At a fixed current, the narrower
  device runs at a higher current density and fT: at ss 125 C 1.08 V the chain's NF read 0.08 / 0.23 dB
  lower with 12 copies than with 14 (before re-matching), 0.10 / 0.45 dB lower with 10 but with S11 at
  -6.8 dB, which the gate network could not re-match inside the tune's iterations. 12 copies re-match.
- **`zf tune lna` tunes inside the tile** (zf.blocks.lna.tune): every candidate is simulated as the
  tile (the distribution sized from the candidate's reference currents, the buffer, the bandgap, the
  generator) at the rows' worst points over all 45 (ten points: typical, ss 125 C at 1.08 and 1.32 V,
  tt and fs 125 C 1.08 V, ff 125 C 1.32 V, ff -40 C at 1.08 and 1.32 V, ss -40 C at 1.08 and 1.32 V),
  each deck the DC operating point, the currents and the sp sweep. Targets: S11 and S22 0.5 dB inside
  their rows, S21 +1 dB, NF -0.3 dB, mu >= 1.01 (a hard term), the LNA's and the tile's currents 0.1 mA
  inside theirs. IIP3 is not in the cost (below).
- **Two tune / extract rounds**: the tuned design was laid out (`zf gds lna`, DRC clean, LVS match), its
  extraction (1320 fF of wiring C, 2567 pH of route L) went into the design's notes and the design was
  re-tuned against it; its own layout then extracts to 1320 fF and 2567 pH (0.3 % from the estimate it
  was tuned with).
- **The routes' series R carries the metal's TC1**, as the spirals' ladders do (kit.metal_tc1, 0.35 %/K
  from 27 C): the route R is 34 % higher at 125 C, about +0.07 dB of NF at ss 125 C against a route R
  without TC.

## Worst case over all 45 PVT points (`zf bench tile`, build/results/tile_worst.md)

From `zf bench tile` (all 45 points, the Monte Carlo at its default 30 samples) at commit 9166684; the
nominal figures first, then the rows under mismatch (mean + 3 sigma at their worst points). From commit
169776f the LNA carries an antenna guard on M1's gate (docs/lna_signoff.md, "Antenna rules"); the same run
there moved these figures: nominal NF b2 5.431 dB (margin 0.069), S11 -10.32 / -10.35 dB, and under
mismatch lna_idd 8.618 mA (9 of 30 samples past 8 mA), nf_b1 4.540 dB, nf_b2 5.785 dB (11 of 30), buf_idd
3.217 mA, tile_idd 11.93 mA (0 of 30); the extracted LNA at ss 125 C 1.08 V reads NF 4.304 / 5.461 dB
(`zf signoff lna`). The figures below are those of commit 9166684 (the Monte Carlo's moved most because the
added instance shifts every device's random draw).

| row | limit | worst (nominal) | where | margin | points failing |
|---|---|---|---|---|---|
| lna_idd | <= 8 mA | 7.892 mA | ff 125 C 1.32 V | +0.108 mA | 0 of 45 |
| s21_b1 | >= 12 dB | 20.06 dB | ss 125 C 1.08 V | +8.06 | 0 of 45 |
| s21_b2 | >= 8 dB | 10.35 dB | ss 125 C 1.08 V | +2.35 | 0 of 45 |
| nf_b1 | <= 4.5 dB | 4.318 dB | ss 125 C 1.08 V | **+0.182** | 0 of 45 |
| nf_b2 | <= 5.5 dB | 5.427 dB | ss 125 C 1.08 V | **+0.073** | 0 of 45 |
| s11_b1 | <= -10 dB | -10.30 dB | ff 125 C 1.2 V | +0.298 | 0 of 45 |
| s11_b2 | <= -10 dB | -10.38 dB | ss -40 C 1.08 V | +0.382 | 0 of 45 |
| s12 | <= -30 dB | -79.86 dB | fs 125 C 1.08 V | +49.9 | 0 of 45 |
| iip3_b1 | >= -10 dBm | -22.76 dBm | ff -40 C 1.32 V | **-12.8** | **45 of 45** |
| lna_mu_min | >= 1 | 1.096 (at 0.1 GHz) | ff -40 C 1.08 V | +0.096 | 0 of 45 |
| buf_s22_b1 | <= -10 dB | -10.78 dB | ss 125 C 1.32 V | +0.777 | 0 of 45 |
| buf_s22_b2 | <= -10 dB | -11.54 dB | ff -40 C 1.2 V | +1.54 | 0 of 45 |
| buf_idd | <= 3.5 mA | 2.895 mA | ff 27 C 1.32 V | +0.605 mA | 0 of 45 |
| tile_idd | <= 12 mA | 11.07 mA | ff 125 C 1.32 V | +0.93 mA | 0 of 45 |
| tile_settle | <= 30 us | 6.25 us | fs 125 C 1.08 V | +23.8 us | 0 of 45 |
| tile_op_match | <= 5 mV | 0.094 mV | tt 125 C 1.32 V | +4.91 mV | 0 of 45 |

| row under mismatch | limit | mean + 3 sigma (or worst sample) | where | margin | samples past the limit |
|---|---|---|---|---|---|
| lna_idd | <= 8 mA | **8.528 mA** | ff 125 C 1.32 V | **-0.528 mA** | 7 of 30 |
| tile_idd | <= 12 mA | 11.81 mA | ff 125 C 1.32 V | +0.189 mA | 0 of 30 |
| buf_idd | <= 3.5 mA | 3.204 mA | ff 27 C 1.32 V | +0.296 mA | 0 of 30 |
| nf_b1 | <= 4.5 dB | **4.530 dB** | ss 125 C 1.08 V | **-0.030** | 0 of 30 |
| nf_b2 | <= 5.5 dB | **5.772 dB** | ss 125 C 1.08 V | **-0.272** | 10 of 30 |

Nominal, every row passes at every point but IIP3, which fails at all 45 (section "IIP3 at the tile's pins"
below, and `zf unmet`). Under the kit's mismatch the LNA's current row and both NF rows fail at their
worst points; the buffer's and the tile's current rows hold (docs/bias.md, "Under mismatch", has the
samples, where the spread comes from, the attempts and why the LNA's rows stay on `zf unmet`). tile_w
and tile_h have no tile layout yet.

![the chain at 45 points](img/tile_sparams.png)

S21, S11 at RFIN, S22 at RFOUT and NF (source at 290 K) at all 45 points, typical in black; the rows'
masks in red (S21 and NF at the band centres, S11 and S22 across each band).

| figure | tt 27 C 1.2 V | ss 125 C 1.08 V | ff -40 C 1.32 V | ss -40 C 1.08 V | ff 125 C 1.32 V |
|---|---|---|---|---|---|
| S21 2.45 / 5.3 GHz (dB) | 23.95 / 13.21 | 20.06 / 10.35 | 25.74 / 14.36 | 22.75 / 12.04 | 23.95 / 13.47 |
| NF 2.45 / 5.3 GHz (dB) | 2.88 / 3.99 | 4.32 / 5.43 | 2.04 / 3.11 | 2.42 / 3.50 | 3.67 / 4.88 |
| S11 worst in band 1 / 2 (dB) | -11.62 / -12.36 | -13.23 / -11.85 | -10.70 / -12.85 | -13.65 / -10.38 | -10.31 / -14.62 |
| S22 worst in band 1 / 2 (dB) | -16.79 / -17.63 | -10.91 / -18.30 | -15.00 / -11.54 | -18.83 / -15.89 | -14.32 / -19.51 |
| S12 (dB) | -82.5 | -80.2 | -85.2 | -84.4 | -81.2 |
| IIP3 2.45 GHz (dBm) | -20.58 | -16.18 | -22.76 | -20.15 | -18.63 |
| mu, least 0.1-20 GHz | 1.164 | 1.269 | 1.096 | 1.179 | 1.151 |
| tile current (mA) | 8.61 | 7.99 | 9.35 | 6.90 | 11.07 |
| settle, slower ramp (us) | 3.6 | 5.6 | 5.7 | 4.5 | 3.8 |

## The small-signal figures against an independent reading

Through commit 79913eb nothing compared these figures with a reading that did not share their extraction
(zf.bench.sparams.metrics), and nothing fed the extraction unequal inputs. Reading each band's S11 as its least value instead of its
greatest (the case c-s11-band-worst) left CI green. Now two kinds of test hold the extraction:

- tests/test_sparams.py feeds metrics made-up two-ports whose answers are known by construction. Each
  figure is tried with its extreme at one band edge, then at the other. The points just outside the band,
  and the other band, hold values that would win if they were counted. k, |delta| and mu are checked
  against hand calculations (mu on S11's side, with the conjugate), and so are ngspice's column order
  and the Touchstone order.
- tests/sp_indep.py reads the same circuit its own way. Two copies of the tile sit on one supply, each
  driven through an explicit 50 ohm resistor by a 1 V AC source, one at RFIN and one at RFOUT, the other
  port loaded by 50 ohm; S = 2 V - 1 at the driven port and 2 V at the other. The sweep is `ac lin` in
  2.5 MHz steps from 0.1 to 20 GHz, a tenth of the bench's step. The figures are plain Python, and the
  bands come from the table's text. Every small-signal row of the tile's bench is compared with it at all
  45 points, and so is each row's worst over them. The post-layout rows (the extracted LNA in the tile)
  and the LNA bench's figures are compared too, the latter read from its own `sp` decks with the port
  sources replaced. The detail's S22 per band, S21 least in band and the frequency of the least mu are
  compared as well.

The tolerance is 0.02 dB, and 0.1 % for mu. ngspice solves an operating point to its reltol (1e-3). The
bench starts from the power-up's final state and the reading from the bandgap's nodeset, and their two
solutions of one circuit differ by up to 0.008 dB (ff 125 C 1.32 V). A band's least and greatest S11,
S21, S12 and S22 differ by 0.2 dB or more at every point (S22 across band 2 at ff 125 C 1.2 V: 0.22 dB).

From the test session at commit df1b7bf (`pytest`, ZF_JOBS=6: the session's `zf bench tile --short` and
`zf signoff lna`), the worst of each row over the 45 points, bench and reading:

| row | bench (schematic) | reading | where | largest difference at any point | post-layout bench | reading |
|---|---|---|---|---|---|---|
| s11_b1 | -10.3188 dB | -10.3188 dB | ff 125 C 1.2 V | 0.0082 dB | -10.3786 dB | -10.3786 dB |
| s11_b2 | -10.3531 dB | -10.3531 dB | ss -40 C 1.08 V | 0.0004 dB | -10.2180 dB | -10.2180 dB |
| buf_s22_b1 | -10.7769 dB | -10.7769 dB | ss 125 C 1.32 V | 0.0026 dB | -10.7347 dB | -10.7347 dB |
| buf_s22_b2 | -11.5362 dB | -11.5362 dB | ff -40 C 1.2 V | 0.0007 dB | -11.5659 dB | -11.5659 dB |
| s12 | -79.8606 dB | -79.8606 dB | fs 125 C 1.08 V | 0.0076 dB | -79.9482 dB | -79.9482 dB |
| s21_b1 | 20.0534 dB | 20.0534 dB | ss 125 C 1.08 V | 0.0053 dB | 20.2401 dB | 20.2401 dB |
| s21_b2 | 10.3447 dB | 10.3447 dB | ss 125 C 1.08 V | 0.0027 dB | 10.1316 dB | 10.1316 dB |
| lna_mu_min | 1.0959 | 1.0959 | ff -40 C 1.08 V | under 0.0001 | 1.0959 | 1.0959 |

The post-layout worst points are the schematic's; the largest post-layout difference at any point is
0.0083 dB.

The case c-s11-band-worst runs in CI as tests/faults/test_sparams_faults.py::test_case_c_s11_band_worst.
It applies the case's patch to a copy and runs `zf bench tile --corner ff --temp 125 --vdd 1.2 --mc 0`
there. On the copy (at df1b7bf), s11_b1 reads -14.15 dB and s11_b2 -15.16 dB, against the reading's
-10.32 and -14.48 dB. No other figure moves, and the copy's tests/test_sparams.py fails 4 tests (S11, each
band, both orders). Five more planted faults take the same path (tests/faults/README.md):
- S22 across each band read as its least value;
- S12 across both bands read as its least;
- mu read as its greatest;
- S21's least in band read as its greatest;
- the tile's two S22 rows given each other's band.

A profile's band centres and edges must now be points of the bench's sweep (multiples of 25 MHz from 0.1
GHz), and `zf profile` refuses any other. On a profile with an edge at 2.41 GHz the bench read no point
between 2.4 and 2.425 GHz, so the band's worst point could fall outside what it read.

Not covered: the reading's finer grid agrees with the bench's 25 MHz grid on the default profile (the
figures above). On another profile the two are not compared, because CI benches only the default one.
A worst point that falls between two 25 MHz points there could read up to the in-band slope times 12.5
MHz better than it is.

## NF: the margin reached, and why it is thin

The tune aimed at 0.3 dB of NF margin at the worst point and reached 0.19 / 0.11 dB; with the buffer at
2.5 mA (docs/bias.md, "Under mismatch") it is **0.18 / 0.07 dB** (4.318 / 5.427 dB at ss 125 C 1.08 V,
against 4.5 / 5.5 dB), and under the kit's mismatch both NF rows fail there (4.530 / 5.772 dB at
mean + 3 sigma). The noise split there (`zf.blocks.tile.bench.noise_split` at commit 9166684,
ngspice .noise with the source at 290 K; its own F, 4.318 / 5.427 dB, is the sp deck's figure), each
generator's output noise as a share of the source's:

| generator | 2.45 GHz | 5.3 GHz |
|---|---|---|
| Lp (gate tank spiral) | 45.6 % | 11.0 % |
| M3 (stage 2) | 35.7 % | 29.4 % |
| M1 | 30.3 % | 70.4 % |
| Lg | 13.2 % | 19.6 % |
| M2 (cascode) | 12.1 % | 47.6 % |
| Ld1 | 8.6 % | 8.4 % |
| Ls | 4.3 % | 6.0 % |
| M4 | 2.5 % | 18.4 % |
| buffer Mf / Rt | 2.3 / 1.4 % | 12.9 / 9.6 % |
| route resistors (g1, na, ...) | 8 % | 7 % |

Why it stops there: the spirals carry 43 % of the added noise at 2.45 GHz (Lp alone 27 %: the tank is
inductive in band 1, near its resonance, and its loss is magnified there), and stage 2 (M3, M4) another
30 %, because stage 1's single-resonance load (Ld1 || Rd1, resonant between the bands) gives little
gain at either band centre. At 5.3 GHz M1 and its cascode dominate. The levers the tune holds were
measured one at a time at ss 125 C 1.08 V: 10 % more M1 current lowers NF 0.12 / 0.16 dB but puts the
LNA at 8.33 mA at ff 125 C 1.32 V (row 8 mA); 30 % less stage-2 current raises it 0.27 / 0.29 dB; the
two trade at the same NF per mA, so the split is at its optimum for the 8 mA row. Moving Ld1's
resonance trades one band against the other (din +20 um: 3.99 / 5.76 dB; -20 um: 5.05 / 5.28 dB).
What would buy margin is structural: a dual-resonant stage-1 load (gain at both band centres, so stage
2 no longer counts), or a higher-Q gate tank. Both need more spiral area than the tile leaves (the LNA
is 945 x 702 um of the 1000 x 900 um tile), and they are left for a later design round.

## Sensitivity: every spiral's series R at 1.5x

No field solver on this machine confirms our spiral model, and published open simulations of SG13G2
spirals show lower Q than ours. `zf bench tile --spiral-r 1.5` runs the small-signal rows at all 45
points with every spiral's metal ladder (zf.hand.spiral: Ra, Rb*, Rdc) times 1.5, the substrate network
and the inductances unchanged (build/results/tile_spiral_r.json; it gates nothing):

| row | limit | worst, spiral R x1 | worst, spiral R x1.5 | where | points failing at x1.5 |
|---|---|---|---|---|---|
| nf_b1 | <= 4.5 dB | 4.318 dB | **5.001 dB** | ss 125 C 1.08 V | 12 of 45 |
| nf_b2 | <= 5.5 dB | 5.427 dB | **5.793 dB** | ss 125 C 1.08 V | 7 of 45 |
| s21_b1 | >= 12 dB | 20.06 dB | 19.06 dB | ss 125 C 1.08 V | 0 |
| s21_b2 | >= 8 dB | 10.35 dB | 9.76 dB | ss 125 C 1.08 V | 0 |
| s11_b1 / s11_b2 | <= -10 dB | -10.30 / -10.38 dB | -10.44 / -10.63 dB | | 0 |
| mu, S22, S12, currents | | | all pass | | 0 |

(`zf bench tile --spiral-r 1.5` at commit 9166684.) **The design does not survive 1.5x spiral R: both
NF rows fail, by 0.50 / 0.29 dB at the hot slow corner.** Gain, match, stability and the currents hold.
With the buffer at 3 mA it survived about 1.14x (`--spiral-r 1.14`: 4.503 / 5.495 dB); that run was not
repeated at 2.5 mA, where the NF b2 margin is 0.036 dB thinner. If the spirals are as lossy as the
published simulations suggest, the NF rows fail at the hot corners; the spiral model's check against a
solver of our own is its own piece of work.

## Stability, and the gain between the bands

mu > 1 from 0.1 to 20 GHz at all 45 points (least 1.096, at 0.1 GHz, where both DC-blocked ports reflect
almost fully). Between the bands the chain has a gain peak: stage 1's load and the output network both
resonate near 3.05 GHz, and S21 reaches 27.2 dB there at ss 125 C 1.08 V and **41.8 dB at ff -40 C 1.32 V**
(`zf bench tile` at commit 9166684; 42.7 dB with the buffer at 3 mA).
S12 is about -80 dB, so the chain stays unconditionally stable (mu), and S22 peaks at about -3 dB at
3.1 GHz (out of band). No row covers out-of-band gain; it amplifies a 3 GHz blocker by 40 dB, and the
chain has 8 dB more gain in band 1 than the S21 row asks, which the chain-IIP3 work (a gain plan) has
to take back.

## Power-up

![power-up](img/tile_powerup.png)

VDD ramps from 0 (1 us and 100 us), every capacitor starting at 0 V (`uic`). Settle time = from VDD at
90 % until VREF and M1's drain current (the current in the source spiral) both stay within 1 % of their
final values; a reference that settles in the zero state counts as never settled. Over the 90 power-ups
(45 points, two ramps; `zf bench tile` at commit 9166684): settle 2.25 us (ss 27 C 1.2 V) to 6.25 us
(fs 125 C 1.08 V) against 30 us; VREF 0.5964-0.6042 V at the corners; the small-signal deck's operating
point is the transient's final state within 0.094 mV on every bias node (row tile_op_match <= 5 mV), and
the 1 us and 100 us ramps reach the same state. On the 1 us ramp M1 carries up to 16 mA for well under a microsecond while the decoupling
charges.

## Currents with the real bias chain

`zf bench tile` solves the tile's DC operating point at all 45 points and reads each block's current
through bench-only 0 V ammeters (`zf.blocks.tile.PROBES`; the tile subckt itself holds none): the
user's `lna_idd` (supply plus its three reference currents, as the LNA bench counts it), `buf_idd` and
`tile_idd`. docs/bias.md has the chain's design.

![currents](img/tile_currents.png)

| block | smallest | largest | row | points over |
|---|---|---|---|---|
| tile | 6.90 mA (ss -40 C 1.08 V) | 11.07 mA (ff 125 C 1.32 V) | <= 12 mA | 0 of 45 |
| LNA | 4.57 mA (ss -40 C 1.08 V) | 7.89 mA (ff 125 C 1.32 V) | <= 8 mA | 0 of 45 |
| buffer | 2.09 mA (ss 125 C 1.08 V) | 2.90 mA (ff 27 C 1.32 V) | <= 3.5 mA | 0 of 45 |

(`zf bench tile` at commit 9166684.) Under the kit's mismatch, at mean + 3 sigma of 30 samples: the LNA
8.53 mA at ff 125 C 1.32 V (fails), the tile 11.81 mA there, the buffer 3.20 mA at ff 27 C 1.32 V
(docs/bias.md, "Under mismatch").

M1's drain current as the chain sets it (build/results/tile_bias.md): 2.23 mA (ss -40 C 1.08 V) to
4.82 mA (ff 125 C 1.32 V), against 3.21-3.28 mA on the design's ideal references; 3.36 mA at the NF rows'
worst point, ss 125 C 1.08 V, where the ideal references give 3.21 mA.

## After layout: the extracted LNA in the tile (`zf signoff lna`)

The LNA's sign-off re-benches its extracted netlist (Magic C plus our routes' R and L) **in the tile, at
its pins**, with the tile's own bench (build/results/tile_post.json, `zf check tile --post`; `zf unmet`
counts its failures): the small-signal rows and the currents at all 45 points, the power-up and the
two-tone at the short RF set. Beside it, at the RF set, the bare schematic LNA (sch) and the schematic
with the layout's wiring estimate (pre, what `zf bench tile` runs):

| point | S21 b1 sch/pre/post | S21 b2 sch/pre/post | NF b1 sch/pre/post | NF b2 sch/pre/post | S11 b1 sch/pre/post | S11 b2 sch/pre/post | S12 pre/post | IIP3 b1 pre/post | tile mA pre/post |
|---|---|---|---|---|---|---|---|---|---|
| tt_27C_1p2V | 18.0 / 23.9 / 24.1 dB | 27.4 / 13.2 / 13.0 dB | 3.20 / 2.88 / 2.87 dB | 3.01 / 3.99 / 3.99 dB | -5.7 / -11.6 / -11.6 dB | -9.6 / -12.4 / -12.3 dB | -82.5 / -82.6 dB | -20.6 / -20.7 dBm | 8.61 / 8.61 |
| ff_m40C_1p32V | 19.6 / 25.7 / 25.9 dB | 27.8 / 14.4 / 14.2 dB | 2.30 / 2.04 / 2.03 dB | 2.47 / 3.11 / 3.11 dB | -5.8 / -10.7 / -10.7 dB | -8.2 / -12.8 / -12.8 dB | -85.2 / -85.3 dB | -22.8 / -22.9 dBm | 9.35 / 9.35 |
| fs_125C_1p08V | 15.7 / 21.5 / 21.7 dB | 25.3 / 11.1 / 10.9 dB | 4.37 / 4.00 / 3.99 dB | 3.86 / 5.23 / 5.24 dB | -5.5 / -11.7 / -11.7 dB | -9.6 / -12.9 / -12.9 dB | -79.9 / -79.9 dB | -18.0 / -18.1 dBm | 9.13 / 9.13 |
| ff_m40C_1p08V | 18.9 / 25.0 / 25.2 dB | 26.5 / 13.2 / 13.1 dB | 2.33 / 2.06 / 2.05 dB | 2.50 / 3.18 / 3.19 dB | -5.9 / -10.7 / -10.7 dB | -8.3 / -12.6 / -12.6 dB | -84.5 / -84.6 dB | -22.5 / -22.7 dBm | 8.86 / 8.86 |

(`zf gds lna` and `zf signoff lna` at commit 9166684.) The extracted LNA's worst case at the tile's pins
over all 45 points (small-signal rows and currents; the power-up and IIP3 at the 4 points of the RF set):
NF 4.302 / 5.442 dB at ss 125 C 1.08 V (margins 0.198 / 0.058 dB), S21 20.26 / 10.16 dB there, S11
-10.28 / -10.36 dB, S22 -10.73 / -11.57 dB, mu 1.096, the LNA 7.897 mA; IIP3 -18.1 to -22.9 dBm, failing
at the 4 points as the schematic does. The post-layout bench runs no Monte Carlo.

Pre and post agree within 0.2 dB of gain, 0.02 dB of NF and 0.1 dB of S11: the wiring estimate the
design carries is its own layout's. The post-layout check fails only IIP3, as the schematic does. The
buffer, the bandgap, the generator and the distribution are still schematic in this bench: they have
no layout yet, and the tile's post-layout sign-off with all of them extracted is still to do (`zf
unmet`: signoff_tile, signoff_buffer, ...).

## IIP3 at the tile's pins: fails everywhere

-16.2 dBm (ss 125 C 1.08 V) to -22.8 dBm (ff -40 C 1.32 V) against >= -10 dBm (`zf bench tile` at commit
9166684; -13.9 to -21.3 dBm with the buffer at 3 mA), the IM3 slope 2.96-3.00 between the two levels at
every point (the small-signal region). The buffer, a class-A common-source stage at 2.5 mA, compresses
long before the LNA does, and the chain has 9 to 15 dB more gain in band 1 than
the S21 row asks. The cascade 1/IIP3 = 1/IIP3_LNA + G_LNA/IIP3_buffer says where the room is: a gain
plan that holds the chain's gain in a window over PVT and an output stage that uses its current better.
That is the next piece of work; until then iip3_b1 stays on `zf unmet`.

## Planted faults at the tile's pins

Each a patch the tests apply to a copy of the tree (tests/faults), then `zf bench tile --corner C --temp
T --vdd V` and `zf check tile` on the copy; the committed tile passes the same row at the same point:

| fault | patch | point | row that fails |
|---|---|---|---|
| M1 at a quarter of its width | `lna_m1_quarter.diff` (design YAML) | tt 27 C 1.2 V | nf_b1 and s11_b1 |
| Cp of the gate tank dropped | `lna_cp_dropped.diff` (design YAML) | tt 27 C 1.2 V | s11_b1 |
| Ld2 (stage-2 load) at half its turns (4 -> 2) | `lna_load2_half_turns.diff` (design YAML) | tt 27 C 1.2 V | s21_b1 |
| the bandgap's start-up removed | `vref_no_startup.diff` (bandgap module) | tt 27 C 1.2 V | tile_settle (VREF never leaves zero) |
| the distribution's output to M1's reference left open | `tile_bias_open.diff` (tile wiring) | tt 27 C 1.2 V | s21_b1 (no gain) |
| the generator's gm-setting resistor at 0.7 of its length | `bias_rs_low.diff` (bias module) | ff 125 C 1.32 V | lna_idd |
| the buffer's replica one copy instead of four (ratio per copy kept) | `buffer_one_replica.diff` (buffer module) | ff 27 C 1.32 V | buf_idd under mismatch only (its nominal figure passes) |

## Weak points, in order

1. IIP3 fails at all 45 points (above).
2. Under the kit's mismatch the LNA's current row and both NF rows fail at their worst points
   (docs/bias.md, "Under mismatch": not mendable with the LNA's replica mirrors).
3. The NF margin is 0.18 / 0.07 dB nominal, not the 0.3 dB aimed at, and it does not survive 1.14x the
   spirals' series R; the spiral model is confirmed by no solver.
4. The chain's gain peaks at 3.05-3.08 GHz between the bands (up to 41.8 dB).
5. S11 holds by 0.3-0.4 dB and S22 by 0.8 dB at their worst points; the LNA's current by 0.11 mA
   nominal at its fast hot point.
6. Post-layout covers the LNA only; the other blocks are schematic.
