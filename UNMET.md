# Not met yet

The one list of what the project does not meet or hold yet: every figure short of its target,
and every item of the brief (`spec/BRIEF.yaml`) not built. CI prints both tables and both counts
on every run; nothing else in the project may be skipped or marked as expected to fail. No
release is cut while a row stands here, and the list is empty only when every item of the brief
is built and every figure met. `onslew/pipeline/unmet.py` owns it: it gathers every verdict from the
committed files and decides from the project what is built. `tests/test_unmet.py` fails while
this file lacks a row for a figure or an item the project does not meet or build, holds one it
does, or gives a row's measured value otherwise than the check words it (`test_unmet_md_is_right`;
`python3 -m onslew.pipeline.unmet` says what is wrong); no test reads the rest of a figure row
(its target, where it is checked, since, and the words around the measured value).

## Figures not yet met

Worded by hand: add a row when a figure is found short (its first column holds the figure as the
check names it, its third the measured value as the check words it); delete it in the change that
meets it.

| figure | target | measured | where it is checked | since |
|---|---|---|---|---|
| sg13g2_inv_1 kit_ext: delay and transition tables (our bench, driver waveform, on the kit's inverter extracted by our Magic flow, against the kit's typ Liberty) | within 3 % over the table | 22.5 % (cell_rise at 2.5074 ns / 0.001 pF: at the smallest load the extraction's own output wiring is comparable with the load; 3.5 % at every other load). The kit's tables follow its schematic (next rows) | `lib/calibration.yaml`, `lib/REPORT.md` (`make calibrate`); `tests/test_calibration.py` re-runs the table centre only (`test_calibration_reproduced`), not the point this figure comes from; this row: `tests/test_unmet.py::test_unmet_md_is_right` | 2026-12-16 |
| sg13g2_inv_1 kit_ext: input capacitance (same bench and netlist) | within 5 % | 15.9 % (the extraction adds the input pin's wiring: the bench reads 3.29 fF on the extraction, 2.75 fF on the schematic, the kit's Liberty 2.87 fF; lib/REPORT.md) | `lib/calibration.yaml`, `lib/REPORT.md` (`make calibrate`); `tests/test_calibration.py` re-runs the table centre only (`test_calibration_reproduced`), not the points this figure comes from; this row: `tests/test_unmet.py::test_unmet_md_is_right` | 2026-12-16 |
| sg13g2_inv_1 kit_sch: delay and transition tables (same bench on the kit's schematic netlist) | within 3 % over the table | 3.5 % (fall_transition at 2.5074 ns / 0.001 pF; 2.9 % at every other point) | `lib/calibration.yaml`, `lib/REPORT.md` (`make calibrate`); `tests/test_calibration.py` re-runs the table centre only (`test_calibration_reproduced`), not the points this figure comes from; this row: `tests/test_unmet.py::test_unmet_md_is_right` | 2026-12-16 |
| sg13g2_dfrbp_1 kit_ext: clk->out tables (onslew.char.seq's register bench on the kit flip-flop extracted by our Magic flow, against the kit's typ Liberty) | within 3 % over the table | 22.6 % (fall_transition; worst over the loads at each CLK transition: cell_rise +9.7 to +11.4 %, cell_fall +13.9 to +17.7 %; every delay entry slower: the extraction's wiring makes the kit's layout slower than its own tables) | `lib/seqcal.yaml`, `lib/REPORT.md` (`python3 -m onslew.reports.seqcal`); `tests/test_seqcal.py` re-runs one clk->out point and one setup and one hold point (`test_committed_figures_reproduced`), not the one this figure comes from; this row: `tests/test_unmet.py::test_unmet_md_is_right` | 2026-12-16 |
| sg13g2_dfrbp_1 kit_ext: setup and hold tables (same bench and netlist) | within 10 ps | 183.9 ps (setup, D rising at 2.5074 ns; setup reads 25-184 ps above the kit everywhere, hold from 78 ps below to 6 ps above) | `lib/seqcal.yaml`, `lib/REPORT.md` (`python3 -m onslew.reports.seqcal`); `tests/test_seqcal.py` re-runs one clk->out point and one setup and one hold point (`test_committed_figures_reproduced`), not the one this figure comes from; this row: `tests/test_unmet.py::test_unmet_md_is_right` | 2026-12-16 |
| sg13g2_dfrbp_1 kit_sch: clk->out tables (same bench on the kit's schematic netlist) | within 3 % over the table | 8.6 % (rise_transition; worst over the loads at each CLK transition: cell_rise -2.7 to -3.1 %, cell_fall -3.7 to -5.0 %: the schematic is faster than the kit's tables, the extraction slower; the kit's flip-flop tables carry some wiring the schematic lacks) | `lib/seqcal.yaml`, `lib/REPORT.md` (`python3 -m onslew.reports.seqcal`); `tests/test_seqcal.py` re-runs one clk->out point and one setup and one hold point (`test_committed_figures_reproduced`), not the one this figure comes from; this row: `tests/test_unmet.py::test_unmet_md_is_right` | 2026-12-16 |
| sg13g2_dfrbp_1 kit_sch: setup and hold tables (same bench on the schematic) | within 10 ps | 55.1 ps (hold, D falling at 2.5074 ns, CLK 0.0186 ns; within 17 ps wherever the D transition is 1.263 ns or less, except hold at the fastest clock) | `lib/seqcal.yaml`, `lib/REPORT.md` (`python3 -m onslew.reports.seqcal`); `tests/test_seqcal.py` re-runs one clk->out point and one setup and one hold point (`test_committed_figures_reproduced`), not the one this figure comes from; this row: `tests/test_unmet.py::test_unmet_md_is_right` | 2026-12-16 |
| `ons_sdff_1` clk->Q_N / kit clk->Q, typ_1p20V_25C, worst edge over worst edge (against `sg13g2_dfrbp_1`, both Magic R+C extracted, the same bench, 10 fF; `sdff_targets.clk_to_out_ratio_max`) | at most 0.65 | 0.833 (Q_N fall 0.1963 ns, the worse of ours, against Q rise 0.2355 ns, the worse of the kit's; edge by edge the ratios read 0.584 (rise) and 0.876 (fall)) | `lib/sequential.yaml`, `lib/REPORT.md`, `RELEASE.md` (`make seqcmp`); `tests/test_seqcmp.py` re-simulates lib/sequential.yaml (`test_sequential_yaml_reproduced`), `tests/test_seqcmp_independent.py` sets it beside a bench of its own (`test_clk_to_out_matches_independent_bench`); this row: `tests/test_unmet.py::test_unmet_md_is_right` | 2026-12-16 |
| `ons_sdff_1` clk->Q_N / kit clk->Q, slow_1p08V_125C, worst edge over worst edge (against `sg13g2_dfrbp_1`, both Magic R+C extracted, the same bench, 10 fF; `sdff_targets.clk_to_out_ratio_max`) | at most 0.65 | 0.834 (Q_N fall 0.3076 ns, the worse of ours, against Q rise 0.3688 ns, the worse of the kit's; edge by edge the ratios read 0.583 (rise) and 0.859 (fall)) | `lib/sequential.yaml`, `lib/REPORT.md`, `RELEASE.md` (`make seqcmp`); `tests/test_seqcmp.py` re-simulates lib/sequential.yaml (`test_sequential_yaml_reproduced`), `tests/test_seqcmp_independent.py` sets it beside a bench of its own (`test_clk_to_out_matches_independent_bench`); this row: `tests/test_unmet.py::test_unmet_md_is_right` | 2026-12-17 |
| `ons_sdff_u_1` clk->Q_N / kit clk->Q, typ_1p20V_25C, worst edge over worst edge (against `sg13g2_dfrbp_1`, both Magic R+C extracted, the same bench, 10 fF; `sdff_targets.clk_to_out_ratio_max`) | at most 0.65 | 0.755 (Q_N fall 0.1779 ns, the worse of ours, against Q rise 0.2355 ns, the worse of the kit's; edge by edge the ratios read 0.602 (rise) and 0.794 (fall)) | `lib/sequential.yaml`, `lib/REPORT.md`, `RELEASE.md` (`make seqcmp`); `tests/test_seqcmp.py` re-simulates lib/sequential.yaml (`test_sequential_yaml_reproduced`), `tests/test_seqcmp_independent.py` sets it beside a bench of its own (`test_clk_to_out_matches_independent_bench`); this row: `tests/test_unmet.py::test_unmet_md_is_right` | 2026-12-16 |
| `ons_sdff_u_1` clk->Q_N / kit clk->Q, slow_1p08V_125C, worst edge over worst edge (against `sg13g2_dfrbp_1`, both Magic R+C extracted, the same bench, 10 fF; `sdff_targets.clk_to_out_ratio_max`) | at most 0.65 | 0.753 (Q_N fall 0.2777 ns, the worse of ours, against Q rise 0.3688 ns, the worse of the kit's; edge by edge the ratios read 0.604 (rise) and 0.775 (fall)) | `lib/sequential.yaml`, `lib/REPORT.md`, `RELEASE.md` (`make seqcmp`); `tests/test_seqcmp.py` re-simulates lib/sequential.yaml (`test_sequential_yaml_reproduced`), `tests/test_seqcmp_independent.py` sets it beside a bench of its own (`test_clk_to_out_matches_independent_bench`); this row: `tests/test_unmet.py::test_unmet_md_is_right` | 2026-12-17 |
| `ons_sdff_1` D->Q_N / kit D->Q, typ_1p20V_25C, worse D edge of each (setup + clk->out, Liberty) (ours from lib/onslew_typ_1p20V_25C.lib, the kit's from its sg13g2_stdcell_typ_1p20V_25C.lib; D and CLK transitions 0.15 ns, 6 fF; `sdff_targets.d_to_out_ratio_max`) | at most 0.6 | 0.874 (ours 0.3436 ns: D rising, setup 0.1015 + Q_N fall 0.2421; the kit's 0.3932 ns: D rising, setup 0.1345 + Q rise 0.2587) | `lib/REPORT.md` (`python3 -m onslew.reports.report`), `onslew/reports/seqreport.py`; the Liberty: `tests/test_views_liberty.py::test_committed_liberty_reproduced`; the verdict on planted figures: `tests/test_seqreport.py::test_verdicts_judge_each_corner_and_hold_just_past_the_limit`; this row: `tests/test_unmet.py::test_unmet_md_is_right` | 2026-12-17 |
| `ons_sdff_1` D->Q_N / kit D->Q, slow_1p08V_125C, worse D edge of each (setup + clk->out, Liberty) (ours from lib/onslew_slow_1p08V_125C.lib, the kit's from its sg13g2_stdcell_slow_1p08V_125C.lib; D and CLK transitions 0.15 ns, 6 fF; `sdff_targets.d_to_out_ratio_max`) | at most 0.6 | 0.702 (ours 0.4199 ns: D rising, setup 0.0661 + Q_N fall 0.3537; the kit's 0.5980 ns: D rising, setup 0.2164 + Q rise 0.3815) | `lib/REPORT.md` (`python3 -m onslew.reports.report`), `onslew/reports/seqreport.py`; the Liberty: `tests/test_views_liberty.py::test_committed_liberty_reproduced`; the verdict on planted figures: `tests/test_seqreport.py::test_verdicts_judge_each_corner_and_hold_just_past_the_limit`; this row: `tests/test_unmet.py::test_unmet_md_is_right` | 2026-12-17 |
| `ons_sdff_1` D->Q_N / kit D->Q, fast_1p32V_m40C, worse D edge of each (setup + clk->out, Liberty) (ours from lib/onslew_fast_1p32V_m40C.lib, the kit's from its sg13g2_stdcell_fast_1p32V_m40C.lib; D and CLK transitions 0.15 ns, 6 fF; `sdff_targets.d_to_out_ratio_max`) | at most 0.6 | 1.075 (ours 0.2902 ns: D rising, setup 0.1124 + Q_N fall 0.1778; the kit's 0.2700 ns: D rising, setup 0.0910 + Q rise 0.1790) | `lib/REPORT.md` (`python3 -m onslew.reports.report`), `onslew/reports/seqreport.py`; the Liberty: `tests/test_views_liberty.py::test_committed_liberty_reproduced`; the verdict on planted figures: `tests/test_seqreport.py::test_verdicts_judge_each_corner_and_hold_just_past_the_limit`; this row: `tests/test_unmet.py::test_unmet_md_is_right` | 2026-12-17 |
| `ons_sdff_1` hold, typ_1p20V_25C, worse D edge (our Liberty) (D and CLK transitions 0.15 ns; `sdff_targets.hold_ns_max`) | at most 0.15 | 0.2416 (D falling; D rising 0.0521 ns) | `lib/REPORT.md` (`python3 -m onslew.reports.report`), `onslew/reports/seqreport.py`; the Liberty: `tests/test_views_liberty.py::test_committed_liberty_reproduced`; the verdict on planted figures: `tests/test_seqreport.py::test_verdicts_judge_each_corner_and_hold_just_past_the_limit`; this row: `tests/test_unmet.py::test_unmet_md_is_right` | 2026-12-17 |
| `ons_sdff_1` CLK capacitance / kit CLK capacitance, same bench on both extractions (`sdff_targets.clk_cap_ratio_max`) | at most 2.0 | not measured: no run puts our register bench on the kit's extraction for its pin capacitance (`lib/seqcal.yaml` holds that bench's clk->out and constraint tables of it only). Ours 12.03 fF (our bench on our extraction, typ); the kit's Liberty, not the same bench, gives 2.80 fF (4.30 x) | `onslew/reports/seqreport.py` (verdicts; never met: `tests/test_seqreport.py::test_verdicts_judge_each_corner_and_hold_just_past_the_limit`); this row: `tests/test_unmet.py::test_unmet_md_is_right` | 2026-12-17 |
| `ons_sdff_u_1` D->Q_N / kit D->Q, typ_1p20V_25C, worse D edge of each (setup + clk->out, Liberty) (ours from lib/onslew_typ_1p20V_25C.lib, the kit's from its sg13g2_stdcell_typ_1p20V_25C.lib; D and CLK transitions 0.15 ns, 6 fF; `sdff_targets.d_to_out_ratio_max`) | at most 0.6 | 0.793 (ours 0.3120 ns: D rising, setup 0.0916 + Q_N fall 0.2204; the kit's 0.3932 ns: D rising, setup 0.1345 + Q rise 0.2587) | `lib/REPORT.md` (`python3 -m onslew.reports.report`), `onslew/reports/seqreport.py`; the Liberty: `tests/test_views_liberty.py::test_committed_liberty_reproduced`; the verdict on planted figures: `tests/test_seqreport.py::test_verdicts_judge_each_corner_and_hold_just_past_the_limit`; this row: `tests/test_unmet.py::test_unmet_md_is_right` | 2026-12-17 |
| `ons_sdff_u_1` D->Q_N / kit D->Q, slow_1p08V_125C, worse D edge of each (setup + clk->out, Liberty) (ours from lib/onslew_slow_1p08V_125C.lib, the kit's from its sg13g2_stdcell_slow_1p08V_125C.lib; D and CLK transitions 0.15 ns, 6 fF; `sdff_targets.d_to_out_ratio_max`) | at most 0.6 | 0.648 (ours 0.3877 ns: D rising, setup 0.0663 + Q_N fall 0.3214; the kit's 0.5980 ns: D rising, setup 0.2164 + Q rise 0.3815) | `lib/REPORT.md` (`python3 -m onslew.reports.report`), `onslew/reports/seqreport.py`; the Liberty: `tests/test_views_liberty.py::test_committed_liberty_reproduced`; the verdict on planted figures: `tests/test_seqreport.py::test_verdicts_judge_each_corner_and_hold_just_past_the_limit`; this row: `tests/test_unmet.py::test_unmet_md_is_right` | 2026-12-17 |
| `ons_sdff_u_1` D->Q_N / kit D->Q, fast_1p32V_m40C, worse D edge of each (setup + clk->out, Liberty) (ours from lib/onslew_fast_1p32V_m40C.lib, the kit's from its sg13g2_stdcell_fast_1p32V_m40C.lib; D and CLK transitions 0.15 ns, 6 fF; `sdff_targets.d_to_out_ratio_max`) | at most 0.6 | 1.002 (ours 0.2705 ns: D rising, setup 0.1110 + Q_N fall 0.1595; the kit's 0.2700 ns: D rising, setup 0.0910 + Q rise 0.1790) | `lib/REPORT.md` (`python3 -m onslew.reports.report`), `onslew/reports/seqreport.py`; the Liberty: `tests/test_views_liberty.py::test_committed_liberty_reproduced`; the verdict on planted figures: `tests/test_seqreport.py::test_verdicts_judge_each_corner_and_hold_just_past_the_limit`; this row: `tests/test_unmet.py::test_unmet_md_is_right` | 2026-12-17 |
| `ons_sdff_u_1` hold, typ_1p20V_25C, worse D edge (our Liberty) (D and CLK transitions 0.15 ns; `sdff_targets.hold_ns_max`) | at most 0.15 | 0.211 (D falling; D rising 0.0973 ns) | `lib/REPORT.md` (`python3 -m onslew.reports.report`), `onslew/reports/seqreport.py`; the Liberty: `tests/test_views_liberty.py::test_committed_liberty_reproduced`; the verdict on planted figures: `tests/test_seqreport.py::test_verdicts_judge_each_corner_and_hold_just_past_the_limit`; this row: `tests/test_unmet.py::test_unmet_md_is_right` | 2026-12-17 |
| `ons_sdff_u_1` CLK capacitance / kit CLK capacitance, same bench on both extractions (`sdff_targets.clk_cap_ratio_max`) | at most 2.0 | not measured: no run puts our register bench on the kit's extraction for its pin capacitance (`lib/seqcal.yaml` holds that bench's clk->out and constraint tables of it only). Ours 10.97 fF (our bench on our extraction, typ); the kit's Liberty, not the same bench, gives 2.80 fF (3.92 x) | `onslew/reports/seqreport.py` (verdicts; never met: `tests/test_seqreport.py::test_verdicts_judge_each_corner_and_hold_just_past_the_limit`); this row: `tests/test_unmet.py::test_unmet_md_is_right` | 2026-12-17 |
| ons_sdff_1 energy per cycle from the Liberty (D held) against a transient (lib/REPORT.md's figure, `onslew/reports/seqreport.py`, typ, 500 MHz, 0.15 ns edges, 6 fF) | within 5 % (SPEC.yaml gates.arc_resim_vs_table) | 5.1 % (65.7 fJ from the Liberty against 69.3 fJ simulated; D toggling 4.7 %, ons_sdff_u_1 5.0 % held and 4.5 % toggling). The Liberty side counts the clock pin as C_CLK V^2 (`onslew/reports/seqreport.py`), C_CLK = 12.0 fF, the charge to the 50 % point; the transient counts the clock driver's charge over the full swing | `lib/energy.yaml` (`make energy`, `onslew/reports/energy.py`; `tests/test_seqreport.py` re-simulates it: `test_energy_per_cycle_against_a_transient`, the verdict `test_energy_verdicts`); this row: `tests/test_unmet.py::test_unmet_md_is_right` | 2026-12-16 |
| ons_dly2_1 delay per um2 at typ (table centre) against the kit's best (sg13g2_dlygate4sd3_1) | at least the kit's best delay per um2 (issue 8) | 0.03976 ns/um2 against 0.04084 (2.6 % short: 0.769 ns in 8 sites; ons_dly4_1 and ons_dly4_2 meet it at 0.0627 and 0.05565) | `lib/REPORT.md` ("Delay cells beside the kit's", `onslew/reports/dlyreport.py`); `tests/test_delaycells.py` re-simulates the delay against the Liberty (`test_delay_matches_liberty`), holds the section to the Liberty (`test_report_section_holds_the_liberty_figures`) and the goal at 0.99 and 1.01 x the kit's best (`test_goal_gate_just_past`); this row: `tests/test_unmet.py::test_unmet_md_is_right` | 2026-12-17 |

## Not built yet

Written by `python3 -m onslew.pipeline.unmet --write` (`make unmet WRITE=1`) from `spec/BRIEF.yaml`
and what the project holds (what "built" means for each kind: `onslew/pipeline/unmet.py`); never
edited by hand. `tests/test_unmet.py` fails while this table is not what that command writes
(`test_write_items_reproduces_the_table`).

| id | kind | release | use case | what |
|---|---|---|---|---|
| ons_holdbuf_1 | cell | 2 | 4 | hold-fix buffer sized against the measured SDFF hold time |
| ons_holdbuf_2 | cell | 2 | 4 | hold-fix buffer, larger |
| ons_pdly2b_1 | cell | 2 | 5 | 2-bit tap-select programmable delay, asymmetric selects |
| ons_sdffo22_1 | cell | 2 |  | SDFF with an embedded OR-AND function in its precharged stage (Q_N = !((A+B)(C+D)) at the edge) |
| ons_sdffmux2_1 | cell | 2 |  | SDFF with an embedded 2:1 mux in its precharged stage |
| window | lab | 2 | 2 | student sweeps the pulse-generator delay down; the script reports where conditional and unconditional shutoff stop latching, from extracted netlists |
| holdfix | lab | 2 | 4 | OpenSTA reports the planted hold violation; inserting the hold-fix cell clears it |
| pdly | lab | 2 | 5 | student builds the programmable delay; all four codes monotonic after extraction |
| shuttle | lab | 2 |  | an SDFF-and-delay-line test tile inside sg13g2_io pads and a seal ring, ready for an open shuttle |
| window_no_failure | fault | 2 | 2 | window lab: a sweep that never reaches failure is rejected |
| pdly_selects_swapped | fault | 2 | 5 | programmable-delay lab: a submission with swapped selects fails |
| holdfix_not_inserted | fault | 2 | 4 | hold-fix lab: the block without the inserted cell still reports the violation; the grader fails it |
| handouts_release_2 | piece | 2 |  | lab handouts of release 2 |
