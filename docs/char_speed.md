# Characterization run time and make allcorners

## Decks save only what they read (9f4780c)

Every characterization deck now names in a `save` line the vectors its
.control reads (tcl/spice.tcl `saves`); ngspice kept every node of the
extracted netlist at every time point before. The three committed Liberty
files regenerate byte for byte. Three corners, 6 jobs on cores 2-7: 2220
user s (tt alone: 903 -> 760 s, 16 % less; a logic arc deck of
hs33_lgcp_1, 49 transients: 6.3 -> 4.6 s). In the test run on 2 cores the
regeneration took 1047 s wall, 2085 CPU s (27.3 min, 3251 CPU s an hour
earlier on the same host, whose speed also changed: README).

## make allcorners after the 2026-12-17 changes

What changed (no bench's criterion or tolerance; every value change
checked against a finer reference):

- Merged parallel fingers (tcl/spice.tcl `merge_parallel`, docs/char.md):
  hs33_clkbuf_16 simulated as 8 devices instead of 48 (its arc decks 3x
  faster); 16 cells have fingers. Leakage still from the netlist as
  extracted.
- cq / pins / RESET_B->Q benches: step cap at least 100 ps with trtol 0.2
  instead of a fixed cap of at least 10 ps (docs/char.md): 25-36 % less CPU
  per cq deck (single core, tt: hs33_tgff24 3.11 -> 2.34 s, dfrbp_1 3.62 ->
  2.70, dff17 1.77 -> 1.14, lrff19 2.53 -> 1.66, tcff21 2.79 -> 1.94), and
  closer to a 1 ps reference (tests/test_step.tcl).
- Flop grid (bench/flops/gridrun.tcl): all points of a flop in one pool; it
  ran one point (20 decks, one of them long) at a time and kept 3.3 of 8
  cores busy. The floating-node bench at a 0.5 ns step cap (0.05 ns before;
  node voltages within 2 mV): 3.5x less CPU.

| run | host | Liberty, 15 corners | flop grid, 4 flops x 45 points x 2 drivers | total |
|---|---|---|---|---|
| before (e43fe5b), 8 jobs | 8 cores, a helper's jobs beside it (load about 12) | 44.7 min, 13700 CPU s | 23.9 min | 70.5 min |
| after (0432fdd's code), 6 jobs pinned to cores 2-7 | the test run on cores 0-1 | 37.9 min, 13230 CPU s | 8.6 min, 2920 CPU s | 49.2 min (report 2.7) |

The constraint decks, unchanged, took 18 % more CPU in the second run than
in the first (the same decks, the other jobs on the host): normalized by
them the Liberty needs about 18 % less CPU than before, about 11200 CPU s
for the 15 corners (750 a corner). On 8 free cores that is about 23 min
for the Liberty, 5 min for the grid and 2.5 min for the reports: about 31
minutes, not the 20 of issue 11.

Where the Liberty's CPU goes now (the second run): setup/hold searches
39 %, logic arcs 25 %, clock-to-Q, Q_N and RESET_B->Q 22 %, pulse widths
and leakage 5 %, pin energy 5 %, recovery/removal 4 %. hs33_dfrbp_1 alone
is about a quarter (it has Q_N and RESET_B tables).

Tried and dropped: reltol 1e-3 (nominal clock-to-Q in the constraint decks
moved 2.6 %); a 25 ps cap with the default trtol (Q transitions 7-11 % off
a 1 ps reference); trtol 0.5 (faster, but no closer to the reference than
the old control); the grid's function bench with trtol 0.2 (slower: its
steps are set by edges); one transient for Q and Q_N of hs33_dfrbp_1
(loading both outputs moves Q_N's delay by 0.2-0.8 %); damped predictions
for the constraint search (replayed offline over the 15-corner tables: 5.49
-> 5.44 probes a point). Left for the next step: per-cell constraint
brackets and low phases (hs33_tgff24's setups and holds lie within 0.8 ns
of the edge at every corner, the bracket is -7 to 6 ns for every flop,
and the probes' low phases follow it), and the logic arcs' step control
(the same trtol approach; at the largest input slew their step cap grows
with the ramp: hs33_clkbuf_4's smallest transition is 7 % off a 10x finer
step). The last one is done (2026-12-17, issue 20: one step control for
every edge bench, docs/char.md): the logic arcs take 118-133 s of CPU a
corner instead of 155-175 s, and their transitions are within 1.4 % of a
0.5 ps step; the three committed corners in one run, 5 jobs on a shared
host: about 1850 CPU s (about 620 a corner). The flop pin bench's windows grew
to the ramp + 10 ns at the same time (its energies had not settled),
which costs little: the quiet phases take 100 ps steps.

## The 15 corners in one run (2026-12-16, after the pool fix; before the changes above)

`tclsh tcl/charlib.tcl -corners all -out build/lib_all -jobs 6` (the Liberty
part of `make allcorners`) at 164ded0's code, pinned to 6 of this host's 8
cores (`taskset -c 2-7`) while the test run used the other two: all 15 files
written, 46 cells each, OpenSTA reads every one with no warning, and the
three committed corners came out byte-identical to lib/.

| | wall | CPU (user + sys) | cores busy |
|---|---|---|---|
| 15 corners, 6 jobs | 2961 s (49.4 min) | 17580 s, 1172 s per corner | 5.94 of 6 |
| typ alone, 6 jobs (tests/test_libregen.tcl) | 240 s | 1383 s | 5.7 of 6 |
| before the fix: typ/slow/fast, 8 jobs (make test on 8 cores) | 1021 s | about 3700 s | 3.6 of 8 |

The fix (tcl/spice.tcl, `run`): the pool started ngspice through
`sh -c "... && exec ngspice ... > log"`, so the redirection closed the pipe
the pool watched as soon as the job started, and the handler's blocking
`close` then waited for that job to end: jobs were collected in start
order, a finished job stayed a zombie behind a longer one and its slot stayed
empty. Now sh keeps the pipe until ngspice ends. No result moves (same decks,
same order of collection).

On 8 free cores the 15 corners would take about 17600 / 8 = 37 min: the
20-minute goal of issue 11 needs the CPU per corner cut by about 1.9 again
(where it goes: the tables below).


Measured 2026-12-16 on this repository's 8-core host, shared with other jobs.
Commands and method: docs/char.md.

The host: 8 cores (Xeon 2.5 GHz, one thread per core), load 12-18 from other
work throughout. CPU is user + sys of every ngspice (a wrapper around
ngspice logged each deck's time); wall times are inflated by the load, CPU
times much less (one 10-transient deck: 1.84 s CPU at load 5, 1.80 s at
load 14).

**One corner, the whole library** (46 cells, 40 simulated, 7 of them
sequential: hs33_dfrbp_1, lrff19, tgff24, tcff21, dff17, dlhq_1, lgcp_1):
about 1450 s CPU (ss_3p00V_25C: 1447 s; ss_3p00V_m40C: 1462 s), of which

| part | CPU s | share |
|---|---|---|
| flop setup/hold decks (`con`) | 454 | 31 % |
| flop clock-to-Q, CLK->Q_N, RESET_B->Q/Q_N decks | 401 | 28 % |
| combinational arcs and leakage (33 cells) | 408 | 28 % |
| flop pins and misc (energy, capacitance, leakage, pulse widths) | 136 | 9 % |
| recovery/removal | 48 | 3 % |

Per cell and corner (CPU s, ss_3p00V_25C): a combinational cell 1-36 s
(hs33_inv_1 1.1, nand2_1 4.7, nor2_1 6.5, buf_8 14.8, a21oi_1 13.5, nor3_1
25.9, xor2_1 29.6, mux2_2 36.2); a flop 88-362 s (hs33_dff17 88, lgcp_1 75,
dlhq_1 81, lrff19 128, tgff24 152, tcff21 174, dfrbp_1 362: it has Q_N and
RESET_B tables too). The cost of a deck follows the extracted netlist's device
count, not the drive.

**The constraint search** (this change): at tt_3p30V_25C the setup/hold decks
of the six flops of that run took 570 s CPU with the old windowed bisection
(16 decks per flop, 40 transients each) and 399 s with the new search (4
decks per flop, about 6.5 transients a point against 9.75): -30 %; all seven
flop-like cells -18 % (1104 -> 906 s), the whole corner about -13 %. The
values: 305 of 4541 numbers of those cells changed, by at most one grid step
(1.83 ps) but for two (3.6 ps: hs33_dff17 hold_rising fall_constraint at
D slew 2.5 ns, 1.33372 -> 1.33728 ns, 0.27 %; 1.99 ps: hs33_lrff19
hold_rising rise_constraint, 0.12 %); the 42 that moved by more than 1 % are
all below 0.19 ns in size (a ps on a value near zero). The re-simulation
checks allow max(10 %, 10 ps). tests/test_search.tcl checks that the search
lands on the plain bisection's grid point, with a good and with a bad
prediction.

Tried and dropped (each moved values by more than 1 %): a larger time-step
cap in the constraint runs (100 -> 400 ps saves 25 % of their CPU, but moved
hs33_dff17 hold_fall by up to 16 ps); a larger step cap with a tighter
truncation tolerance in the clock-to-Q decks (10 ps -> 100 ps with trtol 1
or 0.5 saves 60 % of their CPU; delays moved by 0.1 %, but output slews by
1.4-3.4 %). The clock-to-Q decks spend most of their time points in the two
7.5 ns low phases (step cap 10 ps throughout): hs33_dff17 needs that low
phase (its clock-to-Q depends on it); the static flops do not, which is where
the next saving is.

## make allcorners, run on this branch

`make allcorners` = `tclsh tcl/charlib.tcl -corners all -out build/lib_all`
(one pool over the 15 corners, flop decks first), then `bench/flops/allgrid.tcl`
(the flop benches at the 45 grid points: docs/flops_grid.md), then the
reports. Progress lines name the corner (k of 15), the cell (n of N) and the
elapsed time: `[corner 3 of 15 fs_3p30V_m40C] cell 12 of 40 hs33_clkbuf_8 ...
22.1 s, elapsed 296 s`.

The full target could not be run here in one piece: with at most 4 jobs on a
host loaded 12-18 by other work, one corner takes 11-16 min. The corners were
run one charlib at a time (same code, same output files; 3 jobs, the fourth
job running the flop grid), so that each finished corner is a whole file:

| corner | jobs | wall s | CPU s | result |
|---|---|---|---|---|
| ss_3p00V_m40C | 4 | 935 | 1467 | not written: hs33_lrff19 hold_fall at D 0.02 / CLK 2.5 ns at the -5 ns end of the old hold bracket (below) |
| ss_3p00V_m40C (again, hold from -7 ns) | 1 | 1551 | 1408 | written; hs33_lrff19 hold_fall there -5.24 ns |
| ss_3p00V_25C | 3 | 782 | 1453 | written (old hold bracket: no value near it) |
| fs_3p30V_m40C | 3 | 738 | 1506 | written |
| tt_3p30V_m40C | 3 | 665 | 1343 | written |
| tt_3p30V_125C | 3 | 695 | 1343 | written |
| ff_3p60V_25C | 3 | - | - | not run: stopped after 5 min by a kill from outside this work (at 15:13, with a flop-grid deck of the same moment) |
| ff_3p60V_125C | 3 | 638 | 1185 | written |
| sf_3p30V_m40C | 3 | 631 | 1075 | written |
| sf_3p30V_25C | 3 | 650 | 1255 | written |
| sf_3p30V_125C | 3 | 933 | 1650 | written |
| fs_3p30V_25C, fs_3p30V_125C | | | | not run (time) |
| tt_3p30V_25C, ss_3p00V_125C, ff_3p60V_m40C | | | | the committed corners: make lib (not part of this run; hs33_dff17's constraint decks rerun at tt and ss with the final code, above) |

Each written file: 46 cells (every registered cell, hs33_tcff21 included),
read by OpenSTA with no warning. hs33_dff17, which failed at ss_3p00V_m40C, ss_3p00V_25C and
fs_3p30V_m40C in the run of b592823 (before its circuit was re-derived),
passes at all three. hs33_lrff19 at ss_3p00V_m40C: its master (a pMOS-only
pass PM6 against the keeper PM0/NM0) takes a 0 slowly at -40 C and 3.0 V:
setup_fall 4.2-5.4 ns there, so with a 2.5 ns CLK slew a D falling 5 ns
before the edge is still captured as 1 (a 0_3 run of x = -4.5 .. 0.5 ns all
captured 1 with the nominal clock-to-Q; the master node x2 was still at
1.7 V when the CLK ramp began). That is a table-range cause, not a bench
fault: the hold bracket now starts at -7 ns (2^13 grid steps of 1.16 ps).
The longer bracket lengthens the bench's low phase before the capture (it
must exceed 0.3 ns + 1.5 x D ramp + 7 ns), which hs33_dff17 feels (its
clock-to-Q depends on how long CLK was low): its 64 constraint values moved
by at most 7.8 ps / 0.58 % at tt (hold_fall D 2.5 ns, 1.33372 -> 1.34149)
and 3.4 ps / 0.27 % at ss_3p00V_125C, 62 of 64 by at most one grid step.

Estimate for the whole target on 8 free cores: the corners average about
1350 s CPU (tt/ss 1340-1500, ff/sf 1070-1190), 15 corners about 20000 s CPU,
i.e. 42 min at 8 jobs before the queue's tail; the flop grid adds 1480 s
(hs33_dff17) + 2000 s (hs33_tgff24) + the two others, about 100 min of one
job, 13 min on 8. The issue's 20 min on 8 cores is not reached: it needs the
CPU per corner halved again (the clock-to-Q decks' low phases for the static
flops, a pulse-width search like the constraint one, the reset benches'
decks per kind are the next candidates, above).

CI (tests/run.tcl on 2 cores): test_libregen regenerates the three
committed corners: the constraint search saves about 13 % of a corner, the
newly characterized hs33_tcff21 adds about 10 %, so the step stays near its
910 s. tests/test_search.tcl adds 12 s CPU (14 s wall with one job).

Flop grid (docs/flops_grid_all.md, `bench/flops/allgrid.tcl -jobs 1`, run
beside the corners): hs33_dff17 passes all 90 point/driver runs (1478 s
wall); hs33_tgff24 89 of 90: the one FAIL (fs_3p00V_25C, hs33_inv_1 driving
D, a floating-node deck) is a log cut off without DONE or an ngspice error,
the deck killed from outside at the same moment as the ff_3p60V_25C run
above; run again (`tclsh bench/flops/grid.tcl hs33_tgff24
build/ext/hs33_tgff24.spice -points fs_3p00V_25C`) both drivers pass
(clock-to-Q 0.686 / 0.716 ns). hs33_lrff19 and hs33_tcff21 were not run to
the end: hs33_lrff19 had 4 failing decks of 20 at each of the three points
run (tt 3.0 V at -40, 25, 125 C); the floating stack node documented in
docs/flops_circuit.md ("Known defect") is the expected cause, not analysed
further here. `make allcorners` fails on them until that is fixed.
