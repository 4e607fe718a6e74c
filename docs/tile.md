# The tile at schematic level (issue 5) - state and figures

`zf bench tile --short` on the default profile (chips/sensor_hub.yaml): LNA +
50 ohm buffer + Banba bandgap + constant-gm bias + bias distribution, every
block generated from the profile, no ideal element inside the tile (the bench
holds only VDD's ramp source and the 50 ohm ports).

## Power-up

VDD ramps from 0 (1 us and 100 us), every capacitor starting at 0 V (`uic`).
Settle time = from VDD at 90 % until VREF and M1's drain current (the current in
the source spiral) both stay within 1 % of their final values; a reference
that settles in the zero state counts as never settled.

![power-up](img/tile_powerup.png)

| point | settle (1 us / 100 us ramp) | VREF | M1 current | op point vs transient |
|---|---|---|---|---|
| tt 27 C 1.2 V | 14.0 / 9.4 us | 0.599 V | 3.53 mA | < 1 uV |
| ss 125 C 1.08 V | 19.2 / 9.5 us | 0.602 V | 2.93 mA | < 1 uV |
| ff -40 C 1.32 V | 13.7 / 9.3 us | 0.597 V | 4.51 mA | < 1 uV |

This bench found the bandgap's start-up oscillation at ff/-40 C/1.32 V with the 1 us ramp
(docs/vref.md, session 2 correction); the previous test checked only tt and ss. The kick was
resized, both benches now cap the time step at 10 ns, and all three points settle.

The small-signal deck takes a .nodeset of every bias node (VREF, the
constant-gm gate line, the three distribution outputs, the LNA's gates,
drains and source, the buffer's drain and the bandgap's inner nodes) at the
transient's final value; its operating point agrees with the transient to
under a microvolt (row tile_op_match <= 5 mV), and the 1 us and 100 us ramps
reach the same state.

## Chain RFIN -> RFOUT at that operating point

![chain](img/tile_sparams.png)

| figure | tt 27 C 1.2 V | ss 125 C 1.08 V | ff -40 C 1.32 V | limit |
|---|---|---|---|---|
| S21 worst in band 2.45 / 5.3 GHz | 22.8 / 10.8 dB | 19.0 / 8.5 dB | 25.1 / 12.3 dB | >= 12 / 8 dB |
| NF 2.45 / 5.3 GHz (290 K) | 2.8 / 4.1 dB | 4.1 / **5.64** dB | 2.0 / 3.2 dB | <= 4.5 / 5.5 dB |
| S11 worst in band | -13.3 / -11.5 dB | -12.9 / -10.7 dB | -12.2 / -10.9 dB | <= -10 dB |
| S22 worst in band | -18.3 / -18.2 dB | -13.0 / -14.7 dB | -13.4 / -12.7 dB | <= -10 dB |
| S12 | -76 dB | -72 dB | -80 dB | <= -30 dB |
| IIP3 2.45 GHz (IM3 slope) | **-17.9 dBm** (2.95) | **-13.4 dBm** (2.99) | **-20.8 dBm** (2.96) | >= -10 dBm |
| tile current | 9.7 mA | 8.2 mA | 11.94 mA | <= 12 mA |

Figures from `zf bench tile --short` in session 2, after the two-tone bench was corrected
(docs/lna.md) and the LNA's references were cut to 0.44/0.36 of its 8 mA.

## What fails, and why

- **Chain IIP3, every point.** The buffer sets it: the LNA gives 20-25 dB of voltage gain
  into the buffer's high-impedance gate. Hand estimate for a resistively back-terminated
  class-A stage at 3 mA: output P1dB ~ (3 mA x 25 ohm)^2 / (2 x 50 ohm) = -12.5 dBm into the
  load, OIP3 ~ +10 dB above that, ~ -2.5 dBm; with the chain's 19-25 dB of gain that puts the
  chain IIP3 near -22..-16 dBm, as measured. Meeting -10 dBm with the chain S21 row (>= 12 dB)
  needs an output stage with OIP3 >= +2 dBm, which with a 50 ohm back-termination takes
  roughly 3x the buffer current, beyond the 12 mA tile row at ff/-40 C (11.94 mA already).
  Terminating the buffer's gate in ~50 ohm (tried in session 1) bought 2 dB and cost 3 dB of
  gain at 5.3 GHz. The rows contradict each other at this current; which one gives is the
  user's call (more tile current, a lower chain gain, or a chain IIP3 row set from the
  cascade). The limit is not moved.
- **Chain NF at 5.3 GHz, ss/125 C/1.08 V: 5.64 dB (row 5.5).** Came with the cut of the LNA's
  references that brought the LNA's own current row (8 mA, the user's) inside at ff/125 C/1.32 V.

Planted faults (`zf fault tile NAME`, run by the tests): the bandgap's start-up
removed -> VREF never leaves zero, tile_settle fails (the LNA's bias comes from
the constant-gm generator, which has its own start-up, so gain survives); the
LNA's bias chain opened -> no gain, chain_s21 and NF fail.
