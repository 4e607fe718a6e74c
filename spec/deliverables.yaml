# What the tile must be made of, besides meeting spec/spec.yaml: each item with the proof that it is
# built. `zf unmet` lists an item until its proof ran and passed in the same build: every test named
# under `tests` passed in that build's test run (its tests.json), or the result file named under
# `result` (in the build's results/) has `key` true. A proof names the test that will prove an item
# before the item exists; until then the item reads "not run in this build".
items:
  # ------------------------------------------------------------------ the tile
  - id: gds_tile
    what: "`zf gds tile`: the tile assembled in 1.0 x 0.9 mm from the blocks' layouts"
    proof: {tests: [tests/test_tile_layout.py::test_gds_tile_writes_the_assembled_tile]}
  - id: tile_drc
    what: the tile's DRC with density and fill, clean in the full deck
    proof: {tests: [tests/test_tile_layout.py::test_tile_drc_clean_with_density_and_fill]}
  - id: tile_lvs
    what: the tile's LVS, matched
    proof: {tests: [tests/test_tile_layout.py::test_tile_lvs_match]}
  - id: signoff_tile
    what: "`zf signoff tile`: DRC, LVS, extraction and the power-up and chain benches on the extracted tile"
    proof: {tests: [tests/test_tile_signoff.py::test_signoff_tile_passes]}
  - id: powerup_chain
    what: the power-up bench through the chain (bandgap, bias, LNA and buffer from a VDD ramp, then the small-signal figures at the state it reached)
    proof: {tests: [tests/test_tile.py::test_powerup_settles_and_small_signal_matches_transient]}
  # ------------------------------------------------------------------ block layouts and sign-offs
  - id: signoff_lna
    what: the LNA laid out and signed off (DRC, LVS, our rules, extraction, post-layout bench)
    proof: {tests: [tests/test_lna_layout.py::test_lna_drc_clean, tests/test_lna_layout.py::test_lna_lvs_match,
                    tests/test_lna_layout.py::test_lna_rules_pass, tests/test_lna_layout.py::test_lna_extraction,
                    tests/test_lna_layout.py::test_lna_post_layout_rebench_meets_spec]}
  - id: signoff_vref
    what: the bandgap laid out and signed off (DRC, LVS, extraction, post-layout TC, PSRR, start-up and spread)
    proof: {tests: [tests/test_vref_layout.py::test_vref_signoff_passes]}
  - id: signoff_bias
    what: the bias generator laid out and signed off
    proof: {tests: [tests/test_bias_layout.py::test_bias_signoff_passes]}
  - id: signoff_biasdist
    what: the bias distribution laid out and signed off
    proof: {tests: [tests/test_bias_layout.py::test_biasdist_signoff_passes]}
  - id: signoff_buffer
    what: the 50 ohm buffer laid out and signed off
    proof: {tests: [tests/test_chain_layout.py::test_buffer_signoff_passes]}
  # ------------------------------------------------------------------ views
  - id: view_symbol
    what: "`make views`: the xschem symbol"
    proof: {tests: [tests/test_views.py::test_symbol]}
  - id: view_lef
    what: "`make views`: the LEF abstract"
    proof: {tests: [tests/test_views.py::test_lef]}
  - id: view_liberty
    what: "`make views`: the Liberty view"
    proof: {tests: [tests/test_views.py::test_liberty]}
  - id: view_veriloga
    what: "`make views`: the Verilog-A models, checked against transistor level"
    proof: {tests: [tests/test_views.py::test_veriloga_matches_transistor_level]}
  - id: view_datasheet
    what: "`make views`: the datasheet"
    proof: {tests: [tests/test_views.py::test_datasheet]}
  - id: lef_pins_between_profiles
    what: the LEF pins identical between chip profiles
    proof: {tests: [tests/test_views.py::test_lef_pins_identical_between_profiles]}
  # ------------------------------------------------------------------ the next release
  - id: profile_5g8
    what: the 5.8 GHz-only chip profile, regenerated, tuned and signed off
    proof: {tests: [tests/test_profiles.py::test_5g8_profile_signed_off]}
  - id: lna_bypass
    what: the LNA bypass switch
    proof: {tests: [tests/test_bypass.py::test_bypass_meets_its_rows]}
  - id: vref_trim
    what: the trimmed reference (trim code, range and step)
    proof: {tests: [tests/test_vref_trim.py::test_trimmed_spread_meets_its_row]}
  # ------------------------------------------------------------------ planted faults
  - id: fault_m1_quarter
    what: "planted fault: M1 at a quarter width; NF and S11 fail"
    proof: {tests: ["tests/faults/test_lna_faults.py::test_lna_fault_is_caught[m1_quarter]"]}
  - id: fault_cp_dropped
    what: "planted fault: Cp dropped; the 2.45 GHz match fails"
    proof: {tests: ["tests/faults/test_lna_faults.py::test_lna_fault_is_caught[cp_dropped]"]}
  - id: fault_r2_ratio
    what: "planted fault: the bandgap resistor ratio +20 %; TC fails"
    proof: {tests: ["tests/faults/test_vref_faults.py::test_vref_fault_is_caught[r2_ratio_skew]"]}
  - id: fault_spiral_turn_short
    what: "planted fault: a spiral turn shorted; LVS fails"
    proof: {tests: ["tests/faults/test_layout_faults.py::test_lna_layout_fault[spiral_turn_short]"]}
  - id: fault_guard_ring_removed
    what: "planted fault: the LNA guard ring removed; our rule script flags it"
    proof: {tests: ["tests/faults/test_layout_faults.py::test_lna_layout_fault[guard_ring_removed]"]}
  - id: lvs_damage_wl
    what: "LVS damage: one device's W or L just past the LVS deck's tolerance; LVS alone catches it"
    proof:
      tests:
        - "tests/faults/test_lvs_damage.py::test_wl_just_past_tolerance_fails_lvs[cs_stage-mos_l]"
        - "tests/faults/test_lvs_damage.py::test_wl_just_past_tolerance_fails_lvs[cs_stage-res_w]"
        - "tests/faults/test_lvs_damage.py::test_wl_just_past_tolerance_fails_lvs[cs_stage-spiral_w]"
        - "tests/faults/test_lvs_damage.py::test_wl_just_past_tolerance_fails_lvs[lna-mos_w]"
        - "tests/faults/test_lvs_damage.py::test_wl_just_past_tolerance_fails_lvs[lna-res_l]"
        - "tests/faults/test_lvs_damage.py::test_wl_just_past_tolerance_fails_lvs[lna-spiral_d]"
  - id: lvs_damage_ports
    what: "LVS damage: two ports swapped in the subcircuit line; LVS alone catches it"
    proof:
      tests:
        - "tests/faults/test_lvs_damage.py::test_swapped_ports_fail_lvs[cs_stage-IN-OUT]"
        - "tests/faults/test_lvs_damage.py::test_swapped_ports_fail_lvs[lna-vdd-vss]"
