# Damaged copies and broken pipelines (written by `make guards`, checks/mutate.tcl, at commit 1f40b51)

Each damage is made in a copy under build/mutate/, never in the sources;
the check must catch it. "Caught" means the check's tool ran to the end
and reported the damage. The pipeline guards (checks/mutate_pipeline.tcl)
break a check's own pipeline (no report folder, a crashing tool, a stale
log or report, a missing extraction) and require that the check FAILs
instead of passing. Times are wall-clock on the machine that ran it.

| damage | cell | check | result | time (s) | what the check said |
|---|---|---|---|---|---|
| spacing_m1b | hs33_inv_2 | drc | caught | 37.9 | DRC M1.b 1 edge-pair: (1.095,1.053;1.095,1.472)/(0.92,1.43;0. |
| contact_removed | hs33_buf_1 | lvs | caught | 14.0 | LVS hs33_buf_1: netlists differ |
| contact_removed | hs33_buf_1 | function | caught | 0.4 | 0 corners pass, 2 fail in a simulated state |
| inputs_swapped | hs33_mux2_1 | lvs | caught | 12.9 | LVS hs33_mux2_1: netlists differ |
| inputs_swapped | hs33_mux2_1 | function | caught | 0.6 | 0 corners pass, 2 fail in a simulated state |
| inner_node_cut | hs33_buf_2 | lvs | caught | 11.7 | LVS hs33_buf_2: netlists differ |
| inner_node_cut | hs33_buf_2 | function | caught | 0.3 | 0 corners pass, 2 fail in a simulated state |
| lef_pin_moved | hs33_inv_1 | lef_vs_gds | caught | 3.8 | FAIL lefgds_hs33_inv_1: pin A rect (1.83, 1.085, 2.09, 1.435) not on Metal1 |
| dff17_d_clk_swapped | hs33_dff17 | lvs | caught | 11.7 | LVS hs33_dff17: netlists differ |
| dff17_d_clk_swapped | hs33_dff17 | function | caught | 15.4 | FAIL hs33_dff17_function: tt f100M: 30 of 72 samples wrong: {edge 0 want 1 got 0.00 V} {edge 1 want 0 got 3.30  |
| dff17_vvdd_contact_removed | hs33_dff17 | lvs | caught | 11.7 | LVS hs33_dff17: netlists differ |
| dff17_vvdd_contact_removed | hs33_dff17 | floating_node | caught | 10.4 | FAIL hs33_dff17_float: tt CLK=0 D=0 Q=0: a_128_18#=H!343mV a_218_427#=H!346mV; tt CLK=1 D=0 Q=0: a_128_18#=H!36 |
| dff17_crosscoupling_cut | hs33_dff17 | lvs | caught | 11.3 | LVS hs33_dff17: netlists differ |
| dff17_crosscoupling_cut | hs33_dff17 | transparency | caught | 2.4 | FAIL hs33_dff17_transp: tt CLK=1,Q=0 2mV, CLK=0,Q=0 3300mV, CLK=1,Q=1 1mV, CLK=0,Q=1 252mV |
| dff17_crosscoupling_cut | hs33_dff17 | floating_node | caught | 11.4 | FAIL hs33_dff17_float: tt CLK=0 D=0 Q=0: a_128_18#=L!727mV; tt CLK=0 D=1 Q=1: a_128_18#=L!993mV; tt CLK=1 D=0 Q |
| liberty_damaged | hs33_inv_1 | resimulation_delay | caught | 38.9 | FAIL sim_hs33_inv_1_A_corner_tt: A->Y at 2.500 ns, 0.1500 pF, 1 state(s): rise_delay sim 2.19137 lib 1.09583 (5 |
| liberty_damaged | hs33_nor2_1 | resimulation_capacitance | caught | 38.9 | FAIL simcap_hs33_nor2_1_B_fall_tt: sim 0.004561 pF (input charge / VDD), lib 0.009130 pF (100.2 %) -- beyond 10 |
| liberty_damaged | hs33_mux2_1 | resimulation_leakage | caught | 38.9 | FAIL simleak_hs33_mux2_1_tt: !A0&!A1&!S sim 0.00128 lib 0.00384 nW (200.0 %); A0&!A1&!S sim 0.00147 lib 0.00441 |
| liberty_damaged | hs33_inv_1 | chain_delay | caught | 38.9 | FAIL chain_delay_tt: hs33_inv_1 -> hs33_inv_4 -> hs33_inv_1: y rise: OpenSTA 0.19780 ns, simulated 0.36019 ns ( |
| liberty_damaged_others_pass | - | resimulation | caught | 39.0 | 80 PASS; other FAILs:  |
| timing_sense_flipped | hs33_nor2_1 | arcs | caught | 0.2 | FAIL arcs_hs33_nor2_1: B->Y sense: Liberty positive_unate, function negative_unate |
| drc_no_folder | - | drc_report | caught | 0.3 | exit 2: FAIL drc_run build/mutate/pipeline/drc_none: no run folder build/mutate/pipeline/drc_none (DRC did not run) |
| drc_empty_folder | - | drc_report | caught | 0.3 | exit 2: FAIL drc_run build/mutate/pipeline/drc_empty: no report database (*.lyrdb) in build/mutate/pipeline/drc_empty |
| drc_table_crashed | hs33_inv_1 | drc_report | caught | 13.0 | control exit 0; crash exit 2: FAIL drc_run build/mutate/pipeline/drc_crash: table metal1 crashed (drc_run_2026_12_16_10_51_34.log); 1 of 2 ru |
| drc_stale_report | hs33_inv_1 | drc_report | caught | 0.4 | exit 2: FAIL drc_run build/mutate/pipeline/drc_good: report older than this run's start: hs33_inv_1_hs33_inv_1_full.lyr |
| drc_tool_failed | - | drc_report | caught | 0.8 | run_drc.py exit 1 -> FAIL drc_run build/mutate/pipeline/drc_badgds: no report database (*.lyrdb) in build/mutate/pipeline/drc_badgds; a clean report with status 1 -> exit 2 |
| drc_mkarray_failed | - | test_drc | caught | 4.2 | 0 PASS, 4 FAIL: FAIL drc_alone: drc_run build/mutate/pipeline/drc_mkarray/signoff/drc_alone: no run folder build/mutate/pipelin |
| lvs_no_layout | hs33_inv_1 | lvs_catches | caught | 3.7 | counted as not caught: LVS hs33_inv_1: ERROR no layout build/mutate/pipeline/lvs_nogds/signoff/lvs.gds |
| function_no_extraction | hs33_buf_1 | function_catches | caught | 0.0 | counted as not caught: 0 corners pass, 0 fail in a simulated state, NOT RUN: FAIL function_hs33_buf_1: no extracted netlist |
| function_ngspice_crash | hs33_buf_1 | function_catches | caught | 0.1 | counted as not caught: 0 corners pass, 0 fail in a simulated state, NOT RUN: FAIL function_hs33_buf_1_tt: 0 of 2 results (build/mutate/pipeline/badext/bench_function/hs33_buf_1_t |
| flops_no_extraction | hs33_dff17 | flops_catches | caught | 0.0 | counted as not caught: NOT RUN: no extraction build/mutate/pipeline/noext/ext/hs33_dff17.spice |
| flops_bench_error | hs33_dff17 | flops_catches | caught | 0.0 | counted as not caught: NOT RUN: no verdict line: hs33_dff17 in /work/wt-checks/build/mutate/pipeline/badext/ext/hs33_dff17.spice has n |
| magic_copy_no_extraction | hs33_inv_1 | magic_copy | caught | 0.4 | mutate: no extraction build/mutate/pipeline/noextract/ext/hs33_inv_1.spice of the damaged h |
| netgen_stale_output | - | test_netgen | caught | 0.5 | 0 PASS, 20 FAIL of 20 cells |
| sta_no_spef | - | flow/sta.tcl | caught | 0.0 | exit 1: FAIL sta_tt: no SPEF build/mutate/pipeline/sta/6_final.spef (the routed block's parasitics) |
| runner_silent_step | - | tests/run.tcl | caught | 0.1 | PASS runner_selftest (a silent step, a crash after a PASS and a missing script each count as a FAIL) |

## Guards inside the test scripts (run by make test)

| guard | file | what is broken on purpose | what the check must see |
|---|---|---|---|
| guard_lvs_crash_is_error | tests/test_lvs.sh | CDL naming no such cell (run_lvs.py crashes); no lvs.gds over a stale "match" log | LVS state ERROR, never "differ" or "match" |
| lvs_damaged_cdl_caught | tests/test_lvs.sh | tiehi CDL with its pMOS gate on Y | run_lvs.py ran to the end: netlists differ |
| guard_lefgds_no_topcell | tests/test_views.sh | one cell's GDS without its top cell | that macro FAILs, every other macro still checked, non-zero exit |
| guard_xor_fake_* | tests/test_xor.sh | kit cells renamed, mirrored and shifted, kept under their kit name, instanced, and with one rectangle added, removed or shifted | a FAIL line for each fake (XOR under 20 % of the cell's area, or a kit cell name) |
| rules_manual_guard | tests/test_rules.tcl | each manual rule offered the next rule's value | refused (only the rule's own value, or a value its text states as its condition) |
| seq_*_damaged | tests/test_seq.tcl | CLK->Q cell_rise and setup rise_constraint tables halved | the re-simulation flags both |
