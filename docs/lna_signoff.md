# LNA layout and sign-off (issue 6)

Everything below comes from `zf gds lna` and `zf signoff lna` on the default profile
(`chips/sensor_hub.yaml`) with the committed tuned design (`design_sensor_hub.yaml`, docs/lna.md).
Machine-readable: `build/results/lna_signoff.json`, `build/lna/signoff.json`,
`build/results/lna_post.json`, `build/results/lna_post_compare.json`, `build/lna/wiring_c.json`.

![LNA layout](img/lna_layout.png)

## Result

| check | result |
|---|---|
| DRC (kit deck, full, `--no_density` only) | **0 violations** (read from the lyrdb), 25-40 s |
| LVS (kit deck, deep) | **match**, incl. device sizes (M1 `w=20u ng=8 m=14 rfmode=1`, M3/M4 cascode rows, the five inductors' w/s/d/turns), no property errors, no black box, non-empty extraction |
| our rules | GR.1 (296 gate fingers of M1/M2/M3/M4 inside closed p+ rings >= 1 um), GR.2 (rings on vss, contacted), SP.1/SP.2 (spiral keep-out) **pass** |
| extraction | **Magic C** (see below); every spiral port net reaches a kit device, all pins present |
| post-layout re-bench | `zf check lna --post` **passes** at tt, ss/125 C/1.08 V, ff/-40 C/1.32 V (30 rows) |
| block | **966 x 702 um = 0.678 mm2**: the tile's width and its height less a 180 um strip for reference, bias and buffer (`layout.MAX_W_UM`, `MAX_H_UM`) |
| planted layout faults | 6 of 6 caught (`zf fault lna --layout`) |

## Layout (src/zf/blocks/lna/layout.py)

Generated from `LnaDesign`: the five spirals (`zf.layout.spiral.draw` at each geometry; Ls turned
+90 degrees, Ld2 mirrored and turned so both leads face the devices), M1/M2 and M3/M4 as m copies of
`rfnmos` PCells strapped into stacked rows in one p+ ring per stage (the cascode's source bus is the
lower row's drain bus), the bias mirrors as strapped `nmos` cells in their own ring, every cmim,
rppd and rhigh. The LVS netlist (`lvs_netlist.py`) is generated from the same object.

Session 3 changes:
- The tuned design is drawable: the tuner's din bounds come from `zf.layout.spiral.fits`, and the
  solver (`zf.hand.spiral.solve(..., drawable=fits)`) only picks drawable families. Session 2's
  tuned Lg (n=5, din 58 um) and Lp (n=4, din 82 um) could not be drawn.
- Stage 2 is a cascode: an M4 row above the M3 row; M4's gate bus leaves right on Metal2 under the
  d3 vertical and crosses to the vdd spine on TopMetal2.
- Floorplan compacted to the tile width: Cdec (56 x 95 um, under the MIM.g area limit) and Cout in
  one column right of stage 2 with the rfout drop beside it; the column stays right of the g1 drop
  from Lp; the spine is placed right of Cc and Rd1 (from early estimates of their positions, checked
  by an assertion when they are placed); the g3 exit stack is 2 um wide so it clears the Metal4 bias
  lines and Rb2's drop (which runs 3 um left of the g3 vertical).
- Current rule (conservative figures we chose, not read from the kit): Metal1-5 1 mA/um, TopMetal1
  4 mA/um, TopMetal2 6 mA/um, x1.5 on the DC current.
- Ground: one vss bus on TopMetal2 along the bottom edge (the vss pin). The three p+ rings sit on
  it through Metal1-TopMetal2 stacks; the Ls return lands on the bus at the stage-1 ring's
  bottom-left stack (one ground point for M1's degeneration loop and its ring); stage 2's source bus
  drops straight onto the bus; the decoupling caps put their vss plates on the bus.

## Extraction

Magic with the kit's magicrc on a copy without the spirals (each spiral comes back as our model at
its drawn geometry). **C only**: Magic R+C (extresist) runs, but its resistor network puts every
finger's terminals on separate nodes, so the extracted fingers can no longer be merged back into the
schematic's `rfmode=1` instance form, which carries the kit's gate-resistance model (KIT_NOTES: 1.6
vs 3.7 dB NF). **Not in the post-layout netlist: route resistance and route inductance.** The RF
routes are 200-600 um of 8 um top metal: about 0.2-0.6 nH and under 1 ohm each. On g1 that is in
series with Lp (2 nH), on d1 with Ld1 (2.1 nH, a 10-25 % shift of its resonance), on s1 short
(Ls sits beside the stage-1 ring). This is the largest gap between these figures and silicon; an EM
or a PEX-with-L run of the RF routes is the next sign-off step.

**The extracted capacitance is large (1284 fF over the nets) and it is designed for.** `zf signoff
lna` writes the extracted capacitors on schematic nets to build/lna/wiring_c.json; `zf tune lna
--wiring` tunes against them and the design file carries them, so every bench simulates the block
with its own layout's wiring (netlist.bench_block). Largest: g1 106 fF to ground + 25 fF to s1
(route 54 fF, M1's 14 gate rings 45 fF), d1 96 + 36 (vdd) + 49 (dm1), g3 143, d3 126, s1-dm1 87
(M1's finger-to-finger coupling), na 55, rfin 67 (Cin's bottom plate), vdd 175 fF.

## Pre- vs post-layout (`zf signoff lna`)

sch = the bare schematic (no wiring), pre = the schematic with its layout's wiring estimate (what
`zf bench lna` runs), post = the extracted netlist.

| point | S21 b1 sch/pre/post | S21 b2 sch/pre/post | NF b1 sch/pre/post | NF b2 sch/pre/post | S11 b1 sch/pre/post | S11 b2 sch/pre/post | S12 pre/post | IIP3 b1 pre/post | I mA pre/post |
|---|---|---|---|---|---|---|---|---|---|
| tt_27C_1p2V | 14.0 / 15.8 / 15.8 dB | 21.3 / 10.9 / 10.9 dB | 3.10 / 2.87 / 2.88 dB | 2.97 / 3.83 / 3.85 dB | -8.0 / -12.4 / -12.4 dB | -13.6 / -12.6 / -12.7 dB | -60.8 / -60.8 dB | -9.2 / -9.2 dBm | 6.55 / 6.55 |
| ss_125C_1p08V | 11.1 / 12.6 / 12.7 dB | 18.7 / 8.3 / 8.3 dB | 4.66 / 4.43 / 4.44 dB | 4.04 / 5.27 / 5.31 dB | -8.0 / -14.1 / -14.1 dB | -16.8 / -13.0 / -13.0 dB | -59.8 / -59.8 dB | -7.0 / -7.0 dBm | 5.98 / 5.98 |
| ff_m40C_1p32V | 15.5 / 17.6 / 17.6 dB | 22.7 / 12.5 / 12.4 dB | 2.18 / 1.99 / 1.99 dB | 2.33 / 2.97 / 2.98 dB | -7.9 / -11.4 / -11.4 dB | -10.5 / -10.6 / -10.6 dB | -62.1 / -62.1 dB | -9.6 / -9.6 dBm | 7.17 / 7.17 |

`zf check lna --post`: **passes**. Pre and post agree within 0.1 dB: the extraction is the wiring
estimate's source, and the remaining differences (device forms as extracted, the capacitors Magic
puts on nodes that map to no schematic net) are small. The bare-schematic column shows why the
estimate has to be in the bench: without it the upper band's gain reads 10 dB high and the lower
band's match 4 dB wrong.

## Planted layout faults (`zf fault lna --layout --list`)

| fault | check | caught by |
|---|---|---|
| spiral_turn_short (Lg, TopMetal2 bar across two turns) | LVS | inductor LG: nr_r 2 vs 3, d 187.9 vs 155.9 um |
| guard_ring_removed (the stage rings) | rules | GR.1: 296 of 296 gate fingers outside a ring |
| net_short (vdd and d1 TopMetal2 tracks bridged) | LVS | nets and devices (Cc, Rd1, M2, Ld1) no longer match |
| net_open (longest g1 route shape cut) | LVS | Cp/Lp/M1 gate terminals connect differently |
| device_missized (M1 w 20 -> 18 um, layout only) | LVS | property mismatch W=(252, 280) |
| spacing_cut (TopMetal2 shapes moved to 1 um) | DRC | TM2.b |

## Second profile

`tests/cases/profiles/other_bands.yaml` (2.0 / 4.5 GHz): no tuned design is committed for it; its
hand start now picks only drawable spirals (Lg n=5 w=12, Lp n=4 w=14, Ld n=3 w=16) and the layout
regenerates at 944 x 639 um and passes DRC and LVS as drawn, no size touched
(`tests/test_lna_layout.py`). Its electrical figures are those of an untuned hand start: a chip that
adopts it runs `zf tune lna --chip` and two tune/extract rounds as for the default profile.
