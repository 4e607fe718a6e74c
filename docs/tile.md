# The tile at schematic level (issue 5) - state and figures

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
| tt 27 C 1.2 V | 12.1 / 8.9 us | 0.599 V | 3.71 mA | < 1 uV |
| ss 125 C 1.08 V | 17.9 / 9.0 us | 0.602 V | 3.19 mA | < 1 uV |
| ff -40 C 1.32 V | 13.9 / 8.7 us | 0.597 V | 4.76 mA | < 1 uV |

The small-signal deck takes a .nodeset of every bias node (VREF, the
constant-gm gate line, the three distribution outputs, the LNA's gates,
drains and source, the buffer's drain and the bandgap's inner nodes) at the
transient's final value; its operating point agrees with the transient to
under a microvolt (row tile_op_match <= 5 mV), and the 1 us and 100 us ramps
reach the same state.

## Chain RFIN -> RFOUT at that operating point (session 5: supply-independent bias generator)

![chain](img/tile_sparams.png)

| figure | tt 27 C 1.2 V | ss 125 C 1.08 V | ff -40 C 1.32 V | limit |
|---|---|---|---|---|
| S21 at 2.45 / 5.3 GHz | 13.8 / 20.7 dB | **10.05** / 17.6 dB | 17.0 / 23.1 dB | >= 12 / 8 dB |
| NF 2.45 / 5.3 GHz (290 K) | 3.08 / 3.86 dB | **4.90** / 5.40 dB | 1.98 / 2.85 dB | <= 4.5 / 5.5 dB |
| S11 worst in band | -12.9 dB | -14.0 dB | -10.2 dB | <= -10 dB |
| S22 worst in band | -12.2 dB | -14.6 dB | **-9.0** dB | <= -10 dB |
| S12 | -77 dB | -74 dB | -80 dB | <= -30 dB |
| IIP3 2.45 GHz | **-19.6 dBm** | **-16.7 dBm** | **-21.1 dBm** | >= -10 dBm |
| tile current | 9.68 mA | 8.45 mA | **12.15** mA | <= 12 mA |
| settle (1 us ramp) | 12.1 us | 17.9 us | 13.9 us | <= 30 us |

Session 4's generator (supply-dependent) gave S21 9.4 dB and NF 5.05 / 5.503 dB at ss/125 C/1.08 V:
its current fell 10 % at the low supply; the new one holds it within 3.7 % (next section).

`zf check tile` also reports tile_w and tile_h as missing: there is no tile layout yet. The
tile-current row in this table is the short point's; the next section has every PVT point.

## Currents with the real bias chain (session 5)

`zf bench tile` now also solves the tile's DC operating point at all 45 PVT points (5 corners x
-40/27/125 C x 1.08/1.2/1.32 V) and reads each block's current through bench-only 0 V ammeters
(`zf.blocks.tile.PROBES`; the tile subckt itself is unchanged). tile.json carries `tile_idd`,
the user's `lna_idd` (supply plus both references, as the LNA bench counts it) and `buf_idd` at
every point, so `zf check tile` holds the LNA and the buffer to their own rows **as the tile biases
them**. Until now the LNA's current row was only benched with ideal reference currents, and the
tile's only at its three short points. Those three points miss the high-current corner.

![currents](img/tile_currents.png)

| block | smallest | largest | row | points over |
|---|---|---|---|---|
| tile | 6.26 mA (ss -40 C 1.08 V) | 15.58 mA (ff 125 C 1.32 V) | <= 12 mA | 10 of 45 |
| LNA | 4.08 mA (ss -40 C 1.08 V) | 10.98 mA (ff 125 C 1.32 V) | <= 8 mA (user's row) | 11 of 45 |
| buffer | 2.10 mA (ss -40 C 1.08 V) | 4.45 mA (ff 125 C 1.32 V) | <= 3.5 mA | 10 of 45 |

With session 4's generator: tile 5.43-16.53 mA, LNA 3.52-11.64 mA, buffer 1.84-4.73 mA (same counts
over, give or take two). At typical the distribution hands the LNA 6.58 mA (its own bench: 6.54 mA) and the buffer 3.00 mA.
The test checks that agreement. The spread comes from the constant-gm generator (`zf.blocks.bias`); below, what session 4's
generator did, and what session 5 changed.
The distribution mirrors and the LNA's own mirror keep their ratios: I(lna1)/I(gen) = 3.18-3.19 and
I(M1)/I(lna1) = 52.7-53.0 from 1.08 to 1.32 V. The generator's own current (measured at tt unless
noted) splits into:

- **Supply: +-10 % for +-10 % VDD in session 4's generator** (20.5 / 22.8 / 24.9 uA at 27 C). MNB
  (L = 0.13 um, to match M1's current density) had its drain on vgp = VDD - VSG, and its
  drain-induced barrier lowering set the loop's current. A true NMOS cascode needs its gate near
  1.05 V, which 1.08 V does not leave. Measured: PMOS mirror at L = 4 um alone +-8.5 %; a
  self-cascoded MNB (MNT, 5.4/0.3 um per copy on MNB's gate, no extra headroom) -3.8 / +3.2 %.
  **Session 5 adopts** MNT with the PMOS mirror at 40/2 um (fingers <= 10 um, as the kit model
  needs). The worst line sensitivity is -3.7 % (ss, -40 C, 1.08 V), for the generator's current
  and for M1's (`zf bench bias`, "supply"; a test holds it under 5 % and shows the old generator
  above 8 %). With MNB's drain fixed, the loop's gm rose with temperature, so RS is now rppd
  20.9 um + rsil 30 um (tc1 +3100 ppm/K) in place of the rhigh trim: gm(M1) within +1.4 % over
  -40..125 C at every corner (was -3.2 / +3.4 %), 22.9 uA at typical as before.
- **Temperature: +25 % from 27 to 125 C** (22.9 -> 27.5 uA at tt, new generator). This is the
  constant-gm principle itself: holding gm while the mobility falls takes more current.
- **Process: -21 / +24 %** (18.1 / 28.5 uA at ss / ff, 27 C). The short-channel loop does not
  hold gm over process: gm(M1) at 27 C spans 38.6-53.8 mS over the corners.

For comparison, the bias bench with an *ideal* 72.6 uA reference into the same LNA bias path:
M1's gm moves +5 % at -40 C and -10 to -11 % at 125 C at every corner, M1 stays at 3.7-4.2 mA,
and gm at 27 C spans only 45.2-46.7 mS over the corners.

What this means for the user's rows: the LNA's current row (<= 8 mA at every PVT point), its gm
row (+-10 % over temperature) and its NF rows (0.19 dB margin at ss/125 C/1.08 V, where M1 runs at
about 3.1 mA) cannot all hold with a strictly constant-gm bias. The +25 % hot rise and the process
spread would force the typical LNA current down to about 5 mA, and the hot slow corner would lose
the current its NF needs. The ideal-reference LNA bench is the best case, and it already leaves only
0.15 mA at ff/125 C/1.32 V (7.85 mA). The LNA's own mirrors (M1's drain at VDD - VGS(M2)) carry
that supply and temperature dependence. A reference that uses the gm budget (a current rising
~5 % per 100 K: gm about +3 / -7 % by the figures above, the process spread of a fixed reference,
no supply dependence) comes closest. It still needs the LNA re-centred a few percent lower, or
M2/M4's gates on a supply-independent bias, as docs/lna.md proposes. That is a different bias
concept from the brief's "constant-gm bias", and it interacts with the chain decisions below, so
it is put to the user with them.

## What fails, and why

- **The LNA is now designed for the 50 ohm load of its bench, and the buffer is not one.** Session 3
  tuned the LNA with its layout's wiring capacitance (docs/lna.md); its output network (Ld2, Cout)
  is an L-match into 50 ohm. The buffer's input is a transistor gate behind a 110 kohm bias resistor,
  so in the tile the LNA's output resonance moves up: the chain gains 9 dB in the upper band over
  the LNA's own S21 and loses 3 dB in the lower band. At the hot slow corner the lower band then
  falls to 9.4 dB and its NF rises to 5.05 dB. Tried in session 3: a 50 ohm input for the buffer
  (rsil from the gate to a decoupled copy of its bias). The LNA then sees its load, and the chain is
  the LNA's S21 plus the buffer's gm x (Rt || 50 ohm): at 3 mA that is -4 dB, so the chain read
  11.6 / 6.8 dB at typical (rows 12 / 8 dB), the chain IIP3 -13.6 / -11.5 / -14.2 dBm, S22
  -17.8 dB. A terminated buffer needs about twice its current for unity gain; the 3.5 mA buffer row
  and the 12 mA tile row do not allow it. Reverted: the buffer is as in session 2.
- **The bias chain moves the currents far more than the LNA's bench does** (section above): the
  LNA takes 4.1-11.0 mA and the tile 6.3-15.6 mA over PVT; at ss/125 C/1.08 V M1 gets 3.19 mA.
- **Chain NF and S21 rows leave the buffer no budget.** They equal the LNA's rows, and the LNA has
  0.19 / 0.20 dB of NF margin and 1.3 / 1.0 dB of gain margin at ss/125 C/1.08 V (13.3 / 9.0 dB of
  gain). A buffer whose input is the 50 ohm load the LNA is tuned for adds at least the noise of
  that termination: (F_buf - 1) / G_LNA with NF_buf >= 3 dB (about 6 dB for a resistive
  termination plus its transistor) is +0.2 to 0.4 dB at 2.45 GHz and +0.45 to 0.9 dB at 5.3 GHz
  there, and it costs the gain above. Only a high-impedance buffer input, where the LNA's second
  stage works into the buffer's gate with voltage gain, makes the buffer's noise negligible, and
  then the LNA's output network has to be tuned for that gate, not for 50 ohm.
- **Chain IIP3, every point: the row cannot be met with any buffer.** The LNA's own IIP3, into
  50 ohm, is -9.63 dBm at its worst point (row >= -10 dBm: 0.37 dB of margin). A buffer after it
  can only lower the cascade's IIP3 (1/IIP3 = 1/IIP3_LNA + G_LNA/IIP3_buffer), and with the chain's
  gain >= 12 dB the buffer would need an input IIP3 above +15 dBm to cost less than 0.2 dB: a
  class-A stage at 3 mA reaches about +4 dBm. The chain row (ours, added with issue 5) therefore
  contradicts the LNA's own row plus the 12 mA tile budget. This is the user's call: a chain IIP3
  row set from the cascade (for example the LNA's row less 3 dB), or more buffer current (the tile
  budget), or a tighter LNA IIP3. The limit is not moved.

## Decisions the tile waits for (issue 5 is blocked on them)

1. **Where the user's LNA rows hold.** (a) The LNA alone between 50 ohm ports, as now (450/450
   rows). Then the chain rows, set equal to the LNA's at issue 5, need a stated budget for the
   buffer (for example chain NF = LNA row + 0.5 dB, chain S21 = LNA row - 3 dB). Those are limit
   revisions after milestone 1, and only the user can grant them. Or (b) at the tile's pins, RFIN
   to RFOUT: the LNA's output network is re-tuned into the buffer's gate, and the LNA's 50 ohm
   bench becomes characterisation only. (b) moves the LNA's spirals and caps, so its layout and
   sign-off run again.
   What (b) gives, measured in session 5 (a scratch run, not committed as the design). Only the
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

   (Settle times in this table predate the bandgap's start-up hysteresis, which came later in
   session 5 and moved them to 12.1 / 17.9 / 13.9 us at the short points; the RF rows do not depend on it.)

   Small moves of the same network at ss/125 C/1.08 V trade the two bands' NF against each other.
   Ld2 din 190 um with Cout 32 um gives 4.491 / 5.493 dB, inside both rows by under 0.01 dB: that is
   the edge, not a margin. Margin needs the re-tune below.

   With ideal references in place of the bias chain, the same network gives a worst-case chain NF
   of 3.75 / 4.54 dB over the three points. The buffer's noise no longer counts, because stage 2
   now has voltage gain into the gate. With session 4's supply-dependent generator the ss/125 C
   NF read 4.64 / 5.60 dB. The 0.04 dB still missing at 2.45 GHz is the constant-gm bias's lower
   current at the hot slow corner (decision 3). A tile-level re-tune of the LNA with the bias
   chain in its bench is the work (b) asks for, and it is within reach.

2. **Chain IIP3 >= -10 dBm at RFOUT.** The cascade bound rules it out with any buffer after this
   LNA: the LNA alone is -9.1 dBm at typical and -9.6 dBm at its worst point. It needs a budget
   (for example LNA row - 3 dB), more buffer current than the 3.5 mA buffer row and 12 mA tile row
   allow, or a more linear (lower-gain) LNA, which costs NF margin.
3. **Bias concept.** A strictly constant-gm bias (the brief's words) against the user's 8 mA LNA
   current row: +25 % current hot and +-22 % over process (section above). Or a reference that
   uses the +-10 % gm budget to hold the current.

Planted faults (patches the tests apply to copies of the tree, tests/faults; `zf bench tile` at the
typical point): the bandgap's start-up removed -> VREF never leaves zero, tile_settle fails (the LNA's
bias comes from the constant-gm generator, which has its own start-up, so gain survives); the LNA's
bias chain opened -> no gain, chain_s21 and NF fail.
