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
