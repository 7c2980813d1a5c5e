# Characterization (Liberty)

    make lib                                   # = tclsh tcl/charlib.tcl -corners "typ slow fast"
    make lib CORNERS="sf_3p30V_m40C"           # any PVT name
    make allcorners                            # the 15 corners into build/lib_all/, then the reports
    tclsh tcl/charlib.tcl -corners "tt ss_3p00V_m40C" -cells "hs33_inv_1 hs33_nor2_1" -jobs 4
    hatsel::char hs33_inv_4 -corner slow       # tclsh or Magic prompt (after sourcing tcl/char.tcl)
    hatsel::char hs33_tgff24 -corner fs_3p30V_125C   # flip-flops too
    tclsh tests/test_char.tcl                  # checks (PASS/FAIL lines)
    tclsh tests/test_seq.tcl                   # flip-flop checks (PASS/FAIL lines)
    tclsh tests/test_corners.tcl               # the three committed corners against each other

`charlib.tcl` writes `lib/hs33_<corner>.lib` (all registered cells, one library
per corner, named by its PVT name); `hatsel::char` writes
`build/char/<corner>/<cell>.lib` (one cell). Both write a temporary file and
rename it, and check every option, corner and cell name before simulating
anything. Code: `tcl/spice.tcl` (the engine, below), `tcl/char.tcl` (cells,
arcs, options, the command), `tcl/charcomb.tcl` (combinational benches, the task
pool), `tcl/charwrite.tcl` (Liberty text), `tcl/charseq.tcl`, `charseqcon.tcl`,
`charseqlib.tcl` (flip-flop benches, reduction and Liberty groups),
`tcl/charreset.tcl` (a flop's clear and Q_N), `tcl/charlib.tcl` (entry point). Decks and ngspice logs:
`build/char/<corner>/run-<pid>` (one folder per process, so that two runs at once
do not overwrite each other's decks; folders of ended processes are removed by the
next run).

## Corners

Names in the kit's style: `<process>_<supply>V_<temperature>C`, process tt ss ff
sf fs (model section `mos_<process>` of cornerMOShv.lib), supply 3p00 3p30 3p60
(3.00 3.30 3.60 V), temperature m40 25 125 (-40 25 125 C). The engine accepts
every combination (the flop grid uses the three supplies at every process);
`make allcorners` builds the 15 where each process has its nominal supply:

| process (model) | VDD    | names                                          |
|-----------------|--------|------------------------------------------------|
| tt (mos_tt)     | 3.30 V | tt_3p30V_m40C, **tt_3p30V_25C** (typ, tt), tt_3p30V_125C |
| ss (mos_ss)     | 3.00 V | ss_3p00V_m40C, ss_3p00V_25C, **ss_3p00V_125C** (slow, ss) |
| ff (mos_ff)     | 3.60 V | **ff_3p60V_m40C** (fast, ff), ff_3p60V_25C, ff_3p60V_125C |
| sf (mos_sf)     | 3.30 V | sf_3p30V_m40C, sf_3p30V_25C, sf_3p30V_125C     |
| fs (mos_fs)     | 3.30 V | fs_3p30V_m40C, fs_3p30V_25C, fs_3p30V_125C     |

The three in bold are committed (lib/hs33_tt_3p30V_25C.lib,
lib/hs33_ss_3p00V_125C.lib, lib/hs33_ff_3p60V_m40C.lib: `make lib`). `make test`
regenerates every committed file and compares it byte for byte
(tests/test_libregen.tcl, also `make libregen`; about 1850 CPU s for the
three), so a wrong number anywhere in them fails the run (until 2026-12-17
only typ was, and a doubled slow cell_rise or fast rise_power passed: issue
19); the characterizer itself is checked against benches of their own at
slow and fast (tests/test_char.tcl, test_seq.tcl, test_power.tcl, below),
which a fault that regenerates identically would not pass. The other twelve are built into
build/lib_all/ by `make allcorners` and not committed. An unknown name, process,
supply or temperature stops `make lib`, charlib.tcl and `hatsel::char` with one
line naming what is allowed, before anything is written. Each file's `comment`
and its `operating_conditions` group (named after the corner) state the model
section, supply and temperature; `nom_voltage`/`nom_temperature` and
`voltage_map` VDD/VSS follow the corner, pg_pins VDD/VSS on every cell. tests/test_pvt.tcl
decodes each committed file's name on its own (ss_3p00V_125C: mos_ss,
3.00 V, 125 C) and compares every one of these fields, the engine's PVT
table (tcl/spice.tcl) for every name it accepts, the README's corners and
flow/corners.txt with it.

## Netlists

`-netlist auto` (default; or env `HATSEL_CHAR_NETLIST`) and `-netlist ext`:
`build/ext/<cell>.spice` (Magic extraction with parasitic caps, bodies tied to
VDD/VSS as the row's taps tie them). A missing extraction stops the run before
anything is simulated, with one line `hatsel: no extracted netlist '<file>' for
<cell>: run make extract`, and nothing is written: a Liberty is never
characterized from the hand-written CDL, CI or not (`tests/test_noext.tcl`).
`-netlist cdl` takes `cdl/<cell>.cdl` for exploration only (a WARNING on stderr,
and the library comment says "hand-written CDL, no parasitics"); a folder of
`<cell>.spice` may be given too. Element lines of a subcircuit are sorted before
simulation: the extractor lists the same caps in varying order, which otherwise
changes the last digit of some power values.

## Engine (tcl/spice.tcl)

Every SPICE bench of the repository is a user of one engine, namespace
`hatsel::spice`; none writes its own `.lib`/`.temp`/supply/instance lines or
starts ngspice itself. Users: the characterizer (`tcl/charcomb.tcl`
combinational tables and leakage, `tcl/charseq*.tcl` clock-to-Q, pins/power,
setup/hold, pulse widths), the flop circuit benches (`bench/flops/flops.tcl`,
`flopcheck.tcl`: function, floating nodes, transparency, timing;
`measure.tcl`: data-to-Q and power for docs/flops.md), `tests/test_function.tcl`
(truth tables) and `tests/test_ties.tcl` (tie DC).

| proc | arguments | returns |
|---|---|---|
| `pvt` | NAME ?MODEL? | dict `name process model vdd temp`. NAME: `<process>_<v>V_<t>C` (process tt ss ff sf fs -> model section mos_<process>; v 3p00 3p30 3p60; t m40 25 125) or an alias typ/slow/fast, tt/ss/ff (= tt_3p30V_25C, ss_3p00V_125C, ff_3p60V_m40C). MODEL replaces the model section (e.g. mos_tt_mismatch). Unknown: one `hatsel:` line naming what is allowed |
| `pvt_nominal` | | the 15 corners: each process at its nominal supply (ss 3.00 V, ff 3.60 V, others 3.30 V) at -40, 25, 125 C |
| `netfile` | CELL ?MODE? | the netlist file: MODE auto/ext = `<build>/ext/CELL.spice` (missing: fails), cdl (exploration, warned), or a folder |
| `subckt` | CELL FILE | dict `ports body text origin` (a .cdl is converted by `cdl2spice`; `text` is what a deck includes, elements in canonical order) |
| `cdl2spice` | LINES ORIGIN | the kit-form CDL's M lines as X calls (the one conversion) |
| `node` | PIN | deck node: `n_<pin>` lower case, `vdd`/`vss` for the rails |
| `instance` | NAME SUBCKT PORTS PINS WHAT | the instance line, each port on its `node`; a port outside PINS or a pin missing fails |
| `head` | -pvt DICT -title LINES -options WORDS -netlist TEXT -inst LINE | the deck head: `.lib cornerMOShv.lib <model>`, `.temp`, `.option ... num_threads=1`, the netlist, `vdd`/`vss` sources, the instance |
| `done` | DECK | DECK with `echo DONE`, `.endc`, `.end` |
| `rundir` | DIR | DIR made, with the kit's .spiceinit |
| `run` | JOBS ?N? ?DONECMD? ?STARTCMD? | runs the decks (list of {dir deck}) N at a time (default `$HATSEL_JOBS`, else the cores), OMP_NUM_THREADS=1, PDK=ihp-sg13g2; the logs in job order |
| `lines` | LOG TAG WHAT | the value lists of the log's `TAG ...` echo lines; fails (with the log's end) if ngspice did not reach DONE |
| `num`, `fmt`, `slurp`, `write_file`, `jobs` | | a number or a `hatsel:` error; %.10g; file helpers; the pool size |

A bench writes its stimulus and `.control` after `head`, ends with `done`,
runs its decks with `run` and reads `lines`. The flop benches keep their own
interface on top (`flops::head CELL NETFILE CORNER TITLE`, `deck_function`,
`deck_float`, `deck_transp`, `deck_timing`, `check_*`, `run_all`, `verdict`,
`float_split`, `stack_nodes`, `run_decks`, `corner`, `cdl2spice`, `readnet`); `flops::corner`
takes any engine name, and `flops::model` (or `flops::corner C MODEL`) replaces
the model section for Monte Carlo.

## Measurement

- Thresholds: delay 50 % in to 50 % out; slew 20-80 %, `slew_derate_from_library 1.0`,
  so table slews are 20-80 % times. Input: linear ramp 0-VDD of slew/0.6.
- Table indices (7 x 7): input slew 0.02 0.06 0.15 0.3 0.6 1.2 2.5 ns;
  load = drive x {0.001 0.004 0.01 0.02 0.04 0.08 0.15} pF (tie/ drive-less cells x 1;
  times the registry's `-load_scale_pct` for a weak output: hs33_tcff21 20 %, below).
  `max_capacitance` = last load, `max_transition` = 2.5 ns.
- One ngspice process per arc: a `.control` list of alter/tran/meas for all
  49 points, each point one input rise and one input fall (so cell_rise,
  cell_fall, both transitions and both powers come from one transient).
  Settling window after each edge: ramp + 6 x (20 kohm/drive x load) + 0.1 ns;
  points whose output is not within 1 % of the rail (or lacks a crossing) are
  re-run with a 4x, then 16x window. Step control: below (one for every
  bench that measures an output edge).
- Netlist: the extraction with parallel fingers merged (`merge_parallel` in
  tcl/spice.tcl): fingers with the same model, gate, bulk, drain/source pair
  and areas become one instance with `m=N`, the kit's multiplier (PSP's
  `mult`); other lines are kept as they were. hs33_clkbuf_16 is simulated
  as 8 devices instead of 48 (its arcs 3x faster). Against a 10x finer step
  the merged and unmerged netlists are equally close (hs33_clkbuf_4/8/16,
  inv_4 at tt: delay 0.3 %, transition 7 % at the smallest point in both,
  power 4.5 % merged against 5.8 %). Leakage is taken from the netlist as
  extracted: ngspice adds a fixed conductance per device (about 5e-16 S)
  that an m=N instance carries once, and at ff -40 C it is most of a big
  inverter's picowatt leakage (merged, hs33_inv_16 read 45 % below the
  unmerged re-simulation of tests/test_char.tcl). tests/test_merge.tcl
  checks the device counts, hand-made finger cases and the currents in
  ngspice.
- Arcs come from the function: for each input, the side-input states where
  toggling it toggles the output. One sense for all states: one timing group
  (first sensitizing state, no `when`). Both senses (mux2 S): one group per
  sensitizing state with `when`/`sdf_cond` and its own timing_sense.
- Pin capacitance: input charge over the edge / VDD at slew 0.3 ns, load
  0.01 pF x drive (`cap_point`; rise_capacitance, fall_capacitance;
  capacitance = mean). A flop's, latch's or clock gate's pins: the charge of
  the ramp and the 2 ns after it (`seq_add`), what loads the driver's edge;
  a pin that feeds a pass device goes on drawing charge for ns (hs33_lrff19's
  D at ss: 0.035 pF within 2 ns, 0.052 pF within 10 ns), and that tail is
  in the pin's energy, whose window is the ramp and 10 ns (`seq_pin_add`),
  each measured edge after as much quiet time (with 2 ns, lrff19's D energy
  at ss read 0.251 pJ for 0.396 and its CLK fall came 2.1 ns after the
  rise: tests/test_power.tcl found both).
- Internal energy (pJ, `rise_power`/`fall_power` by output edge):
  VDD x (charge from VDD + charge into VSS)/2 - C_load VDD dV/2, dV the
  output's swing in the window (`load_energy`: VDD^2/2 for a full swing). A
  window counts as settled with the output within 1 % of the rail; the
  supply charge then lacks that part of the load's, and subtracting the
  full C_load VDD^2/2 took 10-17 % off hs33_nor3_1's rise_power at ss
  (2.5 ns, 0.15 pF; found by tests/test_power.tcl). Leakage is not
  subtracted (pW x ns is negligible).
- Leakage: DC operating point per input state (`leakage_power` with `when`),
  `cell_leakage_power` = mean; power from VDD.
- Units: 1ns, 1pF, 1V, 1mA, 1kohm, leakage 1nW. Values %.5f (time, energy),
  %.6f (capacitance, area), %.8f (leakage, nW); no date: regenerating from the
  same netlists gives identical files (checked, also across -jobs 2 / 8).
- Tap and fill cells: area, pg_pins, dont_use/dont_touch (is_filler_cell /
  is_tap_cell). Tie cells: leakage and the constant function, no timing.

## Sequential cells (flip-flops)

A registry entry with a `seq` {clocked_on CLK next_state D q Q} (hs33_tgff24,
hs33_dff17) is characterized by `tcl/charseq.tcl` into the same library; a
flop registered later (and its `build/ext/<cell>.spice` once extracted) is
picked up by `make lib` with no change here. Liberty: `ff (IQ, IQN) {
next_state : "D"; clocked_on : "CLK"; }`, pin Q `function : "IQ"`, pin CLK
`clock : true` with `min_pulse_width_high/low`, measured pin capacitances,
pg_pins.

Benches (ideal linear ramps on CLK and D, Q loaded; every transient starts with
a fast preset edge that writes the opposite Q, so the op point never has to
resolve a bistable):

| bench | one ngspice process per | content |
|---|---|---|
| cq | CLK slew (7) | `rising_edge` CLK->Q `cell_rise/cell_fall/rise_transition/fall_transition` over CLK slew x load (7 x 7, the drive-1 loads 0.001-0.15 pF, times the registry's load scale: hs33_tcff21 0.0002-0.03 pF); D ramp 0.06 ns, set 7.5 ns before the edge; one transient per point: Q rises, then falls; windows and re-runs as for the logic cells (allowance for clock-to-Q 2 ns); step control below |
| con | constraint kind x CLK slew (4 x 4) | `setup_rising` / `hold_rising` `rise_constraint/fall_constraint` over D slew (index_1, constrained_pin_transition) x CLK slew (index_2, related_pin_transition), 4 x 4: 0.02 0.15 0.6 2.5 ns; load 0.01 pF (every flop, whatever its load scale) |
| pins | cell | CLK and D pin energy (window: ramp + 10 ns, after as much quiet) and capacitance (ramp + 2 ns) over the 7 slews |
| misc | cell | leakage per state (CLK, D, Q) and the two pulse widths |

**Step control (`tstep`, `step_opts` in tcl/char.tcl): every bench that
measures an output edge** (logic arcs, clock-to-Q, pins, RESET_B->Q). Step
cap max(100 ps, max(tau, ramp/4)/25) (at most 200 ps) with ngspice's
truncation-error tolerance trtol at 0.2 (its default 7): the simulator takes
small steps where a node moves fast and large ones in quiet phases,
whatever the input ramp. Until 2026-12-17 the logic arcs had the cap alone,
max(tau, ramp/4)/25 from 1 ps, default trtol: at a 2.5 ns input the cap
grew to 41 ps while the second stage of a buffer, AND or mux switches in
tens of ps, and their output transitions at the smallest load came out
11-25 % too slow (hs33_mux2_1 S->X rise transition 0.0631 ns for 0.0505;
issue 20). Against the same decks with a 0.5 ps cap, at all 49 points of
every logic, latch and clock-gate arc, the committed typ, slow and fast
files: transitions within 1.4 % (before: 25 % at tt and ff, 13 % at ss),
delays within 10 % or 2.7 ps (a delay near zero, a slow input into a light
load, is the difference of two 50 % crossings ns apart; at most 1.9 ps off
there), energies within 1.6 % (before: 5.9 / 10.6 / 13.2 % at tt / ss /
ff); the points the first window leaves unsettled (fast input, light load)
checked at tt with 4x windows: within 1.1 %. CPU of the logic arcs: 121
against 175 s at tt, 118 / 158 at ss, 133 / 155 at ff. tests/test_step.tcl checks hs33_buf_1 and
hs33_mux2_1's S->X arcs and the clock-to-Q bench of two flops at the
input-slew ends into 1 fF against a 0.5 ps cap (2 %) and catches both
former controls. Flops (clock-to-Q, against a 1 ps cap, tt, all loads of
one CLK slew, hs33_tgff24, dfrbp_1, dff17, lrff19, tcff21): delay within
0.22 %, Q transition 0.94 %, energy 0.2 %; their former fixed cap (at least
10 ps, growing with the CLK ramp, default trtol) gave a Q transition 21.7 %
too slow at a 2.5 ns CLK slew (hs33_tgff24). trtol 0.05 halves the
remaining error for 34 % more CPU of the logic arcs (not taken).

**Setup, hold and pulse-width criterion: 10 % clock-to-Q push-out.** A capture
passes when Q reaches the right value (within 10 % of the rail at the end) and
its clock-to-Q (CLK 50 % -> Q 50 %) is at most 1.10 x the nominal one (D set
long before and held long after the edge, same slews and load). Setup (D 50 %
before CLK 50 %) and hold (D 50 % after CLK 50 %) are the smallest passing
times; rise/fall_constraint name the D edge (hold rise_constraint: D rises
after the edge, the 0 before it is captured). The same criterion is used in
docs/flops.md. Each point is a search inside one ngspice process (`alter`
of the PWL sources + `tran` in `while` loops, control variables for the
bracket) for the smallest passing point of a fixed grid over the full bracket
(setup -1.5..6 ns: 2^12 steps of 1.83 ps; hold -7..2.5 ns: 2^13 steps of 1.16 ps). One deck per
constraint kind holds its 16 points, CLK slew by CLK slew, each column along
the D slews. The first point is a plain bisection (12 runs). Every later point
starts at the grid point nearest a prediction from the points already done:
the plane through its three neighbours (i-1, j), (i, j-1), (i-1, j-1) when
they exist, else the linear extrapolation along the D (or CLK) slews; it
probes there, steps away by 8 grid points (about 15 ps), doubling, until the
boundary is bracketed, then bisects down to one grid step. With pass/fail
monotonic in the time, the result is the grid point a full bisection finds:
the prediction only saves runs (a bad one costs a few more). The nominal run
is shared by the points of one CLK slew (same CLK slew and load). The reset
benches (recovery/removal) use the same search, one deck per CLK slew. A result at the end of the full bracket, a failed nominal capture or a
setup longer than the bench's low phase less 1 ns stops the build with a
message. Largest step 100 ps (setup/hold moved by at most 2 ps against 25 ps).
Minimum pulse width (CLK ramps 0.06 ns, 10 fF; a flop whose Q is its storage
node, registry `-q_storage 1`, at its largest table load: hs33_tcff21 30 fF,
where a short pulse is least likely to finish writing Q): narrowest high (and low) pulse
that still passes, the larger over Q rising and falling; bracket 0..5 ns;
nominal clock-to-Q with a 10 ns high pulse, or a 7.5 ns low phase (that of the
table benches). hs33_dff17's clock-to-Q depends on how long CLK was low before
the edge (node k floats while CLK = 0): Q fall at ss after 5 / 7.5 / 10 / 20 ns
low: 0.905 / 0.942 / 0.945 / 0.887 ns. The table benches use a 7.5 ns low
phase, the setup/hold benches 7.2 ns or more (the nominal run of a deck at its
first point's timing), the pulse-width nominal 7.5 ns; a nominal at the old
3 ns bracket end had given a low pulse width 0.2 ns short.

Energy: the CLK pin's `rise_power/fall_power` (1-D over its slew) is the
internal energy of a clock edge that does not change Q (mean of the states
D = Q = 0 and 1); the Q arc's energy (related_pin CLK) is that of the capturing
edge less the CLK pin's rise energy and less C_load VDD^2/2, so that a tool
summing both counts the edge once. The D pin's energy is taken with CLK low
(master transparent). Same (qdd + qss)/2 accounting as the logic cells: the
CLK pin's values of hs33_dff17 are small and partly negative (clock charge fed
through gate capacitance into the rails).

Leakage: one transient through the 8 (CLK, D, Q) states: Q written by an edge,
then CLK and D set; I(VDD) read after 10 ms in the state (Gear integration,
steps up to 100 us; the state's Q is checked at the reading). A node floating in
a state (hs33_dff17 with CLK = 0 and D != Q: node k) charges over milliseconds:
read after 40 ns it gave 2.4 nA (a charging current, 1000 x the 10 ms value).
A DC op cannot be used: with CLK high (or the slave closed) it lands between the
two stable states (a test op drew 172 uA).

Checks: `tclsh tests/test_char.tcl` and `tclsh tests/test_seq.tcl` re-simulate
the library with a bench of their own (tests/resim.tcl, tests/seq_bench.tcl:
no deck, stimulus or measure of tcl/char.tcl or tcl/charseq.tcl; model,
supply and temperature from the file's corner name, a file whose
`nom_voltage`/`nom_temperature` differ refused; thresholds and tables read
from the Liberty under test), every point a
separate instance of the extracted cell, one transient per cell, corner and
kind of point for the logic cells (each as long as its own windows; the
leakage operating points apart), one for a flop's clock-to-Q and pin
charges and one for its setup/hold trials. The transients that measure
edges run at trtol 0.1 under the bench's step cap (output slews within
0.7 % of a 2 ps cap at a 2.5 ns input into the smallest load, where
ngspice's default trtol was 6 % off); the setup/hold trials (a capture or
not) keep the default, which with many instances in one long transient is
20 times cheaper. Every arc of every cell (each
input, each when-condition; an arc without a when at every side-input
state that sensitizes it) at three points of its table (`resim::points`):
the corner (largest slew and load), the slow-input, light-load corner
(largest slew, smallest load: where a step control that follows the input
shows, issue 20) and half-way between indices 3 and 4: delay and output
slew against the tables within 10 % (a delay: or within 2 ps, for delays
near zero at a slow input); pin rise/fall capacitance (input charge / VDD) and leakage per
state within 10 %; flops: clock-to-Q and Q slew, setup and hold bracketed
at the Liberty's value +- max(10 %, 10 ps) by the 10 % push-out criterion
(+- 2 points of push-out), CLK/D capacitance over Q states, leakage per
state after 10 ms; the flop bench's own 6 ns preset pulse and 8 ns low
phases at least the Liberty's min_pulse_width_high/low and its 10 fF
constraint load at most Q's max_capacitance (read from the Liberty). Damaged copies (a halved table, a doubled pin
capacitance, tripled leakage) must FAIL: docs/guards.md. The limit
guards of test_char (tests/char_limits.tcl, lines `limit_delay_*`,
`limit_slew_*`, `limit_capacitance_*`, `limit_leakage_*`,
`limit_delay_floor_*`, `limit_leakage_floor_*`, `limit_chain_delay_*`) put
one Liberty value of hs33_a21oi_1 (or the delay tables of the chain's
y-rise path) 1.1 x the stated limit (below) past the simulated value on
each side and 0.9 x inside it (the floors: at the run's delay and leakage
nearest 0, 1.1 / 0.9 x the floor), at the first corner, and judge them with the
test's own comparison against the logs already simulated (about 3 s). `tclsh
tests/test_arcs.tcl` checks the Verilog and Liberty arcs against arcs derived
from each cell's function. `tclsh tests/test_power.tcl` (its bench
tests/power_bench.tcl, kept apart from the characterizer the same way, at
the same corners) compares the entries those do not, within 10 %: every
internal_power group of every cell (an arc at its table's corner point, at
index 3 of both axes and at the slowest slew into the lightest load, by the
output's edge, an arc without a when against the range of the states it
stands for; the clock, data and RESET_B pins at every slew of their tables;
the flops' arcs by the subtractions above, Q_N's with a floor of 0.2 % of
the energy subtracted, the stated accuracy of each of the two edges), every
`*_capacitance_range` (both ends, over the states and slews) and the
clocked cells' pin capacitances (middle slew, against the states), every `min_pulse_width_*` (10 % longer passes in every case, 10
% shorter fails in one) and every recovery/removal table at four points (a
release max(10 %, 2 ps) later than the table's passes, as much earlier
fails); an entry no bench measured FAILs. A pin's edge is measured after
8 ns of quiet and over its ramp and 10 ns; an output edge not finished at
the window's end is completed from the load's voltage. Its damaged copies
(a doubled rise_power, rise and fall swapped, a halved pulse width, the
smaller of a pulse width's two cases, a recovery table shifted by 0.1 ns):
checks/mutate_power.tcl. Its limit guards (the `limit_*` lines, at ss,
in tests/test_power.tcl): damaged copies just past each stated limit (below)
on both sides FAIL and just inside PASS, by the test's own code: energy and
capacitance on the simulated values, min_pulse_width_high (hs33_dff17) and
a recovery point (hs33_dfrbp_1) around a boundary the guard bisects with
the stated push-out. CPU: about 80 s a corner (0.2 s a deck, one deck
per point or pin slew).

## Latch, clock gate, antenna (tcl/charlatch.tcl)

A registry entry with a `model` {kind latch enable GATE data D q Q}
(hs33_dlhq_1) or {kind icg clock CLK enable GATE gclk GCLK} (hs33_lgcp_1),
and the function `antenna` (hs33_antenna), are characterized by the benches
above, told the kind of cell (no deck writer of their own):

| cell | Liberty | bench |
|---|---|---|
| latch | `latch (IQ, IQN) { enable : "GATE"; data_in : "D"; }`, Q `function : "IQ"` | |
| | D->Q `combinational` `positive_unate` 7 x 7 | the arc bench of the logic cells with GATE = 1 (transparent) |
| | GATE->Q `rising_edge` `non_unate` 7 x 7 | the clock-to-Q bench, GATE as the clock |
| | D `setup_falling` / `hold_falling` vs GATE, 4 x 4 | the constraint bench on the inverted clock (GATE high = transparent, falls at the capture) |
| | GATE `clock : true`, `min_pulse_width_high` | the pulse bench (high pulses only) |
| | D `internal_power` with `when : "!GATE"`, GATE energy, pin caps | the pin bench (D toggles with GATE low) |
| icg | `clock_gating_integrated_cell : "latch_posedge"`; `statetable ("CLK GATE", "IQ")` (L L : - : L, L H : - : H, H - : - : N: transparent while CLK = 0), internal pin IQ | |
| | GCLK `clock_gate_out_pin`, `state_function : "CLK & IQ"`, CLK->GCLK `combinational` `positive_unate` 7 x 7 | the arc bench with GATE = 1 (the latch follows GATE while CLK = 0, so GCLK = CLK) |
| | GATE `clock_gate_enable_pin`, `setup_rising` / `hold_rising` vs CLK, 4 x 4 | the flop constraint bench, GCLK as its output |
| | CLK `clock`, `clock_gate_clock_pin`; CLK energy `when : "!GATE"`; GATE energy `when : "!CLK"` | the pin bench (CLK edges with GATE = 0 only: GCLK still) |
| antenna | pin A input, capacitance; `dont_touch`, `dont_use`, `antenna_diode_type : power_and_ground` (diodes to VDD and VSS; the kit's sg13g2_antennanp has no such attribute); leakage at A = 0 / 1 | small-signal at 1 MHz with A at 0, VDD/2, VDD (Simpson mean = charge of a full swing / VDD); op for leakage, power from VDD and from A's driver |

The group forms follow the kit's sg13g2_dlhq_1 / sg13g2_lgcp_1 (OpenSTA
reads them with no warning); our statetable names the internal node IQ
where the kit writes int_GATE.

A flop whose `seq` has a `preset` is not characterized yet: make lib and
charlib leave it out with a WARNING instead of stopping on it (a `clear` with
`qn`: below).

**Criteria.** Latch setup: D->Q push-out, the same 10 % as the flops but
measured from the D edge (a late D before the close still passes if Q
follows within 1.10 x the D->Q of a D set long before; its nominal is taken
per point, as D->Q depends on the D slew). Latch hold and the clock gate's
captured 0 (setup of GATE falling, hold of GATE rising): there is no output
edge to push out, so a pass is the output staying within 10 % of its rail
from the clock edge to 3 ns after the latest data edge (`quiet` in
`seq_bisect`). The clock gate's captured 1 (setup of GATE rising, hold of
GATE falling): push-out of CLK->GCLK. Leakage states (10 ms each, as for the
flops): latch (D, GATE, Q) without GATE = 1 with D != Q (6 states); clock
gate (CLK, GATE) with the latch holding what GATE was at the last edge (4).

Measured at tt (tt_3p30V_25C, `hatsel::char <cell> -corner tt -jobs 4`, load
1.5-3): hs33_dlhq_1 68 s wall / 100 s CPU, hs33_lgcp_1 58 s / 104 s,
hs33_antenna 0.1 s. The hs33_lgcp_1 GATE window (setup rise + hold fall) is
negative by about 0.1 ns at D slew 0.02: the latch's node falls fast and rises
slowly (weak hv pMOS), so a GATE fall reaches it later than a GATE rise.

Check: `tclsh tests/test_latchlib.tcl` runs the seqcells delay bench
(bench/latch/latch.tcl: inputs through hv inverters, 10 fF) and compares it
with the tables read at the measured input slew: within 10 % (measured
2026-12-16 at tt: -0.4 to -2.8 %: dlhq D->Q 273.8/290.4 ps bench vs
266.4/289.2 ps table, GATE->Q 277.8/375.0 vs 270.0/368.9, lgcp CLK->GCLK
347.2/235.6 vs 340.8/232.7; the inverter-driven edge is not a linear ramp);
on a copy with the cell_rise/cell_fall tables halved every comparison FAILs
(-50 %). Pin capacitances agree with `tests/test_latch.tcl -measure`
(D 3.07 fF vs 3.08 with GATE = 0, GATE 9.06 vs 9.38-9.67, CLK 8.70 vs 8.70,
GATE of the clock gate 4.47 vs 4.46).

## Flip-flop with clear (tcl/charreset.tcl)

A registry `seq` with `qn` and an active-low `clear` (`{clocked_on CLK
next_state D q Q qn Q_N clear RESET_B' ...}`: hs33_dfrbp_1) is a flop for
the benches above, with RESET_B held at VDD (a source added to the deck head:
`rst_hold`; the decks of every other cell are unchanged, byte for byte). The
flop benches give CLK->Q, setup/hold of D, the CLK pulse widths, the CLK and
D pins and the 8 leakage states; `charreset.tcl` adds (no deck writer of its
own beyond these stimuli; the bisection is `seq_bisect`):

| bench | one ngspice process per | content |
|---|---|---|
| cqn | CLK slew (7) | CLK->Q_N `rising_edge` `non_unate` 7 x 7: the clock-to-Q bench (`seq_deck_cq`) watching Q_N, its edges inverted; Q unloaded |
| rq, rqn | RESET_B slew (7 + 7) | RESET_B->Q `clear` `positive_unate` `cell_fall`/`fall_transition`, RESET_B->Q_N `clear` `negative_unate` `cell_rise`/`rise_transition` over RESET_B slew x load (only the measured output loaded). Q = 1 written by a preset CLK edge (D = 1), CLK back low, then RESET_B falls (window 1), rises (window 2), falls again (window 3: Q already 0) |
| recovery, removal | kind x CLK slew (2 x 4) | `recovery_rising` / `removal_rising` `rise_constraint` of RESET_B vs CLK, 4 x 4 over RESET_B slew (index_1) x CLK slew (index_2), load 0.01 pF, D = 1, RESET_B low from the start |
| rmisc | cell | leakage of the 4 (CLK, D) states with RESET_B = 0; RESET_B `min_pulse_width_low` |

**Criteria.** Recovery (x = RESET_B 50 % before CLK 50 %): the capture of
D = 1 passes when Q rises with a clock-to-Q at most 1.10 x that of a release
long before the edge (0.5 ns after the start, CLK at 7.2-9.4 ns): the flops'
10 % push-out. Removal (x = RESET_B 50 % after CLK 50 %): there is no Q edge
to push out; a pass is Q staying below 10 % of VDD from the CLK edge until
3 ns after the latest release (the `quiet` check of the latch hold): a
release too early lets the edge take D = 1, or starts a Q pulse. Both are
the smallest passing x, bracket -2 .. 4 ns, 2 ps. RESET_B low pulse: Q = 1,
CLK left low or high (the larger width of the two is written); pass = Q
falls within 1.10 x the RESET_B->Q delay of a 5 ns pulse and is still below
10 % at the end (a short pulse that clears the slave but not the master,
CLK high, lets Q come back).

**Energy.** Both outputs move on a CLK edge and on a clear; a tool adds
the arcs of both. Q's arcs carry the edge's internal energy (less the CLK,
or RESET_B, pin's own energy, as for the flops); Q_N's arcs carry only what
Q_N's load adds: Q_N's table less Q's (opposite edge) at the smallest load,
same input slew. The RESET_B pin's `rise_power`/`fall_power` is that of a
release and of an assertion with Q already 0 (windows 2, 3; CLK = 0, D =
1), its capacitance the charge of those edges / VDD. Leakage: 12 states
(`when` on D, CLK, RESET_B, Q, Q_N), the flop's 8 with RESET_B = 1 and 4
with RESET_B = 0 (Q = 0), each read after 10 ms.

Run time (`hatsel::char hs33_dfrbp_1 -corner C -jobs N`, host load 12-18
on 8 cores): tt 234 s wall / 416 s CPU (N = 4), ss 139 s / 319 s (N = 3),
ff 151 s / 358 s (N = 3); 64 decks (the flop's 32, the
reset benches' 30 and 2 more of the flop's); the 8 recovery/removal decks
(12-30 s each) are queued first. At tt: recovery -0.23 .. -0.44 ns (RESET_B may
rise up to 0.23-0.44 ns after the CLK edge and the edge still takes D
within the push-out) except 0.25 / 0.20 / 0.06 / -0.08 ns at RESET_B slew
2.5 ns; removal 0.28 .. 0.95 ns (growing with both slews); their sum, the
window in which a release is unsafe, 0.05-0.55 ns. The flop bench of
bench/flops/reset.tcl (inverter-driven, 50 ps steps, capture-or-not at the
end) puts the boundary between 0.30 and 0.35 ns after the edge at tt.
RESET_B low pulse 0.243 ns, RESET_B 10.6 fF (4 gates), RESET_B->Q 0.168 ns
and RESET_B->Q_N 0.356 ns at 20 ps / 1 fF. At ss / ff: recovery -0.78 ..
0.12 / -0.28 .. 0.34 ns, removal 0.42 .. 1.23 / 0.21 .. 0.78 ns, RESET_B low
pulse 0.359 / 0.181 ns. The Verilog model's limits are read from these
tables (README, "Verilog models"): removal 0.533 ns, the largest at tt over
RESET_B and CLK slews up to 0.6 ns, and no $recovery (at most -0.23 ns
there); the removal of slower RESET_B edges (up to 0.95 ns at 2.5 ns) is
STA's to check, not the model's.

Check: `tclsh tests/test_resetlib.tcl` runs the flop circuit bench's deck
head (bench/flops/flops.tcl, RESET_B a net driven through an hv inverter as
CLK and D are; 10 fF on Q and Q_N) and compares with the tables read at the
measured input slew: RESET_B->Q cell_fall 272.4 ps bench vs 262.1 table
(-3.8 %), RESET_B->Q_N cell_rise 477.4 vs 470.0 (-1.6 %), CLK->Q_N cell_fall
693.2 vs 693.9 (+0.1 %), cell_rise 794.8 vs 793.7 (-0.1 %); a copy with the
tables doubled FAILs every comparison (+92 .. +100 %). `tests/test_seq.tcl`
re-simulates the dfrbp as the other flops (RESET_B held at VDD, or low in
its four leakage states; Q_N on its own node).

## Cells left out of the Liberty

`tcl/char.tcl` keeps a list (`not_characterized`) of cells whose
characterization fails at a committed corner; charlib leaves each out with a
WARNING naming the reason, and no table is written that was not measured.
The list is empty at present.

## hs33_tcff21: a weak output, a smaller load axis

Q of hs33_tcff21 is the slave's bistable storage node itself (21 T, the
paper's count: no output inverter), pulled up by PM3 from the virtual supply
f, which only PM5 (0.945 / 1.35 um, gate x3) restores while CLK is high and
Q is high; f sags as it charges Q's load. A CLK high pulse too short for the
load leaves Q half-written, and the bistable goes back to the old value.
Until 2026-12-16 the cell was left out for that reason: with the drive-1 load
axis (to 150 fF) a 6 ns CLK high phase (tests/test_seq.tcl's preset pulse)
did not finish writing Q = 0 into 150 fF at ss_3p00V_125C (Q at 1.3 V when
CLK fell, then back to 1), while the Liberty's min_pulse_width_high
(1.04 ns) was measured at 10 fF.

It is characterized now with two registry options (tcl/cells/tcff21.tcl,
read by `hatsel::char::cell_info`):

- `-load_scale_pct 20`: its load axis (`dscale`) is 0.2 x the drive-1 loads,
  0.2 to 30 fF, and Q's `max_capacitance` is 0.030 pF. The settling
  windows guess a 5 x weaker output (100 kohm). Setup/hold, the pin
  benches' reference and the flops report keep the drive's loads
  (`cscale`: 10 fF for setup/hold, as every flop and as test_seq's
  re-simulation). Every other cell's decks are unchanged.
- `-q_storage 1`: the pulse widths (and the leakage states of the same
  deck) are measured at the largest table load, 30 fF.

Why 0.2: the benches write Q with a 2 ns CLK high phase (`seq_thigh`, the
preset of the constraint, pulse-width and leakage benches), so the largest
load must be one the slow corner writes in less. min_pulse_width_high at
ss_3p00V_125C against the load (the misc bench, Q rising and falling, the
larger): 10 fF 1.04 ns, 20 fF 1.44, 25 fF 1.64, 30 fF 1.83, 32.5 fF 1.93,
37.5 fF 2.12 ns; at 37.5 fF (scale 0.25) the 2 ns preset no longer writes
Q = 0 and the nominal capture fails. 30 fF keeps it under 2 ns at each of
the 15 nominal corners (the same bench at 30 fF, run at each: ss 125 C is
the slowest; next sf 125 C 1.82, tt 125 C 1.71, ff 125 C 1.60, fs 125 C
1.60 ns; ss -40 C 0.90 ns).

| corner | min_pulse_width_high | min_pulse_width_low | CLK->Q rise / fall over the table (ns) |
|---|---|---|---|
| tt_3p30V_25C | 1.121 | 1.322 | 0.644-1.531 / 0.273-0.838 |
| ss_3p00V_125C | 1.833 | 2.019 | 1.036-2.402 / 0.448-1.457 |
| ff_3p60V_m40C | 0.756 | 0.937 | 0.445-1.104 / 0.147-0.524 |

(all at 30 fF; the low pulse is set by the master and hardly moves with the
load: 2.05 ns at 10 fF at ss). tests/test_seq.tcl re-simulates it at the
three corners with its own bench, the table's corner point (2.5 ns CLK slew,
30 fF) and interior point among them: delays and slews within 1.2 %.

The earlier fix of 2026-12-16 stays: at ss_3p00V_125C, CLK slew 0.6 ns into
20 fF (the old point 4_3), Q reached only 96.5 % of VDD in the first
settling window (a slow tail: f recovering through PM5; 99 % at 6.8 ns) and
the longer windows stopped ngspice with "Timestep too small" on the D
source's branch at a CLK breakpoint after tens of ns without activity, for
step caps of 16 and 8 ps but not 10, 12 or 20 ps. The charge tolerance
chgtol (ngspice's default 1e-14 C, more than a 1 fF node holds at 3.3 V) at
1e-16 C runs such decks to the end: the characterizer
(hatsel::char::run_jobs) reruns a deck that stopped that way once with
chgtol=1e-16 and charlib prints each rerun ("hatsel: NOTE 1 deck(s) rerun
with chgtol=1e-16 ...").

## Limits of the checks

The limits the re-simulation and the block state, one row a gate. The
tests keep their own copy of each number (tests/resim.tcl `::tol`, the
benches' margins); the limit guards of issue 28 read this table
(`resim::stated`), put damaged copies just past each limit on both sides
and one just inside it, and FAIL when a test's verdict does not follow
these numbers: a limit loosened in a test, or stated here but not kept,
is caught.

| gate | limit | or within | what it bounds |
|---|---|---|---|
| `delay` | 10 % | 2 ps | a delay (cell_rise/fall, clock-to-Q) against the simulated one (or its states' range) |
| `slew` | 10 % | - | an output transition |
| `capacitance` | 10 % | - | a pin capacitance or capacitance-range end against input charge / VDD |
| `leakage` | 10 % | 1e-7 nW | leakage per state and the cell's mean |
| `energy` | 10 % | - | an internal_power entry |
| `chain_delay` | 10 % | - | OpenSTA's arrival through tests/cases/char_chain.v against the chain simulated whole |
| `setup_hold` | 10 % | 10 ps | the trial margin around a setup/hold value: a capture at the value plus it, none at the value minus it |
| `capture_pushout` | 12 % | - | a capture counts while clock-to-Q is at most this much over a capture with D long settled |
| `miss_pushout` | 8 % | - | the minus trial counts as a miss from this much push-out on |
| `pulse_width` | 10 % | - | min_pulse_width: a pulse this much longer passes in every case, this much shorter fails in one |
| `pulse_pass` | 10 % | - | a pulse passes while Q's delay is at most this much over a long pulse's (a recovery trial: over a release long before) |
| `recovery_removal` | 10 % | 2 ps | the release margin around a recovery/removal value |
| `block_slack` | 0 ns | - | the routed block's worst setup and hold slack at every corner (flow/sta.tcl); guards `limit_block_slack_*` (flow/slack_guard.tcl, in `make block`): sta.tcl again at ss with the period or the hold uncertainty moved so a slack lands 2 ps past (FAIL) or inside (PASS) |
| `verilog_value` | 0.00001 ns | - | a Verilog model's delay or check limit against its Liberty value (printed to 5 decimals; tests/test_vtiming.tcl compares the printed values exactly); guards `limit_verilog_value_*` (checks/mutate_vtiming.tcl): a path delay and a check limit one unit up and down FAIL alone, kept values PASS; in Icarus `limit_verilog_icarus_*` (tests/test_vtiming.tcl): events the model's limit - 2 ps apart are reported, + 2 ps not |

Where the guards are: tests/test_seq.tcl (tests/seq_limits.tcl, lines
`limit_*`) for `delay`, `slew`, `capacitance`, `leakage` (hs33_dff17 at
ss, re-judged against the main run's simulation) and `setup_hold` with
`capture_pushout` / `miss_pushout` (a push-out search of its own, then the
test's deck on damaged setup values).

The other benches that judge a delay against a Liberty with the same 10 %
carry guards of the same kind: tests/test_latchlib.tcl
(`limit_latchlib_delay_*`), test_resetlib.tcl (`limit_resetlib_delay_*`)
and test_cleanq.tcl (`limit_cleanq_delay_*`) scale one arc's table so the
value the test reads lands 1.1 x the stated `delay` limit past the
bench's on each side and 0.9 x inside (`resim::scale_guards`).

## Run time and make allcorners

Measured CPU per corner and per cell (a combinational cell against a flop),
where the CPU goes, the constraint search's saving and the make allcorners
run: docs/char_speed.md.
