# Planted faults and damages

Each test here damages a COPY of something the product generated and runs the product's own step on it;
nothing in the product switches a fault on.

## LVS damages

`tests/faults/test_lvs_damage.py`, on the test block (`zf.layout.testblock`, cs_stage) and on the LNA as
`zf gds lna` writes it (`lna.gds` and `lna_lvs.cir`). Two damages that only LVS can catch:

- **W or L just past the deck's tolerance.** The test reads the generated LVS netlist, changes one
  parameter of one instance line (`w=`, `l=` or `d=`) and writes the copy; the layout is generated once
  and never touched (the test checks the GDS hash), so DRC, our layout rules and the spec checks, which read
  the layout or the benches, see nothing different. The copy goes through the product's LVS step
  (`zf.layout.flow.check(block, gds, copy, dir, "lvs")`, the kit's deck through
  `zf.signoff.lvs.run`). The deck's own log must say the netlists do not match, and our report must name the
  device and the property, `(layout, schematic)` values included. The committed netlist passes the same step.
  - MOS and poly resistors: the value moves one 5 nm grid step (`zf.layout.spiral.GRID`) from the drawn value.
  - Spiral: the edge is computed from the deck's rule and the spiral's value as extracted from the layout in
    the committed run. The deck allows |a − b| ≤ 5 % × (|a| + |b|) / 2, so the edge is
    b = a (1 + 0.025) / (1 − 0.025), which is 5.13 % above a. The first grid value past the edge fails; the
    last grid value inside it (one step less) passes.
- **Two ports swapped in the `.SUBCKT` line.** The copy's subcircuit line lists two ports in each other's
  places; the body and the layout are unchanged. KLayout pairs pins by net, not by position, so the kit's
  deck alone still reports "Netlists match". Anything that calls the block by position would be
  silently rewired. Our LVS step therefore also compares the schematic's `.SUBCKT` line with the block's
  declared pins (`Block.pins`) and fails, naming each position that differs. It also checks that the
  extracted subcircuit (`<top>_extracted.cir`) holds exactly the declared pins. Its order is KLayout's own net
  numbering (cs_stage comes out `VSS VB VDD IN OUT`), so it is not a call order. The post-layout
  netlist (`zf.signoff.extract`) and the post-layout benches (`zf.blocks.lna.postlayout.call_line`)
  take their order from the declared pins, and the benches refuse a netlist whose `.subckt` line
  is not in that order.

### Tolerance source

The tests do not hard-code the tolerances: they are read from the kit's LVS deck
(`libs.tech/klayout/tech/lvs/` of IHP SG13G2) by `zf.signoff.lvs.deck_tolerances()`. KLayout compares every
primary parameter of a device pair exactly, within a rounding guard of 1e-6 relative. The only exceptions are
the parameters that the class's `RBA::EqualDeviceParameters(param, absolute, relative)` gives a tolerance.

| device class (deck) | parameters | tolerance | where |
|---|---|---|---|
| MOS, `RBA::DeviceClassMOS4Transistor` (schematic reader `create_mos`) | W, L, rfmode | none (exact) | `rule_decks/custom_reader.lvs:377` |
| poly resistor (`rsil rppd rhigh`), class `DeviceCustomRes` | w, l, ps, b, m | none (exact) | `rule_decks/custom_devices.lvs:50` (made at `custom_reader.lvs:416`) |
| spiral `inductor`, class `DeviceCustomInd` | w, s, d | 5 % of the mean | `rule_decks/custom_devices.lvs:85`, `:86`, `:87` |
| spiral `inductor`, class `DeviceCustomInd` | nr_r | none (exact) | `rule_decks/custom_devices.lvs:72` |

If the deck sets a tolerance in a form the reader does not know, the reader raises, so a changed deck cannot
be read as exact without anyone noticing.

### The damages

| test id | block | planted in the copy | LVS reports |
|---|---|---|---|
| `test_wl_just_past_tolerance_fails_lvs[cs_stage-mos_l]` | cs_stage | `MM1` l 0.13u → 0.135u | `sg13_lv_nmos $4<->M1 property mismatch … L=(0.13, 0.135)` |
| `test_wl_just_past_tolerance_fails_lvs[cs_stage-res_w]` | cs_stage | `RR1` (rppd) w 1u → 1.005u | `rppd $2<->R1 … w=(1, 1.005)` |
| `test_wl_just_past_tolerance_fails_lvs[cs_stage-spiral_w]` | cs_stage | `L1` w 6u → 6.305u (extracted 5.996u, edge 6.3035u); 6.300u passes | `inductor $1<->1 … w=(5.996, 6.305)` |
| `test_wl_just_past_tolerance_fails_lvs[lna-mos_w]` | LNA | `MMB1` (m=1) w 5u → 5.005u | `sg13_lv_nmos $13<->MB1 … W=(5, 5.005)` |
| `test_wl_just_past_tolerance_fails_lvs[lna-res_l]` | LNA | `RRD1` (rppd) l 20u → 20.005u | `rppd $16<->RD1 … l=(20, 20.005)` |
| `test_wl_just_past_tolerance_fails_lvs[lna-spiral_d]` | LNA | `LLG` d 127.745u → 134.33u (extracted 127.776u, edge 134.329u); 134.325u passes | `inductor $3<->LG … d=(127.776, 134.33)` |
| `test_swapped_ports_fail_lvs[cs_stage-IN-OUT]` | cs_stage | `.SUBCKT cs_stage OUT IN VDD VB VSS` | deck: match; our step: `port order: … ports differ at position 1: IN declared, OUT in the line; 2: OUT declared, IN in the line` |
| `test_swapped_ports_fail_lvs[lna-vdd-vss]` | LNA | `.SUBCKT lna vss vdd rfin rfout ibias ibias2` | deck: match; our step: `port order: … position 1: vdd declared, vss in the line; 2: vss declared, vdd in the line` |

Cost: each block is generated once (a few seconds), and each LVS run takes 5–8 s. The file makes 12 LVS runs,
about 100 CPU-s and 75 s wall on 2 cores (`build/ci_profile.md`).
