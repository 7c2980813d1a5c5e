# The shift-register block (`make block`)

This file is written by `make block` (flow/block.sh, then flow/report.tcl);
the text before "Results of the run" comes from flow/report_block.md and
claims no result. Edit those, not this file.

The demonstrator of the first paper (../shared/docs/000_b0e21e42d7014050.txt,
Fig. 7-9): a 4-bit bidirectional shift register (inputs mode, DR, DL, RESET,
CLK; outputs Q0-Q3, Q3 the MSB; mode 0 shifts towards Q3 taking DL into Q0,
mode 1 shifts towards Q0 taking DR into Q3; RESET synchronous, active high).
The paper has no hold mode and no parallel load: the register shifts at every
rising edge, and the paper's "load 0110" / "load 1000" are done serially.
Output Q3R is the reference flop hs33_tgff24 on bit 3's data beside the
dff17 (the benches require Q3R = Q3 at every edge).

    make block                 # all cores
    make block NUM_CORES=2
    make block REPORT=build/block/block.md   # leave docs/ alone (the test run)
    make block-damaged         # the same on a LEF with one pin moved: must FAIL
    make -f flow/block.mk block   # without the top Makefile

Every stage prints its name and elapsed time; every check prints PASS/FAIL;
the run ends `block: N passed, N failed`. Results land in build/block
(logs/, checks.txt, times.txt, shiftreg.png, the ORFS work tree under work/).

## Files

| file | what |
|---|---|
| flow/platform.tcl, flow/platform_cells.tcl | copy $FLOW_HOME/platforms/ihp-sg13g2 to build/platform and change what names the library (each change must match once, or it stops); optional cells used when the library has them |
| flow/corners.txt | the Liberty files of the corners (tt typ, ss slow, ff fast): the one place that names them |
| flow/platform/*.v | latch and clock-gate maps (with hs33_dlhq_1 / hs33_lgcp_1, or without) |
| flow/platform/final_verilog.tcl | POST_FINAL_REPORT hook: 6_final.v written again with the antenna diodes (below) |
| flow/common.mk, flow/config.mk | ORFS DESIGN_CONFIG: PLATFORM hs33, the gate netlist as SYNTH_NETLIST_FILES, die/core |
| flow/constraint.sdc | CLK 10 ns (uncertainty 0.1 ns), I/O delays 2 ns, input transitions 0.2 ns, 10 fF loads, no derates |
| flow/dont_touch.tcl | PRE_FLOORPLAN hook: power pins connected, then dont_touch on every non-flop instance |
| flow/design/shiftreg.v, flow/design/shiftreg_gates.v | RTL (the reference model); hand-written gate netlist in HATSEL cells |
| tests/cases/shiftreg_tb.v | Icarus test bench (gate netlist and routed netlist) |
| flow/block.sh, flow/flow_lib.sh, flow/block.mk | the driver, the code it shares with make synth-block, the make targets |
| flow/cdl.tcl, flow/flatten_cdl.py | CDL with fillers; flat transistor reference for the kit LVS |
| flow/masters.tcl, flow/sta.tcl, flow/damage_lef.tcl, flow/damage_odb.tcl, flow/render.py, flow/report.tcl | checks and their damaged copies, the picture, this report |
| flow/slews_sta.tcl, flow/slews.tcl | the input-pin slews at tt (OpenSTA's, written in sta_tt), counted against 6_final.v, checked, and the report's section "Input-pin slews" |
| flow/pin_access.tcl, flow/unroutable.txt | `make pin-access`: OpenROAD's pin_access on every cell of the LEF alone, in the four orientations, on the block's tracks (PASS/FAIL per cell; not part of make block, 1-3 min); the cells known to have a pin the router cannot reach (none), kept from synthesis; the masters check requires every cell of the LEF all the same and names the line when one is missing |

## The platform

Changed from the kit's platform, nothing else: SC_LEF lef/hs33.lef (SITE
HS33Site and all macros; the tech LEF stays the kit's), the Liberty of
flow/corners.txt (TYP for synthesis, SLOW and FAST for the flow's
optimisation, ORFS CORNERS "slow fast"), GDS_FILES build/gds/hs33_*.gds,
CDL_FILE cdl/*.cdl concatenated, PLACE_SITE HS33Site, TIEHI/TIELO
hs33_tiehi Y / hs33_tielo Y, MIN_BUF hs33_buf_1, ABC_DRIVER hs33_buf_2,
CTS_BUF_LIST hs33_clkbuf_4 hs33_clkbuf_8, FILL_CELLS (decaps when the
library has them, then hs33_fill_4/2/1), DONT_USE the tap and fills (cells
synthesis must not pick), TAP_CELL_NAME hs33_tap, PWR_NETS_VOLTAGES VDD 3.3,
the latch map to hs33_dlhq_1 and the clock-gate map to hs33_lgcp_1 when the
library has them, the .lyt map file by absolute path; make_tracks Metal1 y
pitch 0.42 offset 0 (input pins on track 3, y 1.26) and Metal2 x pitch 0.48
offset 0.24 (site centres) as in docs/template.md; pdn followpins Metal1
0.30; fastroute.tcl keeps half of Metal2's capacity from the global router
(the cells' own Metal2 leaves few Via1 landings at their pins: pin access);
tapcell with hs33_tap as tap and end cap. The kit's sg13g2_stdcell
files are deleted from the copy and the `platform` check greps the generated
config and scripts for sg13g2_stdcell / CoreSite. Flops with an
asynchronous reset map to hs33_dfrbp_1 (Yosys dfflibmap) when the library
has it; the antenna diode is the LEF macro of CLASS CORE ANTENNACELL
(hs33_antenna), which repair_antennas takes. What the platform of this run
used or left out is listed under the results.

The antenna diode in the routed netlist: ORFS's final_report.tcl writes
6_final.v with `-remove_cells [find_physical_only_masters]`, and that list
takes every CORE ANTENNACELL master by its LEF class alone, Liberty cell and
signal pin or not. A diode (in the netlist or inserted by repair_antennas)
then vanishes from 6_final.v while the DEF, GDS, CDL and the SPEF keep its
pin on its net, and OpenSTA reading 6_final.v with 6_final.spef warns
"instance u_ant:A not found" (5 warnings a corner: the sta_*_read checks
failed). The platform's POST_FINAL_REPORT_TCL
(flow/platform/final_verilog.tcl) writes 6_final.v again from the same
database, leaving out only the physical-only masters without a signal pin
(taps, fills, decaps): the diodes stay, with their pin on their net.

The tap as end cap: every row starts and ends with a tie. It was added when
a row ending in the first hs33_fill_1 (floating n+) gave NBL.e against the
nBuLay that the kit's DRC derives from the NWell of two mirrored rows.

## The netlist

Per bit: mux2 (A0 left source, A1 right source, S mode_b) -> inv -> nor2 with
RESET (D = !RESET & mux) -> dff17 -> output buffer. inv_1/2/4/8 and
buf_1/2/4/8 serve bits 0..3; mode_b is a mux2 between the tie cells (S = mode
picks tiehi or tielo), CLK goes through clkbuf_4 then clkbuf_8. Flop outputs
are s0-s3, not q0-q3: CDL is case-blind and q0 would be Q0
(flatten_cdl.py refuses such nets). The antenna diode hs33_antenna sits on
d3, the output of u_rs3 that feeds the five bit-3 flops. Non-flop cells carry dont_touch,
so the flow adds only clock buffers (CTS), taps and fillers.

## How the checks work

LVS: write_cdl -include_fillers gives the top with every tap and fill;
the library CDL is appended and flatten_cdl.py expands it to transistors.
The cells are tapless, so in the layout each cell's bulks are nets of its own
that only the block's taps tie to VDD/VSS: cell by cell they never match the
references (bulks tied inside), and the hierarchical compare fails on every
cell. Against the flat reference the kit's deck (align) flattens the layout
cells as well and compares the block device by device; tap and fill, having
no device, drop out of both sides. The antenna's two diodes (dantenna,
dpantenna) are D lines of the reference on d3, VDD and VSS.

Masters: every MACRO of lef/hs33.lef must be placed in the routed block,
logic, tie, antenna, tap, fill and decap alike, and every input pin of every
instance must sit on a signal net; a missing cell's known reason (not in the
typ Liberty, a line of flow/unroutable.txt) is named in the FAIL, it excuses
nothing. masters_damaged runs the same check on two damaged copies of the
routed database (flow/damage_odb.tcl): hs33_antenna taken out, and its pin A
taken off d3; both must FAIL.

Timing: OpenSTA times the routed netlist with the flow's extracted SPEF at
every corner of flow/corners.txt (one SPEF, from OpenRCX with the kit
platform's one rule file, rcx_patterns.rules: the wire RC does not follow
the Liberty's corner); setup and hold are both checked at each
(setup limits at ss, hold at ff), and a negative slack at any corner fails
that corner's check. The clock period, 10 ns (flow/constraint.sdc), is chosen
to close at ss; the table shows whether it does.

The limit guard of that verdict (flow/slack_guard.tcl, issue 28) runs
flow/sta.tcl again at ss on the same routed netlist and SPEF, with the
clock period or the hold uncertainty of a copy of 6_final.sdc moved so the
worst setup or hold slack lands 2 ps past the stated limit (0 ns,
docs/char.md `block_slack`; sta.tcl must FAIL) or 2 ps inside it (PASS):
limit_block_slack_{setup,hold}_{past,inside}, each also requiring the
printed slack within 1.5 ps of its aim and the other slack unmoved.

Input-pin slews: sta_tt also writes OpenSTA's slew (the larger of rise and
fall) at every input pin of the routed block with its SPEF
(flow/slews_sta.tcl); flow/slews.tcl counts the input pins itself from
6_final.v and the Liberty's pin directions and requires each to have one
slew > 0, every connected driver to have parasitics, and the dump to name
this run's SPEF (slews). README "Verilog models" cites the section for the
slews a design of these cells sees. slews_damaged runs the same check on
OpenSTA without the SPEF (as written, and with this run's SPEF named), a
dump with one pin left out, one with a slew 0 and one of an older SPEF;
each must FAIL.

The damaged LEF (hs33_nor2_1 pin B moved 0.84 um up) must be caught by the
LEF-vs-GDS pin check (damaged_lef); `make block-damaged` runs the whole flow
on it and must end in FAIL lines.

## Results of the run

Written by `make block` (flow/report.tcl) at commit 52eb9f9,
2026-12-17 15:31 UTC, NUM_CORES=2.
The run ended **51 passed, 0 failed**.

| check | result | detail |
| --- | --- | --- |
| inputs | PASS | library views present |
| platform | PASS | no sg13g2_stdcell / CoreSite in config.mk and scripts |
| sim_gates | PASS (14) | reset: Q3..Q0 = 0000; load 0110 via DL: Q3..Q0 = 0110; shift left 0110 -> 1100: Q3..Q0 = 1100; ... |
| cdl | PASS | 322 instances with fillers and taps, + library subcircuits |
| antenna_cell | PASS | hs33_antenna is the only CORE ANTENNACELL master (the diode of repair_antennas) |
| masters | PASS | all 46 MACROs of hs33.lef placed, every input pin on a signal net (hs33_a21oi_1 hs33_and2_1 hs33_antenna hs33_buf_1 hs33_buf_2 hs33_buf_4 hs33_buf_8 hs33_clkbuf_12 hs33_clkbuf_16 hs33_clkbuf_4 hs33_clkbuf_8 hs33_decap_4 hs33_decap_8 hs33_dff17 hs33_dfrbp_1 hs33_dlhq_1 hs33_fill_1 hs33_fill_2 hs33_fill_4 hs33_inv_1 hs33_inv_12 hs33_inv_16 hs33_inv_2 hs33_inv_4 hs33_inv_8 hs33_lgcp_1 hs33_lrff19 hs33_mux2_1 hs33_mux2_2 hs33_nand2_1 hs33_nand2_2 hs33_nand2_4 hs33_nand3_1 hs33_nor2_1 hs33_nor2_2 hs33_nor2_4 hs33_nor3_1 hs33_o21ai_1 hs33_or2_1 hs33_tap hs33_tcff21 hs33_tgff24 hs33_tiehi hs33_tielo hs33_xnor2_1 hs33_xor2_1) |
| route_drc | PASS | 0 violations |
| kit_drc | PASS | run_drc.py --no_density, every rule table run, 0 violations |
| kit_lvs | PASS | run_lvs.py --run_mode=deep, netlists match |
| sta_tt | PASS | clock CLK 10.00 ns, worst setup slack 3.218 ns, worst hold slack 1.019 ns |
| sta_tt_read | PASS | Liberty, netlist, SDC, SPEF read with no warning |
| slews | PASS | 104 input pins of 6_final.v (counted from the netlist and the Liberty), each with one OpenSTA slew > 0 at tt with this run's SPEF, every connected driver annotated; 0.001-1.108 ns, 90th percentile 0.644 ns, largest at u_a1/B (hs33_and2_1, net x2); 15 above 0.600 ns |
| sta_ss | PASS | clock CLK 10.00 ns, worst setup slack 0.710 ns, worst hold slack 0.930 ns |
| sta_ss_read | PASS | Liberty, netlist, SDC, SPEF read with no warning |
| sta_ff | PASS | clock CLK 10.00 ns, worst setup slack 4.539 ns, worst hold slack 0.644 ns |
| sta_ff_read | PASS | Liberty, netlist, SDC, SPEF read with no warning |
| sim_routed | PASS (14) | reset: Q3..Q0 = 0000; load 0110 via DL: Q3..Q0 = 0110; shift left 0110 -> 1100: Q3..Q0 = 1100; ... |
| limit_block_slack_setup_past | PASS | (ss, period 10.0000 -> 9.2880 ns: sta.tcl FAIL, setup slack -0.002 ns (aimed at -0.002, the stated limit 0.0 ns - 0.002), hold 0.930 (was 0.930)) |
| limit_block_slack_setup_inside | PASS | (ss, period 10.0000 -> 9.2920 ns: sta.tcl PASS, setup slack 0.002 ns (aimed at 0.002, the stated limit 0.0 ns + 0.002), hold 0.930 (was 0.930)) |
| limit_block_slack_hold_past | PASS | (ss, hold uncertainty 0.1000 -> 1.0320 ns: sta.tcl FAIL, hold slack -0.002 ns (aimed at -0.002, the stated limit 0.0 ns - 0.002), setup 0.710 (was 0.710)) |
| limit_block_slack_hold_inside | PASS | (ss, hold uncertainty 0.1000 -> 1.0280 ns: sta.tcl PASS, hold slack 0.002 ns (aimed at 0.002, the stated limit 0.0 ns + 0.002), setup 0.710 (was 0.710)) |
| lef_pins | PASS | 46 of 46 macros, every LEF pin on its labelled Metal1 shape |
| damaged_lef | PASS | the moved pin is caught by the LEF-vs-GDS pin check |
| masters_damaged | PASS | hs33_antenna taken out, and its pin taken off its net: the masters check fails on both |
| slews_damaged | PASS | no SPEF read (named or not), a pin left out, a slew 0, a stale dump: the slews check fails on each |

### Timing (OpenSTA on 6_final.v with 6_final.spef, each corner's Liberty)

| corner | Liberty | conditions | clock | setup slack (ns) | hold slack (ns) | verdict |
| --- | --- | --- | --- | --- | --- | --- |
| tt | lib/hs33_tt_3p30V_25C.lib | process mos_tt, VDD 3.30 V, T 25 C | CLK 10.00 ns | 3.218 | 1.019 | PASS |
| ss | lib/hs33_ss_3p00V_125C.lib | process mos_ss, VDD 3.00 V, T 125 C | CLK 10.00 ns | 0.710 | 0.930 | PASS |
| ff | lib/hs33_ff_3p60V_m40C.lib | process mos_ff, VDD 3.60 V, T -40 C | CLK 10.00 ns | 4.539 | 0.644 | PASS |

Optimisation: the flow ran with ORFS CORNERS = `slow fast` (read_liberty.tcl reads
SLOW_LIB_FILES and FAST_LIB_FILES per corner): the resizer repairs setup
against the slow Liberty and hold against the fast one; synthesis maps with
the typ Liberty (LIB_FILES).

### Area and instances (the routed block, flow/masters.tcl)

- die 96.96 x 98.28 um = 9529.2 um2, core 61.44 x 60.48 um = 3715.9 um2
- cells without fill and decap 1694.6 um2, utilisation 45.6 % of the core; with them 3715.9 um2 (100.0 %)
- instances: 322, of which 61 logic and clock (without tap, fill and decap)

| master | count | master | count |
| --- | --: | --- | --: |
| hs33_a21oi_1 | 1 | hs33_and2_1 | 1 |
| hs33_antenna | 1 | hs33_buf_1 | 2 |
| hs33_buf_2 | 1 | hs33_buf_4 | 2 |
| hs33_buf_8 | 1 | hs33_clkbuf_12 | 1 |
| hs33_clkbuf_16 | 1 | hs33_clkbuf_4 | 7 |
| hs33_clkbuf_8 | 1 | hs33_decap_4 | 35 |
| hs33_decap_8 | 110 | hs33_dff17 | 4 |
| hs33_dfrbp_1 | 1 | hs33_dlhq_1 | 1 |
| hs33_fill_1 | 22 | hs33_fill_2 | 34 |
| hs33_fill_4 | 1 | hs33_inv_1 | 2 |
| hs33_inv_12 | 1 | hs33_inv_16 | 1 |
| hs33_inv_2 | 1 | hs33_inv_4 | 2 |
| hs33_inv_8 | 1 | hs33_lgcp_1 | 1 |
| hs33_lrff19 | 1 | hs33_mux2_1 | 5 |
| hs33_mux2_2 | 1 | hs33_nand2_1 | 1 |
| hs33_nand2_2 | 1 | hs33_nand2_4 | 1 |
| hs33_nand3_1 | 1 | hs33_nor2_1 | 4 |
| hs33_nor2_2 | 2 | hs33_nor2_4 | 1 |
| hs33_nor3_1 | 1 | hs33_o21ai_1 | 1 |
| hs33_or2_1 | 1 | hs33_tap | 59 |
| hs33_tcff21 | 1 | hs33_tgff24 | 1 |
| hs33_tiehi | 1 | hs33_tielo | 1 |
| hs33_xnor2_1 | 1 | hs33_xor2_1 | 1 |

### Input-pin slews (OpenSTA, tt, 6_final.v with 6_final.spef)

The slew at every input pin of the routed block (OpenSTA's slew_max: the larger of rise and
fall, hs33_tt_3p30V_25C.lib thresholds), from sta_tt of this run (flow/slews_sta.tcl, flow/slews.tcl);
the pins are counted from 6_final.v and the Liberty's pin directions. 90th percentile: the
smallest slew that at least 90 % of the pins do not exceed.

| pins | count | min (ns) | max (ns) | 90th percentile (ns) | largest at |
| --- | --: | --: | --: | --: | --- |
| flop CLK (clocked_on of an ff cell) | 8 | 0.138 | 0.173 | 0.173 | u_ffc/CLK (hs33_dfrbp_1, net gck) |
| clock gate CLK (clock_gate_clock_pin) | 1 | 0.050 | 0.050 | 0.050 | u_cg/CLK (hs33_lgcp_1, net clknet_1_0__leaf_clk_b) |
| flop D (next_state of an ff cell) | 8 | 0.520 | 0.836 | 0.836 | u_ff2/D (hs33_dff17, net d2) |
| all input pins | 104 | 0.001 | 1.108 | 0.644 | u_a1/B (hs33_and2_1, net x2) |

Above check_slew 0.600 ns (verilog_point in tcl/views.tcl: the slews up to which the
Verilog models' timing-check limits are taken; STA judges every edge with its real slew):
15 of 104 input pins: u_a1/B (hs33_and2_1, net x2) 1.108, u_k4/B (hs33_nand3_1, net x2) 1.108, u_a2/A2 (hs33_a21oi_1, net x2) 1.108, u_a3/B1 (hs33_o21ai_1, net x2) 1.108, u_k2/B (hs33_nand2_2, net x2) 1.108, u_k1/A (hs33_nand2_1, net x2) 1.108, u_x1/A (hs33_nor2_2, net x2) 1.108, u_ff2/D (hs33_dff17, net d2) 0.836, u_ff1/D (hs33_dff17, net d1) 0.828, u_ff0/D (hs33_dff17, net d0) 0.806, u_mx/A0 (hs33_mux2_2, net qt) 0.644, u_mx3/S (hs33_mux2_1, net mode_b) 0.611, u_mx0/S (hs33_mux2_1, net mode_b) 0.611, u_mx1/S (hs33_mux2_1, net mode_b) 0.611, u_mx2/S (hs33_mux2_1, net mode_b) 0.611.

### The platform of this run (flow/platform.tcl)

- uses hs33_dlhq_1: LATCH_MAP_FILE: $_DLATCH_P_ / $_DLATCH_N_ (with hs33_inv_1 on GATE)
- uses hs33_lgcp_1: CLKGATE_MAP_FILE: OPENROAD_CLKGATE
- uses hs33_dfrbp_1: synthesis maps flops with asynchronous reset to it (dfflibmap)
- uses hs33_antenna: antenna diode: repair_antennas takes the LEF's CLASS CORE ANTENNACELL; kept in 6_final.v (flow/platform/final_verilog.tcl)
- uses hs33_decap_8: FILL_CELLS: decap placed in the filler step
- uses hs33_decap_4: FILL_CELLS: decap placed in the filler step
- dont_use hs33_tcff21: a known limit makes its Liberty optimistic (tcl/limits.tcl)
- liberty typ: lib/hs33_tt_3p30V_25C.lib (tt)
- liberty slow: lib/hs33_ss_3p00V_125C.lib (ss)
- liberty fast: lib/hs33_ff_3p60V_m40C.lib (ff)

### Stage times (s)

| stage | seconds |
| --- | --: |
| inputs | 0.6 |
| platform | 0.3 |
| sim_gates | 0.0 |
| orfs_synth | 5.0 |
| orfs_floorplan | 3.9 |
| orfs_place | 4.1 |
| orfs_cts | 4.7 |
| orfs_route | 26.1 |
| orfs_finish | 3.5 |
| orfs_gds | 3.6 |
| cdl | 0.2 |
| masters | 0.2 |
| route_drc | 0.0 |
| kit_drc | 48.5 |
| kit_lvs | 5.6 |
| sta_tt | 0.1 |
| slews | 0.2 |
| sta_ss | 0.1 |
| sta_ff | 0.1 |
| sim_routed | 0.1 |
| picture | 2.3 |
| slack_guard | 0.2 |
| lef_pins | 2.2 |
| damaged_lef | 1.9 |
| masters_damaged | 0.4 |
| slews_damaged | 1.2 |
| total | 115.1 |

![routed shiftreg](block.png)

The routed block (flow/render.py, the kit's layer colours).
