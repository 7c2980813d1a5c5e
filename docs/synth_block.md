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

Checks: the test bench flow/design/sensif_tb.v (SPI writes and read-backs of
every register, counter, snapshot, threshold, IRQ, reset) on the RTL, on the
synthesized netlist and on the routed netlist; at least 300 cells after
synthesis; the routed block's router DRC, kit DRC (run_drc.py) and kit LVS
(run_lvs.py --run_mode=deep against a CDL written with fillers, flattened
as for `make block`); OpenSTA with the extracted SPEF at every corner of
flow/corners.txt (setup and hold at each, a negative slack fails); every
placed master a library cell. The clock period of flow/sensif.sdc is chosen
so that the block closes at ss; the timing table shows whether it does.

## Results of the run

Written by `make synth-block` (flow/report.tcl) at commit da5c2c5,
2026-12-16 10:40 UTC, NUM_CORES=2.
The run ended **19 passed, 0 failed**.

| check | result | detail |
| --- | --- | --- |
| inputs | PASS | library views present |
| platform | PASS | no sg13g2_stdcell / CoreSite in config.mk and scripts |
| sim_rtl | PASS | sensif_tb: 25 checks (registers, counter, snapshot, threshold, IRQ, reset) |
| synth_cells | PASS | 1292 cells after synthesis (at least 300), area 19512.057600 um2 |
| sim_synth | PASS | sensif_tb: 25 checks (registers, counter, snapshot, threshold, IRQ, reset) |
| cdl | PASS | 6701 instances with fillers and taps, + library subcircuits |
| masters | PASS | 16 masters, all library cells |
| route_drc | PASS | 0 violations |
| kit_drc | PASS | run_drc.py --no_density, 0 violations |
| kit_lvs | PASS | run_lvs.py --run_mode=deep, netlists match |
| sta_tt | PASS | clock CLK 10.00 ns, worst setup slack 5.211 ns, worst hold slack 0.614 ns |
| sta_tt_read | PASS | Liberty, netlist, SDC, SPEF read with no warning |
| sta_ss | PASS | clock CLK 10.00 ns, worst setup slack 2.676 ns, worst hold slack 1.016 ns |
| sta_ss_read | PASS | Liberty, netlist, SDC, SPEF read with no warning |
| sta_ff | PASS | clock CLK 10.00 ns, worst setup slack 5.993 ns, worst hold slack 0.402 ns |
| sta_ff_read | PASS | Liberty, netlist, SDC, SPEF read with no warning |
| sim_routed | PASS | sensif_tb: 25 checks (registers, counter, snapshot, threshold, IRQ, reset) |
| kit_synth | PASS | 910 cells, 15518.109600 um2 on sg13g2_stdcell (defines: none) |
| compare | PASS | Cell-area ratio 1.26 against the goal of 1.25 or less: not met. (instances: 1292 HATSEL, 910 kit) |

### Timing (OpenSTA on 6_final.v with 6_final.spef, each corner's Liberty)

| corner | Liberty | conditions | clock | setup slack (ns) | hold slack (ns) | verdict |
| --- | --- | --- | --- | --- | --- | --- |
| tt | lib/hs33_tt.lib | mos_tt 3.30 V 25 C | CLK 10.00 ns | 5.211 | 0.614 | PASS |
| ss | lib/hs33_ss.lib | mos_ss 3.00 V 125 C | CLK 10.00 ns | 2.676 | 1.016 | PASS |
| ff | lib/hs33_ff.lib | mos_ff 3.60 V -40 C | CLK 10.00 ns | 5.993 | 0.402 | PASS |

Optimisation: the flow ran with ORFS CORNERS = `slow fast` (read_liberty.tcl reads
SLOW_LIB_FILES and FAST_LIB_FILES per corner): the resizer repairs setup
against the slow Liberty and hold against the fast one; synthesis maps with
the typ Liberty (LIB_FILES).

### Area and instances (the routed block, flow/masters.tcl)

- die 265.92 x 268.38 um = 71367.6 um2, core 230.40 x 230.58 um = 53125.6 um2
- cells without fill 22324.4 um2, utilisation 42.0 % of the core; with fill 53125.6 um2 (100.0 %)
- instances: 6701, of which 1311 logic and clock (without tap, fill and decap)

| master | count | master | count |
| --- | --: | --- | --: |
| hs33_buf_1 | 20 | hs33_buf_2 | 14 |
| hs33_buf_4 | 9 | hs33_buf_8 | 2 |
| hs33_clkbuf_8 | 18 | hs33_fill_1 | 530 |
| hs33_fill_2 | 561 | hs33_fill_4 | 3831 |
| hs33_inv_1 | 343 | hs33_inv_2 | 1 |
| hs33_inv_4 | 2 | hs33_inv_8 | 14 |
| hs33_mux2_1 | 209 | hs33_nor2_1 | 516 |
| hs33_tap | 468 | hs33_tgff24 | 163 |

Library cells not in this block: hs33_clkbuf_4 hs33_dff17 hs33_tiehi hs33_tielo

### HATSEL against the kit's sg13g2_stdcell (the same RTL and SDC, ORFS synthesis)

| library | instances | cell area (um2) | of which flops (um2) | cell types |
|---|--:|--:|--:|--:|
| HATSEL hs33 (3.3 V thick oxide) | 1292 | 19512.1 | 7097.9 | 10 |
| kit sg13g2_stdcell (1.2 V) | 910 | 15518.1 | 7985.2 | 36 |
| ratio HATSEL / kit | 1.42 | 1.26 | 0.89 | |

Cell-area ratio 1.26 against the goal of 1.25 or less: not met.
Both are synthesis results (Yosys/ABC with each platform's own settings,
before placement); the HATSEL block's routed figures are in the area table above.

HATSEL cells used: hs33_buf_1, hs33_buf_2, hs33_buf_4, hs33_buf_8, hs33_inv_1, hs33_inv_2, hs33_inv_4, hs33_mux2_1, hs33_nor2_1, hs33_tgff24.

Kit cells used: sg13g2_a21o_1, sg13g2_a21oi_1, sg13g2_a221oi_1, sg13g2_a22oi_1, sg13g2_and2_1, sg13g2_and3_1, sg13g2_and4_1, sg13g2_buf_1, sg13g2_buf_2, sg13g2_buf_4, sg13g2_buf_8, sg13g2_dfrbpq_1, sg13g2_inv_1, sg13g2_inv_2, sg13g2_mux2_1, sg13g2_mux2_2, sg13g2_mux4_1, sg13g2_nand2_1, sg13g2_nand2b_1, sg13g2_nand2b_2, sg13g2_nand3_1, sg13g2_nand3b_1, sg13g2_nand4_1, sg13g2_nor2_1, sg13g2_nor2_2, sg13g2_nor2b_1, sg13g2_nor3_1, sg13g2_nor3_2, sg13g2_nor4_1, sg13g2_nor4_2, sg13g2_o21ai_1, sg13g2_or2_1, sg13g2_or4_1, sg13g2_tiehi, sg13g2_xnor2_1, sg13g2_xor2_1.

### The platform of this run (flow/platform.tcl)

- left out hs33_dlhq_1: not in lef/hs33.lef (LATCH_MAP_FILE: $_DLATCH_P_ / $_DLATCH_N_ (with hs33_inv_1 on GATE))
- left out hs33_lgcp_1: not in lef/hs33.lef (CLKGATE_MAP_FILE: OPENROAD_CLKGATE)
- left out hs33_dfrbp_1: not in lef/hs33.lef (synthesis maps flops with asynchronous reset to it (dfflibmap))
- left out hs33_antenna: not in lef/hs33.lef (antenna diode: repair_antennas takes the LEF's CLASS CORE ANTENNACELL)
- left out hs33_decap_8: not in lef/hs33.lef (FILL_CELLS: decap placed in the filler step)
- left out hs33_decap_4: not in lef/hs33.lef (FILL_CELLS: decap placed in the filler step)
- liberty typ: lib/hs33_tt.lib (tt)
- liberty slow: lib/hs33_ss.lib (ss)
- liberty fast: lib/hs33_ff.lib (ff)

### Stage times (s)

| stage | seconds |
| --- | --: |
| inputs | 0.0 |
| platform | 0.4 |
| sim_rtl | 0.2 |
| orfs_synth | 7.5 |
| orfs_floorplan | 5.5 |
| orfs_place | 35.4 |
| orfs_cts | 15.2 |
| orfs_route | 1709.3 |
| orfs_finish | 17.8 |
| orfs_gds | 7.5 |
| synth_cells | 0.0 |
| sim_synth | 1.3 |
| cdl | 0.4 |
| masters | 0.4 |
| route_drc | 0.1 |
| kit_drc | 197.1 |
| kit_lvs | 60.9 |
| sta_tt | 0.7 |
| sta_ss | 0.8 |
| sta_ff | 0.7 |
| sim_routed | 2.0 |
| picture | 7.3 |
| kit_synth | 13.3 |
| compare | 0.1 |
| total | 2084.3 |

![routed sensif](synth_block.png)

The routed block (flow/render.py, the kit's layer colours).
