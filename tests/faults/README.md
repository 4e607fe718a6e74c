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
