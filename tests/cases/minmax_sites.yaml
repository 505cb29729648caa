# Every min() and max() call of onslew/ outside onslew/layout/ (tests/minmax.py names them:
# <path>:<function>:<builtin>#<k>, the k-th call of that builtin in that function). Each has
# either
#   what:  the value it judges, reports or writes, and
#   tests: kitfree tests (pytest node ids) that fail when the call is swapped, min for max or
#          max for min (tests/test_minmax_sites.py swaps each in a copy and runs them), or
#   not_judged: why no worst, least or greatest value judged, reported or written comes of it.
# tests/test_minmax_sites.py fails on a call not listed here and on a listed one that is gone.

# -- registers against the kit (SPEC.yaml sdff_targets) ------------------------------------------
onslew/reports/seqcmp.py:clk_to_out:max#1:
  what: the worst output edge of ours and of the kit's, SPEC's clock-to-output ratio (REPORT.md, RELEASE.md, UNMET.md)
  tests:
    - tests/test_seqcmp.py::test_clk_to_out_is_worst_edge_over_worst_edge
    - tests/test_release.py::test_register_rows_on_unequal_edges
onslew/reports/seqreport.py:register_figures:max#1:
  what: hold, the worse D edge (REPORT.md, UNMET.md's hold_ns_max row)
  tests:
    - tests/test_seqreport.py::test_d_to_out_pairs_each_d_edge_with_the_output_edge_it_makes
onslew/reports/seqreport.py:register_figures:max#2:
  what: D to output, the worse D edge (REPORT.md, UNMET.md's d_to_out_ratio_max rows)
  tests:
    - tests/test_seqreport.py::test_d_to_out_pairs_each_d_edge_with_the_output_edge_it_makes

# -- not a value judged, reported or written -----------------------------------------------------
onslew/char/comb.py:output_drive:max#1:
  not_judged: the drive ratio that stretches a bench's time window (run_point); a window too short is an error, never a figure
onslew/char/comb.py:output_drive:min#1:
  not_judged: the drive ratio that stretches a bench's time window (run_point); a window too short is an error, never a figure
onslew/library/cells.py:Library.chain_cell:min#1:
  not_judged: the narrowest chain cell, output_drive's reference for a bench's time window
onslew/char/pool.py:workers:max#1:
  not_judged: a count of worker processes
onslew/char/pool.py:workers:max#2:
  not_judged: a count of worker processes
onslew/char/pool.py:run_items:max#1:
  not_judged: a count of worker processes
onslew/char/pool.py:run_items:max#2:
  not_judged: how often progress is printed
onslew/char/pool.py:run_items:min#1:
  not_judged: a count of worker processes
onslew/pipeline/make.py:workers:max#1:
  not_judged: a count of worker processes
onslew/pipeline/make.py:workers:max#2:
  not_judged: a count of worker processes
onslew/pipeline/make.py:run_parallel:min#1:
  not_judged: a count of worker processes
onslew/char/seqbench.py:compose:min#1:
  not_judged: a stimulus clipped to the rails (VDD)
onslew/char/seqbench.py:compose:max#1:
  not_judged: a stimulus clipped to the rails (0)
onslew/char/seqbench.py:record_state:max#1:
  not_judged: where in a file to start reading (a seek offset)
onslew/char/seqclkq.py:_two_captures:max#1:
  not_judged: the bench's schedule (when an edge starts)
onslew/char/seqclkq.py:_two_captures:max#2:
  not_judged: the bench's schedule (when a window ends)
onslew/char/seqclkq.py:_two_captures:max#3:
  not_judged: the bench's schedule (when an edge starts)
onslew/char/seqclkq.py:_two_captures:max#4:
  not_judged: the bench's schedule (when the run stops)
onslew/char/seqclkq.py:run_passive:max#1:
  not_judged: the bench's schedule (when the first edge starts)
onslew/char/seqclkq.py:run_leak:max#1:
  not_judged: which sample's node voltages seed the DC run's .nodeset (the last at or before the state's time), a lookup of a time; check_state judges the state itself
onslew/char/seqcons.py:verify_run:max#1:
  not_judged: the bench's schedule (when the clock edge starts)
onslew/char/seqcons.py:constraint_run:max#1:
  not_judged: the bench's schedule (when the clock edge starts)
onslew/char/seqcons.py:constraint_run:max#2:
  not_judged: the bench's schedule (when the clock edge starts)
onslew/char/seqcons.py:constraint_run:max#3:
  not_judged: the bench's schedule (when the run stops)
onslew/char/seqcons.py:constraint_run:min#1:
  not_judged: the bench's schedule (when the run stops)
onslew/char/seqcons.py:_mpw_run.done:max#1:
  not_judged: the bench's schedule (when a capture is judged)
onslew/char/seqcons.py:_mpw_run:max#1:
  not_judged: the bench's schedule (when the clock edge starts)
onslew/char/seqcons.py:_mpw_run:max#2:
  not_judged: the bench's schedule (when a capture is judged)
onslew/char/seqcons.py:_mpw_run:max#3:
  not_judged: the bench's schedule (when the clock edge starts)
onslew/char/seqcons.py:_mpw_run:max#4:
  not_judged: the bench's schedule (when the run stops)
onslew/char/seqcons.py:_mpw_run:max#5:
  not_judged: the bench's schedule (when the clock edge starts)
onslew/pipeline/blocksim.py:slice_deck:max#1:
  not_judged: the bench's schedule (when the run stops)
onslew/pdk/template.py:build_template:max#1:
  not_judged: the row template's geometry from the rule table (the greater of two spacings); the kit's DRC judges every cell drawn on it
onslew/pdk/template.py:build_template:max#2:
  not_judged: the row template's geometry from the rule table; the kit's DRC judges every cell drawn on it
onslew/pdk/template.py:build_template:max#3:
  not_judged: the row template's geometry from the rule table; the kit's DRC judges every cell drawn on it
onslew/pdk/template.py:build_template:max#4:
  not_judged: the row template's geometry from the rule table; the kit's DRC judges every cell drawn on it
onslew/pdk/template.py:build_template:max#5:
  not_judged: the row template's geometry from the rule table; the kit's DRC judges every cell drawn on it
onslew/pdk/template.py:build_template:max#6:
  not_judged: the row template's geometry from the rule table; the kit's DRC judges every cell drawn on it
onslew/pdk/template.py:build_template:max#7:
  not_judged: the row template's geometry from the rule table; the kit's DRC judges every cell drawn on it
onslew/pdk/template.py:build_template:max#8:
  not_judged: the row template's geometry from the rule table; the kit's DRC judges every cell drawn on it
onslew/pipeline/bench.py:main:max#1:
  not_judged: the width of a printed column
onslew/pipeline/grade.py:marker_picture:max#1:
  not_judged: the extent of a marker's picture

# -- characterisation, simulation, views, pipeline ------------------------------------------------
onslew/char/comb.py:_reduce:min#1:
  what: the least input capacitance of an edge, the Liberty's *_capacitance_range
  tests: [tests/test_minmax_code.py::test_comb_capacitance_range_is_least_and_greatest]
onslew/char/comb.py:_reduce:max#1:
  what: the greatest input capacitance of an edge, the Liberty's *_capacitance_range
  tests: [tests/test_minmax_code.py::test_comb_capacitance_range_is_least_and_greatest]
onslew/char/seq.py:reduce:min#1:
  what: the least CLK or D capacitance of an edge, the Liberty's *_capacitance_range
  tests: [tests/test_minmax_code.py::test_seq_pin_capacitance_ranges_and_coarsest_resolution]
onslew/char/seq.py:reduce:max#1:
  what: the greatest CLK or D capacitance of an edge, the Liberty's *_capacitance_range
  tests: [tests/test_minmax_code.py::test_seq_pin_capacitance_ranges_and_coarsest_resolution]
onslew/char/seq.py:reduce:max#2:
  what: the coarsest constraint bisection resolution (printed by onslew.pipeline.seqbench)
  tests: [tests/test_minmax_code.py::test_seq_pin_capacitance_ranges_and_coarsest_resolution]
onslew/char/seqclkq.py:residual:max#1:
  what: the output's residual swing after an edge, a term of the Liberty's output power
  tests: [tests/test_minmax_code.py::test_residual_swing_up_to_the_nearer_rail]
onslew/char/seqclkq.py:residual:max#2:
  what: the output's residual swing after an edge, a term of the Liberty's output power
  tests: [tests/test_minmax_code.py::test_residual_swing_up_to_the_nearer_rail]
onslew/char/seqclkq.py:residual:max#3:
  what: the output's residual swing after an edge, a term of the Liberty's output power
  tests: [tests/test_minmax_code.py::test_residual_swing_up_to_the_nearer_rail]
onslew/char/seqclkq.py:residual:max#4:
  what: the output's residual swing after an edge, a term of the Liberty's output power
  tests: [tests/test_minmax_code.py::test_residual_swing_up_to_the_nearer_rail]
onslew/char/seqclkq.py:residual:min#1:
  what: the output's residual swing after an edge, a term of the Liberty's output power
  tests: [tests/test_minmax_code.py::test_residual_swing_up_to_the_nearer_rail]
onslew/char/seqclkq.py:residual:min#2:
  what: the output's residual swing after an edge, a term of the Liberty's output power
  tests: [tests/test_minmax_code.py::test_residual_swing_up_to_the_nearer_rail]
onslew/pdk/liberty.py:close:max#1:
  what: the Liberty gate's limit, the greater of 1 % and the time floor
  tests: [tests/test_libgate.py::test_number_just_past_its_limit_fails]
onslew/pipeline/blocksta.py:problems.same:max#1:
  what: the tolerance of the SDC OpenSTA used against SPEC.yaml
  tests: [tests/test_minmax_code.py::test_sdc_tolerance_is_relative_above_one_absolute_below]
onslew/pipeline/check.py:check_many:max#1:
  what: the checker's exit status, the worst of its submissions
  tests: [tests/test_minmax_code.py::test_check_exit_status_is_the_worst_submission]
onslew/pipeline/grade.py:grade_criterion:max#1:
  what: a lab constraint's verdict, the worse D edge
  tests: [tests/test_minmax_code.py::test_constraint_verdict_judges_the_worse_edge]
onslew/pipeline/grade.py:grade_criterion:max#2:
  what: a lab delay's tolerance, the greater of rel and the absolute floor
  tests: [tests/test_minmax_code.py::test_delay_tolerance_and_reported_worst]
onslew/pipeline/grade.py:grade_criterion:max#3:
  what: the worst relative delay error the grader reports
  tests: [tests/test_minmax_code.py::test_delay_tolerance_and_reported_worst]
onslew/pipeline/grade.py:main:max#1:
  what: the grader's exit status, the worst of its submissions
  tests: [tests/test_minmax_code.py::test_grade_exit_status_is_the_worst_submission]
onslew/pipeline/blocksim.py:judge_slice:min#1:
  what: the code a transistor-level slice must show (capped at the slice's taps)
  tests: [tests/test_minmax_code.py::test_slice_expects_the_code_capped_at_the_slice]
onslew/sim/clkq.py:rail_distance:min#1:
  what: the output's distance to the nearer rail, the settled-or-undecided judgement of clk_to_q
  tests: [tests/test_minmax_code.py::test_rail_distance_is_to_the_nearer_rail]
onslew/sim/clkq.py:clk_to_q:min#1:
  not_judged: when the output is sampled after an edge (before the next edge or the end of the run); swapped, it samples after the next capture and every run raises "did not toggle"
onslew/sim/seq.py:glitch_check:min#1:
  what: the functional simulation's reported margin, the nearest approach of a quiet output to VDD/2
  tests: [tests/test_minmax_code.py::test_glitch_margin_is_the_nearest_approach_to_half]
onslew/sim/seq.py:glitch_check:min#2:
  what: the functional simulation's reported margin, the nearest approach of a quiet output to VDD/2
  tests: [tests/test_minmax_code.py::test_glitch_margin_is_the_nearest_approach_to_half]
onslew/sim/driver.py:normalise:max#1:
  what: where the stated input waveform (lib/driver_waveform.yaml) starts, the last sample at its lower clip
  tests: [tests/test_minmax_code.py::test_driver_waveform_cut_and_made_monotonic]
onslew/sim/driver.py:normalise:max#2:
  what: the stated input waveform made monotonic (each sample at least the one before)
  tests: [tests/test_minmax_code.py::test_driver_waveform_cut_and_made_monotonic]
onslew/sim/driver.py:normalise:min#1:
  what: where the stated input waveform ends, the first sample at its upper clip
  tests: [tests/test_minmax_code.py::test_driver_waveform_cut_and_made_monotonic]
onslew/sim/driver.py:normalise:min#2:
  what: the stated input waveform clipped at 1
  tests: [tests/test_minmax_code.py::test_driver_waveform_cut_and_made_monotonic]
onslew/views/verilog.py:nearest:min#1:
  what: which Liberty table entry becomes the Verilog model's limit (the nearest index)
  tests: [tests/test_minmax_code.py::test_nearest_table_entry]
onslew/views/verilog.py:sample_offset:max#1:
  what: the Verilog model's constraint window common to D rising and falling (its start, the later)
  tests: [tests/test_minmax_code.py::test_sample_offset_is_the_middle_of_the_intersection]
onslew/views/verilog.py:sample_offset:min#1:
  what: the Verilog model's constraint window common to D rising and falling (its end, the earlier)
  tests: [tests/test_minmax_code.py::test_sample_offset_is_the_middle_of_the_intersection]
onslew/views/verilog.py:timing_block:max#1:
  what: the Verilog model's stand-in delay of CLK, the positive part of the sampling offset
  tests: [tests/test_minmax_code.py::test_stand_in_delays_are_the_positive_parts_of_s]
onslew/views/verilog.py:timing_block:max#2:
  what: the Verilog model's stand-in delay of D, the positive part of minus the offset
  tests: [tests/test_minmax_code.py::test_stand_in_delays_are_the_positive_parts_of_s]
onslew/views/verilog.py:timing_block:min#1:
  what: the shorter path delay the stand-in delay is judged against
  tests: [tests/test_minmax_code.py::test_stand_in_delay_checked_against_the_shorter_path_delay]
onslew/views/verilog.py:timing_block:min#2:
  what: the shorter path delay the model's error message reports
  tests: [tests/test_minmax_code.py::test_stand_in_delay_checked_against_the_shorter_path_delay]
onslew/views/verilog.py:timing_block:max#3:
  what: the greatest clock transition a limit was read at, noted in the model against max_transition
  tests: [tests/test_minmax_code.py::test_model_notes_a_clock_transition_past_max_transition]
onslew/views/sta.py:_between:min#1:
  what: where a block of an OpenSTA report ends (the nearest end marker), so which figures are read
  tests: [tests/test_minmax_code.py::test_between_stops_at_the_nearest_end]
onslew/views/sta.py:report_lines:min#1:
  what: the column a number of an OpenSTA report is read into (the nearest)
  tests: [tests/test_minmax_code.py::test_report_numbers_placed_in_the_nearest_column]

# -- reports --------------------------------------------------------------------------------------
onslew/reports/calibrate.py:calibration_mismatches:max#1:
  what: the tolerance of lib/calibration.yaml against a fresh run (times and capacitances), the greater of rel and the floor
  tests: [tests/test_minmax_reports.py::test_calibration_mismatch_tolerance_is_the_greater_of_rel_and_floor]
onslew/reports/calibrate.py:calibration_mismatches:max#2:
  what: the tolerance of lib/calibration.yaml against a fresh run (leakage), the greater of rel and the floor
  tests: [tests/test_minmax_reports.py::test_calibration_mismatch_tolerance_is_the_greater_of_rel_and_floor]
onslew/reports/calreport.py:bench_caps:min#1:
  what: the least input capacitance of the calibration bench (REPORT.md's range)
  tests: [tests/test_minmax_reports.py::test_bench_caps_range_is_least_and_greatest]
onslew/reports/calreport.py:bench_caps:max#1:
  what: the greatest input capacitance of the calibration bench (REPORT.md's range)
  tests: [tests/test_minmax_reports.py::test_bench_caps_range_is_least_and_greatest]
onslew/reports/calreport.py:cal_verdicts:max#1:
  what: the worst table residue of the calibration (UNMET.md)
  tests: [tests/test_minmax_reports.py::test_cal_verdicts_measure_the_worst_residue]
onslew/reports/calreport.py:cal_verdicts:max#2:
  what: the worst capacitance residue of the calibration (UNMET.md)
  tests: [tests/test_minmax_reports.py::test_cal_verdicts_measure_the_worst_residue]
onslew/reports/calreport.py:_signed_worst:max#1:
  what: the worst residue with its sign (REPORT.md's calibration table)
  tests: [tests/test_minmax_reports.py::test_signed_worst_is_the_greatest_magnitude_with_its_sign]
onslew/reports/calreport.py:render_calibration:max#1:
  what: the worst residue, its sign and where it lies (REPORT.md)
  tests: [tests/test_minmax_reports.py::test_render_calibration_reports_the_worst]
onslew/reports/calreport.py:render_calibration:max#2:
  what: the worst residue of each table (REPORT.md)
  tests: [tests/test_minmax_reports.py::test_render_calibration_reports_the_worst]
onslew/reports/calreport.py:render_calibration:max#3:
  what: the greatest difference of the two schematic benches (REPORT.md)
  tests: [tests/test_minmax_reports.py::test_render_calibration_reports_the_worst]
onslew/reports/calreport.py:render_calibration:max#4:
  what: the worst input capacitance residue (REPORT.md)
  tests: [tests/test_minmax_reports.py::test_render_calibration_reports_the_worst]
onslew/reports/calreport.py:render_calibration:max#5:
  what: the worst residue at the smallest load (REPORT.md)
  tests: [tests/test_minmax_reports.py::test_render_calibration_reports_the_worst]
onslew/reports/calreport.py:render_calibration:max#6:
  what: the worst residue at the other loads (REPORT.md)
  tests: [tests/test_minmax_reports.py::test_render_calibration_reports_the_worst]
onslew/reports/dlyreport.py:best_kit:max#1:
  what: the kit's best delay per um^2, the delay cells' target (REPORT.md, RELEASE.md, UNMET.md)
  tests: [tests/test_minmax_reports.py::test_best_kit_is_the_greatest_delay_per_um2]
onslew/reports/pairs.py:compare_load:min#1:
  what: the load a cell is compared with the kit's at (the kit's least index above ours, REPORT.md)
  tests: [tests/test_minmax_reports.py::test_compare_load_is_the_least_kit_index_above]
onslew/reports/seqcal.py:verdicts:max#1:
  what: the worst clk->out residue of the register bench on the kit's flip-flop (UNMET.md)
  tests: [tests/test_minmax_reports.py::test_seqcal_verdicts_and_rows_report_the_worst]
onslew/reports/seqcal.py:verdicts:max#2:
  what: the worst setup or hold difference of the register bench on the kit's flip-flop (UNMET.md)
  tests: [tests/test_minmax_reports.py::test_seqcal_verdicts_and_rows_report_the_worst]
onslew/reports/seqcal.py:render:max#1:
  what: the worst clk->out residue per table (REPORT.md)
  tests: [tests/test_minmax_reports.py::test_seqcal_verdicts_and_rows_report_the_worst]
onslew/reports/energy.py:trapz:max#1:
  what: the start of an integration window, so the energy per cycle of lib/energy.yaml (UNMET.md)
  tests: [tests/test_minmax_reports.py::test_trapz_integrates_over_the_window_only]
onslew/reports/energy.py:trapz:min#1:
  what: the end of an integration window, so the energy per cycle of lib/energy.yaml (UNMET.md)
  tests: [tests/test_minmax_reports.py::test_trapz_integrates_over_the_window_only]
onslew/reports/energy.py:energy_per_cycle:max#1:
  what: the charge a driver gives (none it gets back), so the energy per cycle of lib/energy.yaml
  tests: [tests/test_minmax_reports.py::test_energy_per_cycle_counts_no_charge_a_driver_gets_back]
onslew/reports/seqcmp.py:mismatches:max#1:
  what: the tolerance of lib/sequential.yaml against a fresh run, the greater of rel and the floor
  tests:
    - tests/test_seqcmp.py::test_mismatch_check_bites_just_past_tolerance
    - tests/test_seqcmp.py::test_mismatch_tolerance_either_side_where_each_part_is_the_greater
