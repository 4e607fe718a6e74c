# zoned-front

A reusable receive front-end tile for the open IHP SG13G2 130 nm kit, generated
in Python for each chip that adopts it: a concurrent dual-band LNA (2.4-2.5 and
5.15-5.35 GHz; inductively degenerated cascode with an Lg||Cp gate tank and a
second gain stage), a sub-1 V Banba bandgap, a constant-gm bias, bias
distribution and a 50 ohm output buffer. A chip profile (`chips/*.yaml`)
regenerates every block.

## Set-up: two commands

On a fresh machine of the `chip` kind (ngspice, KLayout, Magic and the kit under
`$PDK_ROOT/ihp-sg13g2` are on the image; `PDK_ROOT` is set):

    make all     # main job: generate, bench and check every block and the tile on the default profile
    make test    # the tests, then `zf unmet` held to the record spec/met.yaml (CI runs exactly this through .ci/run)
    make ci-profile   # the same, then every test's CPU time and ngspice decks (build/ci_profile.json, .md)
    make unmet        # `zf unmet`: every row not met or not measured, every item not built (see below)

`make` builds its own virtual environment in `.venv/` with the pinned packages
of `requirements.txt` (numpy, scipy, matplotlib, PyYAML, pytest) and installs
`zf` into it. Every make target that runs a bench, a check or the tests (`all`, `test`, `ci-profile`
and the steps `size`, `lna`, `vref`, `tile`, `gds`) first runs `zf doctor`, which stops with a
one-line error naming what is missing and the fix: ngspice (45 or newer), klayout, magic,
`$PYTHON_EXE` with the klayout module, or the kit, or any file of the kit the flow reads: the
ngspice models (the .spiceinit, the corner libraries and every model file they include, each corner's
library section, the OSDI models the .spiceinit loads), the DRC and LVS decks, the KLayout technology
and PCells, the Magic technology and the layer stack (`zf.kit.KIT_FILES`). The tests stop on the same
error (no test is skipped for a missing tool).

Bad input stops every command with a one-line error naming the input and the fix (exit 2), before any
deck runs or any file is written: `--corner`, `--temp` and `--vdd` take only the table's corners,
temperatures (-40, 27, 125 C) and supplies (1.08, 1.2, 1.32 V) (spec/spec.yaml); a block refuses an
option it does not take (each option's help lists the blocks that take it, `zf bench -h`); counts,
seeds and factors have their least, and a Monte Carlo count (`--mc`, `--corner-mc`) is 0 (none) or 2 and
more, never 1 (a sample standard deviation divides by n - 1: one sample gives no sigma; the benches' own
functions refuse it too, tests/test_mc_one_sample.py with the case c-mc-one-sample); a chip profile's fields are checked for kind, range and against the
table (the LNA's current at most the `lna_idd` limit, the buffer's at most `buf_idd`'s); `ZF_JOBS` is
a whole number >= 1. Every `zf` command exits 0 when it passed, 1 when a check ran and failed (a row, a
rule, a start-up, a record that differs or is refused), 2 on a one-line error (bad input, a missing tool or file, a deck
that failed) and 3 on a crash inside zf (an exception it did not expect, printed with its traceback),
so a crash never reads as a failed check or as bad input; only an error while Python loads zf, before
`zf.cli.main` runs, still gives Python's own 1. `make test` runs the tests, then prints `zf unmet` from
the results of that test run (build/test-run), held to the record spec/met.yaml (below): it fails on a
failing test, on a build that differs from the record (a row met there and missed here, or a record
out of date) and on a record that loses what a record committed before it holds. `.ci/run` installs what the image lacks (apt) and runs `make test`. All generated files go
under `build/` (never committed). Set `ZF_JOBS` to limit the parallel ngspice runs (default: all
cores).

`make all` runs, in order: `zf size lna` and `zf spec` (milestone 1), the LNA's
short PVT bench and `zf check lna` (characterisation between 50 ohm ports), the reference's CI bench
(`--mc 30 --seed 7`) and `zf check vref`/`bias`, the buffer's and the tile's benches with their checks,
and the LNA's layout and sign-off (`zf gds lna`, `zf signoff lna`: DRC, LVS, rules, extraction, the
post-layout re-bench in the tile). A failing step (a check that failed, a one-line error, a crash, a
missing tool) does not stop the others (make -k); the job prints `zf unmet` last. It takes `zf unmet`'s
exit 1 (the build differs from the record, or the record is refused; see below: `make test` fails on
either) but not a `zf unmet` that did not finish (another failing status: a record or a history it
cannot read, a crash; no `.venv/bin/zf`; or no `build/results/unmet.json` written). If a step failed or `zf unmet` did not finish, it ends with a line `make all: ...` naming which,
and **`make` exits 2**: GNU make gives 2 for any recipe that fails, whatever status the recipe returned,
and no other. It exits 0 when every step passed and `zf unmet` finished. `make test` gives the same two
statuses (2 on a failing test, a build that differs from the record, or a `zf unmet` that did not
finish). tests/test_exit_status.py runs both targets of a copy of the Makefile with GNU make and
stand-ins for `zf` and `python`, failing one command at a time.

State today (docs/tile.md, docs/lna_signoff.md, docs/bias.md, docs/vref.md): the user's LNA rows and the
buffer's hold at the tile's pins, RFIN to RFOUT through the LNA and the buffer on the real bias chain
(spec.yaml `bench: tile`). Over all 45 PVT points every one of them passes but IIP3: NF 4.32 / 5.43 dB at
the worst point (ss 125 C 1.08 V; margins 0.18 / 0.07 dB), S21 20.1 / 10.4 dB, S11 -10.32 / -10.35 dB,
S22 -10.78 / -11.54 dB, mu >= 1.096 from 0.1 to 20 GHz, the LNA 4.57-7.89 mA, the buffer 2.09-2.90 mA, the
tile 6.90-11.07 mA; IIP3 at the pins reads -16.2 to -22.8 dBm (row >= -10 dBm) and stays on `zf unmet`.

**Under the kit's mismatch the LNA's current row and both NF rows fail, and this design cannot mend
it.** The current and NF rows must also hold at mean + 3 sigma of mismatch at their worst corners
(spec.yaml `mismatch: worst`; every `zf bench tile`, CI's included, runs 30 samples there). The buffer's
and the tile's hold (3.22 mA at ff 27 C 1.32 V, 11.93 mA at ff 125 C 1.32 V); the LNA's current reads
8.62 mA at ff 125 C 1.32 V (row 8 mA) and the NF 4.54 / 5.78 dB at ss 125 C 1.08 V (rows 4.5 / 5.5;
`zf bench tile` at commit 169776f). M1's
and M3's currents are mirrors of minimum-length replicas whose mismatch spreads the LNA's current by
0.24 mA (1 sigma), while the current row and the NF rows hold by 0.11 mA and 0.07 dB (NF b2) at opposite
ends of the same bias; a replica big enough costs more reference current than the row leaves, and a
longer one does not track M1 (docs/bias.md, "Under mismatch": the analysis and four attempts). What would
mend it is a bias that senses M1's own current, or an LNA with NF margin to spend: not done. Those three
rows stay on `zf unmet` with their figures; CI lists them and does not turn red on them (the record
spec/met.yaml holds them as failing at those points; a failure anywhere else turns CI red).

With every spiral's series R at 1.5x both NF rows fail (5.00 / 5.79 dB). The LNA's layout is clean on the
kit's DRC runner with its antenna rules (rule groups main, sg13g2_maximal and antenna; density and fill wait
for a finished tile: docs/lna_signoff.md, "Which rule groups") and LVS-matched. The netlist every bench
simulates is compared with that LVS netlist device by device (types, nets, sizes, spiral models) each
time it is written, and a difference stops the bench (docs/lna_signoff.md, "The netlist the benches
simulate"); through commit 8409b06 nothing compared them. Its extraction in the
tile fails only IIP3, as the schematic does (NF 4.30 / 5.46 dB at ss 125 C 1.08 V, `zf signoff lna` at
commit 169776f). M1's gate net carries an antenna guard (a one-finger nmos on g1) because it is one piece of
metal with two TopMetal2 spirals; the kit's own antenna diode cannot be benched (its model stalls
ngspice's transient at 85 C and above). Through commit 1932d87 the sign-off ran no antenna rule and that
layout fails Ant.b_TopMetal2 on M1's 96 gate fingers. The reference and the bias pass their rows;
they, the distribution and the buffer have no layout yet, nor has the tile (tile_w, tile_h). The figures
of this section are from `zf bench tile` (all 45 points) and `zf signoff lna` at commit 169776f, and from
`zf bench tile --spiral-r 1.5` at commit 9166684 (before the antenna guard).

## Commands

    zf size lna --bands 2.45,5.3 --ids 8m     # noise model fit, Wopt per band, chosen W, input spirals,
                                               # model vs ngspice, Lg||Cp area saving
                                               # -> build/results/lna_size.json, lna_size_nf_vs_w.png
    zf spiral --shape octagon --turns 2 --width 12 --space 3 --din 200 --freq 2.45,5.3
                                               # L, R(f), C, Q(f), peak Q, SRF; writes the SPICE subckt
    zf spiral --solve 3n --freq 2.45 --dout-max 300   # highest-Q geometry for 3 nH at 2.45 GHz
                                               # (one frequency; --freq inside the sweep, 0.1-20 GHz)
    zf spec [BLOCK]                            # the specification table, the user's figure beside ours
    zf check BLOCK [--post]                    # hold build/results/BLOCK.json against the table
    zf unmet [--record]                        # the one list: rows not met or not measured, items not built;
                                               # held to the record spec/met.yaml, the record to its
                                               # committed versions (--record: write it; never a loss)
    zf profile --chip chips/X.yaml             # validate a chip profile
    zf doctor                                  # tools present, the kit's files the flow reads present?

`zf check` reads `build/results/BLOCK.json` = `{"rows": [{"param": <spec row id>,
"corner", "temp", "vdd", "value", "unit"}], "short": bool, "points": [...]}`, prints value, our
limit, the user's figure (`requested`) and the margin per row, writes
`build/results/BLOCK_check.json` and exits 1 if any value of a row the bench holds fails (the rows
whose `bench` is BLOCK, or whose block is BLOCK and which name no other bench), such a row has no
measurement, or a point a row's `conditions` ask for has none. A row another bench holds that this
bench measures too (the LNA's own bench measures the rows the tile's pins hold) is printed as
characterisation and gates nothing. A row whose conditions say `mismatch: worst` also needs, at each of
its `worst` points, a Monte Carlo measurement (a results row carrying `mismatch`: the samples' mean,
sigma, least and greatest; its value mean + 3 sigma, or the worst sample if further out); without one
that point is not measured. A Monte Carlo figure (such a measurement, or one of a row whose conditions say
`mc: true`, the VREF spread) states how many samples gave it (`samples`); one from fewer than two samples,
or stating no count, fails the check and `zf unmet` whatever its value. A short bench says so in its results
(`"short": true`): its missing points are printed as NOT MEASURED (never met) and do not fail the
check; `zf unmet` lists those rows until a full run covers them. A temperature or supply given as a
span ("-40..125", a figure over a sweep) covers every table value inside it.

`zf unmet` prints one table and writes `build/results/unmet.json` (`{"rows": [...]}`, each with
`kind`, `id`, `what`; spec rows also `value`, `where`, `limit`, `requested`, `margin`):
`row` - a row of spec/spec.yaml that fails in the latest results of the bench that holds it (its
`bench`, else its block; post-layout results included) or lacks a measurement at a point its
conditions ask for (another bench's figures of the row are characterisation and never count); `item` - an entry of
spec/deliverables.yaml (what the tile must be made of) whose proof did not run and pass in the
same build (the tests it names, recorded by the test run in `<build>/tests.json`, or a result
file); `out_of_reach` - a row with an `out_of_reach` entry (the docs section with three recorded
attempts, and its best figure), which stays listed. It is empty only when every row is met and
every item built. `ZF_BUILD` chooses the build (CI: `build/test-run`).

**A row once met fails CI when missed.** spec/met.yaml records what the committed design meets in the
build `make test` makes: for every row of the table, the measurements that fail and the points not
measured ("met" when there are none), each named by where it was taken (`post` for post-layout, `mismatch`
for a Monte Carlo figure, then corner/temp/vdd), and for every item whether it is built. `zf unmet` holds
its build to that record after printing the list, and exits 1 when they differ, naming each row and
point: **lost** is a measurement failing at a point the record measured with no failure there, a point not
measured that the record has measured, an item no longer built (a row met in the record and missed now
says "met in the record, missed now"); **gained** is a failure or gap the record holds that the build no
longer has (a point measured now that the record did not measure, whatever it reads), or an item built
now: the design may be better, but the record is out of date, and a later loss of what was gained would
pass unseen. tests/test_met_record.py holds this on made-up tables (each kind and side of a limit just
past and just inside at one of two points, post-layout, Monte Carlo, a garbled or missing record), and
tests/faults/test_met_record_faults.py on design edits applied to copies: the case c-row-regression (the
buffer's back-termination 16.5 um long: buf_s22_b1 lost at ss 125 C 1.32 V) and the LNA's Cp 10 % larger
(nf_b1's nominal figure at ss 125 C 1.08 V and s11_b2 at ss -40 C 1.08 V lost). `zf unmet --record` writes the record from the build
(the command and commit go in its `made` line); it is written from the results of `make test` and
committed with the change that moved them. A record that is missing, not YAML, or does not name exactly
the table's rows and the checklist's items stops `zf unmet` with a one-line error (exit 2). The record is
of the default profile, the only one in chips/: a build of another profile is held to it as well.
`zf unmet` exits 0 when the build agrees with the record and the record loses nothing (below), whatever
the list holds.

**The record only moves forward.** A record re-written from a build that loses a row agrees with that
build, so holding the build to the record alone cannot see the loss once both land together. `zf unmet`
therefore also holds the record, as the file is now, to every version of it committed before (`git log`
of spec/met.yaml in the repository holding it: the records landed), and exits 1 when it loses what any of
them holds, printing `REFUSED` with the row or item, the point and the newest commit holding it: a
measurement failing at a point that record measured with no failure there, a point not measured that it
measured, an item no longer built, a row or item taken out of the table or checklist. A gain (a failure
or gap gone, a row or item new) is accepted. `zf unmet --record` writes no record that loses (exit 1,
the file left as it was): what a landed record holds met can only be won back by mending the design. So
a row once met stays met for good, and a record committed with a loss turns `make test`, and CI, red.
The history must be there to judge: outside a git repository, in a shallow clone (`git fetch
--unshallow`), without git, or with a committed version that is garbled, `zf unmet` stops with a one-line
error (exit 2); `.ci/run` deepens a shallow clone before `make test` (and fails when it cannot). A record no commit holds (a copy of the tree outside its repository) has no landed
record to lose against, and says so. tests/test_met_forward.py holds this on made-up records (each kind
of loss and gain, one landed record of several holding the loss, in both orders), on the case
c-record-ratchet run with the product's `zf unmet` on a copy of the tree made a repository (lost.yaml
committed over landed.yaml refused, naming buf_s22_b1 at ss/125/1.32; gained.yaml and landed.yaml
accepted), on `--record` refusing and writing, on each way the history cannot be read, and on this
repository's own record against its history.

## Buffer and tile (src/zf/blocks/buffer, src/zf/blocks/tile)

    zf bench buffer [--short]      # the buffer alone from a 50 ohm source: characterisation (its rows hold at RFOUT)
    zf bench tile                  # where the LNA's and the buffer's rows hold (spec.yaml `bench: tile`), all 45
                                   # PVT points: power-up (1 us and 100 us ramps) -> settle time, then
                                   # S21, NF, S11, S22, S12, mu and two-tone IIP3 RFIN->RFOUT at the operating
                                   # point the transient reached; the DC currents of the tile, the LNA and the
                                   # buffer as the real bias chain sets them (build/results/tile_currents.json,
                                   # .png), M1's current beside the LNA's design point (tile_bias.json, .md,
                                   # tile_m1.png), the worst case of every row (tile_worst.md), the chain's
                                   # S-parameters and NF with the spec masks (tile_sparams.png)
    zf bench tile --short          # the power-up and the two-tone at typical and the RF-set rows' known worst
                                   # points (spec.yaml `worst`); the small-signal rows and the currents still
                                   # at all 45 points (a DC operating point and an sp deck each)
    zf bench tile --mc 30 --seed 1 # (the default of every tile bench, --short too) the rows that hold under
                                   # mismatch (spec.yaml `mismatch: worst`: the current and NF rows) at their
                                   # worst points, each library's corner-plus-mismatch section, 30 samples
                                   # drawn by setseed 1..30: mean + 3 sigma or the worst sample
                                   # (tile_mc.json, .md, .png)
    zf bench tile --corner tt --temp 27 --vdd 1.2   # the same at the points the lists leave
    zf bench tile --spiral-r 1.5   # a sensitivity, gating nothing: the small-signal rows at all 45 points with
                                   # every spiral's series R x1.5 (build/results/tile_spiral_r.json)

How the small-signal figures are checked. The rows read S11 and S22 as the greatest value (dB) at
every point of the 25 MHz sweep across each band, edges included; S12 as the greatest across both bands;
S21 and NF at the band centres; mu as the least from 0.1 to 20 GHz (zf.bench.sparams.metrics). The
tests hold that extraction in two ways. tests/test_sparams.py feeds it made-up two-ports whose answers
are known by construction, each extreme in both orders. tests/sp_indep.py reads the same circuits with
an independent deck: explicit 50 ohm ports driven by AC both ways, 2.5 MHz steps, its own arithmetic,
the bands taken from the table's text. Every small-signal row of `zf bench tile` is compared with that
reading at all 45 points, and so is each row's worst; so are the post-layout rows (tile_post.json) and
the LNA bench's figures; the tolerance is 0.02 dB (two operating-point solutions of one circuit differ by up to 0.008 dB), and 0.1 % for mu. Planted extraction faults
(tests/faults/test_sparams_faults.py) must move the rows they touch away from that reading. A profile's
band centres and edges must be points of the sweep (multiples of 25 MHz from 0.1 GHz); `zf profile`
refuses any other, naming the field and the nearest point. Not covered: the reading's 2.5 MHz grid
agrees with the bench's 25 MHz one only on the default profile, the one CI benches.

Tile pins: VDD, VSS, RFIN, RFOUT and VREF (the bandgap's output, for the chip's
other blocks and for test). No enable pin: the tile is on when VDD is; the
reference and the bias start by themselves. The buffer is a common-source stage
with a 50 ohm rsil back-termination (S22 set by a resistor, so it holds across
both bands), biased from the distribution through a replica diode.

## Planted faults (tests/faults)

Nothing in the product can be told to break itself. Each planted fault lives in tests/faults/: a
schematic fault is a unified diff against a committed source (the LNA's design YAML, a block's design
module) that a test applies to a copy of the tree with `git apply` and then runs `zf bench` / `zf
check` on; a layout fault is a KLayout Python script (tests/faults/layout/) that edits a copy of the
generated GDS, then the product's DRC, LVS and rule steps run on it; an LVS damage edits a copy of the
generated LVS netlist (a W, L or spiral dimension just past the kit deck's tolerance, read from the
deck; two ports swapped in the `.SUBCKT` line, which our LVS step checks against the block's declared
pins). tests/faults/README.md has how to add one and the table of every fault with the check that
catches it. Each patch and each layout fault script says in its first lines that it is a deliberate test
bug and what it changes; tests/faults/test_fault_files.py holds that, and holds the numbers of every
description of a patch (its header, the README, docs/, the tests' docstrings) to the patch's own lines.

## Layout of the project

- `src/zf/kit.py` - the only module that knows kit paths, the .spiceinit/OSDI
  loading, corner names (mos_tt/ss/ff/sf/fs, hbt, res, cap, _stat, and each
  corner's _mismatch section: `Corner(c, mismatch=True)`)
  and the process figures it reads from the kit (ITF layer stack, MIM density).
- `src/zf/bench/runner.py` - ngspice runner: run folder per deck under
  `build/runs/`, batch mode, parsed `zf_<name>` values at 12 digits, errors with
  the log tail, parallel fan-out on all cores with progress.
- `src/zf/bench/loopgain.py` - loop gain of a loop cut at one node by Tian's
  two-injection method (probe lines, control lines, T(f), unity-gain frequency,
  phase and gain margin); checked against hand-solved loops in tests/test_loopgain.py.
- `src/zf/hand/` - analysis as code: `noise.py` (the paper's eqs. 13/14 fitted to
  ngspice op points), `spiral.py` (our spiral model and solver), `match.py`
  (dual-band input match), `size.py` (`zf size lna`), `area.py` (Lg||Cp saving),
  `route.py` (series R and L of drawn routes).
- `src/zf/signoff/spec.py` - the table and `zf check`.
- `src/zf/profile.py` - chip profiles; `chips/sensor_hub.yaml` is the default.
- `spec/spec.yaml` - the specification table, fixed at milestone 1.
- `docs/milestone1.md` - the milestone-1 report.
- `tests/` - pytest; inputs the project writes itself are in `tests/cases/`.

## Choices made where the issues are silent

- Chip profile fields: `name`, `bands_ghz`, `band_edges_ghz`, `lna_current`,
  `buffer_current`, `tile_current_budget`, `supply`, `pin_side`, `pad_pitch`, each once;
  quantities carry units (`8mA`, `100um`), numbers are plain finite numbers, the name letters, digits
  and _ (it names the chip's design files). The LNA current must lie in 3-8 mA
  (3-16 mA is the window the hand analysis can size; the table's `lna_idd` limit is 8 mA), the buffer's
  in 0.833-3.5 mA (two copies of its output device at least; the table's `buf_idd` limit at most),
  the two bands 1-10 GHz and at least
  1.5:1 apart (the Lg||Cp tank needs that), each band no wider than 15 % of its
  centre, its centre and edges points of the S-parameter sweep (multiples of 25 MHz from 0.1 GHz, where
  the rows are read), and the supply is 1.2 V (the table's figure).
- Noise figures are IEEE: source noise at 290 K at every circuit temperature.
- The spiral model is pessimistic against the one measured SG13G2 octagon in
  KIT_NOTES (Q 16 against 23.5 at 9 GHz): we prefer a model that errs towards
  more loss, so NF figures err high. Its metal resistance carries the kit's
  aluminium TC1 (the `Rparasitic` model of resistors_mod.lib, 3.53e-3/K).
- The LNA's second stage is a cascode (M3 + M4): without it the LNA was only
  stable with resistive loads that cost 2 dB of gain at 125 C.
- Post-layout netlists hold Magic's extracted C and, for the RF routes, our own
  series R and L estimate (`zf.hand.route`: partial self-inductance per segment,
  sheet R with a perimeter skin effect), because Magic gives no L and its R network
  cannot keep the rfmode=1 device form. Supply/ground trees and mutual inductance
  are not in it (docs/lna_signoff.md).
- Package versions are pinned to the newest the Python 3.11 registry serves
  (numpy 2.4.6, the 2.5 line needs Python 3.12).
- `zf unmet` exits 0 whatever the list holds when its build agrees with the record spec/met.yaml and the
  record loses nothing a committed version of it holds (a row never met is a figure to report, not a
  failure of the command); a release reads the list. It exits 1 when the build differs from the record
  or the record is refused. `make all` measures the rows at the points the test run does
  (the same failures and gaps as the record), but runs no tests, so every item the record holds as built
  reads lost in its build; `make all` prints the list and the comparison and does not fail on that exit
  1 (its status comes from its steps), but fails on a `zf unmet` that did not finish (Set-up). `zf check`
  after a short bench passes on what it measured and prints every other point NOT MEASURED; only a full
  run can make a row leave the list.
- A start-up is timed from VDD reaching the table's lowest supply (1.08 V) or 90 % of its own final
  value, whichever comes first, so no supply's row reads later than from 90 % as before.
- Every KLayout we start (PCells, DRC, LVS, PNGs) has a folder of its own for TMPDIR and KLAYOUT_HOME:
  the kit's PCell library writes, runs and removes one fixed file in the temp folder while it loads, and
  KLayouts started together on a shared one came up without the library (7 of 48 starts, six at a time;
  none of 48 with their own). No start is retried, and no run reads or writes the user's ~/.klayout.
- The kit's DRC runs each of its tables on one thread (`--density_thr=1`; the tables still run side by
  side): its deep mode on several threads has crashed at random, and KLayout's crash handler then forks
  and allocates on the damaged heap. The LNA's DRC takes 34.5 s instead of 31.6 s.
- Every tool we start (ngspice, KLayout, Magic, $PYTHON_EXE, git) gets /dev/null for its input: none
  can stop to wait for a terminal or a pipe.

## Layout and sign-off (src/zf/layout, src/zf/signoff)

Modules (kit paths and layers only through `zf.kit`: `klayout_env(tmp)`, `run_klayout(script, tmp)`,
`magic_env(run)`, `python_exe()` ($PYTHON_EXE), `drc_script()`, `lvs_script()`, `magicrc()`,
`layer(name)` from the kit's sg13g2.lyp, `drc_rules()` from the DRC deck's JSON):

- `zf.layout.spiral`: `draw(Geometry, name) -> SpiralLayout` draws our octagon spiral on TopMetal2
  (one TopMetal2 piece per turn, TopMetal1 jumpers and underpass, TopVia2 arrays) with the kit's
  inductor recognition (IND 27/0, IND pins 27/2 across the marker edge, LA/LB on 27/25,
  `inductor2` on 63/0). The kit's LVS extracts it as `inductor` with w, s, d, nr_r equal to the
  Geometry. `lvs_line(inst, la_net, lb_net, sub, geom)` writes the schematic line
  `L1 <LA> <LB> <sub> inductor w=..u s=..u d=..u nr_r=n` (LA = inner end, LB = outer end).
  `fits(geom)` says whether the jumper staircase fits (small din with many wide turns does not).
- `zf.layout.pcells`: `generate([(pcell, params)])` makes SG13_dev PCells in one `klayout -zz` run
  (cached in build/pcells); `place`, `wire`, `box`, `via_stack(bottom, top)`, `pin(net, metal, box)`,
  `ptap_ring`/`ntap_ring`, `strap_rfnmos`, `strap_nmos` (fingers and gates of ng>1 devices).
- `zf.layout.block.Block`: a built layout plus its LVS netlist, spirals, routes and devices;
  `zf.layout.flow`: `signoff(block, dir)` and `check(block, gds, netlist, dir, "drc"|"lvs"|"rules")`;
  `zf.layout.testblock`: the common-source test block (4 x rfnmos, cmim, rppd, spiral, guard ring).
- `zf.signoff.drc` (the kit's runner with `--antenna --no_density`: rule groups main, sg13g2_maximal and
  antenna, each checked to have run; counts per rule from the lyrdb),
  `zf.signoff.lvs` (kit deck in deep mode; verdict from the log and the lvsdb; property
  mismatches, unmatched devices/nets/pins), `zf.signoff.rules` (our rules: GR.1/GR.2 guard ring
  closed, >= 1 um wide and on the ground net around the amplifying gates; SP.1/SP.2 spiral keep-out),
  `zf.signoff.extract` (Magic C or R+C with the spirals replaced by our model; the KLayout
  area/perimeter estimator only when asked, `method="klayout"`; a Magic failure is an error, never
  a switch of method; the netlist header and the sign-off report name the method that ran).

MOS instance form for LVS: schematic `M1 d g s b sg13_lv_nmos w=10u l=0.13u ng=4 m=4 rfmode=1`
matches four rfnmos PCells (w=10u ng=4) wired in parallel: the reader multiplies W by m, the
extracted fingers combine to W=40u, and rfmode is compared (rfnmos cells give 1, nmos cells 0).

Commands:

    zf gds lna [--chip X]            # build/lna/lna.gds, lna_lvs.cir (from the LnaDesign), lna.png
    zf signoff lna                   # DRC, LVS, rules, Magic C extraction, post-layout re-bench in the tile
                                     # at its pins (build/results/tile_post.json, zf check tile --post),
                                     # lna_signoff.json; exit 1 if any of them fails, the post check too
    pytest tests/test_lna_layout.py  # LNA DRC/LVS/rules/extraction, second profile
    zf gds testblock                 # build/cs_stage/cs_stage.gds and .cir
    zf signoff testblock [--rc]      # DRC, LVS, rules, extraction
    pytest tests/test_layout.py      # about 2 minutes
    pytest tests/faults/test_layout_faults.py   # planted layout faults: scripts editing a copy of the GDS
                                                # (tests/faults/README.md)

## The LNA (src/zf/blocks/lna)
Design object, netlist and benches; see docs/lna.md for the figures. The planted faults of every block
are patches that the tests apply to copies of the tree: tests/faults/README.md.

    zf bench lna --short [--corner tt,ss,ff]   # characterisation between 50 ohm ports (the LNA's rows hold at
                                               # the tile's pins: zf bench tile): typical and each LNA row's
                                               # known worst point, filtered by --corner/--temp/--vdd
    zf bench lna                               # all 5 x 3 x 3 PVT points (--corner/--temp/--vdd filter)
    zf check lna                               # its figures against the limits, as characterisation (gates nothing)
    zf bench lna --corner tt --temp 27 --vdd 1.2 --rows s11_b1,nf_b1
                                               # some rows only: the S-parameter deck of each point (iip3_b1
                                               # adds the two-tone; no P1dB sweep, no noise split)
    zf tune lna [--fresh] [--wiring build/lna/wiring_c.json] [--iters N]
                                               # re-tune inside the tile (buffer and real bias chain) at the
                                               # worst PVT points in ngspice (with the layout's extracted
                                               # wiring C and, from wiring_rl.json beside it, the routes' R
                                               # and L) -> src/zf/blocks/lna/design_<chip>.yaml
    pytest tests/test_lna_netlist.py tests/test_lna_bench.py

Bench parasitics: the committed design carries the wiring capacitors extracted from its own layout
(`notes.wiring_c`, written by `zf signoff lna` to build/lna/wiring_c.json) and its RF routes'
series R and L (`notes.wiring_rl`, build/lna/wiring_rl.json, `zf.hand.route`); every LNA bench, the
tuner and the tile bench simulate the block with them (`zf.blocks.lna.netlist.bench_block`). The
block itself (`block()`: LVS, layout, the no-ideal-element check) never holds them. A chip profile
that regenerates the LNA re-runs `zf tune lna`, `zf signoff lna --no-rebench` and `zf tune lna
--wiring build/lna/wiring_c.json` until the extracted wiring stops moving (for the default profile
the last round moved C by under 0.1 % and L by 0.4 %; see docs/lna.md for the tuning history).

Pins of `zf_lna`: vdd vss rfin rfout ibias ibias2 vcas. `ibias` is the reference current into M1's
wide-swing mirror, `ibias2` the one of the second stage (M3), `vcas` the current into the stack that
biases the cascode gates (M2, M4). `zf bench lna` drives the three, at each PVT point, with the
currents the tile's bias chain delivers there (`zf.blocks.lna.sim.on_chain`, the tile's DC operating
point); the tuner runs the whole tile, whose distribution is sized from the design's own (`ibias_a`,
`ibias2_a`, `icas_a`). `zf bench lna` writes build/results/lna.json (spec rows),
lna_detail.json (S22, K, NFmin, IIP3 slope, P1dB, noise split, each point's reference currents),
build/lna/*.s2p and build/results/lna_{s11,s21,nf}.png. The LNA current row counts the supply
current plus the three reference currents.

## Reference and bias (src/zf/blocks/vref, bias, biasdist)
Banba bandgap (VREF 0.6 V; its core current's tap feeds the distribution), constant-gm bias for the
LNA's M1, bias distribution; see docs/vref.md and docs/bias.md.

    zf bench vref --mc 30 --seed 7             # CI form: 5 corners x 3 supplies, TC by dc sweeps every 5 C, PSRR,
                                               # start-up (90 runs: 1 us, 100 us, 1 ms ramps, -40/125 C, 3 supplies;
                                               # timed from VDD = 1.08 V, with overshoot and peak supply current),
                                               # loop gain and phase margin (45 points),
                                               # 30-sample MC (spread, and each sample's TC)
    zf bench vref [--short] [--corner tt,ss] [--temp -40] [--vdd 1.2] [--rows startup,psrr_1k] [--mc N --seed S]
                                               # a part of it; same seed -> identical MC numbers
    zf bench vref --corner-mc 20               # + each corner plus mismatch (the kit's <corner>_mismatch sections),
                                               # 20 samples per corner and supply: start-up (1 us ramp, -40/125 C),
                                               # loop gain and PSRR, TC sweep and current: 600 + 300 + 60 decks;
                                               # rows tagged mc=seed..., held by zf check vref
    zf check vref                              # build/results/vref.json against the table
    zf bench bias && zf check bias             # gm(M1) over -40..125 C per corner and supply (1.08/1.2/1.32 V), the
                                               # generator's and M1's line sensitivity, and the chain's start-up
                                               # from 60 ramps -> build/results/bias.json, bias_gm_vs_temp.png
    pytest tests/test_vref*.py                 # about 2-3 minutes on 2 cores

`zf.blocks.biasdist.currents()` gives the current of each distribution output (lna1 from the constant-gm
generator's line; lna2, buf and cas from the bandgap's), sized from the chip profile and the LNA/buffer
designs. docs/bias.md has the chain's analysis.
