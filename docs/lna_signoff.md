# LNA layout and sign-off (issue 6)

Everything below comes from `zf gds lna` and `zf signoff lna` on the default profile
(`chips/sensor_hub.yaml`), with the LNA design object as it stood when this was written:
`design.for_profile()` returned the **hand starting design** (no tuned `design_sensor_hub.yaml`
was committed yet). Machine-readable: `build/results/lna_signoff.json`, `build/lna/signoff.json`,
`build/results/lna_post.json`, `build/results/lna_post_compare.json`.

![LNA layout](img/lna_layout.png)

## Result

| check | result |
|---|---|
| DRC (kit deck, full, `--no_density` only) | **0 violations** (read from the lyrdb), ~30 s |
| LVS (kit deck, deep) | **match**, incl. device sizes (M1 `w=20u ng=8 m=16 rfmode=1`, the five inductors' w/s/d/turns), no property errors, no black box, non-empty extraction |
| our rules | GR.1 (256 gate fingers of M1/M2/M3 inside closed p+ rings >= 1 um), GR.2 (rings on vss, contacted), SP.1/SP.2 (spiral keep-out) **pass** |
| extraction | **Magic C** (see below); every spiral port net reaches a kit device, all pins present |
| block | **1000 x 643 um = 0.643 mm2** (target about 1000 x 650 um) |
| planted layout faults | 6 of 6 caught (`zf fault lna --layout`) |

## Layout (src/zf/blocks/lna/layout.py)

Generated from `LnaDesign`: the five spirals (`zf.layout.spiral.draw` at each geometry; Ls turned
+90 degrees, Ld2 mirrored and turned so both leads face the devices), M1/M2/M3 as m copies of
`rfnmos` PCells strapped into rows, the bias mirrors as strapped `nmos` cells, every cmim, rppd and
rhigh. The LVS netlist (`lvs_netlist.py`, `build/lna/lna_lvs.cir`) is generated from the same
object; nothing is retyped.

- Floorplan: Lg, Lp, Ld1 in the top row (leads down), Ls bottom-left and Ld2 bottom-right; devices
  in the area between, at >= 44 um from every IND marker (rule SP.2 asks 40), markers >= 34 um apart
  (SP.1 asks 30). Only TopMetal routes cross the keep-out band.
- Routing: TopMetal2 horizontal / TopMetal1 vertical with TopVia2 arrays at the corners, so nets
  cross only on different layers; bias nets on Metal3/Metal4 underneath.
- Current rule (conservative figures we chose, not read from the kit: the process-spec PDF has no
  text layer here): Metal1-5 1 mA/um, TopMetal1 4 mA/um, TopMetal2 6 mA/um, x1.5 on the DC current.
  M1 6.0 mA -> stage-1 source/drain buses 9.5 um Metal3; the dm1 bus between M1 and M2 carries one
  copy's current because the 8 M2 copies are spread over the 16 M1 copies; M3 1.2 mA -> 2 um;
  vdd/vss 8 um top metal (8 mA).
- Ground: one vss bus on TopMetal2 along the bottom edge (the vss pin). The three p+ rings
  (stage 1, stage 2, bias) sit on it through Metal1-TopMetal2 stacks. The Ls return (its LA lead,
  TopMetal1) lands on the bus at the same stack as the stage-1 ring's bottom-left strap: M1's
  degeneration loop and its substrate ring share one ground point. Stage 2's source bus drops
  straight onto the bus; the decoupling caps' vss plates land on it beside the stage they serve.
- Substrate ties: every rfnmos copy carries its own tie ring (joined by a Metal1 strip); the bias
  nmos cells sit in their own ptap ring (LU.b: tie within 20 um).

## Extraction

Magic with the kit's magicrc on a copy without the spirals (each spiral comes back as our model at
its drawn geometry). **C only**: Magic R+C (extresist) runs on this layout, but the resistor network
puts every finger's terminals on separate nodes, so the 256 extracted fingers can no longer be
merged back into the schematic's `rfmode=1` instance form, which carries the kit's gate-resistance
model (KIT_NOTES: 1.6 vs 3.7 dB NF); a post-layout netlist without it would be optimistic. Route R
is therefore not in the post-layout netlist. Nets touched only by parasitic C (Magic marks them
FLOATING, e.g. rhigh bodies) are dropped: they made the DC operating point singular.
The post-layout netlist without its parasitic capacitors reproduces the schematic figures to 0.02 dB
(checked): devices, instance forms and spiral orientation are right; the differences below are the
parasitics.

## Pre- vs post-layout (schematic / extracted), `zf signoff lna`

| point | S21 b1 | S21 b2 | NF b1 | NF b2 | S11 b1 | S11 b2 | S12 | IIP3 b1 | I (mA) |
|---|---|---|---|---|---|---|---|---|---|
| tt 27 C 1.2 V | 10.5 / 9.1 dB | 16.3 / 4.9 dB | 2.90 / 3.28 dB | 4.60 / 8.00 dB | -5.8 / -3.2 dB | -4.4 / -2.1 dB | -49.0 / -50.6 dB | -14.7 / -11.3 dBm | 7.56 / 7.56 |
| ss 125 C 1.08 V | 8.1 / 6.6 dB | 14.3 / 2.9 dB | 3.99 / 4.60 dB | 5.91 / 9.86 dB | -5.6 / -3.1 dB | -3.4 / -1.8 dB | -48.2 / -50.0 dB | -12.7 / -8.8 dBm | 7.01 / 7.01 |
| ff -40 C 1.32 V | 11.8 / 10.6 dB | 17.3 / 6.0 dB | 2.21 / 2.48 dB | 3.75 / 6.69 dB | -6.0 / -3.4 dB | -6.7 / -2.7 dB | -50.2 / -51.1 dB | -15.5 / -12.2 dBm | 8.11 / 8.11 |

`zf check lna --post`: **fails** (11 of 30 rows pass). The schematic itself (the untuned hand start)
already misses S11 and S21 in band 1; the layout parasitics then detune both band-2 tanks.
Extracted net capacitance (wiring + MIM bottom plates): vdd 220 fF, dm1 211, d1 188, s1 174, g1 165,
g3 149, d3 133, na 68 fF. Taking one net's parasitic C out at a time (tt): g1 alone moves
S21 b2 4.9 -> 7.0 dB and S11 b1 -3.2 -> -6.0 dB; d1 4.9 -> 8.8 dB; na NF b2 8.0 -> 5.8 dB; g3 -> 8.4 dB.
The design has to be retuned with these parasitics (the tuner can take the extracted netlist, or
its per-net C), and the floorplan can shorten g1/d1 (stage 1 nearer Lp's and Ld1's leads).

## Planted layout faults (`zf fault lna --layout --list`)

| fault | check | caught by |
|---|---|---|
| spiral_turn_short (Lg, TopMetal2 bar across two turns) | LVS | inductor LG: nr_r 3 vs 4, d 204 vs 172 um |
| guard_ring_removed (stage-1 and stage-2 rings) | rules | GR.1: 256 of 256 gate fingers outside a ring |
| net_short (vdd and d1 TopMetal2 tracks bridged) | LVS | nets and devices no longer match |
| net_open (longest g1 route shape cut) | LVS | Cp/Lp/M1 gate terminals connect differently |
| device_missized (M1 w 20 -> 18 um, layout only) | LVS | property mismatch W=(288, 320) |
| spacing_cut (TopMetal2 shapes moved to 1 um) | DRC | TM2.b |

## Second profile

`tests/cases/profiles/other_bands.yaml` (2.0 / 4.5 GHz): no tuned design exists, and the hand start
asks for spirals the drawer cannot lay out: Lp n=4 w=16 din 155.6 (needs >= 161.1 um) and Ld1/Ld2
n=4 w=20 din 74.4 (needs >= 197.4 um). `zf.blocks.lna.layout.check_spirals()` names them and the
smallest din that fits. With those three din raised to that value (every other size as designed) the
layout regenerates (1125 x 841 um: over the area budget) and passes DRC and LVS
(`tests/test_lna_layout.py`). Left: the design object / spiral solver must only pick geometries
with `zf.layout.spiral.fits()`, and the larger load spirals do not fit 1000 x 650 um.

## Changes outside the LNA files (small, reported)

- `zf.layout.spiral`: 45-degree half-flats snapped down on a turn's outer edge and up on its inner
  edge (the LNA's s = 2 um, the kit minimum, came out 2.5 nm short at the diagonals: 24 TM2.b); the
  staircase clearance from the flat's corner is 0.5 um (was 1.0, which refused the LNA's Lp and Ls
  by 0.6 and 1.5 um of din). The deck now extracts w 15.995 for a 16 um trace (inside its 5 %).
- `zf.signoff.extract`: MOS instance form chosen among equal-width candidates by the nets (M2 and M3
  both total 160 um and took each other's form); nets touched only by parasitic C dropped.
- `zf.cli`: `gds`/`signoff` accept `lna` (`--chip`, `--no-rebench`, `--faults`); `zf fault` gets
  `--layout` (added from `zf.blocks.lna.layout.add_fault_layout_flag`, without touching the LNA
  engineer's `add_cli`). The bench needed no hook: `sparams.sp_deck` and `twotone.tran_deck` already
  take the block text and subckt name.
