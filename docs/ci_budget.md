# What CI costs, and how it was brought under 25 minutes on 2 cores

CI must end within 60 minutes on 2 cores, and four more blocks and the tile still have to be signed
off inside it. This page holds the measurement, what was changed to cut it, the evidence that each
change loses no detection, and the coverage the suite keeps.

## How it is measured

`make ci-profile` runs the suite (the README's `make test`) and writes, for every test, its CPU time
(user + system of the test process and of every child it waited for: ngspice, KLayout, Magic), its
wall time and the ngspice decks it started, to `build/ci_profile.json` and the table
`build/ci_profile.md`. Every CI run prints the wall and CPU time and the ten most expensive tests at
the end (tests/ci_profile.py). A session-scoped bench (below) is counted in the first test that asks
for it. The figures are a benchmark: no test asserts on time.

## Before and after

| | before | after |
|---|---|---|
| where | 6 cores, ZF_JOBS=6 (on 2 cores: still running after 72 min, projected past 100 min) | clean clone, empty HOME, `taskset -c 0,1`, ZF_JOBS=2 |
| wall | 22.5 min | 12.8 min (13.3 min for the whole `.ci/run`, with the set-up of `.venv`) |
| CPU (user + system, children included) | 92.1 min | 21.5 min |
| ngspice decks | 613 | 543 |
| tests | 148 passed, 1 xfailed | 155 passed, 1 xfailed |

The ten most expensive tests before (6 cores):

| CPU s | wall s | decks | test |
|---:|---:|---:|---|
| 3340.9 | 608.0 | 123 | tests/test_vref.py::test_ci_form_bench_and_check_pass |
| 531.0 | 173.3 | 14 | tests/test_vref.py::test_planted_fault_is_caught[no_startup] |
| 492.1 | 143.9 | 17 | tests/test_vref.py::test_corners_plus_mismatch_few_samples |
| 347.8 | 71.8 | 60 | tests/test_tile.py::test_powerup_settles_and_small_signal_matches_transient |
| 173.0 | 39.1 | 18 | tests/test_vref.py::test_mc_reproducible_for_a_seed |
| 71.2 | 31.6 | 3 | tests/test_vref.py::test_planted_fault_is_caught[rz_shorted] |
| 71.0 | 27.1 | 3 | tests/test_vref.py::test_planted_fault_is_caught[r2_ratio_skew] |
| 69.1 | 17.0 | 25 | tests/test_lna_bench.py::test_short_bench_covers_every_row_and_point |
| 52.2 | 11.1 | 105 | tests/test_vref_bias.py::test_bias_generator_starts_from_every_ramp_and_the_check_can_fail |
| 49.4 | 10.8 | 105 | tests/test_vref_bias.py::test_bias_bench_and_check_pass |

Of the reference's CI form (3341 CPU-s), the start-up decks took 2544 s: the ten 1 ms ramps 1410 s
(141 s each at a 10 ns step cap; 6 min each on the loaded 2-core run), the thirty 100 us ramps 642 s,
the thirty 1 us ramps 492 s; then the loop gain 281 s, the TC sweeps 266 s, Monte Carlo 224 s.

The ten most expensive tests after (the clean-clone run on 2 cores):

| CPU s | wall s | decks | test |
|---:|---:|---:|---|
| 222.7 | 116.4 | 45 | tests/test_lna_bench.py::test_short_bench_covers_every_row_and_point |
| 208.4 | 111.9 | 70 | tests/test_tile.py::test_powerup_settles_and_small_signal_matches_transient |
| 194.6 | 102.0 | 146 | tests/faults/test_vref_startup_faults.py::test_a_full_strength_kick_oscillates_after_the_fast_ramp |
| 140.9 | 73.8 | 16 | tests/test_vref.py::test_corners_plus_mismatch_few_samples |
| 73.9 | 47.0 | 28 | tests/test_lna_layout.py::test_lna_drc_clean |
| 65.8 | 37.9 | 0 | tests/test_lna_layout.py::test_lna_layout_fault_caught[spiral_turn_short] |
| 47.9 | 25.3 | 105 | tests/test_vref_bias.py::test_bias_bench_and_check_pass |
| 46.8 | 31.0 | 0 | tests/test_layout.py::test_fault_caught[spiral_turn_short] |
| 40.2 | 32.9 | 0 | tests/test_lna_layout.py::test_other_bands_profile_regenerates_and_passes_drc_lvs |
| 35.7 | 32.8 | 39 | tests/test_size.py::test_size_json_keys |

The reference's CI form (143 decks) runs inside the first test that asks for it, the start-up fault
test, which also runs its patched copies: the two together cost 195 CPU-s, against 3341 CPU-s for the
CI form alone before. The whole suite: 21.5 CPU-minutes of the 50 allowed, 12.8 minutes of the 25.

After the unmet list and the planted faults as patches (234 tests, every planted fault run on a patched
copy, the LVS damages, the layout fault scripts), the same clean-clone run on 2 cores: 15.3 minutes of
pytest (15.9 for the whole `.ci/run`), 23.8 CPU-minutes, 589 ngspice decks.

With the LNA's rows held at the tile's pins (254 tests: the tile's short bench now runs the small-signal
rows at all 45 points, the LNA's post-layout bench runs in the tile, and the LNA's faults through the
tile's bench), the same clean-clone run on 2 cores: 18.8 minutes of pytest (19.4 for the whole
`.ci/run`), 30.8 CPU-minutes, 725 ngspice decks. The most expensive test is still the first layout fault,
which carries the LNA's sign-off and its post-layout bench in the tile (548 CPU-s).

With the tile's rows under mismatch (269 tests: the tile's short bench runs 30 samples of each corner plus
mismatch at the worst points of the current and NF rows, 9 decks, the NF point with an sp sweep a sample;
the rs_low fault's copy runs the 30 samples at ff 125 C 1.32 V, and the buffer's one-replica fault its
own at ff 27 C 1.32 V), a clean clone of commit 9166684, empty HOME, no standard input, CI=true,
`taskset -c 0,1`, ZF_JOBS=2: 17.4 minutes of pytest (17.8 for the whole `.ci/run`), 29.4 CPU-minutes,
748 ngspice decks.

## What changed

### Start-up at a cost (the reference and the tile's power-up)

The 10 ns step cap was introduced for the fast (1 us) ramp: there the kick's release is a fast edge,
and a 25 ns cap once damped a relaxation oscillation of the start-up loop into a clean start. On a
long ramp the reference follows VDD quasi-statically: the kick releases at VDD of about 0.3-0.4 V
and the loop tracks the supply from there. The fast ramp keeps its 10 ns cap; a ramp of 10 us or
longer is capped at 1/2000 of its length (50 ns on 100 us, 500 ns on 1 ms). A DC sweep of VDD was
tried first and rejected: it starts the design whose start-up circuit is removed (a leakage path
brings it up through the sweep's continuation) where every transient, even the 1 ms one, stays at
zero: it would lose the stuck-state detection.

Measured at ff/-40 C/1.2 V, 10 ns cap against the long-ramp cap:

| ramp | design | peak VREF | peak supply current | kick releases at | time points |
|---|---|---|---|---|---|
| 100 us | committed | 0.6799 / 0.6799 V | 76.4 / 76.4 uA | 31.03 / 31.03 us | 14010 / 2811 |
| 100 us | full-strength kick (patch) | | | 29.62 / 29.62 us | |
| 1 ms | committed | 0.6589 / 0.6589 V | 73.1 / 73.1 uA | 287.95 / 287.51 us | 104010 / 2095 |

(The 1 ms run: 32.6 s of one core at 10 ns, 0.8 s at 500 ns.)

Every state the 10 ns cap was there for is still found, on patched copies of the tree run through the
product's own `zf bench vref` (tests/faults/test_vref_startup_faults.py, patches in tests/faults/):

* the relaxation oscillation: `vref_full_strength_kick.diff` (the kick at full strength, the
  digital kick of docs/vref.md section 2b) oscillates after the 1 us ramp at ff/-40 C/1.2 V (VREF
  swinging -0.25 to 1.12 V to the end of the run, at a 10 ns and at a 25 ns cap alike): the row
  reads 1 s and fails; its long ramps start cleanly, as with the 10 ns cap;
* the stuck zero state: `vref_no_startup.diff` (the start-up circuit removed) ends at 0 V after all
  three ramps at tt/-40 C, every one reported STUCK;
* the committed design passes the same points, and each patch changes only the block it names.

The start-up time of a slow ramp now means something: it is counted from the moment VDD reaches the
table's lowest supply (1.08 V), not from 90 % of the ramp, to VREF staying within 1 % of its final
value for at least 20 us; it is 0 only when VREF was already there. Each start-up row also carries
the VDD at which VREF settled, the overshoot over its settled value and the peak supply current
(averaged over each time step: the trapezoidal rule leaves a two-step ringing of about 8 uA on the
raw samples). All three supplies now run for all three ramps (90 runs, 70 before: the 1 ms ramp ran
at 1.2 V only). The tile's power-up uses the same caps.

### The reference's other parts

* The 24 and 72 HBT instances of Q1 and Q2 are one instance each with `m=` in every deck that has no
  mismatch (the nominal TC, PSRR, loop-gain and start-up decks); Monte Carlo and corner-plus-mismatch
  decks keep the instances, so each has its own mismatch. The two forms give the same operating point
  within 5 uV of VREF (a test holds them to it at the table's tolerances); 5-8x faster.
* The TC sweeps run every 5 C instead of every 1 C, in two halves that start near 27 C (where the
  nodeset lands at once) and go down to -40 C and up to 125 C; a sweep starting at -40 C reached its
  first point by gmin stepping, 2-9 s each. Over all 15 corner and supply points the box TC moved by
  at most 0.03 ppm/C, and the split sweeps agree with the 1 C curve within 0.43 uV. The box TC's
  denominator is VREF at 27 C, interpolated.
* The loop-gain decks run at ngspice's default tolerances instead of the TC's tighter ones (same
  phase margins to 0.001 deg, 2.5-6x faster) and at 10 points per decade instead of 20 (the phase
  margin reads at most 0.18 deg lower over all 45 points).

### One bench run per CI run

Each bench that several tests read runs once per CI run, as a session fixture writing into the run's
own folder `build/test-run/` (wiped when the run starts): the reference's CI form
(`zf bench vref --mc 30 --seed 7`), the tile's short bench, the LNA's short bench (characterisation)
and the bias bench (tests/conftest.py). The LNA's post-layout bench, which runs in the tile, takes its
"pre" column (the schematic with the wiring estimate, what `zf bench tile --short` runs) from the tile's
short run (`pre_points`: checked to be the short RF set) instead of running the same decks again.
The reference's Monte Carlo reproducibility test compares samples of the CI form's run with a second
run of two of its seeds, and the corner-plus-mismatch test re-runs only the TC decks.

### Long decks first, both cores busy to the end

Every deck carries a relative cost (`Deck.cost`: measured seconds of one core by kind); `run_many`
submits the costliest first, so no long start-up deck is left to run alone at the end of a fan-out.

### Limits by count, never by seconds

The eight wall-clock timeouts in src/ (the ngspice runner, DRC, LVS, our rule scripts, extraction
(two), the PCell cache and the layout PNG) are gone: ngspice runs to its own step and iteration
limits (`itl` options, the transient's step count) and fails with its log tail; KLayout and Magic end
on their own. A loaded machine makes CI slower, never red. `git grep -n "timeout=" src` finds
nothing. Each ngspice run has its own folder, wiped before it runs; the PCell cache is written to a
per-process file and renamed into place.

### Nothing waits on anything but its own work

A CI run has no standard input and an empty or missing HOME. Every tool the product or a test starts
(ngspice, KLayout, Magic, $PYTHON_EXE, git) reads /dev/null, so none can stop at a prompt. Each KLayout
gets a folder of its own for TMPDIR and KLAYOUT_HOME: the kit's PCell loader writes, runs and removes
one fixed file in the temp folder, and on a shared one 7 of 48 starts (six at a time) came up without
the library (none of 48 with their own; tests/test_layout.py starts six at once). Magic runs with its
run folder as HOME: started with HOME unset it dies at once (signal 11).

`make test` runs pytest -v, which names each test as it starts, and pytest prints every thread's Python
stack once when a test is still running after 20 minutes (`faulthandler_timeout`; it stops and fails
nothing): a run that stalls shows which test, and which tool call in it, it waits on.

## Short forms run the known worst points

A short bench runs typical plus the known worst point of each of the rows it holds or characterises,
stated in spec/spec.yaml (`worst:` of each row, read by `zf.bench.fanout.short_points`; the table's
loader refuses a point outside its corners, temperatures and supplies). The points come from the full
runs: the LNA's, the buffer's and the tile's rows from the tile's 45-point run (docs/tile.md), the
reference's from its CI form. The tile's short form runs its power-up and two-tone at typical and the
worst points of the rows measured only there (4 points), and its small-signal rows and currents at all
45 points (one DC operating point and one sp deck each, about 2 CPU-s a point): every row but IIP3,
settle and the operating-point match is measured at every point in CI. The LNA's characterisation
runs 8 points, the buffer's 4. The reference's short form
(`zf bench vref --short`) runs its loop, TC and PSRR decks at the worst points' corner and supply
pairs and its start-ups at the points themselves: PSRR is now read at ss/125 C/1.08 V (41.07 dB),
where the short form had read 46.6 dB at 1.2 V (41.10 dB in the CI form; 41.07 before the merged diodes).

## Coverage kept

Every test of the suite before is still there, checking the same rows at the same points or more:

| what | before | after |
|---|---|---|
| the reference's CI form (`--mc 30 --seed 7`): rows | vref, vref_tc, psrr_1k, startup, vref_pm, iref, vref_spread | the same |
| ... corners x supplies (loop gain, TC, PSRR) | 5 x 3 | 5 x 3 |
| ... start-ups | 70 (1 ms at 1.2 V only) | 90 (every ramp at every supply) |
| ... Monte Carlo samples | 30, seed 7 | 30, seed 7 |
| the reference's faults | r2_ratio_skew, rz_shorted, no_startup (`zf fault`) | r2_ratio_skew, rz_shorted, no start-up circuit and a full-strength kick (patches, tests/faults) |
| LNA short bench | 3 points, every row | 7 points (the 3 among them), every row |
| LNA post-layout bench | 3 points, sch/pre/post (the LNA alone) | in the tile: 45 points small-signal, 4 points power-up and two-tone, sch/pre/post at those 4 |
| LNA faults, layout faults, tile faults | as listed in README | the same |
| buffer short bench | 3 points | 3 points (its rows' worst points) |
| tile power-up and small signal | 3 points x 2 ramps | power-up 4 points x 2 ramps; small signal at all 45 points |
| bias bench | gm over T per corner, supply sensitivity, 60 start-ups | the same |
| the tile under mismatch | - | 30 samples (seeds 1-30) at ff 125 C 1.32 V, ff 27 C 1.32 V and ss 125 C 1.08 V: the three currents at each, the small-signal rows at the last |

## What is left

* The worst points in the table come from one 45-point run of `zf bench tile`; a design change that
  moves them needs that run again (it takes about 7 minutes on 8 cores).
* The Monte Carlo runs at the rows' nominal worst points only; a point where mismatch alone makes a row
  worse than there is not searched for.
* A missing tool stops the run at once with the doctor's one-line error; no test is skipped.
