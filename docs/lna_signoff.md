# LNA layout and sign-off

Everything below comes from `zf gds lna` and `zf signoff lna` on the default profile
(`chips/sensor_hub.yaml`) with the committed tuned design (`design_sensor_hub.yaml`, docs/lna.md).
Machine-readable: `build/results/lna_signoff.json`, `build/lna/signoff.json`,
`build/results/tile_post.json`, `build/results/tile_post_compare.json`, `build/lna/wiring_c.json`.

![LNA layout](img/lna_layout.png)

## Result

| check | result |
|---|---|
| DRC (the kit's runner with `--antenna --no_density`: rule groups `main`, `sg13g2_maximal` and `antenna`; `density` only on a finished tile) | **0 violations** (read from the lyrdb; a run whose log or report lacks a group is an error), 17-40 s |
| LVS (kit deck, deep) | **match**, incl. device sizes (M1 `w=20u ng=8 m=12 rfmode=1`, M3/M4 cascode rows, the five inductors' w/s/d/turns), no property errors, no black box, non-empty extraction |
| simulated netlist vs LVS netlist | **the same circuit device by device** (30 devices: type, nets, sizes, spiral models; `zf.signoff.netmatch`, below; `zf signoff lna --no-rebench` at commit 8bbba40) |
| our rules | GR.1 (280 gate fingers of M1/M2/M3/M4 inside closed p+ rings >= 1 um), GR.2 (rings on vss, contacted), SP.1/SP.2 (spiral keep-out) **pass** |
| extraction | **Magic C + our route R/L estimate** (see below); every spiral port net reaches a kit device, all pins present |
| post-layout re-bench | in the tile, at its pins, where the LNA's rows hold (docs/tile.md): `zf check tile --post` fails only IIP3, which the schematic fails too; pre and post agree within 0.2 dB of gain and 0.02 dB of NF |
| block | **945 x 702 um = 0.663 mm2**: the tile's width and its height less a strip for reference, bias and buffer (`layout.MAX_W_UM`, `MAX_H_UM`) |
| planted layout faults | 7 of 7 caught (`tests/faults/test_layout_faults.py`, tests/faults/README.md) |

## Which rule groups of the kit's DRC the sign-off runs

`zf.signoff.drc` calls the kit's runner (`run_drc.py`, libs.tech/klayout/tech/drc) with `--antenna
--no_density --density_thr=1` and reads the merged report (`*_full.lyrdb`). That runs three of the
runner's four rule groups:

| group | deck file | rules | at block level |
|---|---|---|---|
| `main` | ihp-sg13g2.drc | every table: FEOL, BEOL, forbidden layers, pins, off-grid, angles, recommended rules | run |
| `sg13g2_maximal` | rule_decks/sg13g2_maximal.drc | the remaining rules of the full set | run |
| `antenna` | rule_decks/antenna.drc | Ant.a-Ant.i: gate area against connected poly (Ant.a), contact (Ant.c), cumulative metal (Ant.b without, Ant.e with a protection diode) and via area (Ant.d, Ant.f); diode size and wells (Ant.g-i) | run |
| `density` | rule_decks/density.drc | metal and active density, fill | not run: a block is not a finished chip; the tile is to run it |

A run counts only when the runner's log names each group it asked for, the `main` and `sg13g2_maximal`
logs close ("... completed"), and the report holds the antenna deck's first and last categories (Ant.a,
Ant.i); otherwise `zf signoff` stops with an error naming what is missing (tests/test_drc.py plants each
case). Before commit 169776f the sign-off ran `main` and `sg13g2_maximal` only, and the layout it called
clean held 96 antenna markers (below).

## Antenna rules: M1's gate net

The layout through commit 1932d87 failed the kit's rule Ant.b_TopMetal2 ("Max. ratio of cumulative
TopMetal2 area to connected Gate area (without protection diode) = 200.0") on each of M1's 96 gate
fingers (12 copies x 8). In metal, M1's gate net g1 is one piece with the Lp spiral (g1 is its inner
end) and, through Lp's outer end na, with the Lg spiral and the nin track: on the layout of commit
169776f, 61 287 um2 of TopMetal2 and 75 190 um2 of metal in all against 31.3 um2 of gate, a ratio of
about 2400 (a KLayout netlist of the GDS, every layer connected; the deck accumulates layer by layer).
Nothing on g1 was diffusion: Rb1 is poly, Cp and Cin are MIM.

The mend is a guard on g1 (`zf.blocks.lna.netlist.ANTENNA_GUARDS`): a one-finger nmos (w 1 um,
l 0.13 um) whose drain, gate and source are all g1 and whose bulk is the substrate. Its two n+
junctions (0.34 um2 each) are the diode the deck counts (any n+ or p+ active on the gate's net over
0.16 um2), which moves g1 from Ant.b (200) to Ant.e (20 000): 2400 is under it. With no voltage
across its channel it carries no DC current; it adds about 1-2 fF to g1. It sits 3 um right of the
stage-1 ring (LU.b wants n+ within 20 um of a substrate tie), joined on Metal1 to Rb1's head. It is
in the bench netlist, the LVS netlist and the layout alike (tests/test_lna_layout.py
`test_gate_nets_on_spirals_carry_an_antenna_guard`).

Why not the kit's own antenna diode (`dantenna`, n+ in the p-substrate): its ngspice model does not
finish a transient at 85 C or above. Measured here with ngspice 45: a lone `dantenna` (kit size,
0.78 x 0.78 um) charged through 100 kOhm by a 0 to 0.6 V ramp over 1 us, 61 us of `tran`: 0.04 s at
-40, 27 and 60 C, no end within 20 s at 85, 100, 110 and 125 C; the tile's power-up deck (fs 125 C
1.08 V, 1 us ramp) with it on g1 had not ended after 600 s against 4.1 s without it. Its `darea`
model runs again when any one of `tt`, `rs` or the breakdown parameters is removed from a copy. The
tile's power-up and two-tone benches are transients at 125 C, so a block holding it could not be
benched.

What it cost, from `zf bench tile` (45 points) and `zf signoff lna` at commit 169776f against the same
runs at 9166684: nominal NF 4.318 / 5.431 dB at ss 125 C 1.08 V (5.427 before), post-layout NF 4.30 /
5.46 dB there (4.30 / 5.44). The Monte Carlo figures moved more, 8.62 mA on lna_idd (8.53), 4.54 /
5.78 dB on the NF rows (4.53 / 5.77), 11.93 mA on tile_idd (11.81): one more device in the netlist
changes which random draw each device takes (`setseed` 1-30), so every sample differs; the guard's
own part in the currents is nil.

What checks it: the sign-off (above); the planted fault `antenna_guard_removed` (the guard's cell
deleted from a copy of the GDS: DRC must fail exactly Ant.b_TopMetal2 on the 96 gates); two limits on
the kit's deck in tests/test_drc.py (a gate and a Metal1 plate at 0.99 and 1.01 times Ant.b's 200
without a diode and Ant.e's 20 000 with one: only the runs past the limit are flagged); and the case
../shared/cases/c-antenna, run by `make test` as its README gives it (`run_drc.py --antenna_only` on
the layout the sign-off wrote: no violation and no marker in its report;
tests/test_lna_layout.py `test_case_c_antenna`).

## The netlist the benches simulate is the netlist LVS matched

LVS holds the layout to the LVS netlist (`lvs_netlist.text`, `M`/`C`/`R`/`L` lines in the forms the
kit's deck reads). The benches simulate another text: `netlist.block` (X instances of the kit's subckts
and our spiral models) and `netlist.bench_block` (the same plus the bench-only wiring estimate). Both
come from one `LnaDesign`, by two generators. Through commit 8409b06 nothing compared their outputs: a
generator could write a device one way for simulation alone and CI stayed green. With Cp 5 % wider and
longer in the simulated netlist only (the case ../shared/cases/c-lvs-sim-netlist), LVS still matched,
because it never reads that text, and the post-layout re-bench stayed inside its tolerances. Every
figure the benches reported then belonged to a circuit that was not the one laid out.

`zf.signoff.netmatch` now compares the two texts device by device. `block()` and `bench_block()` call
it (`netlist.same_as_lvs`) on every text they hand to a bench and stop with a one-line error naming each
difference, so no LNA, tile, tuner or Monte Carlo deck is built from a text that differs. What it
holds equal:

- the subckt's pins, in order;
- the devices, paired by instance name (XM1 / MM1, XCp / CCP, XLg / LLG); a device in one text only is
  a difference, and so is any element that is not a kit device or one of our spirals;
- each kit device: the cell, the nets in order, every parameter as a number (w, l, ng, m, rfmode; b and
  m of the passives, at the kit's defaults where a line leaves them out);
- each spiral: the nets (the model's outer end, inner end, substrate against the LVS line's LB, LA,
  substrate), and the model subckt the bench calls, line by line, against our model
  (`zf.hand.spiral.build`) of the octagon the LVS line draws (w, s, d, nr_r).

What it lets differ, and why:

- cap_cmim's plates are compared as a pair, not in order. The kit's model is a 55 mOhm resistor in
  series with a linear capacitor (no voltage coefficient) between its two pins, with nothing to the
  substrate, so both orders are the same two-terminal element in every analysis. The LVS deck holds the
  plates' order to the layout (top plate first).
- `bench_block`'s bench-only elements are taken out before the comparison: the wiring capacitors
  (`Cwire<i>`), and each route's `Rroute<j>`/`Lroute<j>` pair with the terminal it moved put back on
  its net. Only pairs of exactly that form are undone; anything else stays in and is compared.
- `noisy=0` on a spiral's resistors (the noise-split bench only).

What it does not cover: `zf bench tile --spiral-r K` scales every spiral's series R after the check.
That run is a sensitivity and gates no row. The post-layout re-bench simulates the extracted netlist,
which the LVS run itself compares with the layout.

Tests: tests/test_netmatch.py has each kind of difference one step past equal (a 5 nm grid step of a
W, L or plate, a copy, a finger, rfmode, a net, a cell, a device added or dropped, a spiral model one
unit off in its sixth digit). It also covers garbled and missing input (each a difference, never a pass)
and the same edits in the LVS text. Every deck the LNA's and the tile's benches build is checked to hold
the checked block. tests/faults/test_sim_netlist_faults.py applies the case's patch and three planted
faults (M2's gate on vdd, M4's gate on vcas, every MOS one grid step wider), each in the simulated
netlist's generator alone, to copies of the tree. `zf bench lna` refuses on each, naming the device. The
sign-off's LVS entry records the comparison (`"simulated"` in build/lna/signoff.json).

## Layout (src/zf/blocks/lna/layout.py)

Generated from `LnaDesign`: the five spirals (`zf.layout.spiral.draw` at each geometry; Ls turned
+90 degrees, Ld2 mirrored and turned so both leads face the devices), M1/M2 and M3/M4 as m copies of
`rfnmos` PCells strapped into stacked rows in one p+ ring per stage (the cascode's source bus is the
lower row's drain bus), the bias mirrors as strapped `nmos` cells in their own ring, every cmim,
rppd and rhigh. The LVS netlist (`lvs_netlist.py`) is generated from the same object, and the netlist the
benches simulate is held to it device by device (above, "The netlist the benches simulate").

The cascode gates on the bias pin vcas (pins vdd vss rfin rfout ibias ibias2 vcas; vcas on the
bottom edge on Metal3 beside ibias and ibias2):
- M2's gate bus leaves stage 1 on the left (the right side carries d1 and g1) to a Metal2-TopMetal1
  stack, and a 6 um TopMetal1 run of about 25 um goes straight up onto Ccas, which sits just above
  the stage-1 ring. From the same stack vcas runs down on Metal4 to its line along the bias row.
- M4's gate (g4) leaves stage 2 by a Metal2 riser past the last M4 copy, up through the ring's top
  side, onto Cg4 just above the ring (TopMetal1 tab); Rg4 stands left of Cg4, its foot on the vcas
  line, its head on Cg4's top plate.
- Ccas and Cg4 return to the vss bus by their own Metal5 straps (Ccas onto the Ls return's foot, the
  stage-1 ground point; Cg4 down the left side of the stage-2 ring), not through the guard rings:
  the two stages' rings carry no circuit current, so removing them changes no connection.
- The bias ring holds three groups of stacked pairs, each cascode placed on its lower device so the
  lower drain bus is the upper source bus: Mb1 under Mb1c (pin ibias), Mb2 under Mb2c (pin ibias2),
  Mbx under Mbc (both diodes, pin vcas). Each group's reference pin and its vcas gates leave on
  Metal3 drops at its right end.
- The M2 gate column that used to rise to the vdd track is gone, and the vdd track now starts at
  its leftmost user (Rd1), so it no longer crosses the g1 and na drops. Every RF route (rfin, nin,
  na, g1, s1, d1, g3, d3, rfout) is drawn as before: the same shapes, the same R and L.
- The layout refuses a design it cannot draw as the LVS netlist states it (`layout.check_devices`): a
  MOS finger off the 5 nm grid, a MIM cap above the kit's 5625 um2 (Mim_g).

Settled in earlier design rounds:
- The tuned design is drawable: the tuner's din bounds come from `zf.layout.spiral.fits`, and the
  solver (`zf.hand.spiral.solve(..., drawable=fits)`) only picks drawable families. An earlier
  tune's Lg (n=5, din 58 um) and Lp (n=4, din 82 um) could not be drawn.
- Stage 2 is a cascode: an M4 row above the M3 row (its gate now on g4, above).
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

The sign-off asks Magic C and gets it or stops: Magic missing, failing or crashing is an error
naming its run folder and log, never a switch to another method. `lna_signoff.json` names the
method asked and the one that ran (`extraction_asked`, `extraction_method`, the latter with the
route R/L estimate added), and `extraction_pass` holds only when the extraction ran as asked, every
block port is in the extracted netlist and every spiral port net reaches a device.

Magic with the kit's magicrc on a copy without the spirals (each spiral comes back as our model at
its drawn geometry) gives the devices and the **capacitance**. Magic R+C (extresist) runs too, but
its resistor network puts every finger's terminals on separate nodes, so the extracted fingers can
no longer be merged back into the schematic's `rfmode=1` instance form, which carries the kit's
gate-resistance model (KIT_NOTES: 1.6 vs 3.7 dB NF). The **routes' series R and L** therefore come
from our own estimate on the drawn route shapes (`zf.hand.route`):

- L: partial self-inductance of each straight segment (Ruehli/Grover closed form, metal thickness
  from the kit's ITF; `tests/test_route.py` checks it against a filament sum of the Neumann
  formula to 3 %), segments of a net in series, mutual inductance left out;
- R: sheet resistance from the ITF with the skin effect of an isolated conductor (current in a skin
  around the whole perimeter). The spiral model keeps its one-sided (Yue-Wong) factor, because in
  a coil the neighbouring turns push the current to one face; a straight route has none.
  The one-sided form on the routes would double R (x2.6 on TopMetal2 at 5.3 GHz against x1.13):
  on a design tuned with capacitance only, at ss/125 C/1.08 V, it adds 0.29 dB NF at 2.45 GHz, the perimeter form
  0.05 dB (and 0.64 against 0.40 dB at 5.3 GHz, where the detuning by L dominates);
- each route sits between the device at its near end and the rest of its net
  (`layout.ROUTE_ANCHORS`: g1 between M1's gate and Lp/Cp/Rb1, d1 between M2's drain and
  Ld1/Rd1/Cc, na between Lg and Lp/Cp, ...). A branch (d1 to Cc, na to Cp) counts as if in the
  main path: the figures are upper estimates.

`zf signoff lna` writes them to build/lna/wiring_rl.json and inserts them into the extracted
netlist (`extract/lna_post_routes.spice`), which the post-layout re-bench runs. The supply and
ground nets (trees closed on-block by Cdec and the vss bus) and the DC bias nets get no series
element; that, and the mutual inductance between the four parallel top tracks, is what an EM run
would still add.

| route | from the device ... to | R at 5.3 GHz | L |
|---|---|---|---|
| rfin | pin to Cin | 0.40 ohm | 167 pH |
| nin | Cin to Lg | 0.34 ohm | 107 pH |
| na | Lg to Lp/Cp | 0.87 ohm | 407 pH |
| g1 | M1 gate to Lp/Cp/Rb1 | 0.93 ohm | 311 pH |
| s1 | M1 source to Ls | 0.05 ohm | 16 pH |
| d1 | M2 drain to Ld1/Rd1/Cc | 1.82 ohm | 753 pH |
| g3 | M3 gate to Cc/Rb2 | 0.78 ohm | 330 pH |
| d3 | M4 drain to Ld2/Rd2/Cout | 1.28 ohm | 358 pH |
| rfout | Cout to pin | 0.44 ohm | 119 pH |
| all | | 6.90 ohm | 2567 pH |

Each route's R carries the metal's TC1 (kit.metal_tc1, as the spirals' ladders): 34 % more at 125 C.

What it did: a design tuned with capacitance only reads, with these
routes, NF 4.48 / 5.67 dB (limits 4.5 / 5.5) and S11 -8.2 dB at 5.3 GHz at ss/125 C/1.08 V, and
S11 -9.2 dB at 5.3 GHz at typical: it would have failed after layout.
The largest single term is na (Lg to Lp, 0.4 nH across the top of the block): it adds to Lg and
detunes the upper band's match. The design was re-tuned against the routes (below).

**The extracted capacitance is large (1320 fF over the nets) and it is designed for.** `zf signoff
lna` writes the extracted capacitors on schematic nets to build/lna/wiring_c.json; `zf tune lna
--wiring` tunes against them and the design file carries them, so every bench simulates the block
with its own layout's wiring (netlist.bench_block). Largest, each net's total: d1 180 fF, dm1 163 fF
(74 fF of it to s1: M1's finger-to-finger coupling), g3 161 fF, g1 144 fF (100 fF to ground), dm3
134 fF, s1 121 fF, d3 116 fF, rfout 77 fF, rfin 73 fF (Cin's bottom plate), na 64 fF.

## Pre- vs post-layout (`zf signoff lna`)

The post-layout bench runs the extracted netlist (Magic C plus the routes' R and L) **in the tile, at its
pins**, where the LNA's rows hold: the tile's own bench with the extracted LNA in place of the design's
(the small-signal rows and the currents at all 45 points, the power-up and the two-tone at the short RF
set), beside the bare schematic LNA (sch) and the schematic with its layout's wiring estimate (pre, what
`zf bench tile` runs). The table and its reading are in docs/tile.md ("After layout"). In short: pre and
post agree within 0.2 dB of gain, 0.02 dB of NF and 0.1 dB of S11, because the design's wiring estimate
is this layout's own extraction (two tune / extract rounds: the layout of the design tuned with it
extracts to 1320 fF and 2567 pH, 0.3 % from the estimate), and `zf check tile --post` fails only IIP3,
which the schematic fails as well. The bare-schematic column shows why the estimate has to be in the
bench: without it the upper band's gain reads 14 dB high and the lower band's match 6 dB wrong.

## Planted layout faults (tests/faults/test_layout_faults.py)

Each is a KLayout script editing a copy of `lna.gds` (tests/faults/README.md); the check named must
fail, the others listed still pass on the same copy.

| fault | check | caught by | still passes |
|---|---|---|---|
| spiral_turn_short (Lg, TopMetal2 bar across its two outer turns) | LVS | inductor LG: nr_r 2 vs 3 (and its diameter) | rules |
| guard_ring_removed (the stage-1 and stage-2 ring cells) | rules | GR.1: 280 of 280 gate fingers outside a ring | LVS |
| net_short (vdd and d1 TopMetal2 tracks bridged) | LVS | nets VDD, D1 and VSS mismatch; Cdec, Rd1, Rd2, Ld1 and Ld2 connect differently | rules |
| net_open (the ibias Metal4 line cut) | LVS | Mb1's and Mb1c's terminals connect differently, IBIAS net mismatch | rules |
| device_missized (M1's channel 20 -> 18 um wide, layout only) | LVS | property mismatch W=(216, 240) only; no device unmatched or connected differently (M1's nets DM1, G1, S1 and VSS then show as mismatched) | DRC, rules |
| spacing_cut (the na track moved 5 nm: 1.995 um from the nin lead stub) | DRC | TM2.b only | LVS, rules |
| antenna_guard_removed (the antenna guard on g1, its cell deleted) | DRC | Ant.b_TopMetal2 only, one marker per M1 gate finger (96) | rules |

The reasons in the table: `pytest tests/faults/test_layout_faults.py` on a copy of commit 1798554 (12
passed), read from the LVS and DRC reports it wrote under build/test-run/test_layout_faults/lna/.

## Second profile

`tests/cases/profiles/other_bands.yaml` (2.0 / 4.5 GHz): no tuned design is committed for it; its
hand start now picks only drawable spirals (Lg n=5 w=12, Lp n=4 w=14, Ld n=3 w=16) and the layout
regenerates at 944 x 639 um and passes DRC and LVS as drawn, no size touched
(`tests/test_lna_layout.py`). Its electrical figures are those of an untuned hand start: a chip that
adopts it runs `zf tune lna --chip` and two tune/extract rounds as for the default profile.

A tune from the hand start ran (`zf tune lna --chip tests/cases/profiles/other_bands.yaml
--fresh`, 4 parallel runs, about 90 s an iteration) and stopped it after five iterations. The cost
fell from 3580 to 592, and at the tune points' worst it read S21 6.2 / 7.4 dB (from 1.1 / 7.1), NF
4.9 / 7.6 dB (from 5.9 / 6.9) and S11 -8.6 / -7.0 dB (from -4.4 / -2.9). That is still far outside
the table. A second run started from an earlier checkpoint instead (cost 34 under the evaluation of
that time, the LNA alone between 50 ohm ports). It stalled after 11 iterations at cost 16.7, S21 12.4 / 9.8 dB, S11 -10.5 / -10.8 dB
and NF 5.40 / 5.98 dB at the hot slow point. The NF rows (4.5 / 5.5 dB) are 0.9 / 0.5 dB away:
at 2.0 GHz the gate spirals need more inductance at a lower Q. So this profile's electrical
sign-off (tune, extract, re-tune, post-layout check) is still to do, and the NF rows may not be
reachable for this band plan at 8 mA with this topology. Its layout sign-off (DRC, LVS) holds.
