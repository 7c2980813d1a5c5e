# The synthesized block (`make synth-block`)

This file is written by `make synth-block` (flow/synth_block.sh, then
flow/report.tcl); the text before "Results of the run" comes from
flow/report_synth_block.md and claims no result. Edit those, not this file.

flow/design/sensif.v, a sensor interface of the project's own: an SPI slave
(mode 0, 16-bit frames, pins sampled in the CLK domain through two-flop
synchronizers), a register file of eight 8-bit scratch registers, control,
threshold, status and ID registers, a 16-bit event counter with a snapshot
register, a threshold comparator driving IRQ, and a free-running SCK edge
count. ORFS synthesizes it (Yosys/ABC, no hand netlist) onto HATSEL with the
platform of flow/platform.tcl, then places, routes and signs it off with the
same code as `make block` (flow/flow_lib.sh). The reset RST_N is
asynchronous when the library has hs33_dfrbp_1 (the platform says so and
the flow defines HATSEL_ASYNC_RESET), synchronous otherwise.

    make synth-block                  # all cores
    make synth-block NUM_CORES=2
    make synth-block REPORT=build/synth-block/synth_block.md   # leave docs/ alone

The same RTL and SDC (flow/sensif.sdc) are synthesized onto the kit's
sg13g2_stdcell with the kit's own ORFS platform ihp-sg13g2
(flow/sensif_kit.mk), synthesis only, for the cell-area and instance-count
ratio below. The goal is a cell-area ratio of 1.25 or less; the ratio falls
as the library gains cells ABC can use (NAND, NOR3, AND/OR, XOR/XNOR,
AOI/OAI, a reset flop): with only INV, BUF, NOR2 and MUX2 ABC builds every
AND and XOR from NOR2 and inverters, and the instance count is far above the
kit's.

The platform offers ABC every combinational cell of the typ Liberty except
its DONT_USE_CELLS: taps, fills, decaps, and the cells of flow/unroutable.txt
(a pin the detailed router cannot reach; such a cell in the block fails the
route, so it waits for its generator fix). Latches map to hs33_dlhq_1
through LATCH_MAP_FILE and OPENROAD_CLKGATE to hs33_lgcp_1 through
CLKGATE_MAP_FILE (tests/test_synth_latch.tcl proves both on a small RTL of
its own); the scratch bank of sensif runs on such a clock gate. The
antenna diode is hs33_antenna, the only CORE ANTENNACELL master, which the
router's repair_antennas inserts where a net needs one; the decaps
hs33_decap_8/_4 come first in FILL_CELLS and fill the free row space.

Checks: the test bench flow/design/sensif_tb.v (SPI writes and read-backs of
every register, counter, snapshot, threshold, IRQ, reset) on the RTL, on the
synthesized netlist and on the routed netlist; at least 300 cells after
synthesis; the routed block's router DRC, kit DRC (run_drc.py) and kit LVS
(run_lvs.py --run_mode=deep against a CDL written with fillers, flattened
as for `make block`); OpenSTA with the extracted SPEF at every corner of
flow/corners.txt (setup and hold at each, a negative slack fails); every
placed master a library cell; ABC's Liberty and dont_use list the platform's
(abc_cells, with the cells it picked); reset flops and the clock gate in the
netlist; the antenna master; decaps placed. The clock period of flow/sensif.sdc is chosen
so that the block closes at ss; the timing table shows whether it does.

## Results of the run

Written by `make synth-block` (flow/report.tcl) at commit f9e461c,
2026-12-16 14:01 UTC, NUM_CORES=3.
The run ended **24 passed, 0 failed**.

| check | result | detail |
| --- | --- | --- |
| inputs | PASS | library views present |
| platform | PASS | no sg13g2_stdcell / CoreSite in config.mk and scripts |
| sim_rtl | PASS | sensif_tb: 25 checks (registers, counter, snapshot, threshold, IRQ, reset) |
| synth_cells | PASS | 776 cells after synthesis (at least 300), area 17069.875200 um2 |
| abc_cells | PASS | ABC offered 29 logic cells of hs33_tt_3p30V_25C.lib (dont_use only the platform's: hs33_decap_4 hs33_decap_8 hs33_fill_1 hs33_fill_2 hs33_fill_4 hs33_lrff19 hs33_nand2_4 hs33_nor2_4 hs33_tap hs33_xor2_1), picked 17: hs33_a21oi_1 hs33_and2_1 hs33_buf_1 hs33_buf_2 hs33_buf_4 hs33_inv_1 hs33_inv_2 hs33_mux2_1 hs33_nand2_1 hs33_nand2_2 hs33_nand3_1 hs33_nor2_1 hs33_nor2_2 hs33_nor3_1 hs33_o21ai_1 hs33_or2_1 hs33_xnor2_1; not picked: hs33_buf_8 hs33_clkbuf_12 hs33_clkbuf_16 hs33_clkbuf_4 hs33_clkbuf_8 hs33_inv_12 hs33_inv_16 hs33_inv_4 hs33_inv_8 hs33_mux2_2 hs33_tiehi hs33_tielo |
| sim_synth | PASS | sensif_tb: 25 checks (registers, counter, snapshot, threshold, IRQ, reset) |
| reset_flops | PASS | 160 hs33_dfrbp_1 for the RTL's asynchronous reset |
| clock_gate | PASS | OPENROAD_CLKGATE mapped to hs33_lgcp_1 |
| cdl | PASS | 4449 instances with fillers and taps, + library subcircuits |
| antenna_cell | PASS | hs33_antenna is the only CORE ANTENNACELL master (the diode of repair_antennas) |
| masters | PASS | 29 masters, all library cells |
| route_drc | PASS | 0 violations |
| kit_drc | PASS | run_drc.py --no_density, every rule table run, 0 violations |
| kit_lvs | PASS | run_lvs.py --run_mode=deep, netlists match |
| sta_tt | PASS | clock CLK 10.00 ns, worst setup slack 4.992 ns, worst hold slack 0.519 ns |
| sta_tt_read | PASS | Liberty, netlist, SDC, SPEF read with no warning |
| sta_ss | PASS | clock CLK 10.00 ns, worst setup slack 3.460 ns, worst hold slack 0.138 ns |
| sta_ss_read | PASS | Liberty, netlist, SDC, SPEF read with no warning |
| sta_ff | PASS | clock CLK 10.00 ns, worst setup slack 5.792 ns, worst hold slack 0.331 ns |
| sta_ff_read | PASS | Liberty, netlist, SDC, SPEF read with no warning |
| sim_routed | PASS | sensif_tb: 25 checks (registers, counter, snapshot, threshold, IRQ, reset) |
| decaps | PASS | 2330 decap cells (hs33_decap_8 hs33_decap_4) placed in the filler step |
| kit_synth | PASS | 695 cells, 14049.844200 um2 on sg13g2_stdcell (defines: -DHATSEL_ASYNC_RESET -DHATSEL_CLKGATE -DOPENROAD_CLKGATE) |
| compare | PASS | Cell-area ratio 1.21 against the goal of 1.25 or less: met. (instances: 776 HATSEL, 695 kit) |

### Timing (OpenSTA on 6_final.v with 6_final.spef, each corner's Liberty)

| corner | Liberty | conditions | clock | setup slack (ns) | hold slack (ns) | verdict |
| --- | --- | --- | --- | --- | --- | --- |
| tt | lib/hs33_tt_3p30V_25C.lib | process mos_tt, VDD 3.30 V, T 25 C | CLK 10.00 ns | 4.992 | 0.519 | PASS |
| ss | lib/hs33_ss_3p00V_125C.lib | process mos_ss, VDD 3.00 V, T 125 C | CLK 10.00 ns | 3.460 | 0.138 | PASS |
| ff | lib/hs33_ff_3p60V_m40C.lib | process mos_ff, VDD 3.60 V, T -40 C | CLK 10.00 ns | 5.792 | 0.331 | PASS |

Optimisation: the flow ran with ORFS CORNERS = `slow fast` (read_liberty.tcl reads
SLOW_LIB_FILES and FAST_LIB_FILES per corner): the resizer repairs setup
against the slow Liberty and hold against the fast one; synthesis maps with
the typ Liberty (LIB_FILES).

### Area and instances (the routed block, flow/masters.tcl)

- die 265.92 x 268.38 um = 71367.6 um2, core 230.40 x 230.58 um = 53125.6 um2
- cells without fill and decap 20330.4 um2, utilisation 38.3 % of the core; with them 53125.6 um2 (100.0 %)
- instances: 4449, of which 825 logic and clock (without tap, fill and decap)

| master | count | master | count |
| --- | --: | --- | --: |
| hs33_a21oi_1 | 45 | hs33_and2_1 | 15 |
| hs33_buf_1 | 32 | hs33_buf_2 | 11 |
| hs33_buf_4 | 4 | hs33_buf_8 | 4 |
| hs33_clkbuf_4 | 3 | hs33_clkbuf_8 | 26 |
| hs33_decap_4 | 458 | hs33_decap_8 | 1872 |
| hs33_dfrbp_1 | 160 | hs33_fill_1 | 385 |
| hs33_fill_2 | 441 | hs33_inv_1 | 44 |
| hs33_inv_2 | 1 | hs33_inv_4 | 6 |
| hs33_inv_8 | 2 | hs33_lgcp_1 | 1 |
| hs33_mux2_1 | 138 | hs33_nand2_1 | 106 |
| hs33_nand2_2 | 9 | hs33_nand3_1 | 51 |
| hs33_nor2_1 | 71 | hs33_nor2_2 | 4 |
| hs33_nor3_1 | 32 | hs33_o21ai_1 | 25 |
| hs33_or2_1 | 6 | hs33_tap | 468 |
| hs33_xnor2_1 | 29 |  |  |

Library cells not in this block: hs33_clkbuf_12 hs33_clkbuf_16 hs33_dff17 hs33_dlhq_1 hs33_fill_4 hs33_inv_12 hs33_inv_16 hs33_mux2_2 hs33_tgff24 hs33_tiehi hs33_tielo

### HATSEL against the kit's sg13g2_stdcell (the same RTL and SDC, ORFS synthesis)

| library | instances | cell area (um2) | of which flops (um2) | logic, the rest (um2) | cell types |
|---|--:|--:|--:|--:|--:|
| HATSEL hs33 (3.3 V thick oxide) | 776 | 17069.9 | 8709.1 | 8360.8 | 19 |
| kit sg13g2_stdcell (1.2 V) | 695 | 14049.8 | 7838.2 | 6211.6 | 33 |
| ratio HATSEL / kit | 1.12 | 1.21 | 1.11 | 1.35 | |

Cell-area ratio 1.21 against the goal of 1.25 or less: met.
Both are synthesis results (Yosys/ABC with each platform's own settings,
before placement); the HATSEL block's routed figures are in the area table above.

Cells picked, count (total um2), largest area first:

- HATSEL: hs33_dfrbp_1 160 (8709), hs33_mux2_1 138 (3000), hs33_nand2_1 106 (962), hs33_nor2_1 74 (671), hs33_nand3_1 51 (648), hs33_xnor2_1 29 (579), hs33_a21oi_1 45 (572), hs33_nor3_1 32 (406), hs33_o21ai_1 25 (318), hs33_inv_1 43 (312), hs33_buf_1 28 (254), hs33_and2_1 15 (191), hs33_nand2_2 9 (147), hs33_buf_2 10 (127), hs33_or2_1 6 (76), hs33_buf_4 2 (40), hs33_lgcp_1 1 (29), hs33_nor2_2 1 (16), hs33_inv_2 1 (9).
- kit: sg13g2_dfrbpq_1 160 (7840), sg13g2_mux2_1 100 (1814), sg13g2_o21ai_1 52 (472), sg13g2_nand2_1 55 (399), sg13g2_buf_1 54 (392), sg13g2_mux4_1 10 (381), sg13g2_nor2_1 39 (283), sg13g2_xnor2_1 18 (261), sg13g2_a22oi_1 23 (250), sg13g2_xor2_1 14 (203), sg13g2_a221oi_1 12 (174), sg13g2_and2_1 19 (172), sg13g2_nand3_1 18 (163), sg13g2_a21oi_1 15 (136), sg13g2_inv_1 23 (125), sg13g2_buf_8 5 (118), sg13g2_nor2b_1 12 (109), sg13g2_nor3_1 11 (100), sg13g2_nand4_1 8 (87), sg13g2_nor4_1 8 (87), sg13g2_nor3_2 4 (65), sg13g2_buf_2 7 (64), sg13g2_and4_1 4 (58), sg13g2_nand2b_1 6 (54), sg13g2_a21o_1 4 (51), sg13g2_nand3b_1 3 (38), sg13g2_lgcp_1 1 (27), sg13g2_or2_1 3 (27), sg13g2_and3_1 2 (25), sg13g2_nor2b_2 2 (25), sg13g2_nor4_2 1 (22), sg13g2_buf_4 1 (15), sg13g2_or3_1 1 (13).

### The platform of this run (flow/platform.tcl)

- uses hs33_dlhq_1: LATCH_MAP_FILE: $_DLATCH_P_ / $_DLATCH_N_ (with hs33_inv_1 on GATE)
- uses hs33_lgcp_1: CLKGATE_MAP_FILE: OPENROAD_CLKGATE
- uses hs33_dfrbp_1: synthesis maps flops with asynchronous reset to it (dfflibmap)
- uses hs33_antenna: antenna diode: repair_antennas takes the LEF's CLASS CORE ANTENNACELL
- uses hs33_decap_8: FILL_CELLS: decap placed in the filler step
- uses hs33_decap_4: FILL_CELLS: decap placed in the filler step
- dont_use hs33_nand2_4: pin A unroutable (flow/unroutable.txt)
- dont_use hs33_nor2_4: pin B unroutable (flow/unroutable.txt)
- dont_use hs33_xor2_1: pin X unroutable (flow/unroutable.txt)
- dont_use hs33_lrff19: pin D unroutable (flow/unroutable.txt)
- liberty typ: lib/hs33_tt_3p30V_25C.lib (tt)
- liberty slow: lib/hs33_ss_3p00V_125C.lib (ss)
- liberty fast: lib/hs33_ff_3p60V_m40C.lib (ff)

### Stage times (s)

| stage | seconds |
| --- | --: |
| inputs | 0.1 |
| platform | 0.7 |
| sim_rtl | 0.4 |
| orfs_synth | 13.6 |
| orfs_floorplan | 8.1 |
| orfs_place | 19.6 |
| orfs_cts | 14.1 |
| orfs_route | 547.4 |
| orfs_finish | 9.6 |
| orfs_gds | 5.5 |
| synth_cells | 0.0 |
| abc_cells | 0.2 |
| sim_synth | 1.9 |
| reset_flops | 0.0 |
| clock_gate | 0.0 |
| cdl | 0.2 |
| masters | 0.3 |
| route_drc | 0.0 |
| kit_drc | 169.1 |
| kit_lvs | 31.6 |
| sta_tt | 0.4 |
| sta_ss | 0.4 |
| sta_ff | 0.4 |
| sim_routed | 2.6 |
| picture | 4.8 |
| decaps | 0.0 |
| kit_synth | 10.2 |
| compare | 0.0 |
| total | 842.0 |

![routed sensif](synth_block.png)

The routed block (flow/render.py, the kit's layer colours).
