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

1. Write `tests/faults/layout/<fault>.py`: arguments `in.gds out.gds` and options naming what to edit
   (cell names, pin labels, layers), never coordinates; find the place in the layout, edit it, write the
   copy, print one line; `gdsedit.fail(...)` when there is no place to plant it.
2. Add it to `LNA` (and `TESTBLOCK` if the test block has such a place) in `test_layout_faults.py`: the
   script's options, the check that must fail, the checks that must still pass, and in `reason_on_lna` /
   `reason_on_testblock` what the failing check must say.
3. Add its row below.

| fault | script (options on the LNA; on the test block) | check that must catch it, and the reason asserted | checks that must still pass | test |
|---|---|---|---|---|
| spiral_turn_short | `spiral_turn_short.py --cell lna_lg`; `--cell cs_stage_L1`: a TopMetal2 bar across the two outer turns on the flat opposite the leads | LVS: the only property mismatch is the spiral's inductor (LG; L1), its turn count one less (`nr_r=(2, 3)`; `(1, 2)`) | rules | `tests/faults/test_layout_faults.py::test_lna_layout_fault[spiral_turn_short]`, `::test_testblock_layout_fault[spiral_turn_short]` |
| guard_ring_removed | `guard_ring_removed.py --cells lna_guard1 lna_guard3`; `--cells cs_stage_guard`: the amplifying stages' ring cells deleted with their references | rules: exactly GR.1 fails, every amplifying gate outside a ring (296 of 296; 16 of 16); on the test block also GR.2 (no ring left) | LVS on the LNA (the test block's VSS pin sits on its ring) | `::test_lna_layout_fault[guard_ring_removed]`, `::test_testblock_layout_fault[guard_ring_removed]` |
| net_short | `net_short.py --nets vdd --metal TopMetal2` (vdd to the nearest other net: the d1 track); `--nets OUT VSS`: a bar filling the gap between the closest facing shapes | LVS: net mismatches on both nets (VDD, D1; OUT, VSS) | rules | `::test_lna_layout_fault[net_short]`, `::test_testblock_layout_fault[net_short]` |
| net_open | `net_open.py --net ibias`; `--net OUT`: the net's longest shape cut across with a 2 um gap | LVS: a net mismatch on the cut net (IBIAS; OUT) | rules | `::test_lna_layout_fault[net_open]`, `::test_testblock_layout_fault[net_open]` |
| device_missized | `device_missized.py --ring lna_guard1 --row 0 --factor 0.9`; `--ring cs_stage_guard ...`: M1's copies (the lowest row in the ring) get a channel 0.9 x as wide, their cell copied if M2 shares it | LVS: the only property mismatch is M1's W, nothing unmatched (`W=(252, 280)`; `W=(36, 40)`) | DRC (clean), rules | `::test_lna_layout_fault[device_missized]`, `::test_testblock_layout_fault[device_missized]` |
| spacing_cut | `spacing_cut.py --metal TopMetal2`: the shape that reaches the kit's minimum space less 5 nm with the shortest move and no connection changed (the na track, 5 nm towards the nin lead stub: 2 -> 1.995 um) | DRC: exactly the metal's space rule (`TM2.b`), the minimum printed as read from the kit | LVS, rules | `::test_lna_layout_fault[spacing_cut]` (the test block has no shape that can move so) |
