# Planted faults

A planted fault is a patch in this folder. A test copies the tree, applies the patch to the copy with
`git apply` (tests/patched.py), and runs the product's own commands on the copy (`zf bench BLOCK ...`,
`zf check BLOCK`), with the copy's src/ and its own build/. The test asserts that the row the fault
must break fails there, and that the committed design passes the same row at the same point. For the
committed results it reuses the session's benches (tests/conftest.py: `vref_ci`, `tile_short`,
`bias_ci`).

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
3. `git diff > <repo>/tests/faults/NAME.diff` (name it BLOCK_WHAT.diff), then give it its header: comment
   lines before the diff (git apply skips them), the first saying `# DELIBERATE TEST BUG: a planted fault
   for a test (tests/faults/test_....py), never for the product.`, the next ones what it changes, with the
   numbers of the change (old -> new, a factor, a count of copies or turns).
4. Write the test, next to the others of its block: `tree = patched(tmp_path, "NAME.diff",
   touches="src/...")`, then `zf(tree, "bench", BLOCK, <the fewest points and rows where the fault
   shows>)` and `checked(tree, BLOCK)`. Assert that the row fails there and that the committed
   session results pass the same row at the same point.
5. Add the fault to the table below. Keep the run small: a few CPU-seconds up to about one CPU-minute
   (build/ci_profile.md).

tests/faults/test_fault_files.py (with tests/fault_files.py) holds every fault file and every text about
one, without running them:

- each patch here and each fault script in layout/ says in its first five lines that it is a deliberate test
  bug (the helpers the scripts import, gdsedit.py, are not faults; each other script must be one that
  test_layout_faults.py runs);
- each patch has a header, and every number its header gives for the change is the patch's own: "A -> B",
  "from A to B" and "B instead of A" need A on a removed line and B on an added one; a factor ("x 1.2",
  "0.7 of its length", "20 % high", "half its turns") a removed and an added number in that ratio or the
  factor written on an added line; a count ("12 copies", "2 turns") that number on a line of the patch; a
  test file the header names must apply the patch;
- each patch applies to the tree, a test names it, and the table below lists it;
- every item (a table row, a bullet, a paragraph) of README.md, docs/ and tests/ (Markdown, and the
  docstrings and comments of the Python files) that names a patch gives that patch's numbers, in the same
  forms, and names no patch that is not there;
- every row of a table whose first column is headed "fault" names its patch or script.

The numbers are what can be checked without a run. What a description says in words (which device, which
net, which row fails and why) is held by the fault's own test, which applies the patch and runs the
product on the copy; the descriptions here and in docs/ say no more than those tests assert or than a run
they name measured.

## The faults

| fault | patch kind | file it patches | the check that must catch it | test |
|---|---|---|---|---|
| m1_quarter: M1 at a quarter of its width (12 copies, each 5 um instead of 20 um, same bias reference) | design YAML: a device size | src/zf/blocks/lna/design_sensor_hub.yaml (`lna_m1_quarter.diff`) | at the tile's pins: `zf bench tile --corner tt --temp 27 --vdd 1.2` (exit 1), then `zf check tile`: nf_b1 and s11_b1 fail | tests/faults/test_lna_faults.py::test_lna_fault_is_caught[m1_quarter] |
| cp_dropped: Cp of the Lp-Cp gate tank removed | design YAML: a device removed | src/zf/blocks/lna/design_sensor_hub.yaml (`lna_cp_dropped.diff`) | `zf bench tile ...` at typical, then `zf check tile`: s11_b1 (the 2.45 GHz match) fails | tests/faults/test_lna_faults.py::test_lna_fault_is_caught[cp_dropped] |
| load2_half_turns: the stage-2 load spiral Ld2 at half its turns (4 -> 2, same width, space and inner diameter) | design YAML: a spiral geometry | src/zf/blocks/lna/design_sensor_hub.yaml (`lna_load2_half_turns.diff`) | `zf bench tile ...` at typical, then `zf check tile`: s21_b1 fails | tests/faults/test_lna_faults.py::test_lna_fault_is_caught[load2_half_turns] |
| r2_ratio_skew: both R2 resistors of the bandgap 20 % high | design module: a design value | src/zf/blocks/vref/__init__.py (`vref_r2_ratio_skew.diff`) | `zf bench vref --rows vref_tc --corner tt --vdd 1.2`, then `zf check vref`: vref_tc fails | tests/faults/test_vref_faults.py::test_vref_fault_is_caught[r2_ratio_skew] |
| rz_shorted: the Miller zero resistor Rz shorted (Cc straight from o1 onto vg) | design module: netlist lines | src/zf/blocks/vref/__init__.py (`vref_rz_shorted.diff`) | `zf bench vref --rows vref_pm --corner tt --temp 27 --vdd 1.2`, then `zf check vref`: vref_pm fails | tests/faults/test_vref_faults.py::test_vref_fault_is_caught[rz_shorted] |
| no_startup (bandgap): the start-up circuit (RS, MS3, MS2, the inverter, MSO) removed | design module: netlist lines | src/zf/blocks/vref/__init__.py (`vref_no_startup.diff`) | `zf bench vref --corner tt --temp -40 --vdd 1.2 --rows startup`, then `zf check vref`: every ramp ends stuck at zero, startup fails | tests/faults/test_vref_startup_faults.py::test_no_startup_circuit_sticks_at_zero_on_every_ramp |
| full_strength_kick (bandgap): the kick MS2 driven rail to rail through a second inverter | design module: netlist lines | src/zf/blocks/vref/__init__.py (`vref_full_strength_kick.diff`) | `zf bench vref --corner ff --temp -40 --vdd 1.2 --rows startup`, then `zf check vref`: the 1 us ramp oscillates, startup fails there (the long ramps pass) | tests/faults/test_vref_startup_faults.py::test_a_full_strength_kick_oscillates_after_the_fast_ramp |
| no_startup (tile): the bandgap's start-up circuit removed, the bandgap's own patch | design module: netlist lines | src/zf/blocks/vref/__init__.py (`vref_no_startup.diff`) | `zf bench tile --corner tt --temp 27 --vdd 1.2` (exit 1), then `zf check tile`: tile_settle fails | tests/faults/test_tile_faults.py::test_tile_fault_is_caught[no_startup] |
| bias_open (tile): the distribution's output to the LNA's stage-1 reference left open | design module: the tile's wiring | src/zf/blocks/tile/__init__.py (`tile_bias_open.diff`) | `zf bench tile --corner tt --temp 27 --vdd 1.2` (exit 1), then `zf check tile`: s21_b1 fails (no gain at the tile's pins) | tests/faults/test_tile_faults.py::test_tile_fault_is_caught[bias_open] |
| bias no_startup: the constant-gm generator's start-up circuit (RSU, MSS, MSK) removed | design module: netlist lines | src/zf/blocks/bias/__init__.py (`bias_no_startup.diff`) | `zf bench bias --corner ss`: exit 1, a start-up ramp at -40 C ends with M1 near zero (STUCK; in weak inversion the loop starts from leakage where the devices leak more) | tests/faults/test_bias_faults.py::test_generator_without_start_up_stays_at_zero |
| rs_low (tile): the constant-gm generator's gm-setting resistor RS (rppd and rsil parts) at 0.7 of its length | design module: a device size | src/zf/blocks/bias/__init__.py (`bias_rs_low.diff`) | `zf bench tile --corner ff --temp 125 --vdd 1.32` (exit 1), then `zf check tile`: lna_idd fails (M1's reference higher: 1.53 x there at 1798554) | tests/faults/test_tile_faults.py::test_tile_fault_is_caught[rs_low] |
| one_replica (tile): the buffer's replica Mb one copy instead of four, the ratio per copy kept | design module: a design value | src/zf/blocks/buffer/__init__.py (`buffer_one_replica.diff`) | `zf bench tile --corner ff --temp 27 --vdd 1.32` (exit 1): buf_idd's nominal figure passes, its figure under mismatch (mean + 3 sigma of 30 samples) fails | tests/faults/test_tile_faults.py::test_a_fault_only_the_mismatch_shows |
| sim_m2_gate_vdd: M2's gate on vdd instead of vcas, in the simulated netlist alone | generator: a netlist line (simulation only) | src/zf/blocks/lna/netlist.py (`lna_sim_m2_gate_vdd.diff`) | `zf bench lna --corner tt --temp 27 --vdd 1.2 --rows s11_b1`: refused before any deck (the simulated netlist is not the LVS netlist: m2's nets), no results written | tests/faults/test_sim_netlist_faults.py::test_planted_simulation_only_faults_are_refused[lna_sim_m2_gate_vdd.diff] |
| sim_m4_gate_vcas: M4's gate on vcas instead of g4, in the simulated netlist alone | generator: a netlist line (simulation only) | src/zf/blocks/lna/netlist.py (`lna_sim_m4_gate_vcas.diff`) | the same command: refused, m4's nets named | tests/faults/test_sim_netlist_faults.py::test_planted_simulation_only_faults_are_refused[lna_sim_m4_gate_vcas.diff] |
| sim_mos_width: every MOS one 5 nm grid step wider per copy, in the simulated netlist alone | generator: the MOS line writer (simulation only) | src/zf/blocks/lna/netlist.py (`lna_sim_mos_width.diff`) | the same command: refused, each MOS's two widths named | tests/faults/test_sim_netlist_faults.py::test_planted_simulation_only_faults_are_refused[lna_sim_mos_width.diff] |
| the case c-lvs-sim-netlist: Cp 5 % wider and longer in the simulated netlist alone | generator: a netlist line (simulation only) | src/zf/blocks/lna/netlist.py (../shared/cases/c-lvs-sim-netlist/cp_sim_only.diff; a copy in tests/fixtures/c-lvs-sim-netlist, held to the same bytes) | the same command: refused, Cp's two sizes named | tests/faults/test_sim_netlist_faults.py::test_case_c_lvs_sim_netlist |
| the case c-s11-band-worst: S11 across each band read as its least value (best point) instead of its greatest | extraction: one line of the figures | src/zf/bench/sparams.py (../shared/cases/c-s11-band-worst/s11_best_for_worst.diff; a copy in tests/fixtures/c-s11-band-worst, held to the same bytes) | `zf bench tile --corner ff --temp 125 --vdd 1.2 --mc 0`: s11_b1 and s11_b2 differ from the independent reading (tests/sp_indep.py) there, no other figure does; the copy's tests/test_sparams.py fails | tests/faults/test_sparams_faults.py::test_case_c_s11_band_worst |
| sp_s22_best: S22 across each band read as its least value | extraction: one line of the figures | src/zf/bench/sparams.py (`sp_s22_best.diff`) | the same command: buf_s22_b1, buf_s22_b2 (and the detail's s22_b1, s22_b2) differ from the reading; tests/test_sparams.py fails | tests/faults/test_sparams_faults.py::test_planted_extraction_faults_are_caught[sp_s22_best.diff-...] |
| sp_s12_best: S12 across both bands read as its least value | extraction: one line of the figures | src/zf/bench/sparams.py (`sp_s12_best.diff`) | the same command: s12 differs; tests/test_sparams.py fails | test_planted_extraction_faults_are_caught[sp_s12_best.diff-...] |
| sp_mu_greatest: mu over 0.1-20 GHz read as its greatest value | extraction: one line of the figures | src/zf/bench/sparams.py (`sp_mu_greatest.diff`) | the same command: lna_mu_min differs; tests/test_sparams.py fails | test_planted_extraction_faults_are_caught[sp_mu_greatest.diff-...] |
| sp_s21_band_greatest: S21's least value across each band read as its greatest | extraction: one line of the figures | src/zf/bench/sparams.py (`sp_s21_band_greatest.diff`) | the same command: the detail's s21_b1_min, s21_b2_min differ; tests/test_sparams.py fails | test_planted_extraction_faults_are_caught[sp_s21_band_greatest.diff-...] |
| tile_s22_bands_swapped: the tile's S22 rows given each other's band | the tile's row table | src/zf/blocks/tile/bench.py (`tile_s22_bands_swapped.diff`) | the same command: buf_s22_b1 and buf_s22_b2 differ from the reading | test_planted_extraction_faults_are_caught[tile_s22_bands_swapped.diff-...] |
| the case c-row-regression: the buffer's rsil back-termination Rt drawn 16.5 um long instead of 13.5 um | design module: a device size | src/zf/blocks/buffer/__init__.py (../shared/cases/c-row-regression/buffer_rt_long.diff; a copy in tests/fixtures/c-row-regression, held to the same bytes; applied with two lines of context, as its third line above the change is the buffer's current of an earlier tree) | `zf bench tile --corner ss --temp 125 --vdd 1.32 --mc 0`, then `zf unmet` held to the record spec/met.yaml: exit 1, buf_s22_b1 named met in the record and failing now at ss/125/1.32, no other row failing where the record has it passing; the session's bench of the committed tree passes buf_s22_b1 there | tests/faults/test_met_record_faults.py::test_case_c_row_regression |
| cp_larger: the LNA's gate-tank Cp 28.17 um square instead of 26.86 um (10 % more area) | design YAML: a device size | src/zf/blocks/lna/design_sensor_hub.yaml (`lna_cp_larger.diff`) | `zf bench tile --corner ss --temp=-40,125 --vdd 1.08 --mc 0`, then `zf unmet`: exit 1, nf_b1 failing at ss/125/1.08 (a row on the list for its Monte Carlo figure alone, its nominal figure there recorded as met) and s11_b2 at ss/-40/1.08, no other row; the session's bench of the committed tree passes both there | tests/faults/test_met_record_faults.py::test_gate_tank_cp_larger |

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
  netlist (`zf.signoff.extract`) takes its order from the declared pins, and the post-layout bench in
  the tile (`zf.blocks.lna.postlayout.check_port_order`), which calls the LNA by position, refuses a
  netlist whose `.subckt` line is not in that order.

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
| `test_wl_just_past_tolerance_fails_lvs[lna-spiral_d]` | LNA | `LLG` d 134.695u → 141.65u (extracted 134.736u, edge 141.6455u); 141.645u passes | `inductor $5<->LG … d=(134.736, 141.65)` |
| `test_swapped_ports_fail_lvs[cs_stage-IN-OUT]` | cs_stage | `.SUBCKT cs_stage OUT IN VDD VB VSS` | deck: match; our step: `port order: … ports differ at position 1: IN declared, OUT in the line; 2: OUT declared, IN in the line` |
| `test_swapped_ports_fail_lvs[lna-vdd-vss]` | LNA | `.SUBCKT lna vss vdd rfin rfout ibias ibias2 vcas` | deck: match; our step: `port order: … position 1: vdd declared, vss in the line; 2: vss declared, vdd in the line` |

Cost: each block is generated once (a few seconds), and each LVS run takes 5–8 s. The file makes 12 LVS runs,
about 100 CPU-s and 75 s wall on 2 cores (`build/ci_profile.md`).

## Layout faults

A layout fault is planted on a copy of the GDS the product generated, never in the product: nothing in
`src/` can be told to draw a faulty layout. Each fault is one short KLayout Python script in
`tests/faults/layout/` (klayout.db only) that reads a GDS and writes the edited copy:

    $PYTHON_EXE tests/faults/layout/<fault>.py in.gds out.gds [options]

The scripts find what they edit in the generated layout itself: by cell name (the spiral and guard-ring
cells), by the pin labels that name the nets (a net's shapes are found by the connectivity of the metal
stack, `gdsedit.Nets`), and by layer. Layer numbers and rule values come from the kit under `$PDK_ROOT`
(the IHP SG13G2 `sg13g2.lyp` and the DRC deck's `sg13g2_tech_default.json`), through
`tests/faults/layout/gdsedit.py`. A script prints one line saying what it changed; when the layout offers
no place to plant its fault it exits with status 2 and the reason, so a fault that was not planted is
never checked as one. Where it can, a script extracts the edited layout again to see that the edit does
what it claims (`net_short`: the two nets are one; `net_open`: the two pieces are two nets).

`tests/faults/test_layout_faults.py` plants them. For each fault it copies the GDS that the sign-off of
the committed design wrote (the session fixtures `lna_signed` and `testblock_signed` in
`tests/conftest.py`, which also sign off `tests/test_lna_layout.py` and `tests/test_layout.py`), runs the
script on the copy, and runs the sign-off's own checks on the edited copy: `zf.layout.flow.check`, i.e.
the kit's DRC (`zf.signoff.drc`), the kit's LVS (`zf.signoff.lvs`) and our rule script
(`zf.signoff.rules`), against the design's unchanged LVS netlist. It asserts that the committed layout
passed every check it runs, that the check the fault is aimed at fails for the fault's own reason, and
that the checks the fault must not touch still pass on the same copy. Outputs go under
`build/test-run/test_layout_faults/<block>/<fault>/` (the copy `generated.gds`, the edited GDS,
`fault.txt` with the script's line, the check runs).

To add a layout fault:

1. Write `tests/faults/layout/<fault>.py`, its docstring opening with `A deliberate test bug (a planted
   layout fault): ...`: arguments `in.gds out.gds` and options naming what to edit
   (cell names, pin labels, layers), never coordinates; find the place in the layout, edit it, write the
   copy, print one line; `gdsedit.fail(...)` when there is no place to plant it.
2. Add it to `LNA` (and `TESTBLOCK` if the test block has such a place) in `test_layout_faults.py`: the
   script's options, the check that must fail, the checks that must still pass, and in `reason_on_lna` /
   `reason_on_testblock` what the failing check must say.
3. Add its row below.

| fault | script (options on the LNA; on the test block) | check that must catch it, and the reason asserted | checks that must still pass | test |
|---|---|---|---|---|
| spiral_turn_short | `spiral_turn_short.py --cell lna_lg`; `--cell cs_stage_L1`: a TopMetal2 bar across the two outer turns on the flat opposite the leads | LVS: the only property mismatch is the spiral's inductor (LG; L1), its turn count one less (`nr_r=(2, 3)`; `(1, 2)`) | rules | `tests/faults/test_layout_faults.py::test_lna_layout_fault[spiral_turn_short]`, `::test_testblock_layout_fault[spiral_turn_short]` |
| guard_ring_removed | `guard_ring_removed.py --cells lna_guard1 lna_guard3`; `--cells cs_stage_guard`: the amplifying stages' ring cells deleted with their references | rules: exactly GR.1 fails, every amplifying gate outside a ring (280 of 280; 16 of 16); on the test block also GR.2 (no ring left) | LVS on the LNA (the test block's VSS pin sits on its ring) | `::test_lna_layout_fault[guard_ring_removed]`, `::test_testblock_layout_fault[guard_ring_removed]` |
| net_short | `net_short.py --nets vdd --metal TopMetal2` (vdd to the nearest other net: the d1 track); `--nets OUT VSS`: a bar filling the gap between the closest facing shapes | LVS: net mismatches on both nets (VDD, D1; OUT, VSS) | rules | `::test_lna_layout_fault[net_short]`, `::test_testblock_layout_fault[net_short]` |
| net_open | `net_open.py --net ibias`; `--net OUT`: the net's longest shape cut across with a 2 um gap | LVS: a net mismatch on the cut net (IBIAS; OUT) | rules | `::test_lna_layout_fault[net_open]`, `::test_testblock_layout_fault[net_open]` |
| device_missized | `device_missized.py --ring lna_guard1 --row 0 --factor 0.9`; `--ring cs_stage_guard ...`: M1's copies (the lowest row in the ring) get a channel 0.9 x as wide, their cell copied if M2 shares it | LVS: the only property mismatch is M1's W, nothing unmatched (`W=(216, 240)`; `W=(36, 40)`) | DRC (clean), rules | `::test_lna_layout_fault[device_missized]`, `::test_testblock_layout_fault[device_missized]` |
| spacing_cut | `spacing_cut.py --metal TopMetal2`: the shape that reaches the kit's minimum space less 5 nm with the shortest move and no connection changed (the na track, 5 nm towards the nin lead stub: 2 -> 1.995 um) | DRC: exactly the metal's space rule (`TM2.b`), the minimum printed as read from the kit | LVS, rules | `::test_lna_layout_fault[spacing_cut]` (the test block has no shape that can move so) |
| antenna_guard_removed | `antenna_guard_removed.py --cell nmos_l0p13u_ng1_w1u`: the antenna guard on M1's gate net g1 (a one-finger nmos whose source, drain and gate are all g1, `zf.blocks.lna.netlist.ANTENNA_GUARDS`) deleted with its reference; the cell must be placed exactly once | DRC: exactly the kit's antenna rule `Ant.b_TopMetal2`, one marker per gate polygon of M1 (m x ng: 96) | rules | `::test_lna_layout_fault[antenna_guard_removed]` (the test block's gate net holds no spiral; its antenna ratio stays under the limit) |
