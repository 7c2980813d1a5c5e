# Damaged copies and broken pipelines (written by `make guards`, checks/mutate.tcl, at commit 52eb9f9)

Each damage is made in a copy under build/mutate/, never in the sources;
the check must catch it. "Caught" means the check's tool ran to the end
and reported the damage. The pipeline guards (checks/mutate_pipeline.tcl)
break a check's own pipeline (no report folder, a crashing tool, a stale
log or report, a missing extraction) and require that the check FAILs
instead of passing. Times are wall-clock on the machine that ran it.

| damage | cell | check | result | time (s) | what the check said |
|---|---|---|---|---|---|
| spacing_m1b | hs33_inv_2 | drc | caught | 11.9 | DRC M1.b 1 edge-pair: (1.095,1.053;1.095,1.472)/(0.92,1.43;0. |
| contact_removed | hs33_buf_1 | lvs | caught | 5.6 | LVS hs33_buf_1: netlists differ |
| contact_removed | hs33_buf_1 | function | caught | 0.1 | 0 corners pass, 2 fail in a simulated state |
| inputs_swapped | hs33_mux2_1 | lvs | caught | 5.5 | LVS hs33_mux2_1: netlists differ |
| inputs_swapped | hs33_mux2_1 | function | caught | 0.2 | 0 corners pass, 2 fail in a simulated state |
| inner_node_cut | hs33_buf_2 | lvs | caught | 5.4 | LVS hs33_buf_2: netlists differ |
| inner_node_cut | hs33_buf_2 | function | caught | 0.1 | 0 corners pass, 2 fail in a simulated state |
| lef_pin_moved | hs33_inv_1 | lef_vs_gds | caught | 1.8 | FAIL lefgds_hs33_inv_1: pin A rect (1.83, 1.085, 2.09, 1.435) not on Metal1 |
| datasheet_tgff24_clocked_gates | hs33_tgff24 | datasheets | caught | 0.0 | FAIL datasheet_hs33_tgff24.md: build/mutate/datasheets/cells/hs33_tgff24.md line 27: committed 'Clocked gates (checks/clkgates.tcl on cdl/hs3 |
| datasheet_library_figure | hs33_inv_1 | datasheets | caught | 0.0 | FAIL datasheet_library.md: build/mutate/datasheets/library.md line 13: committed '/ hs33_inv_1 / 4 / 7.26 / 0.137 / 0.000499 / sg13g2_inv_1 / |
| datasheet_stale_datasheet | hs33_gone_1 | datasheets | caught | 0.0 | FAIL datasheet_stale_hs33_gone_1.md: build/mutate/datasheets/cells/hs33_gone_1.md belongs to no cell of the registry (stale; delete it or reg |
| datasheet_missing_picture | hs33_inv_2 | datasheets | caught | 0.0 | FAIL datasheet_hs33_inv_2.png: no committed build/mutate/datasheets/cells/hs33_inv_2.png (a cell without its datasheet) |
| datasheet_picture_byte | hs33_dff17 | datasheets | caught | 0.0 | FAIL datasheet_hs33_dff17.png: build/mutate/datasheets/cells/hs33_dff17.png differs from its regeneration build/user/report/docs/cells/hs33_d |
| datasheet_others_pass | - | datasheets | caught | 0.1 | 89 PASS (want 89), 5 FAIL (want the 5 damages) |
| dff17_d_clk_swapped | hs33_dff17 | lvs | caught | 5.2 | LVS hs33_dff17: netlists differ |
| dff17_d_clk_swapped | hs33_dff17 | function | caught | 3.3 | FAIL hs33_dff17_function: tt f100M: 29 of 72 samples wrong: {edge 1 want 0 got 3.30 V} {edge 10 want 0 got 3.30 |
| dff17_vvdd_contact_removed | hs33_dff17 | lvs | caught | 5.2 | LVS hs33_dff17: netlists differ |
| dff17_vvdd_contact_removed | hs33_dff17 | floating_node | caught | 1.1 | FAIL hs33_dff17_float: tt CLK=0 D=1 Q=1: a_1766_427#=H!moved10878mV; tt CLK=0 D=1 Q=0: a_1766_427#=H!moved10876 |
| dff17_crosscoupling_cut | hs33_dff17 | lvs | caught | 5.5 | LVS hs33_dff17: netlists differ |
| dff17_crosscoupling_cut | hs33_dff17 | transparency | caught | 1.0 | FAIL hs33_dff17_transp: tt CLK=1,Q=0 227mV, CLK=0,Q=0 3302mV, CLK=1,Q=1 0mV, CLK=0,Q=1 3mV |
| dff17_crosscoupling_cut | hs33_dff17 | floating_node | caught | 1.0 | FAIL hs33_dff17_float: tt CLK=0 D=0 Q=0: a_872_318#=H!1459mV; tt CLK=0 D=0 Q=1: a_872_318#=H!1458mV; tt CLK=0 D |
| liberty_damaged | hs33_inv_1 | resimulation_delay | caught | 7.7 | FAIL sim_hs33_inv_1_A_corner_tt_3p30V_25C: A->Y at 2.500 ns, 0.1500 pF, 1 state(s): rise_delay sim 2.19138 lib  |
| liberty_damaged | hs33_nor2_1 | resimulation_capacitance | caught | 7.7 | FAIL simcap_hs33_nor2_1_B_fall_tt_3p30V_25C: sim 0.004548 pF (input charge / VDD), lib 0.009104 pF (100.2 %) -- |
| liberty_damaged | hs33_mux2_1 | resimulation_leakage | caught | 7.7 | FAIL simleak_hs33_mux2_1_tt_3p30V_25C: !A0&!A1&!S sim 0.00128 lib 0.00384 nW (200.0 %); A0&!A1&!S sim 0.00147 l |
| liberty_damaged | hs33_inv_1 | chain_delay | caught | 7.7 | FAIL chain_delay_tt_3p30V_25C: hs33_inv_1 -> hs33_inv_4 -> hs33_inv_1: y rise: OpenSTA 0.19776 ns, simulated 0. |
| liberty_damaged_others_pass | - | resimulation | caught | 7.7 | 96 PASS; other FAILs:  |
| timing_sense_flipped | hs33_nor2_1 | arcs | caught | 0.2 | FAIL arcs_hs33_nor2_1: B->Y sense: Liberty positive_unate, function negative_unate |
| a21oi_a1_b1_swapped | hs33_a21oi_1 | lvs | caught | 5.7 | LVS hs33_a21oi_1: netlists differ |
| a21oi_a1_b1_swapped | hs33_a21oi_1 | function | caught | 0.1 | 0 corners pass, 2 fail in a simulated state |
| o21ai_a1_b1_swapped | hs33_o21ai_1 | lvs | caught | 7.1 | LVS hs33_o21ai_1: netlists differ |
| o21ai_a1_b1_swapped | hs33_o21ai_1 | function | caught | 0.1 | 0 corners pass, 2 fail in a simulated state |
| lrff19_vvdd_contact_removed | hs33_lrff19 | lvs | caught | 6.4 | LVS hs33_lrff19: netlists differ |
| lrff19_vvdd_contact_removed | hs33_lrff19 | float | caught | 1.0 | FAIL hs33_lrff19_float: tt CLK=0 D=1 Q=1: a_1760_427#=H!moved2514mV; tt CLK=0 D=1 Q=0: a_1760_427#=H!moved2514m |
| lrff19_d_clk_swapped | hs33_lrff19 | lvs | caught | 6.9 | LVS hs33_lrff19: netlists differ |
| lrff19_d_clk_swapped | hs33_lrff19 | function | caught | 4.3 | FAIL hs33_lrff19_function: tt f100M: 30 of 72 samples wrong: {edge 0 want 1 got 0.00 V} {edge 1 want 0 got 3.30 |
| lrff19_crosscoupling_cut | hs33_lrff19 | lvs | caught | 5.9 | LVS hs33_lrff19: netlists differ |
| lrff19_crosscoupling_cut | hs33_lrff19 | transp | caught | 1.2 | FAIL hs33_lrff19_transp: tt CLK=1,Q=0 0mV, CLK=0,Q=0 3305mV, CLK=1,Q=1 0mV, CLK=0,Q=1 8mV |
| tcff21_vvdd_contact_removed | hs33_tcff21 | lvs | caught | 5.4 | LVS hs33_tcff21: netlists differ |
| tcff21_vvdd_contact_removed | hs33_tcff21 | float | caught | 1.1 | FAIL hs33_tcff21_float: tt CLK=0 D=0 Q=0: a_1758_54#=H!528mV; tt CLK=0 D=1 Q=0: a_1758_54#=H!601mV; tt CLK=1 D= |
| tcff21_d_clk_swapped | hs33_tcff21 | lvs | caught | 6.1 | LVS hs33_tcff21: netlists differ |
| tcff21_d_clk_swapped | hs33_tcff21 | function | caught | 4.6 | FAIL hs33_tcff21_function: tt f100M: 30 of 72 samples wrong: {edge 0 want 1 got -0.00 V} {edge 1 want 0 got 3.3 |
| tcff21_crosscoupling_cut | hs33_tcff21 | lvs | caught | 5.5 | LVS hs33_tcff21: netlists differ |
| tcff21_crosscoupling_cut | hs33_tcff21 | transp | caught | 1.3 | FAIL hs33_tcff21_transp: tt CLK=1,Q=0 1058mV, CLK=0,Q=0 3340mV, CLK=1,Q=1 4mV, CLK=0,Q=1 169mV |
| tcff21_crosscoupling_cut | hs33_tcff21 | float | caught | 1.1 | FAIL hs33_tcff21_float: tt CLK=0 D=0 Q=0: a_2000_18#=L!932mV; tt CLK=0 D=0 Q=1: a_2000_18#=L!934mV; tt CLK=0 D= |
| dfrbp_d_clk_swapped | hs33_dfrbp_1 | lvs | caught | 5.8 | LVS hs33_dfrbp_1: netlists differ |
| dfrbp_d_clk_swapped | hs33_dfrbp_1 | function | caught | 5.6 | FAIL hs33_dfrbp_1_function: tt f100M: 42 of 72 samples wrong: {edge 2 want 1 got -0.00 V} {edge 3 want 1 got -0 |
| dfrbp_crosscoupling_cut | hs33_dfrbp_1 | lvs | caught | 5.5 | LVS hs33_dfrbp_1: netlists differ |
| dfrbp_crosscoupling_cut | hs33_dfrbp_1 | function | caught | 5.8 | FAIL hs33_dfrbp_1_function: tt f100M: 43 of 72 samples wrong: {edge 0 want 1 got -0.00 V} {edge 2 want 1 got -0 |
| dfrbp_crosscoupling_cut | hs33_dfrbp_1 | transp | caught | 1.7 | FAIL hs33_dfrbp_1_transp: tt CLK=1,Q=0 0mV, CLK=0,Q=0 0mV, CLK=1,Q=1 3300mV, CLK=0,Q=1 3300mV |
| drc_no_folder | - | drc_report | caught | 0.1 | exit 2: FAIL drc_run build/mutate/pipeline/drc_none: no run folder build/mutate/pipeline/drc_none (DRC did not run) |
| drc_empty_folder | - | drc_report | caught | 0.1 | exit 2: FAIL drc_run build/mutate/pipeline/drc_empty: no report database (*.lyrdb) in build/mutate/pipeline/drc_empty |
| drc_table_crashed | hs33_inv_1 | drc_report | caught | 6.2 | control exit 0; crash exit 2: FAIL drc_run build/mutate/pipeline/drc_crash: table metal1 crashed (drc_run_2026_12_17_15_28_48.log); 1 of 2 ru |
| drc_stale_report | hs33_inv_1 | drc_report | caught | 0.2 | exit 2: FAIL drc_run build/mutate/pipeline/drc_good: report older than this run's start: hs33_inv_1_hs33_inv_1_full.lyr |
| drc_tool_failed | - | drc_report | caught | 0.5 | run_drc.py exit 1 -> FAIL drc_run build/mutate/pipeline/drc_badgds: no report database (*.lyrdb) in build/mutate/pipeline/drc_badgds; a clean report with status 1 -> exit 2 |
| drc_mkarray_failed | - | test_drc | caught | 2.4 | 0 PASS, 4 FAIL: FAIL drc_alone: drc_run build/mutate/pipeline/drc_mkarray/signoff/drc_alone: no run folder build/mutate/pipelin |
| lvs_no_layout | hs33_inv_1 | lvs_catches | caught | 2.1 | counted as not caught: LVS hs33_inv_1: ERROR no layout build/mutate/pipeline/lvs_nogds/signoff/lvs.gds |
| function_no_extraction | hs33_buf_1 | function_catches | caught | 0.0 | counted as not caught: 0 corners pass, 0 fail in a simulated state, NOT RUN: FAIL function_hs33_buf_1: hatsel: no netlist '/work/final/build/mutate/pipeline/noext/ext/hs33_buf_1. |
| function_ngspice_crash | hs33_buf_1 | function_catches | caught | 0.0 | counted as not caught: 0 corners pass, 0 fail in a simulated state, NOT RUN: hatsel: hs33_buf_1: /work/final/build/mutate/pipeline/badext/ext/hs33_buf_1.spice has port 'broken',  |
| flops_no_extraction | hs33_dff17 | flops_catches | caught | 0.0 | counted as not caught: NOT RUN: no extraction build/mutate/pipeline/noext/ext/hs33_dff17.spice |
| flops_bench_error | hs33_dff17 | flops_catches | caught | 0.0 | counted as not caught: NOT RUN: no verdict line: hs33_dff17 in /work/final/build/mutate/pipeline/badext/ext/hs33_dff17.spice has no pi |
| magic_copy_no_extraction | hs33_inv_1 | magic_copy | caught | 0.3 | mutate: no extraction build/mutate/pipeline/noextract/ext/hs33_inv_1.spice of the damaged h |
| netgen_stale_output | - | test_netgen | caught | 0.9 | 0 PASS, 46 FAIL of 46 cells |
| sta_no_spef | - | flow/sta.tcl | caught | 0.1 | exit 1: FAIL sta_tt: no SPEF build/mutate/pipeline/sta/6_final.spef (the routed block's parasitics) |
| runner_silent_step | - | tests/run.tcl | caught | 0.0 | PASS runner_selftest (a silent step, a crash after a PASS and a missing script each count as a FAIL; an XFAIL i |
| power_doubled | hs33_nor2_1 | resimulation_power | caught | 0.5 | FAIL power_hs33_nor2_1_Y_A_corner_ff_3p60V_m40C: A->Y at 2.500 ns, 0.1500 pF, 1 state(s), sim/lib: rise_power 0 |
| power_fast_others_pass | - | resimulation_power | caught | 0.5 | 8 PASS; other FAILs:  |
| power_rise_fall_swapped | hs33_dff17 | resimulation_power | caught | 25.2 | FAIL power_hs33_dff17_Q_CLK_corner_ss_3p00V_125C: CLK->Q at 2.500 ns, 0.1500 pF, sim/lib: rise_power 0.12199/0. |
| pulse_width_halved | hs33_tgff24 | resimulation_power | caught | 25.2 | FAIL power_hs33_tgff24_CLK_min_pulse_width_high_ss_3p00V_125C: CLK min_pulse_width_high 0.21436 ns: Q rising (n |
| pulse_width_smaller_case | hs33_dff17 | resimulation_power | caught | 25.2 | FAIL power_hs33_dff17_CLK_min_pulse_width_high_ss_3p00V_125C: CLK min_pulse_width_high 0.48544 ns: Q rising (no |
| recovery_shifted | hs33_dfrbp_1 | resimulation_power | caught | 25.2 | FAIL power_hs33_dfrbp_1_RESET_B_recovery_corner_ss_3p00V_125C: RESET_B slew 2.500, CLK slew 2.500 ns: lib -0.29 |
| power_slow_others_pass | - | resimulation_power | caught | 25.2 | 48 PASS; other FAILs:  |
| pvt_temp_125_is_25 | - | test_pvt | caught | 0.1 | FAIL pvt_table: tcl/spice.tcl: tt_3p00V_125C: temp 25 (want 125); tt_3p30V_125C: temp 25 (want 125); tt_3p60V_1; 5 other lines PASS |
| pvt_ss_at_25C | - | test_pvt | caught | 0.1 | FAIL pvt_ss_3p00V_125C: hs33_ss_3p00V_125C.lib: comment T 25 (want 125); nom_temperature 25 (want 125); operati; 5 other lines PASS |
| pvt_ff_vdd_map | - | test_pvt | caught | 0.1 | FAIL pvt_ff_3p60V_m40C: hs33_ff_3p60V_m40C.lib: voltage_map VDD 3.30 (want 3.6); 5 other lines PASS |
| pvt_roles_swapped | - | test_pvt | caught | 0.1 | FAIL pvt_readme: flow/corners.txt: role fast (ss) reads lib/hs33_ss_3p00V_125C.lib, README states hs33_ff_3p60V; 5 other lines PASS |
| pvt_sdc_clock_8ns | - | test_pvt | caught | 0.1 | FAIL pvt_sdc: flow/constraint.sdc against flow/report_block.md: clock period 8.0 (stated 10); 5 other lines PASS |
| pvt_sdc_derate | - | test_pvt | caught | 0.1 | FAIL pvt_sdc: flow/constraint.sdc against flow/report_block.md: a command flow/report_block.md does not state: ; 5 other lines PASS |
| pvt_ss_at_25C | - | resimulation_corner | caught | 1.7 | FAIL corner_ss_3p00V_125C: hs33_ss_3p00V_125C.lib: nom_temperature 25, but its name says 125 |
| verilog_zero_setup_limit | hs33_dff17 | vtiming_values | caught | 0.3 | FAIL vtiming_hs33_dff17_checks: setup posedge D posedge CLK: model 0.0, Liberty 0.82727 |
| verilog_zero_setup_limit | hs33_dff17 | vtiming_icarus | caught | 0.3 | FAIL vtiming_hs33_dff17_setup_posedge_D_violated_plain: posedge CLK, posedge D 0.000 ns apart (limit 0.0): 0 re |
| verilog_rise_fall_exchanged | hs33_inv_1 | vtiming_values | caught | 0.3 | FAIL vtiming_hs33_inv_1_paths: Liberty A->Y (0.16276, 0.10866) not in the model; model path A->Y (0.10866, 0.16 |
| verilog_no_icarus_checks | hs33_dfrbp_1 | vtiming_icarus | caught | 0.3 | FAIL vtiming_hs33_dfrbp_1_removal_posedge_RESET_B_violated_plain: posedge CLK, posedge RESET_B 0.266 ns apart ( |
| verilog_damaged_others_pass | hs33_nand2_1 | vtiming_values | caught | 0.3 | hs33_nand2_1 beside the damaged models |
| verilog_delay_stale_after_liberty | hs33_nand2_1 | vtiming_values | caught | 0.2 | FAIL vtiming_hs33_nand2_1_paths: Liberty A->Y (0.19931, 0.14551) not in the model; model path A->Y (0.16609, 0. |
| verilog_limit_stale_after_liberty | hs33_tgff24 | vtiming_values | caught | 0.2 | FAIL vtiming_hs33_tgff24_checks: setup posedge D posedge CLK: model 0.13879, Liberty 0.16655 |
| limit_verilog_value_paths_past_plus | hs33_nand2_1 | vtiming_values | caught | 0.3 | hs33_nand2_1 A->Y rise 0.16609 -> 0.16610 (+0.00001 ns, stated limit 1e-5 ns): FAIL vtiming_hs33_nand2_1_paths: Liberty A->Y (0.16609, 0.14551) not in  |
| limit_verilog_value_paths_past_minus | hs33_nor2_1 | vtiming_values | caught | 0.3 | hs33_nor2_1 B->Y fall 0.11268 -> 0.11267 (-0.00001 ns, stated limit 1e-5 ns): FAIL vtiming_hs33_nor2_1_paths: Liberty B->Y (0.26162, 0.11268) not in th |
| limit_verilog_value_checks_past_plus | hs33_tgff24 | vtiming_values | caught | 0.3 | hs33_tgff24 thold_D_fall 0.16327 -> 0.16328 (+0.00001 ns, stated limit 1e-5 ns): FAIL vtiming_hs33_tgff24_checks: hold negedge D posedge CLK: model 0.1 |
| limit_verilog_value_checks_past_minus | hs33_dlhq_1 | vtiming_values | caught | 0.3 | hs33_dlhq_1 tsetup_D_rise 0.30725 -> 0.30724 (-0.00001 ns, stated limit 1e-5 ns): FAIL vtiming_hs33_dlhq_1_checks: setup posedge D negedge GATE: model  |
| limit_verilog_value_paths_inside | hs33_and2_1 | vtiming_values | caught | 0.3 | hs33_and2_1 A->X rise 0.23874 -> 0.23874 (+0.00000 ns, stated limit 1e-5 ns): PASS vtiming_hs33_and2_1_paths (2 path(s), each its arc's cell_rise/cell_ |
| limit_verilog_value_checks_inside | hs33_dff17 | vtiming_values | caught | 0.3 | hs33_dff17 twidth_CLK_high 0.43589 -> 0.43589 (+0.00000 ns, stated limit 1e-5 ns): PASS vtiming_hs33_dff17_checks (5 limits as the Liberty's largest ov |

## Guards inside the test scripts (run by make test)

| guard | file | what is broken on purpose | what the check must see |
|---|---|---|---|
| guard_lvs_crash_is_error | tests/test_lvs.sh | CDL naming no such cell (run_lvs.py crashes); no lvs.gds over a stale "match" log | LVS state ERROR, never "differ" or "match" |
| lvs_damaged_cdl_caught | tests/test_lvs.sh | tiehi CDL with its pMOS gate on Y | run_lvs.py ran to the end: netlists differ |
| lvs_props_*_caught | tests/test_lvs.sh | one device's W (nand2_1) or L (nor2_1) 1 nm longer in the CDL | run_lvs.py: netlists differ (the KLayout deck compares W and L exactly) |
| netgen_props_* | tests/test_netgen.sh | one device of a21oi_1's CDL with W or L x(1 +/- 1.25 tol), and x(1 -/+ 0.5 tol), tol from the kit's netgen setup (1 %) | past: FAIL (property errors); inside: PASS |
| guard_lefgds_no_topcell | tests/test_views.sh | one cell's GDS without its top cell | that macro FAILs, every other macro still checked, non-zero exit |
| guard_xor_fake_* | tests/test_xor.sh | kit cells renamed, mirrored and shifted, kept under their kit name, instanced, and with one rectangle added, removed or shifted | a FAIL line for each fake (XOR under 20 % of the cell's area, or a kit cell name) |
| rules_manual_guard | tests/test_rules.tcl | each manual rule offered the next rule's value | refused (only the rule's own value, or a value its text states as its condition) |
| seq_*_damaged | tests/test_seq.tcl | CLK->Q cell_rise and setup rise_constraint tables halved | the re-simulation flags both |
| limit_verilog_value_* | checks/mutate_vtiming.tcl | one model's path delay (nand2_1, nor2_1) or check limit (tgff24 hold, dlhq_1 setup) one unit of the stated verilog_value limit up or down; and2_1 and dff17 moved by the largest 5-decimal offset below it (0) | past: that paths/checks line FAILs naming that item only, the values the offset apart; inside: PASS; every other line of the run PASS |
| limit_verilog_icarus_* | tests/test_vtiming.tcl | every check of every sequential model: events the model's limit - min(2 ps, limit/2) and + that apart, in Icarus with and without -gspecify | past: one report naming the check, output x; inside: no report, output known |
| limit_block_slack_* | flow/slack_guard.tcl | the routed block at ss: the clock period (setup) or the hold uncertainty moved so the worst slack is the stated block_slack limit -/+ 2 ps | flow/sta.tcl FAILs past, PASSes inside, with the slack it prints within 1.5 ps of the aim and the other slack unmoved (make block) |
| limit_*_x1.11_fails/x0.89_fails/x1.09_passes/x0.91_passes | tests/test_char.tcl | (tests/char_limits.tcl) one Liberty value of hs33_a21oi_1 at the first corner - a multi-state arc's cell_rise and rise_transition at the table's corner point (past the states' highest / lowest), B1 rise_capacitance, its highest-leakage state, cell_leakage_power - and the chain's y-rise delay tables, set 1.1 x the stated limit (docs/char.md) past the simulated value on each side, and 0.9 x inside | past: the test's own line FAILs for that value alone; inside: PASS; every other line of the cell (chain: the y-fall edge) PASS |
| limit_delay_floor_*/limit_leakage_floor_* | tests/test_char.tcl | the run's delay nearest 0 (10 % of it under the 2 ps floor) and the tie cell's leakage (under 1e-7 nW) set 1.1 and 0.9 floors off | 1.1 floors: FAIL; 0.9 floors: PASS |
| limit_energy_*,limit_capacitance_clk_*,limit_capacitance_range_* | tests/test_power.tcl | at ss: hs33_nand2_1 A->Y rise_power (table corner), hs33_dff17 CLK rise_power (2.5 ns), rise_capacitance, fall_capacitance_range's upper end set to the simulated value x(1 +/- 1.1 limit) and x(1 +/- 0.9 limit), limit from docs/char.md | past: that comparison alone FAILs; inside: PASS; the cell's other lines PASS |
| limit_pulse_width_*,limit_recovery_removal_*,limit_pulse_pass_* | tests/test_power.tcl | at ss: hs33_dff17 CLK min_pulse_width_high and hs33_dfrbp_1 recovery (slow point) placed so that the test's trial lands just past / just inside the boundary the guard bisects with the stated push-out | past: FAIL; inside: PASS; pw::passes fails the last failing trial and passes the first passing one |
| limit_{delay,slew,capacitance,leakage}*_flop_* | tests/test_seq.tcl | hs33_dff17 at ss: one CLK->Q cell_rise / fall_transition entry, D rise_capacitance, a CLK rise_capacitance_range end, one state's leakage or the mean at x(1 +- 1.1 limit) and x(1 +- 0.9 limit) of the simulated value, limit from docs/char.md | past: that line FAILs, the cell's other lines PASS; inside: PASS |
| limit_latchlib_delay_*,limit_resetlib_delay_* | tests/test_latchlib.tcl, test_resetlib.tcl | hs33_dlhq_1 D->Q cell_rise / hs33_dfrbp_1 RESET_B->Q cell_fall table scaled so the value read at the bench's slew lands 1.1 x the stated delay limit past the bench's delay, and 0.9 x inside (resim::scale_guards) | past: the test's own verdict fails; inside: passes |
| limit_cleanq_delay_* | tests/test_cleanq.tcl | hs33_dff17 CLK->Q cell_rise scaled so OpenSTA's CLK->Q lands 1.1 x the stated delay limit past the simulated one, and 0.9 x inside | past: the Q rise comparison fails; inside: passes; OpenSTA's value where aimed |
| limit_setup_hold_* | tests/test_seq.tcl | hs33_dff17 setup rise at ss: the value set so that the test's plus trial sits at 1.1 / 0.9 x the stated capture_pushout, or its minus trial at 0.9 / 1.1 x the stated miss_pushout (found by a search of its own) | the test's deck and judge: FAIL / PASS as stated, the other setup rise lines PASS |
