# HATSEL

High-voltage Area-Tight Single-phase ELements: a small 3.3 V standard-cell
library for IHP SG13G2, thick-oxide `sg13_hv_nmos` / `sg13_hv_pmos` only
(L = 0.45 um), every cell drawn by Tcl generators driving Magic 8.3 with the
kit's tech file, signed off with the kit's KLayout DRC and LVS decks.

## The two commands

    make cells views extract lib report block   # build the library, its views and Liberty, then the demonstrator block
    make test                                   # every check from source; ends "N passed, N failed"

`make test` (what `.ci/run` runs) builds everything from source into
`build/`, installs what a new machine lacks (`tests/setup.sh`: the PyPI
package liberty-parser), runs the kit's DRC and LVS and every test, prints
the wall and CPU time of each stage and ends with `N passed, N failed`.
Measured on a clean clone at 52eb9f9 with `CI=true taskset -c 0,1 bash
.ci/run` (2 cores, the host's other cores idle; 2026-12-17 15:01 UTC):
43.4 min wall (2607 s), 4674 CPU s, 3050 passed, 0 failed, 4 known
limits. The longest stages: the three committed Liberty files regenerated
(libregen), 17.4 min; the kit's DRC, 3.3 min; test_seq, 3.3 min; the
guards, 3.2 min; test_flops_circuit, 2.5 min. Again at 646935b (only
documents changed), 15:51 UTC: 47.0 min (2818 s wall, 5095 CPU s), 3050
passed, 0 failed, libregen 19.8 min. The same host an hour before,
at 4905561 (before the decks saved only what they read, 9f4780c, and the
abutment array's DRC used both cores, 52eb9f9), took 63.0 min (libregen
27.3 min); the stages those commits did not touch ran 1.3-1.8 x slower
then (the kit's LVS 180 s against 101 s, make block 172 s against
115 s): the host's speed moves this figure as much as the code does.
Checks a cell still fails at a named point are known limits
(`tcl/limits.tcl`, each with its open issue): the run prints them as
`XFAIL`, lists them above its count, fails as soon as one passes, and the
cell's datasheet names them.

Needs on the machine: Magic, KLayout, ngspice with the kit's OSDI models,
OpenSTA (`sta`), netgen, and the kit in `$PDK_ROOT/ihp-sg13g2`
(`PDK_ROOT` defaults to /opt/pdk).

## At the Magic prompt

    magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc build.tcl
    % hatsel::template show             ;# row height, site, rails, tracks, tap policy
    % hatsel::cell inv -drive 8         ;# hatsel: wrote <repo>/mag/hs33_inv_8.mag (16 sites)
    % hatsel::views hs33_inv_8          ;# lef/, verilog/ and docs/cells/hs33_inv_8.md + .png
    % hatsel::char hs33_inv_8 -corner slow

Magic cells live in `mag/` at the top of the repo (`hatsel::magdir`):
open them there with `load mag/hs33_inv_8`, script against that path.
`mag/` is ignored by git and rebuilt by `make cells`, like `build/`.
With `HATSEL_BUILD=<folder>` set (a scratch build: the damaged copies of
checks/mutate.tcl, a test's copy) everything built, the Magic cells too,
goes under that folder (`<folder>/mag`, `<folder>/gds`, `<folder>/ext`),
so a copy never overwrites the cells you are working on.

`hatsel::views` writes the same datasheet, byte for byte, as `make report`
(both call `hatsel::datasheet`; the picture is drawn from the cell's GDS,
which `hatsel::views` writes first). The picture needs the cell built.
`make report` draws all its pictures in one KLayout at the end
(`checks/render.py -rd batch=`): the same pictures, byte for byte, in
about 35 s for all 46 cells instead of 200 s (KLayout's start-up, about
4 s, is paid once, not once a cell).

With `HATSEL_RUN` set, build.tcl runs that Tcl in the `hatsel` namespace and
quits: `HATSEL_RUN=build_all magic ... build.tcl` builds every cell (that is
`make cells`). Bad input (unknown cell, drive, option or corner, a missing
`PDK_ROOT`, an output folder that cannot be written) gives one line
`hatsel: ...` naming what is allowed, and leaves no file behind: every view
is written to a temporary file and renamed.

## Template (docs/template.md)

| | |
|---|---|
| row | 3.78 um = 9 Metal1 tracks of 0.42; SITE `HS33Site` 0.48 x 3.78 |
| rails | Metal1 0.30, VSS at y = 0, VDD at y = 3.78 |
| devices | nMOS W 0.625, pMOS W 0.945 per finger, L 0.45; drive = fingers |
| pins | inputs on Metal1 track 3 (y 1.26), outputs on vertical Metal1 strips |
| taps | tapless cells, `hs33_tap` at most every 81 sites (`tapcell -distance 19.43`) |
| smallest inverter | 4 sites, 1.92 um |

## Cells

| cell | what |
|---|---|
| hs33_inv_1/2/4/8/12/16 | inverter, 1 to 16 fingers |
| hs33_buf_1/2/4/8 | buffer, two inverter stages (fanout 4) |
| hs33_clkbuf_4/8/12/16 | clock buffer, two stages (first stage half the second) |
| hs33_nand2_1/2/4, hs33_nand3_1 | Y = !(A & B), !(A & B & C) |
| hs33_nor2_1/2/4, hs33_nor3_1 | Y = !(A \| B), !(A \| B \| C) |
| hs33_and2_1, hs33_or2_1 | X = A & B, A \| B (gate + output inverter) |
| hs33_xor2_1, hs33_xnor2_1 | X = A ^ B, Y = !(A ^ B) (two static stages) |
| hs33_a21oi_1, hs33_o21ai_1 | Y = !(A1 & A2 \| B1), !((A1 \| A2) & B1) |
| hs33_mux2_1/2 | X = S ? A1 : A0 (clocked inverters, S/SB crossing in Metal2) |
| hs33_dlhq_1 | positive-level latch (D, GATE, Q) |
| hs33_lgcp_1 | integrated clock gate (CLK, GATE, GCLK) |
| hs33_dff17 | 17-transistor single-phase flop (docs/flops_circuit.md) |
| hs33_tgff24 | 24-transistor transmission-gate flop, the reference |
| hs33_lrff19, hs33_tcff21 | the 19 T LRFF and 21 T TCFF of the reference papers (tcff21: Q is its storage node, Liberty loads to 30 fF: docs/char.md) |
| hs33_dfrbp_1 | D flop with active-low asynchronous RESET_B, Q and Q_N (clear arc, recovery and removal in the Liberty) |
| hs33_tiehi, hs33_tielo | tie cells (no gate on a rail) |
| hs33_antenna | antenna diodes on pin A (the router's antenna repair takes it; `make block` carries one on a signal net) |
| hs33_decap_4/8 | thick-oxide MOS decoupling capacitors (filler step, dont_use) |
| hs33_tap | well and substrate tie |
| hs33_fill_1/2/4 | spacers (fill_2/4 also tie; fill_1 carries floating n+/p+ strips to keep ThickGateOx continuous) |

Datasheets: docs/cells/<cell>.md, each with a layout picture drawn by
KLayout from the GDS (checks/render.py): the kit's layer colours
(sg13g2.lyp), filled, pin names in white, the cell boundary in magenta, a
scale bar; 100 px per um (a site is 48 px). Against the kit:
docs/library.md (the kit counterpart of each family: one line in
`kit_of`, tcl/datasheet.tcl).
Flops: docs/flops_circuit.md (circuits), docs/flops.md (measurements).
Blocks: docs/block.md (`make block`), docs/synth_block.md (`make synth-block`, the sensif RTL
synthesized by the flow). Damaged-copy guards: docs/guards.md (`make guards`).

## Verilog models (verilog/, docs: tcl/views.tcl)

Every model's timing is read from the committed typ Liberty
`lib/hs33_tt_3p30V_25C.lib` at one point, `verilog_point` in
tcl/views.tcl:

- **Path delays** are the arc's `cell_rise` / `cell_fall` at **input slew
  0.15 ns (20-80 %) and load 10 fF** (index points of the tables, the
  datasheets' point). An arc with `when` conditions (xor2, xnor2,
  mux2's S) gives one state-dependent path per condition (`if (B) (A =>
  X)`); a clear arc has its one edge (`(negedge RESET_B => (Q +: 1'b0)) =
  (v)`).
- **`$setup`, `$hold`, `$recovery`, `$removal` limits** are the largest
  value of the Liberty's constraint table over constrained and related
  slews from 20 ps **up to 0.6 ns** (`check_slew`; one check per
  constrained edge: `rise_constraint` for the pin rising, `fall_constraint`
  falling). A limit must hold for the edges a design of these cells has,
  and a limit at one slew would pass a data edge that a slower or a faster
  one makes fail (in the typ Liberty as committed at e8c82b8,
  hs33_dff17's setup for D rising is 0.39 ns at 0.15 ns, 0.83 ns at
  0.6 ns; for D falling 0.81 ns at 20 ps, 0.72 ns at 0.6 ns; the cells'
  outputs make 0.03 ns, hs33_clkbuf_16, to 0.5 ns, a drive-1 cell into
  40 fF). The slews a routed design of these cells sees are
  measured by every `make block`: docs/block.md, section "Input-pin
  slews" (OpenSTA, tt, the routed shift register with its SPEF), gives
  the flop CLK pins, the clock gate's CLK, the flop D pins and all input
  pins (count, range, 90th percentile, the largest) and names every pin
  above 0.6 ns. The clock pins lie well below 0.6 ns; not every data pin
  does (the run recorded there has flop D pins among those beyond it).
  For such a pin the model's limit is the table's at 0.6 ns, not at the
  pin's slew, and may pass an edge the Liberty would not: STA judges those
  edges with the real slews, as it does every edge beyond 0.6 ns. The
  2.5 ns column is an overloaded net's (its hs33_dff17 setup 3.0 ns would
  flag good designs). A table whose
  largest value there is <= 0 has no window and no check (a comment in the
  model says so): a negative hold lies inside the setup window, a negative
  recovery inside the removal window. With the typ Liberty as committed
  at e8c82b8 (the models' `specparam` lines hold the values of the
  committed Liberty, which tests/test_views.sh and test_vtiming.tcl
  check): hs33_dff17 setup 0.827 (D rising) / 0.976 ns (falling), hold 0.263 ns (D
  falling; none rising); hs33_dfrbp_1 removal 0.533 ns, no recovery (at
  most -0.228 ns: RESET_B may rise up to 0.23 ns after the edge and the
  edge still takes D). **`$width`** limits are the pins'
  `min_pulse_width_high` / `_low` (hs33_dff17's CLK low 1.176 ns).
- **Violations**: a violated check toggles the model's notifier, which makes
  the state unknown (Q, or the clock gate's latched enable, = x). Icarus
  parses specify timing checks but never runs them: each model repeats its
  checks under `` `ifdef __ICARUS__ `` in behavioural code printing one line
  `... tb.u1: $setup(posedge D, posedge CLK) violation: 0.20000 ns from D
  posedge to CLK posedge, limit 0.82727 ns`; a simulator that runs the
  specify checks does not see that code, so every violation is reported
  once. Icarus applies the path delays only with `-gspecify`; the project's
  gate-level simulations (tests/cases/shiftreg_tb.v, latch_clkgate_tb.v,
  flow/design/sensif_tb.v) run zero-delay, so a flop's Q and what it drives
  change in the time step of the edge: the hold and removal checks count an
  event at the very instant of the reference edge as after it (no report),
  setup, recovery and width include it; events at time 0 (initialization)
  start no window.
- **Regeneration**: `make lib` rewrites verilog/ from the Liberty it wrote
  (`make verilog`, tclsh; `make views` writes LEF and Verilog);
  tests/test_views.sh (committed = regenerated) and tests/test_vtiming.tcl
  (every value = the Liberty's at the point, compared exactly at 5
  decimals; every check violated and kept in Icarus, with and without
  `-gspecify`, and 2 ps either side of its limit) fail on models older than
  the Liberty. The models are typ only: other corners are STA's (flow/sta.tcl).

## make targets

| target | what |
|---|---|
| `make cells` | every cell from its generator: mag/, build/gds |
| `make extract` | Magic extraction: build/ext/<cell>.spice (simulation), .lvs.spice (netgen) |
| `make views` | lef/, verilog/ (per cell and lef/hs33.lef, verilog/hs33.v) |
| `make verilog` | verilog/ alone, its timing from the typ Liberty (tclsh, no Magic; README "Verilog models") |
| `make lib` | Liberty lib/hs33_<corner>.lib at typ tt_3p30V_25C, slow ss_3p00V_125C, fast ff_3p60V_m40C (committed) from ngspice on the extracted netlists; `CORNERS="..."` any PVT name (docs/char.md); then `make verilog` |
| `make allcorners` | Liberty at the 15 PVT corners (mos_tt/ss/ff/sf/fs at -40, 25, 125 C) into build/lib_all/ (not committed), the flop benches (function, transparency, floating nodes) of every D/CLK/Q flop at the 45 grid points (the 15 corners and each process at 3.0/3.3/3.6 V) into docs/flops_grid_all.md, then the reports (measured with 0432fdd's code, before the step-control and window changes of 3441f56 and e8c82b8: 49 min on 6 cores beside a test run, the Liberty 38 min, about 750 CPU s a corner, the flop grid 8.6 min; not re-run since; docs/char_speed.md) |
| `make report` | datasheets with their layout pictures (docs/cells, needs `make cells`) and docs/library.md |
| `make drc`, `make lvs` | kit sign-off (below) |
| `make block` | the 4-bit shift register through OpenROAD with our platform, every cell of lef/hs33.lef placed and routed (the masters check requires each, the antenna diode too), kit DRC/LVS of the merged GDS, STA and the input-pin slews at tt, routed simulation (docs/block.md) |
| `make synth-block` | the sensif RTL (SPI slave, registers, counter) synthesized and routed by the flow, with kit DRC/LVS and the kit-library comparison (docs/synth_block.md, written at f9e461c, an older commit; about 16 min on 3 cores there, not in `make test`; the latch and clock-gate mapping of its platform is in `make test`: tests/test_synth_latch.tcl, 10 s) |
| `make flopgrid CELL=hs33_dff17 MC=200` | a flop at the 45 PVT points (5 processes x -40/25/125 C x 3.0/3.3/3.6 V), D from an ideal source and from hs33_inv_1, and Monte Carlo mismatch |
| `make test` | all of it from source, with every check (every committed Liberty file regenerated byte for byte; each file's corner fields, the engine's PVT table, flow/corners.txt and flow/constraint.sdc against the corner names and stated values, tests/test_pvt.tcl; every datasheet, docs/cells/<cell>.md and .png, and docs/library.md regenerated by `make report` into build/user/report and compared byte for byte, a stale datasheet or a cell without one failing: tests/test_datasheets.tcl; slow and fast re-simulated by independent benches at three points of every table, among them the slow-input, light-load corner: delays, transitions, capacitances, leakage, setup/hold, and every internal power, pulse width, recovery/removal and capacitance range: tests/test_power.tcl) |
| `make libregen` | the committed Liberty files regenerated into build/regen/lib and compared line by line (what `make test` does; about 1850-2050 CPU s at c383de1, the figure of each run in its stage table) |
| `make guards` | docs/guards.md: every damaged copy and broken pipeline, and whether its check caught it (`make test` writes the same table to build/guards/ only) |

## Where things are

| path | what | committed |
|---|---|---|
| tcl/rules.tcl | the rules table: every width and spacing, with its rule name | yes |
| tcl/template.tcl | the row template derived from the rules | yes |
| tcl/draw.tcl | placement of diffusion and gate columns, Metal1 pieces | yes |
| tcl/cells/*.tcl | one generator per cell family | yes |
| tcl/views.tcl | extraction, LEF, Verilog writers | yes |
| tcl/char.tcl, tcl/charlib.tcl | characterization benches and the Liberty writer | yes |
| tcl/datasheet.tcl, tcl/liberty.tcl | datasheets, the library report, a small Liberty reader | yes |
| bench/flops/ | flop benches (function, floating nodes, transparency, timing) | yes |
| flow/ | OpenROAD platform edits, the shift register, block checks | yes |
| cdl/ | hand-written LVS references (kit CDL form) | yes |
| lef/, verilog/ | per-cell views and `hs33.lef` (SITE + macros), `hs33.v` | yes |
| lib/ | Liberty at typ, slow, fast (hs33_tt_3p30V_25C, hs33_ss_3p00V_125C, hs33_ff_3p60V_m40C); the 12 other PVT corners are built by make allcorners into build/lib_all/ | yes |
| checks/ | KLayout scripts: sign-off arrays, DRC report, XOR against the kit | yes |
| tests/ | the test runner and tests | yes |
| tcl/limits.tcl | known limits: checks a cell fails at a named point, with the open issue | yes |
| mag/ | Magic cells (`hatsel::cell` writes here) | no (rebuilt) |
| build/gds | GDS of every cell | no (rebuilt) |
| build/ext | extracted netlists (simulation and LVS style) | no |
| build/signoff | DRC/LVS GDS and reports | no |

## Sign-off

`make drc`: the kit's run_drc.py (--no_density) on two GDS files, every
cell alone between taps and the abutment array (every cell beside every
other, both orientations, rows mirrored); rules tripped are printed by name.
`make lvs`: the kit's run_lvs.py (--run_mode=deep) on every cell placed
between two taps (the cells are tapless) against its hand-written CDL.
A new cell joins both by registering in `tcl/cells/` (one line).
`make test` adds netgen as a second opinion (tests/test_netgen.sh: Magic's
extraction against the same CDL with the kit's netgen setup). Both compare
device sizes: the KLayout deck W and L exactly, netgen within the setup's
tolerance (1 % for sg13_hv_nmos/pmos); a netgen "match" with property
errors is a FAIL. Guards in both scripts move one device's W or L just past
each tolerance (and, for netgen, just inside it).
