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

    make all     # main job: venv, tool check, size the LNA on the default profile, print the spec table
    make test    # the tests (CI runs exactly this through .ci/run)

`make` builds its own virtual environment in `.venv/` with the pinned packages
of `requirements.txt` (numpy, scipy, matplotlib, PyYAML, pytest) and installs
`zf` into it. Every make target first runs `zf doctor`, which stops with a
one-line error naming ngspice, klayout or magic if one is missing. All
generated files go under `build/` (never committed). Set `ZF_JOBS` to limit the
parallel ngspice runs (default: all cores).

The main job grows with the project: today it is milestone 1 (hand analysis and
the fixed specification table); the bench, layout and sign-off of the tile on
the default profile join it as their issues land.

## Commands

    zf size lna --bands 2.45,5.3 --ids 8m     # noise model fit, Wopt per band, chosen W, input spirals,
                                               # model vs ngspice, Lg||Cp area saving
                                               # -> build/results/lna_size.json, lna_size_nf_vs_w.png
    zf spiral --shape octagon --turns 2 --width 12 --space 3 --din 200 --freq 2.45,5.3
                                               # L, R(f), C, Q(f), peak Q, SRF; writes the SPICE subckt
    zf spiral --solve 3n --freq 2.45 --dout-max 300   # highest-Q geometry for 3 nH at 2.45 GHz
    zf spec [BLOCK]                            # the specification table, the user's figure beside ours
    zf check BLOCK [--post]                    # hold build/results/BLOCK.json against the table
    zf profile --chip chips/X.yaml             # validate a chip profile
    zf doctor                                  # tools and kit present?

`zf check` reads `build/results/BLOCK.json` = `{"rows": [{"param": <spec row id>,
"corner", "temp", "vdd", "value", "unit"}]}`, prints value, our limit, the
user's figure and the margin per row, writes `build/results/BLOCK_check.json`
and exits 1 if any row fails or a spec row of the block has no measurement.

## Layout of the project

- `src/zf/kit.py` - the only module that knows kit paths, the .spiceinit/OSDI
  loading, corner names (mos_tt/ss/ff/sf/fs, hbt, res, cap, _stat, _mismatch)
  and the process figures it reads from the kit (ITF layer stack, MIM density).
- `src/zf/bench/runner.py` - ngspice runner: run folder per deck under
  `build/runs/`, batch mode, parsed `zf_<name>` values at 12 digits, errors with
  the log tail, parallel fan-out on all cores with progress.
- `src/zf/hand/` - analysis as code: `noise.py` (the paper's eqs. 13/14 fitted to
  ngspice op points), `spiral.py` (our spiral model and solver), `match.py`
  (dual-band input match), `size.py` (`zf size lna`), `area.py` (Lg||Cp saving).
- `src/zf/signoff/spec.py` - the table and `zf check`.
- `src/zf/profile.py` - chip profiles; `chips/sensor_hub.yaml` is the default.
- `spec/spec.yaml` - the specification table, fixed at milestone 1.
- `docs/milestone1.md` - the milestone-1 report.
- `tests/` - pytest; inputs the project writes itself are in `tests/cases/`.

## Choices made where the issues are silent

- Chip profile fields: `bands_ghz`, `band_edges_ghz`, `lna_current`,
  `buffer_current`, `tile_current_budget`, `supply`, `pin_side`, `pad_pitch`;
  quantities carry units (`8mA`, `100um`). The LNA current must lie in 3-16 mA
  (the window the hand analysis can size), the two bands 1-10 GHz and at least
  1.5:1 apart (the Lg||Cp tank needs that), each band no wider than 15 % of its
  centre, and the supply is 1.2 V (the table's figure).
- Noise figures are IEEE: source noise at 290 K at every circuit temperature.
- The spiral model is pessimistic against the one measured SG13G2 octagon in
  KIT_NOTES (Q 16 against 23.5 at 9 GHz): we prefer a model that errs towards
  more loss, so NF figures err high.
- Package versions are pinned to the newest the Python 3.11 registry serves
  (numpy 2.4.6, the 2.5 line needs Python 3.12).
