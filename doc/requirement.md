# The requirement, item by item: built or not

Every item of the requirement (shared/SPEC.md; its copy tests/fixtures/SPEC.md) in its order: each bullet,
numbered part and sub-bullet, and each sentence of its paragraphs, quoted in full or in part. `built`
names the tests that check it; `partly` and `not built` name what is missing and the row of UNMET.md
(`UNMET: <row>`) that lists it. tests/test_requirement.py checks that every item has a row, every test
named exists, and every UNMET row named is in UNMET.md (and every row of UNMET.md's parts table is named
here).

| # | requirement (quoted) | status | where, checked by / missing |
|---|---|---|---|
| 1 | Drokeep: pitch-matched domino read-column slices for SG13G2, in Python with gdstk, for a research group's register-file and CAM team. | built | the five conventional columns and their slices; test_layout.py::test_a_column_is_its_slices_stacked_in_alternating_rows |
| 2 | rules.py: one table of the SG13G2 rule values used, each row naming its rule in the kit's DRC deck. | built | drokeep/rules.py; test_rules.py::test_each_rows_value_equals_the_kits, test_rules.py::test_the_table_agrees_with_the_kit |
| 3 | A slice spec: leg count N (4, 8, 16, 20, 32), keeper type, device sizes, VBIAS. | built | specs/*.yaml, drokeep/spec.py (the keeper types other than `conv` are not built: see their rows); test_spec.py::test_every_allowed_leg_count_loads, test_spec.py::test_other_leg_counts_fail, test_spec.py::test_vbias_one_step_outside_fails, test_spec.py::test_a_bad_spec_is_refused_naming_its_field |
| 4 | PDK_ROOT/ihp-sg13g2 models (sg13_lv_nmos, sg13_lv_pmos, ptap1, ntap1), the kit's .spiceinit, cornerMOSlv.lib. | built | drokeep/kit.py; test_nokit.py::test_the_real_kit_is_found_when_present, test_char.py::test_one_run_gives_its_measures_in_a_fresh_folder_with_one_thread |
| 5 | gdstk layout generator, LEF, Verilog with specify blocks, Liberty from own ngspice runs, a one-page datasheet. | built | the written schematics cdl/*.cdl and a generator per slice (drokeep/layout/slices.py); LEF for every slice and column; Verilog, Liberty and a datasheet per column (a slice alone has no function a timer or a reader could use); test_signoff.py::test_kit_lvs_matches_each_cell_against_its_hand_cdl, test_lef.py::test_the_committed_lef_equals_the_regenerated_one, test_views_verilog.py::test_the_specify_delays_and_checks_equal_the_typ_liberty, test_liberty.py::test_each_committed_figure_of_every_cell_lies_within_1_percent_or_half_a_ps_of_a_regenerated_run, test_datasheet.py::test_the_committed_datasheet_is_the_regenerated_one |
| 6 | Column macro LEF and GDS, tiled by script. | built | drokeep/layout/column.py; test_layout.py::test_a_column_is_its_slices_stacked_in_alternating_rows, test_lef.py::test_the_lef_holds_every_slice_once_and_then_every_column |
| 7 | Template fixed in numbers: slice pitch, leg height, rail widths on Metal1, NWell and pSD edges, tap policy. VBIAS and the keeper reference run on their own Metal3 track, never on the shared rails. | partly | the template's numbers are fixed and checked (test_layout.py::test_each_slice_keeps_the_template, test_layout.py::test_the_template_check_fails_one_step_off_and_passes_exactly_on) and every head row keeps its Metal3 line for VBIAS free and blocked in the LEF (test_lef.py::test_the_vbias_line_of_every_head_row_is_blocked_on_metal3_full_width); but no cell yet carries VBIAS or a keeper reference on it. UNMET: rate-sensing head |
| 8 | Every layout shape comes from rules.py. For each row, a test draws a pair exactly at the value and one grid step below: run_drc.py passes the first and flags the second. | built | tests/cases/rule_pairs.py; test_rules.py::test_every_drawable_row_has_a_pair, test_rules.py::test_the_pass_gds_gives_zero_drc_errors, test_rules.py::test_the_fail_gds_flags_the_rows_own_rule_at_its_structure |
| 9 | Leg cells are AND2 pulldowns, clock-footed. Dynamic nodes are precharged by CLK low and evaluate on CLK high. | built | test_function.py::test_ngspice_out_in_every_phase_is_the_function, test_views_verilog.py::test_precharge_gives_0_and_evaluation_the_or_of_the_and_legs |
| 10 | First release, five central slices: 2-leg pulldown, footer/tap end slice, head with conventional feedback keeper, head with rate-sensing keeper (keeper M1, feedback M2, precharge M3, subthreshold reference M4 on VBIAS, shutoffs M5 and M6), skewed output inverter. Tile 4 to 32 legs. Size the keepers with the documents' method, recomputed for SG13G2: | partly | four of the five central slices (dk_pd2, dk_end, dk_head_conv, dk_inv; also dk_nand2) tiled to 4, 8, 16, 20 and 32 legs; the head with the rate-sensing keeper and the keeper sizing by the documents' method are not built. UNMET: rate-sensing head; UNMET: keeper sizing |
| 11 | keeper width from linear-region current = Ioff x Wpd at the output noise limit; | not built | the keeper is a chosen W/L (specs/*.yaml). UNMET: keeper sizing |
| 12 | R_ref = a*R_dynon + b*R_dynleak; | not built | UNMET: rate-sensing head |
| 13 | I_ref = R_ref*C_ref; | not built | UNMET: rate-sensing head |
| 14 | design at the fast-NMOS/slow-PMOS corner. | not built | UNMET: keeper sizing |
| 15 | Ioff, C_dyn and the rates are extracted from this kit's models, not taken from the paper. | partly | C_dyn is measured on the extracted columns (test_bench.py::test_dyn_capacitance_and_its_gate_part_equal_a_small_signal_bench); Ioff and the rates are not extracted for a sizing. UNMET: keeper sizing; UNMET: rate-sensing head |
| 16 | Next release: conditional keeper (weak PK1, delayed strong PK2 via inverter chain and NAND), leakage-replica current-mirror keeper with a shared bias slice, voltage-regulated static keeper, dual keeper against charge sharing, clock driver, tie and fill slices. Up to 20 cells. | not built | UNMET: next release |
| 17 | Options: Monte Carlo (make target) over the kit's MOS mismatch parameters, 200 samples per keeper at 20 and 32 legs. CI runs 20 samples. | not built | UNMET: Monte Carlo |
| 18 | The column macro is placed as a block beside sg13g2_stdcell drivers and latches, and OpenROAD routes the block. | built | specs/block.yaml, drokeep/flow/block.py; test_block.py::test_the_flow_runs_to_the_merged_gds, test_block.py::test_every_column_input_is_driven_by_a_flop_on_the_inverted_clock_and_out_captured_by_a_latch |
| 19 | ngspice on Magic- or klayout-pex-extracted columns, at the typical and slow corners: | partly | on the Magic extraction (klayout-pex as the lower bound), typ and slow; the figures are the rows below. UNMET: output bump; UNMET: UGDN |
| 20 | clk-to-out delay for one leg on; | built | test_bench.py::test_clk_to_out_of_every_leg_equals_a_hand_bench, test_pex.py::test_clk_to_out_of_the_extracted_column_lies_in_the_bracket |
| 21 | output bump with all legs off and the inputs at a stated noise voltage; | not built | UNMET: output bump |
| 22 | UGDN; | not built | UNMET: UGDN |
| 23 | keeper ratio; | built | a DC run of the slices' devices (the C-only extraction adds nothing a DC run sees); test_datasheet.py::test_the_keeper_ratio_and_its_currents_equal_a_bench_of_single_devices |
| 24 | power. | built | stated as energy per cycle and leakage, not as a power (the datasheets say so); test_bench.py::test_energy_per_cycle_equals_a_hand_bench, test_datasheet.py::test_leakage_per_state_and_for_the_cell_equals_the_leakage_bench |
| 25 | Hold test: with all legs leaking at the hot fast-NMOS corner, the dynamic node stays above the output inverter trip point through the evaluation window. | not built | UNMET: hold test |
| 26 | For the rate-sensing keeper, R_ref lies between R_dynleak and R_dynon at every corner. | not built | UNMET: rate-sensing head |
| 27 | The paper's delay and power table is printed beside our figures as comparison only. | built | test_datasheet.py::test_the_papers_numbers_are_the_seed_files |
| 28 | Monte Carlo reports the failing fraction and the delay spread per keeper. | not built | UNMET: Monte Carlo |
| 29 | Verilog: precharge gives 0; evaluation gives the OR of the AND legs. The Liberty tables hold the CLK-to-out arc and the setup of the data inputs to CLK. | built | test_views_verilog.py::test_precharge_gives_0_and_evaluation_the_or_of_the_and_legs, test_liberty.py::test_every_data_pin_has_setup_rise_and_fall_and_hold_rise_to_clk_and_shares_its_kinds_worst |
| 30 | CLK and data swapped on a leg cell. | built | test_function.py::test_clk_wired_into_a_legs_a_input_is_caught_by_the_vector_check |
| 31 | Keeper feedback from the output inverter cut. | built | test_function.py::test_a_cut_keeper_feedback_is_exercised_and_lvs_is_its_named_gate, test_signoff.py::test_each_damaged_copy_is_caught_by_lvs |
| 32 | The only contact on the sense node removed. | not built | the sense node is the rate-sensing keeper's, which is not built; the contacts CI removes are on other nodes. UNMET: fault, sense node contact |
| 33 | VBIAS moved onto VDD. | not built | no cell has VBIAS. UNMET: fault, VBIAS onto VDD |
| 34 | A rules.py spacing lowered below the deck. | built | test_rules.py::test_a_rules_py_spacing_lowered_below_the_deck_is_caught, test_signoff.py::test_a_metal1_spacing_cut_below_m1b_is_caught_by_drc |
| 35 | Keep test inputs that the project writes itself in tests/cases/, and files taken from elsewhere in tests/fixtures/. | built | tests/cases/, tests/fixtures/; test_shared_cases.py::test_every_shared_case_has_an_equal_copy_under_tests_fixtures_cases |
| 36 | CI must run this check on every landing: the central cells and, for row cells, the routed block come first, sequential cells with their Liberty arcs, and more cells only after these pass. | built | .ci/run runs `make test`: the columns (the library's clocked cells, with their Liberty arcs) and the routed block; test_ci.py::test_ci_run_checks_the_tools_after_the_debian_packages_and_before_the_build |
| 37 | Rebuild every cell from source; the kit's run_drc.py with --no_density reports zero errors on each cell (tapless cells between tap cells) and on an abutment array; LVS (the kit's KLayout deck, or Magic with netgen) matches a schematic that was not derived from the layout; ngspice on a netlist with Magic or klayout-pex parasitics matches the Verilog model at a typical and a slow corner (current-mode and HBT cells must also reach the stated swing; only cells with no logic get a stated DC test instead); for row cells, OpenSTA reads the Liberty file and OpenROAD places and routes a block that uses every cell, whose merged GDS passes DRC and LVS. | built | test_signoff.py::test_kit_drc_reports_zero_errors_on_each_cell, test_signoff.py::test_kit_drc_flat_reports_zero_errors_on_each_column_and_the_abutment_array, test_signoff.py::test_kit_lvs_matches_each_cell_against_its_hand_cdl, test_signoff.py::test_one_devices_w_or_l_just_past_the_lvs_tolerance_or_two_ports_swapped_in_a_subcircuit_line_fail_lvs, test_signoff.py::test_the_lvs_of_a_cell_on_a_removed_or_garbled_input_is_an_error_never_a_match, test_function.py::test_ngspice_equals_the_verilog_model_in_icarus, test_liberty.py::test_opensta_reads_each_liberty_without_any_warning_and_lists_every_arc_of_every_cell, test_block.py::test_the_merged_gds_passes_the_kit_drc_flat_with_zero_errors, test_block.py::test_the_merged_gds_matches_its_netlist_in_the_kit_lvs |
| 38 | The committed LEF equals the regenerated one and each committed Liberty figure lies within 1% of it (or 0.5 ps), Verilog delays come from the Liberty file, one arc a cell re-simulates within 5% or 2 ps of its table, whichever is larger, and a KLayout XOR of diffusion, poly and first metal finds no cell equal to a kit cell. | built | test_lef.py::test_the_committed_lef_equals_the_regenerated_one, test_liberty.py::test_each_committed_figure_of_every_cell_lies_within_1_percent_or_half_a_ps_of_a_regenerated_run, test_views_verilog.py::test_the_specify_delays_and_checks_equal_the_typ_liberty, test_char.py::test_one_arc_resimulated_by_its_own_bench_lies_within_5_percent_or_2_ps, test_xor.py::test_no_cell_of_ours_equals_a_kit_cell |
| 39 | CI also damages copies (a spacing cut below the rule, the only contact of a node removed, two inputs of an asymmetric cell swapped or an inner node cut, a LEF pin moved off its shape, a Liberty delay halved), each of which must be caught, and ends within 60 minutes. | partly | test_signoff.py::test_a_metal1_spacing_cut_below_m1b_is_caught_by_drc, test_signoff.py::test_each_damaged_copy_is_caught_by_lvs, test_function.py::test_clk_wired_into_a_legs_a_input_is_caught_by_the_vector_check, test_lef.py::test_a_column_pin_moved_off_its_shape_is_caught, test_liberty.py::test_one_delay_halved_in_any_cell_fails_the_consistency_gate; 60 minutes: not met on 2 cores (README.md, "CI's time"): `.ci/run` ends by judging its own wall time, from its first line to its last (`.ci/within`, from its exit trap, with the requirement's 60); a run past the limit fails unless UNMET.md lists it as not met, as it does now; test_ci.py::test_a_ci_run_of_60_minutes_passes_and_one_a_second_longer_fails_unless_unmet_lists_it, test_ci.py::test_a_run_past_the_limit_fails_when_unmet_does_not_list_the_row_in_its_table, test_ci.py::test_ci_runs_exit_trap_fails_a_run_past_the_limit_unless_unmet_lists_it, test_ci.py::test_ci_run_judges_its_whole_wall_time_last_against_the_requirements_minutes, test_ci.py::test_a_limit_check_that_cannot_read_its_run_fails_with_one_line, test_ci.py::test_unmet_lists_the_60_minutes_exactly_while_the_requirements_checklist_does_not_call_them_built; UNMET: CI time |
| 40 | Every gate has a case just past its limit, for each side and kind, that must fail, and a test compares SDC, derates, limits and corner-RC pairs with the spec's values. | built | test_gate_limits.py::test_the_consistency_gate_passes_just_inside_and_fails_just_past_each_limit, test_block.py::test_the_sdc_sets_the_derates_and_limits_of_the_spec, test_block.py::test_openroad_reads_each_corner_rc_pair_from_the_written_rc_file |
| 41 | Each reported figure and Liberty entry type is compared with an independent simulation tightly enough to catch a factor of 2, a swapped edge or sense, and min for max. | built | test_lib_benches.py::test_the_committed_liberty_agrees_with_every_bench, test_lib_benches.py::test_a_delay_or_transition_doubled_or_halved_is_caught, test_lib_benches.py::test_cell_rise_and_cell_fall_swapped_is_caught, test_lib_benches.py::test_a_constraint_table_holding_the_best_probed_leg_instead_of_the_worst_is_caught, test_datasheet.py::test_clk_to_out_transitions_and_energies_equal_the_clk_to_out_bench |
| 42 | A test of an unknown kit calls it nokit. | built | test_nokit.py::test_every_entry_point_says_nokit_and_exits_non_zero |
| 43 | Out of scope: copies or renamed versions of the kit's own cells; other foundries' processes; commercial EDA tools; committed GDS, extraction files, waveforms or routed results; RF and analog blocks or whole-chip flows as the main product; web pages and servers. | built | test_xor.py::test_no_cell_of_ours_equals_a_kit_cell, test_requirement.py::test_no_committed_file_is_a_layout_an_extraction_a_waveform_or_a_routed_result |
| 44 | Only what lands in the project serves us. | built | test_shared_cases.py::test_every_shared_case_has_an_equal_copy_under_tests_fixtures_cases |
| 45 | Copy the reference documents into shared/ by command, with a one-page index; retype or summarise none of them. | built | the copies in tests/fixtures/seeds, cited by title and section; test_datasheet.py::test_the_committed_seed_copies_hold_the_shared_seed_papers_texts_whatever_their_file_names, test_datasheet.py::test_a_page_cites_the_papers_by_title_and_section_never_by_file_name_or_line |
| 46 | Where a package named here is not served, use the nearest one that is, and say so in the README. | built | README 'What comes from where' (nothing is substituted); test_ci.py::test_the_readme_names_every_tool_the_check_knows_with_its_debian_package_or_none |
| 47 | Preferred language: Python. | built | drokeep/ is Python; test_nokit.py::test_the_entry_points_include_every_command_and_module |
