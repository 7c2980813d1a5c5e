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
