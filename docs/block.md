# The shift-register block (`make block`)

The demonstrator of the first paper (../shared/docs/000_b0e21e42d7014050.txt,
Fig. 7-9): a 4-bit bidirectional shift register (inputs mode, DR, DL, RESET,
CLK; outputs Q0-Q3, Q3 the MSB; mode 0 shifts towards Q3 taking DL into Q0,
mode 1 shifts towards Q0 taking DR into Q3; RESET synchronous, active high).
The paper has no hold mode and no parallel load: the register shifts at every
rising edge, and the paper's "load 0110" / "load 1000" are done serially.

    make block                 # all cores
    make block NUM_CORES=2
    make block-damaged         # the same on a LEF with one pin moved: must FAIL
    make -f flow/block.mk block   # without the top Makefile

Every stage prints its name and elapsed time; every check prints PASS/FAIL;
the run ends `block: N passed, N failed`. Results land in build/block
(logs/, checks.txt, shiftreg.png, the ORFS work tree under work/).

## Files

| file | what |
|---|---|
| flow/platform.tcl | copies $FLOW_HOME/platforms/ihp-sg13g2 to build/block/platform and changes what names the library (each change must match once, or it stops) |
| flow/platform/cells_clkgate.v | clock-gate map without a kit cell (the library has no ICG) |
| flow/config.mk | ORFS DESIGN_CONFIG: PLATFORM hs33, PLATFORM_DIR build/block/platform, the gate netlist as SYNTH_NETLIST_FILES, die/core |
| flow/constraint.sdc | CLK 10 ns, I/O delays 2 ns, 10 fF loads |
| flow/dont_touch.tcl | PRE_FLOORPLAN hook: power pins connected, then dont_touch on every non-flop instance |
| flow/design/shiftreg.v | RTL (the reference model) |
| flow/design/shiftreg_gates.v | hand-written gate netlist in HATSEL cells |
| tests/cases/shiftreg_tb.v | Icarus test bench (gate netlist and routed netlist) |
| flow/block.sh, flow/block.mk | the driver and its make targets |
| flow/cdl.tcl, flow/flatten_cdl.py | CDL with fillers; flat transistor reference for the kit LVS |
| flow/masters.tcl, flow/sta.tcl, flow/damage_lef.tcl, flow/render.py | checks and the picture |

## The platform

Changed from the kit's platform, nothing else: SC_LEF lef/hs33.lef (SITE
HS33Site and all macros; the tech LEF stays the kit's), LIB_FILES
lib/hs33_tt_3p30V_25C.lib (SLOW lib/hs33_ss_3p00V_125C.lib), GDS_FILES build/gds/hs33_*.gds,
CDL_FILE cdl/*.cdl concatenated, PLACE_SITE HS33Site, TIEHI/TIELO
hs33_tiehi Y / hs33_tielo Y, MIN_BUF hs33_buf_1, ABC_DRIVER hs33_buf_2,
CTS_BUF_LIST hs33_clkbuf_4 hs33_clkbuf_8, FILL_CELLS hs33_fill_4/2/1,
DONT_USE the tap and fills, TAP_CELL_NAME hs33_tap, PWR_NETS_VOLTAGES VDD
3.3, latch/clock-gate maps without kit cells, the .lyt map file by absolute
path; make_tracks Metal1 y pitch 0.42 offset 0 (input pins on track 3,
y 1.26) and Metal2 x pitch 0.48 offset 0.24 (site centres) as in
docs/template.md (checked in the DEF: rows at y = 45 x 0.42, site centres on
Metal2 tracks); pdn followpins Metal1 0.30; `tapcell -tapcell_master
hs33_tap -endcap_master hs33_tap -distance 19.43`. The kit's sg13g2_stdcell
files are deleted from the copy and the `platform` check greps the generated
config and scripts for sg13g2_stdcell / CoreSite.

The tap as end cap is the one change beyond the brief: every row starts and
ends with a tie. It was added when a row ending in the first hs33_fill_1
(floating n+) gave NBL.e against the nBuLay that the kit's DRC derives from
the NWell of two mirrored rows; fill_1 has since been changed (e03841a) and a
run without end caps was also DRC-clean, but there no fill_1 sat at a row
end.

## The netlist

Per bit: mux2 (A0 left source, A1 right source, S mode_b) -> inv -> nor2 with
RESET (D = !RESET & mux) -> dff17 -> output buffer. inv_1/2/4/8 and
buf_1/2/4/8 serve bits 0..3; mode_b is a mux2 between the tie cells (S = mode
picks tiehi or tielo), CLK goes through clkbuf_4 then clkbuf_8. Flop outputs
are s0-s3, not q0-q3: CDL is case-blind and q0 would be Q0
(flatten_cdl.py refuses such nets).

## Since that run

The design now also carries the reference flop: output Q3R, an hs33_tgff24
on bit 3's data beside the dff17, so every cell of the library is in the
routed netlist (the masters check passes 20 of 20); the test benches require
Q3R = Q3 at every edge. A run with it (16 Dec 03:43, 4 cores): 497
instances, cells without fill 990.7 um2 (26.7 % of the core), setup / hold
slack 5.168 / 1.197 ns at tt and 3.657 / 1.249 ns at ss (CLK 10 ns), LVS
match, routed simulations pass; the kit DRC found 2 M2.b errors between
hs33_tgff24's and hs33_dff17's internal Metal2 and the power grid's via
landings on the rails. The template now keeps cell Metal2 inside a band
clear of those landings (tests/m2_band.py) and both flops were re-routed;
`make block` in the test run checks the result.

## Results (NUM_CORES=2, run of 16 Dec 02:50, library as in the work tree)

| | |
|---|---|
| die | 96.96 x 98.28 um (9529 um2) |
| core | 61.44 x 60.48 um = 128 sites x 16 rows (3716 um2); the kit's power ring and TopMetal stripes need a core of about 60 um |
| cells without fill (logic, clock tree, 59 taps) | 930.8 um2, utilisation 25.0 % of the core |
| instances | 497 (87 without fill: 28 logic and clock, 59 taps) |

| master | count | master | count |
|---|---|---|---|
| hs33_dff17 | 4 | hs33_mux2_1 | 5 |
| hs33_nor2_1 | 4 | hs33_inv_1/2/4/8 | 1/1/1/1 |
| hs33_buf_1/2/4/8 | 1/1/1/1 | hs33_clkbuf_4 | 4 (1 hand, 3 CTS) |
| hs33_clkbuf_8 | 1 | hs33_tiehi, hs33_tielo | 1, 1 |
| hs33_tap | 59 (27 taps, 32 end caps) | hs33_fill_1/2/4 | 13/33/364 |

| check | result |
|---|---|
| test bench on the gate netlist | 12 PASS (reset; load 0110 + shift left -> 1100; load 1000 + shift right -> 0100; synchronous reset in both modes; stable between edges; 300 random cycles against the RTL; outputs change only at CLK rise) |
| every library cell placed | FAIL: 19 of 20; hs33_tgff24 (added to the library after the brief) is not in the design |
| detailed route DRC | PASS, 0 violations |
| kit run_drc.py --no_density on 6_final.gds | PASS, 0 violations |
| kit run_lvs.py --run_mode=deep | PASS, netlists match (192 transistors, flat reference) |
| OpenSTA tt (mos_tt 3.3 V 25 C), CLK 10 ns | setup slack 5.210 ns, hold slack 1.200 ns; read with no warning |
| OpenSTA ss, CLK 10 ns | setup slack 3.717 ns, hold slack 1.257 ns; read with no warning |
| test bench on the routed netlist (6_final.v) | 12 PASS |
| LEF pins on labelled Metal1 (checks/lef_vs_gds.py) | PASS, 20 macros |
| damaged LEF (hs33_nor2_1 pin B 0.84 um up) | caught: LEF-vs-GDS FAIL lefgds_hs33_nor2_1 (pin not on Metal1); the full flow on it (make block-damaged) still routes with 0 router DRC, then fails the kit DRC (5: M1.b 1, M1.d 4 at the via pads on empty Metal1) and the kit LVS (U_RS1/U_RS3 nets differ) |

LVS: write_cdl -include_fillers gives the top with every tap and fill;
the library CDL is appended and flatten_cdl.py expands it to transistors.
The cells are tapless, so in the layout each cell's bulks are nets of its own
that only the block's taps tie to VDD/VSS: cell by cell they never match the
references (bulks tied inside), and the hierarchical compare fails on every
cell. Against the flat reference the kit's deck (align) flattens the layout
cells as well and compares the block device by device; tap and fill, having
no device, drop out of both sides.

Worst setup path (ss): input mode (2 ns external) -> u_mode mux2 0.87 ns ->
u_mx3 mux2 0.86 ns -> inv_8 -> nor2 -> u_ff3/D, against a dff17 setup of
2.96 ns (1.89 ns at tt). The flow inserted 3 clkbuf_4 after the hand clock
buffers (CTS); it added no other cell (the dont_touch cells refuse port
buffering: RSZ-0084/0085 warnings).

## Run time

`make block` (flow, sign-off and all checks), fresh work tree each run:

| stage | 2 cores | 8 cores |
|---|---|---|
| ORFS synth (netlist copy) / floorplan / place / cts / route / finish / gds | 3.6 / 2.4 / 2.5 / 2.8 / 7.2 / 2.5 / 2.4 s | 2.8 / 2.2 / 5.1 / 3.3 / 6.9 / 2.5 / 2.4 s |
| kit DRC / kit LVS | 19.8 / 3.9 s | 20.9 / 4.9 s |
| everything else | 3.0 s | 4.3 s |
| total | 51.9 s | 57.4 s |

Measured with the machine nearly idle (load 2-4). More cores do not help a
block this small; they hurt global placement: with other jobs on the machine
(load 13-19) the same flow (with a stand-in flop) took 124 s on 2 cores and
169 s on 8, place alone 6 s and 75 s; `global_placement` of this block took
6 ms on 1 thread, 17 ms on 2 and 28 s on 8 (296 iterations each).

![routed block](block.png)

Routed block (KLayout, kit layer colours): the TopMetal ring and stripes of
the kit's PDN around a 16-row core, rows mostly fill; I/O pins on Metal2
(bottom) and Metal3 (sides).
