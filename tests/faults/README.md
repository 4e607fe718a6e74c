# Planted faults

A planted fault is a patch in this folder. A test copies the tree, applies the patch to the copy with
`git apply` (tests/patched.py), and runs the product's own commands on the copy (`zf bench BLOCK ...`,
`zf check BLOCK`), with the copy's src/ and its own build/. The test asserts that the row the fault
must break fails there, and that the committed design passes the same row at the same point. For the
committed results it reuses the session's benches (tests/conftest.py: `lna_short`, `vref_ci`,
`tile_short`, `bias_ci`).

Nothing in src/ knows about faults. No switch, option, sub-command or design field plants one. The
design under test is the committed design, changed only by the patch.

Each test also holds its patch:

- a patch that no longer applies fails its test (`patched()`);
- a patch that changes any file but the one its test names fails its test as well (`patched(...,
  touches=FILE)`).

A patch goes stale when the lines it changes are edited. Remake it against the new source, as below.

## Adding a fault

1. Copy the tree into a scratch folder outside the repository: the files
   `git ls-files -co --exclude-standard` lists (tests/patched.py `copy_tree` does this). Make the folder
   a repository of its own: `git init -q && git add -A && git commit -qm base`.
2. Make the change there, in one file: the block's committed design (a design YAML, or the block's
   design module), exactly where a designer's edit would land.
3. `git diff > <repo>/tests/faults/NAME.diff` (name it BLOCK_WHAT.diff).
4. Write the test, next to the others of its block: `tree = patched(tmp_path, "NAME.diff",
   touches="src/...")`, then `zf(tree, "bench", BLOCK, <the fewest points and rows where the fault
   shows>)` and `checked(tree, BLOCK)`. Assert that the row fails there and that the committed
   session results pass the same row at the same point.
5. Add the fault to the table below. Keep the run small: a few CPU-seconds up to about one CPU-minute
   (build/ci_profile.md).

## The faults

| fault | patch kind | file it patches | the check that must catch it | test |
|---|---|---|---|---|
| m1_quarter: M1 at a quarter of its width (14 copies, each 5 um instead of 20 um, same bias reference) | design YAML: a device size | src/zf/blocks/lna/design_sensor_hub.yaml (`lna_m1_quarter.diff`) | `zf bench lna --corner tt --temp 27 --vdd 1.2 --rows nf_b1,s11_b1`, then `zf check lna`: nf_b1 and s11_b1 fail | tests/faults/test_lna_faults.py::test_lna_fault_is_caught[m1_quarter] |
| cp_dropped: Cp of the Lp-Cp gate tank removed | design YAML: a device removed | src/zf/blocks/lna/design_sensor_hub.yaml (`lna_cp_dropped.diff`) | `zf bench lna ... --rows s11_b1`, then `zf check lna`: s11_b1 (the 2.45 GHz match) fails | tests/faults/test_lna_faults.py::test_lna_fault_is_caught[cp_dropped] |
| load2_half_turns: the stage-2 load spiral Ld2 at half its turns (3 -> 1, same width, space and inner diameter) | design YAML: a spiral geometry | src/zf/blocks/lna/design_sensor_hub.yaml (`lna_load2_half_turns.diff`) | `zf bench lna ... --rows s21_b1`, then `zf check lna`: s21_b1 fails | tests/faults/test_lna_faults.py::test_lna_fault_is_caught[load2_half_turns] |
| r2_ratio_skew: both R2 resistors of the bandgap 20 % high | design module: a design value | src/zf/blocks/vref/__init__.py (`vref_r2_ratio_skew.diff`) | `zf bench vref --rows vref_tc --corner tt --vdd 1.2`, then `zf check vref`: vref_tc fails | tests/faults/test_vref_faults.py::test_vref_fault_is_caught[r2_ratio_skew] |
| rz_shorted: the Miller zero resistor Rz shorted (Cc straight from o1 onto vg) | design module: netlist lines | src/zf/blocks/vref/__init__.py (`vref_rz_shorted.diff`) | `zf bench vref --rows vref_pm --corner tt --temp 27 --vdd 1.2`, then `zf check vref`: vref_pm fails | tests/faults/test_vref_faults.py::test_vref_fault_is_caught[rz_shorted] |
| no_startup (bandgap): the start-up circuit (RS, MS3, MS2, the inverter, MSO) removed | design module: netlist lines | src/zf/blocks/vref/__init__.py (`vref_no_startup.diff`) | `zf bench vref --corner tt --temp -40 --vdd 1.2 --rows startup`, then `zf check vref`: every ramp ends stuck at zero, startup fails | tests/faults/test_vref_startup_faults.py::test_no_startup_circuit_sticks_at_zero_on_every_ramp |
| full_strength_kick (bandgap): the kick MS2 driven rail to rail through a second inverter | design module: netlist lines | src/zf/blocks/vref/__init__.py (`vref_full_strength_kick.diff`) | `zf bench vref --corner ff --temp -40 --vdd 1.2 --rows startup`, then `zf check vref`: the 1 us ramp oscillates, startup fails there (the long ramps pass) | tests/faults/test_vref_startup_faults.py::test_a_full_strength_kick_oscillates_after_the_fast_ramp |
| no_startup (tile): the bandgap's start-up circuit removed, the bandgap's own patch | design module: netlist lines | src/zf/blocks/vref/__init__.py (`vref_no_startup.diff`) | `zf bench tile --corner tt --temp 27 --vdd 1.2` (exit 1), then `zf check tile`: tile_settle fails | tests/faults/test_tile_faults.py::test_tile_fault_is_caught[no_startup] |
| bias_open (tile): the distribution's output to the LNA's stage-1 reference left open | design module: the tile's wiring | src/zf/blocks/tile/__init__.py (`tile_bias_open.diff`) | `zf bench tile --corner tt --temp 27 --vdd 1.2` (exit 1), then `zf check tile`: chain_s21_b1 fails | tests/faults/test_tile_faults.py::test_tile_fault_is_caught[bias_open] |
| bias no_startup: the constant-gm generator's start-up circuit (RSU, MSS, MSK) removed | design module: netlist lines | src/zf/blocks/bias/__init__.py (`bias_no_startup.diff`) | `zf bench bias --corner tt`: exit 1, its start-up ramps at -40 C end with M1 at zero (STUCK) | tests/faults/test_bias_faults.py::test_generator_without_start_up_stays_at_zero |

tests/faults/test_patched.py checks the mechanism itself. A stale patch fails, and so does a patch that
changes a file it does not name. A copy inside another git repository is still patched: git must not
take the surrounding repository for the copy's own, because `git apply` then skips every path outside
the folder it runs in and still exits 0.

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
