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
| tt 27 C 1.2 V | 13.8 / 9.4 us | 0.599 V | 4.0 mA | < 1 uV |
| ss 125 C 1.08 V | 18.4 / 9.4 us | 0.602 V | 3.5 mA | < 1 uV |

The small-signal deck takes a .nodeset of every bias node (VREF, the
constant-gm gate line, the three distribution outputs, the LNA's gates,
drains and source, the buffer's drain and the bandgap's inner nodes) at the
transient's final value; its operating point agrees with the transient to
under a microvolt (row tile_op_match <= 5 mV), and the 1 us and 100 us ramps
reach the same state.

## Chain RFIN -> RFOUT at that operating point

![chain](img/tile_sparams.png)

| figure | tt 27 C 1.2 V | ss 125 C 1.08 V | limit |
|---|---|---|---|
| S21 2.45 / 5.3 GHz | 24.8 / 11.8 dB | 21.1 / 9.6 dB | >= 12 / 8 dB |
| NF 2.45 / 5.3 GHz (290 K) | 2.69 / 3.89 dB | 3.83 / 5.30 dB | <= 4.5 / 5.5 dB |
| S11 worst in band | -13.0 / -11.7 dB | -12.4 / -10.8 dB | <= -10 dB |
| S22 worst in band | -18.2 / -18.3 dB | -13.0 / -14.7 dB | <= -10 dB |
| S12 | -76 dB | -73 dB | <= -30 dB |
| IIP3 2.45 GHz | **-17.7 dBm** | **-14.8 dBm** | >= -10 dBm: FAILS |
| tile current | 10.6 mA | 9.0 mA | <= 12 mA |

## What fails, and why

The chain IIP3 is the buffer's: the LNA gives 20-25 dB of voltage gain into the
buffer's high-impedance gate, so at the chain's -10 dBm input the buffer's
common-source device swings far beyond its overdrive. Terminating the buffer's
gate in about 50 ohm (an rppd to a decoupled bias node) was tried: IIP3 rose
only 2 dB and S21 at 5.3 GHz fell to 6.4 dB at ss/125 C, below its row. The
fix belongs in the chain plan: less LNA gain in the lower band ahead of the
buffer (the 2.45 GHz gain is 12 dB above its row) and a degenerated,
higher-current output stage. Open work on issue 5; the limit is not moved.

Planted faults (`zf fault tile NAME`, run by the tests): the bandgap's start-up
removed -> VREF never leaves zero, tile_settle fails (the LNA's bias comes from
the constant-gm generator, which has its own start-up, so gain survives); the
LNA's bias chain opened -> no gain, chain_s21 and NF fail.
