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
| tt 27 C 1.2 V | 14.0 / 9.5 us | 0.599 V | 3.72 mA | < 1 uV |
| ss 125 C 1.08 V | 19.2 / 9.6 us | 0.602 V | 3.06 mA | < 1 uV |
| ff -40 C 1.32 V | 13.8 / 9.3 us | 0.597 V | 4.78 mA | < 1 uV |

The small-signal deck takes a .nodeset of every bias node (VREF, the
constant-gm gate line, the three distribution outputs, the LNA's gates,
drains and source, the buffer's drain and the bandgap's inner nodes) at the
transient's final value; its operating point agrees with the transient to
under a microvolt (row tile_op_match <= 5 mV), and the 1 us and 100 us ramps
reach the same state.

## Chain RFIN -> RFOUT at that operating point (session 4: the LNA tuned with its routes' R and L)

![chain](img/tile_sparams.png)

| figure | tt 27 C 1.2 V | ss 125 C 1.08 V | ff -40 C 1.32 V | limit |
|---|---|---|---|---|
| S21 at 2.45 / 5.3 GHz | 13.8 / 20.7 dB | **9.4** / 17.0 dB | 17.1 / 23.2 dB | >= 12 / 8 dB |
| NF 2.45 / 5.3 GHz (290 K) | 3.07 / 3.86 dB | **5.05 / 5.503** dB | 1.98 / 2.85 dB | <= 4.5 / 5.5 dB |
| S11 worst in band | -12.9 dB | -14.0 dB | -10.1 dB | <= -10 dB |
| S22 worst in band | -12.2 dB | -14.5 dB | **-8.9** dB | <= -10 dB |
| S12 | -77 dB | -74 dB | -80 dB | <= -30 dB |
| IIP3 2.45 GHz (IM3 slope) | **-19.6 dBm** (2.99) | **-16.8 dBm** (2.99) | **-21.1 dBm** (2.99) | >= -10 dBm |
| tile current | 9.71 mA | 8.10 mA | **12.22 mA** | <= 12 mA |
| settle (1 us ramp) | 14.0 us | 19.2 us | 13.8 us | <= 30 us |

`zf check tile` also reports tile_w and tile_h as missing: there is no tile layout yet.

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
- **The bias chain gives M1 less current hot and more cold than the LNA's bench does** (3.06 mA at
  ss/125 C/1.08 V and 4.78 mA at ff/-40 C/1.32 V, against 3.69 mA at typical with the ideal reference): the
  constant-gm generator holds M1's gm over temperature, the LNA's own row is benched with a
  constant current as issue 3 asks. The tile current at ff/-40 C/1.32 V is 12.22 mA (row 12 mA).
- **Chain IIP3, every point: the row cannot be met with any buffer.** The LNA's own IIP3, into
  50 ohm, is -9.63 dBm at its worst point (row >= -10 dBm: 0.37 dB of margin). A buffer after it
  can only lower the cascade's IIP3 (1/IIP3 = 1/IIP3_LNA + G_LNA/IIP3_buffer), and with the chain's
  gain >= 12 dB the buffer would need an input IIP3 above +15 dBm to cost less than 0.2 dB: a
  class-A stage at 3 mA reaches about +4 dBm. The chain row (ours, added with issue 5) therefore
  contradicts the LNA's own row plus the 12 mA tile budget. This is the user's call: a chain IIP3
  row set from the cascade (for example the LNA's row less 3 dB), or more buffer current (the tile
  budget), or a tighter LNA IIP3. The limit is not moved.

Planted faults (`zf fault tile NAME`, run by the tests): the bandgap's start-up
removed -> VREF never leaves zero, tile_settle fails (the LNA's bias comes from
the constant-gm generator, which has its own start-up, so gain survives); the
LNA's bias chain opened -> no gain, chain_s21 and NF fail.
