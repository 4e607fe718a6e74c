# The tile at schematic level - state and figures

`zf bench tile --short` on the default profile (chips/sensor_hub.yaml): LNA +
50 ohm buffer + Banba bandgap + constant-gm bias + bias distribution, every
block generated from the profile, no ideal element inside the tile (the bench
holds only VDD's ramp source and the 50 ohm ports, and the LNA's layout wiring
estimate, docs/lna_signoff.md, as bench parasitics).

## Power-up

VDD ramps from 0 (1 us and 100 us), every capacitor starting at 0 V (`uic`).
Settle time = from VDD at 90 % until VREF and M1's drain current (the current in
the source spiral) both stay within 1 % of their final values; a reference
that settles in the zero state counts as never settled.

![power-up](img/tile_powerup.png)

| point | settle (1 us / 100 us ramp) | VREF | M1 current | op point vs transient |
|---|---|---|---|---|
| tt 27 C 1.2 V | 2.5 / 3.9 us | 0.599 V | 3.18 mA | 0.03 uV |
| ss -40 C 1.08 V | 4.5 / 1.9 us | 0.602 V | 2.20 mA | 0.21 uV |
| ss 125 C 1.08 V | 3.9 / 5.5 us | 0.603 V | 3.31 mA | 0.03 uV |
| ff -40 C 1.32 V | 1.2 / 6.0 us | 0.598 V | 3.20 mA | 0.22 uV |
| ss -40 C 1.32 V | 2.3 / 3.8 us | 0.601 V | 2.29 mA | 0.39 uV |

The small-signal deck takes a .nodeset of every bias node (VREF, the
constant-gm gate line, the bandgap's tap, the four distribution outputs, the LNA's gates,
drains and source, the buffer's drain and the bandgap's inner nodes) at the
transient's final value; its operating point agrees with the transient to
under a microvolt (row tile_op_match <= 5 mV), and the 1 us and 100 us ramps
reach the same state.

## Chain RFIN -> RFOUT at that operating point

![chain](img/tile_sparams.png)

| figure | tt 27 C 1.2 V | ss -40 C 1.08 V | ss 125 C 1.08 V | ff -40 C 1.32 V | ss -40 C 1.32 V | limit |
|---|---|---|---|---|---|---|
| S21 at 2.45 / 5.3 GHz (dB) | 12.71 / 19.31 | **11.74** / 18.59 | **9.41** / 16.71 | 14.06 / 20.27 | 12.63 / 19.81 | >= 12 / 8 |
| NF 2.45 / 5.3 GHz (dB, 290 K) | 3.31 / 4.17 | 2.86 / 3.64 | **4.97** / 5.44 | 2.38 / 3.38 | 2.80 / 3.57 | <= 4.5 / 5.5 |
| S11 worst in band (dB) | -13.6 | -13.2 | -14.2 | -11.4 | -13.5 | <= -10 |
| S22 worst in band (dB) | -12.3 | -11.4 | -14.5 | **-9.1** | -11.3 | <= -10 |
| S12 (dB) | -75 | -76 | -72 | -78 | -77 | <= -30 |
| IIP3 2.45 GHz (dBm) | **-19.1** | **-20.2** | **-16.6** | **-20.2** | **-20.4** | >= -10 |
| tile current (mA) | 9.02 | 7.29 | 8.31 | 9.85 | 7.71 | <= 12 |
| settle, slower of the ramps (us) | 3.9 | 4.5 | 5.5 | 6.0 | 3.8 | <= 30 |

The chain's S21 and NF at 2.45 GHz fail at the slow corner and its S22 at ff, -40 C, 1.32 V, for the
reasons below (the LNA's output network is tuned for 50 ohm, not for the buffer's gate); the chain's
IIP3 fails everywhere. The currents hold at every point (next section).

`zf check tile` also reports tile_w and tile_h as missing: there is no tile layout yet. The
tile-current row in this table is the short points'; the next section has every PVT point.

## Currents with the real bias chain

`zf bench tile` also solves the tile's DC operating point at all 45 PVT points (5 corners x
-40/27/125 C x 1.08/1.2/1.32 V) and reads each block's current through bench-only 0 V ammeters
(`zf.blocks.tile.PROBES`; the tile subckt itself holds none). tile.json carries `tile_idd`, the
user's `lna_idd` (supply plus its three reference currents, as the LNA bench counts it) and
`buf_idd` at every point, so `zf check tile` holds the LNA and the buffer to their rows **as the tile
biases them**. docs/bias.md has the chain's design (a weak-inversion constant-gm generator for M1's
reference, the bandgap's core current for the rest, the LNA's cascode gates on their own bias with
wide-swing mirrors), the analysis and the attempts.

![currents](img/tile_currents.png)

| block | smallest | largest | row | points over |
|---|---|---|---|---|
| tile | 7.29 mA (ss -40 C 1.08 V) | 11.49 mA (ff 125 C 1.32 V) | <= 12 mA | 0 of 45 |
| LNA | 4.61 mA (ss -40 C 1.08 V) | 7.89 mA (ff 125 C 1.32 V) | <= 8 mA | 0 of 45 |
| buffer | 2.47 mA (ss 125 C 1.08 V) | 3.42 mA (ff 27 C 1.32 V) | <= 3.5 mA | 0 of 45 |

With the chain before this design: tile 6.26-15.58 mA, LNA 4.08-10.98 mA, buffer 2.10-4.45 mA
(10, 11 and 10 of 45 points over their rows).

## What fails, and why

- **The LNA is designed for the 50 ohm load of its bench, and the buffer is not one.** The LNA was
  tuned with its layout's wiring capacitance (docs/lna.md); its output network (Ld2, Cout)
  is an L-match into 50 ohm. The buffer's input is a transistor gate behind a 110 kohm bias resistor,
  so in the tile the LNA's output resonance moves up: the chain gains 9 dB in the upper band over
  the LNA's own S21 and loses 3 dB in the lower band. At the hot slow corner the lower band then
  falls to 9.4 dB and its NF rises to 5.05 dB. Tried: a 50 ohm input for the buffer
  (rsil from the gate to a decoupled copy of its bias). The LNA then sees its load, and the chain is
  the LNA's S21 plus the buffer's gm x (Rt || 50 ohm): at 3 mA that is -4 dB, so the chain read
  11.6 / 6.8 dB at typical (rows 12 / 8 dB), the chain IIP3 -13.6 / -11.5 / -14.2 dBm, S22
  -17.8 dB. A terminated buffer needs about twice its current for unity gain; the 3.5 mA buffer row
  and the 12 mA tile row do not allow it. Reverted: the buffer kept its high-impedance input.
- **Chain NF and S21 rows leave the buffer no budget.** They equal the LNA's rows, and the LNA has
  0.09 / 0.11 dB of NF margin and 0.50 / 0.07 dB of gain margin at ss/125 C/1.08 V (12.5 / 8.07 dB of
  gain, on the bias chain's currents). A buffer whose input is the 50 ohm load the LNA is tuned for adds
  at least the noise of that termination: (F_buf - 1) / G_LNA with NF_buf >= 3 dB (about 6 dB for a resistive
  termination plus its transistor) is +0.2 to 0.4 dB at 2.45 GHz and +0.45 to 0.9 dB at 5.3 GHz
  there, and it costs the gain above. Only a high-impedance buffer input, where the LNA's second
  stage works into the buffer's gate with voltage gain, makes the buffer's noise negligible, and
  then the LNA's output network has to be tuned for that gate, not for 50 ohm.
- **Chain IIP3, every point: the row cannot be met with any buffer.** The LNA's own IIP3, into
  50 ohm, is -9.90 dBm at its worst point (row >= -10 dBm: 0.10 dB of margin). A buffer after it
  can only lower the cascade's IIP3 (1/IIP3 = 1/IIP3_LNA + G_LNA/IIP3_buffer), and with the chain's
  gain >= 12 dB the buffer would need an input IIP3 above +15 dBm to cost less than 0.2 dB: a
  class-A stage at 3 mA reaches about +4 dBm. The chain row (ours, added with the tile) therefore
  contradicts the LNA's own row plus the 12 mA tile budget. This is the user's call: a chain IIP3
  row set from the cascade (for example the LNA's row less 3 dB), or more buffer current (the tile
  budget), or a tighter LNA IIP3. The limit is not moved.

## Decisions the tile waits for

1. **Where the user's LNA rows hold.** (a) The LNA alone between 50 ohm ports, as now (450/450
   rows). Then the chain rows, set equal to the LNA's when the tile was specified, need a stated budget for the
   buffer (for example chain NF = LNA row + 0.5 dB, chain S21 = LNA row - 3 dB). Those are limit
   revisions after milestone 1, and only the user can grant them. Or (b) at the tile's pins, RFIN
   to RFOUT: the LNA's output network is re-tuned into the buffer's gate, and the LNA's 50 ohm
   bench becomes characterisation only. (b) moves the LNA's spirals and caps, so its layout and
   sign-off run again.
   What (b) gives, measured on the tile with the earlier bias chain (a scratch run, not committed as the design). Only the
   LNA's output network was moved: Ld2 from 3.93 nH (3 turns, w 14, din 208 um) to 5.78 nH (a
   drawable 4-turn octagon, w 12, din 179 um, dout 287 um, inside the floorplan's 300 um) and Cout
   from 21 to 25 um. `zf bench tile --short` with the real bias chain and the power-up, against
   today's tile at the same points:

   | row | tt 27 C 1.2 V | ss 125 C 1.08 V | ff -40 C 1.32 V | limit |
   |---|---|---|---|---|
   | chain S21 2.45 / 5.3 GHz | 19.7 / 16.5 dB | 15.9 / 13.4 dB (today 10.05 / 17.6) | 23.0 / 19.0 dB | >= 12 / 8 |
   | chain NF 2.45 / 5.3 GHz | 2.91 / 3.91 dB | **4.54** / 5.48 dB (today 4.90 / 5.40) | 1.92 / 2.87 dB | <= 4.5 / 5.5 |
   | chain S11 | -12.9 dB | -14.1 dB | -10.25 dB | <= -10 |
   | chain S22 | -15.5 dB | -13.0 dB | -10.5 dB (today -9.0) | <= -10 |
   | chain IIP3 | -17.0 dBm | -13.7 dBm | -18.8 dBm | >= -10 |

   Over the chain rows' full conditions (`zf bench tile`: tt/ss/ff x -40/27/125 C x 1.08/1.2/1.32 V,
   27 points, real bias chain), worst point of each row, today's tile against (b):

   | row | limit | today: worst (where), points failing | (b): worst (where), points failing |
   |---|---|---|---|
   | chain S21 2.45 GHz | >= 12 dB | 8.77 dB (ss -40 C 1.08 V), 8 of 27 | 14.63 dB (ss -40 C 1.08 V), 0 |
   | chain S21 5.3 GHz | >= 8 dB | 16.6 dB, 0 | 12.03 dB (ss -40 C 1.08 V), 0 |
   | chain NF 2.45 GHz | <= 4.5 dB | 4.90 dB (ss 125 C 1.08 V), 2 | **4.536** dB (ss 125 C 1.08 V), 1 |
   | chain NF 5.3 GHz | <= 5.5 dB | 5.40 dB (ss 125 C 1.08 V), 0 | 5.481 dB (ss 125 C 1.08 V), 0 |
   | chain S11 | <= -10 dB | -10.16 dB (ff -40 C 1.32 V), 0 | -10.25 dB (ff -40 C 1.32 V), 0 |
   | chain S22 | <= -10 dB | -8.97 dB (ff -40 C 1.32 V), 3 | -10.45 dB (ff -40 C 1.32 V), 0 |
   | chain S12 | <= -30 dB | -73.8 dB, 0 | -78.4 dB, 0 |
   | chain IIP3 | >= -10 dBm | -21.4 dBm (ss -40 C 1.32 V), 27 | -18.8 dBm (ff -40 C 1.32 V), 27 |
   | settle / op match | 30 us / 5 mV | 19.2 us / < 1 uV, 0 | 19.2 us / 15 uV, 0 |

   (Settle times in this table predate the bandgap's start-up hysteresis; the RF rows do not depend on it.)

   Small moves of the same network at ss/125 C/1.08 V trade the two bands' NF against each other.
   Ld2 din 190 um with Cout 32 um gives 4.491 / 5.493 dB, inside both rows by under 0.01 dB: that is
   the edge, not a margin. Margin needs the re-tune below.

   With ideal references in place of the bias chain, the same network gives a worst-case chain NF
   of 3.75 / 4.54 dB over the three points. The buffer's noise no longer counts, because stage 2
   now has voltage gain into the gate. The 0.04 dB still missing at 2.45 GHz was the earlier bias
   chain's lower current at the hot slow corner. A tile-level re-tune of the LNA with the bias chain
   in its bench is the work (b) asks for (the LNA's bench now drives its pins from the chain).

2. **Chain IIP3 >= -10 dBm at RFOUT.** The cascade bound rules it out with any buffer after this
   LNA: the LNA alone is -8.7 dBm at typical and -9.9 dBm at its worst point. It needs a budget
   (for example LNA row - 3 dB), more buffer current than the 3.5 mA buffer row and 12 mA tile row
   allow, or a more linear (lower-gain) LNA, which costs NF margin.
The bias concept, the third decision this section held, is settled (docs/bias.md): a gm-referenced
generator for M1 that uses the +-10 % gm budget, with every row held by the real chain.

Planted faults (patches the tests apply to copies of the tree, tests/faults; `zf bench tile` at one
point): the bandgap's start-up removed -> VREF never leaves zero, tile_settle fails (typical); the
LNA's stage-1 reference opened -> no gain, chain_s21 and NF fail (typical); the generator's
gm-setting resistor at 0.7x -> M1's reference 1 / 0.7 higher and lna_idd fails at ff, 125 C, 1.32 V,
where the committed chain holds it.
