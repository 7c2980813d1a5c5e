# Flip-flop circuits: hs33_dff17 and hs33_tgff24

Hand-written CDL: `cdl/hs33_dff17.cdl`, `cdl/hs33_tgff24.cdl`. Benches:
`bench/flops/flops.tcl` (decks and checks), `bench/flops/run.tcl CELL NETFILE`
(a `.cdl` or an extracted `build/ext/CELL.spice`). Test:
`tclsh tests/test_flops_circuit.tcl`. Clocked gates: `tclsh checks/clkgates.tcl FILE.cdl`.
Widths: nMOS 0.625 um, pMOS 0.945 um per finger; L = 0.45 um unless stated.

## hs33_dff17 (17 T, single-phase CLK, no clock inverter)

Sources: 000_b0e21e42d7014050.txt Sec. II (LRFF: virtual nodes e, f kept high
through x2/x3, bridging transistor px joining e and f while CLK is low, data
passed to the slave while CLK is high) and Sec. III (17T: slave bistable
PM2/PM3/NM2/NM3, x2/x3 complementary, PM6 clocked, "no floating node").
The papers give no schematic; this circuit was derived here and proven only
by the benches below. Master: x2 = D while CLK = 0 (pMOS pass PM6), x3 = !x2.
Slave: while CLK = 1 NM6 opens the shared foot k; x2 = 1 pulls QB low through
NM4, x3 = 1 pulls Q low through NM5; the side being pulled low has its
virtual supply cut (e needs x2 = 0, f needs x3 = 0), so the write is free of
contention.

| dev | type | D G S (B) | W / L | why |
|---|---|---|---|---|
| PM6 | p | x2 CLK D (VDD) | 2x0.945 / 0.45 | master pass, open while CLK=0; 2 fingers: must overdrive both keepers of x2 |
| PM1 | p | x3 x2 VDD | 2x0.945 / 0.45 | x3 = !x2; strong pMOS + weak NM1 put the switching point high, so that the pass, which only pulls x2 down to about 1.8 V, still flips x3 |
| NM1 | n | x3 x2 VSS | 0.625 / 1.35 | see PM1 |
| PM0 | p | x2 x3 VDD | 0.945 / 1.8 | keeper of x2 high (CLK=1); weak so that PM6 can write 0 |
| NM0 | n | x2 x3 VSS | 0.625 / 2.7 | keeper of x2 low; weak so that PM6 can write 1 (fs corner) |
| NM4 | n | QB x2 k | 0.625 / 1.8 | slave write of QB; long L limits the Q-QB path through k while x2, x3 cross mid-rail during a master write (transparency at CLK=0) |
| NM5 | n | Q x3 k | 0.625 / 1.8 | slave write of Q; as NM4 |
| NM6 | n | k CLK VSS | 0.625 / 0.45 | shared clocked foot |
| PM2 | p | QB Q e | 0.945 / 0.45 | slave bistable |
| NM2 | n | QB Q VSS | 0.625 / 0.45 | slave bistable |
| PM3 | p | Q QB f | 0.945 / 0.45 | slave bistable, drives Q |
| NM3 | n | Q QB VSS | 0.625 / 0.45 | slave bistable, drives Q |
| PM4 | p | e x2 VDD | 0.945 / 0.45 | e pull-up, off while QB is written low |
| PM5 | p | f x3 VDD | 0.945 / 0.45 | f pull-up, off while Q is written low |
| PX | p | e CLK f | 0.945 / 0.45 | bridge (LRFF px): e = f while CLK=0, so the slave holds when D changes |
| PM7 | p | e QB VDD | 0.945 / 0.45 | holder: keeps e at VDD while Q=1 (else e floats, CLK=1) |
| PM8 | p | f Q VDD | 0.945 / 0.45 | holder: keeps f at VDD while Q=0 |

The four long-L devices are the ratio of a pass-written static latch: a
series stack of standard devices would add a node that floats whenever the
keeper is off, which the floating-node check forbids, so L is longer instead.
Widths other than the template's finger width were not used. The sizes were
picked by sweeping L at tt and ss (and, for information, at sf/fs/ff): the
master is ratioed and fails at mos_fs 3.0 V -40 C (write 0 not taken); the
required corners pass with margin given below.

## hs33_tgff24 (24 T)

000_b0e21e42d7014050.txt Sec. II, Fig. 1a; 001_3a07dd30a96ee886.txt Sec. II.
All devices 1 finger, L = 0.45 um (no ratio: every feedback loop is opened
by a transmission gate).

| dev | type | D G S | role |
|---|---|---|---|
| MNI1/MPI1 | n/p | ckb CLK | clock inverter I1 |
| MNI2/MPI2 | n/p | cki ckb | clock inverter I2 |
| MN0/MP0 | n/p | n1 D | input inverter, n1 = !D |
| MN1/MP1 | n/p | n1-m1, gates ckb/cki | TG1, open while CLK=0 |
| MN2/MP2, MN3/MP3 | n/p | m2 = !m1, m3 = !m2 | master latch |
| MN4/MP4 | n/p | m3-m1, gates cki/ckb | TG2 feedback, open while CLK=1 |
| MN5/MP5 | n/p | m2-s1, gates cki/ckb | TG3, open while CLK=1 |
| MN6/MP6, MN7/MP7 | n/p | s2 = !s1, s3 = !s2 | slave latch |
| MN8/MP8 | n/p | s3-s1, gates ckb/cki | TG4 feedback, open while CLK=0 |
| MN9/MP9 | n/p | Q = !s2 | output inverter |

Clocked gates (`checks/clkgates.tcl`, local clock nets followed through the
CLK -> ckb -> cki chain): tgff24 2 direct + 10 local = 12 (the paper's count);
counting only nets whose inverter input is CLK itself would give 8.
dff17: 3 direct (PM6, NM6, PX), no local clock net.

## Benches (ngspice, kit HV models; tt 3.3 V 25 C, ss 3.0 V 125 C)

D and CLK come through hs33-size inverters, Q carries 10 fF. Margin 10 % VDD.
- function: 72 random bits at 100 MHz and 64 at 20 MHz, D changes at the
  falling edge; Q sampled 5 % of a period before each rising edge.
- float: state written by an edge (then CLK left high, or taken low), a
  +1 uA or -1 uA source into one node at a time (alterparam loop, 35 ns on),
  every node within 10 % VDD of a rail at 60 ns. The issue's four states
  (Q = D) decide PASS; four more states with D changed after the edge are
  printed as notes.
- transparency: CLK held high, then low, for 50 ns each while D toggles six
  times, with Q = 0 and Q = 1; Q must stay within 10 % VDD (3 ns after each
  clock edge excluded).
- timing (tt): clock-to-Q CLK 50 % -> Q 50 % with 4 ns setup; setup = smallest
  D-to-CLK time (0.1 ns steps) with clock-to-Q within 110 % of that value.

## Results (from CDL)

| | dff17 tt | dff17 ss | tgff24 tt | tgff24 ss |
|---|---|---|---|---|
| function 100 MHz / 20 MHz | pass | pass | pass | pass |
| float, worst node (4 states Q=D) | 21 mV (x2) | 32 mV (x2) | pass | pass |
| transparency, worst Q move | 241 mV (CLK=0, Q=1) | 186 mV | 0 mV | 0 mV |
| clock-to-Q rise / fall | 0.77 / 0.48 ns | - | 0.40 / 0.43 ns | - |
| setup D rise / D fall | 1.0 / 1.6 ns | - | 0.2 / 0.1 ns | - |

dff17 notes: with D changed after the edge and CLK parked low (states
beyond the issue's four) the stack node k sits at VDD - Vt through NM4 or NM5
and does not hold +-1 uA (no gate hangs on k; printed as NOTE by the test).
The slow master write (ratioed pass, about 1.5 ns to flip x2 to 0) sets the
long setup for D falling; the transparency margin at CLK=0 (241 of 330 mV)
comes from NM4/NM5 at L = 1.8 um. Extraction will add wiring capacitance:
rerun `bench/flops/run.tcl hs33_dff17 build/ext/hs33_dff17.spice`.

## Faults (damaged copies in build/flops/faults, hs33_dff17, tt)

| fault | how | caught by |
|---|---|---|
| swap_d_clk | nets D and CLK exchanged on every device | function, transparency |
| cut_crosscpl | gate of NM3 moved from QB to a new net | transparency (CLK=0, Q=0: 3.3 V), float (Q, new net) |
| cut_e_slave | source of PM2 moved from e to a new net (QB loses its only pull-up) | function, transparency, float |
| cut_e_pullup | drain of PM4 moved from e to a new net | float (e, QB in CLK=1 D=0) only |

The first run of swap_d_clk swapped the header pin names only; benches
connect by pin name, so nothing changed and no check caught it. The fault
now swaps the nets on the device terminals.

# The flops of issue 12: hs33_lrff19, hs33_tcff21, hs33_dfrbp_1

CDL: `cdl/hs33_lrff19.cdl`, `cdl/hs33_tcff21.cdl`, `cdl/hs33_dfrbp_1.cdl`.
Generators: `tcl/cells/lrff19.tcl`, `tcff21.tcl`, `dfrbp.tcl`, all routed by
the trunk router `tcl/cells/trunk.tcl` (one Metal3 trunk per net, Metal2
stubs at gate and column centres, a search that keeps the stubs sharing an
x apart). Test: `tclsh tests/test_newflops.tcl` (count, clocked gates,
function, float, transparency at tt and ss on the extraction; reset benches
and the Verilog model's recovery check for dfrbp). Guards:
`checks/mutate_newflops.tcl`. Reset benches: `bench/flops/reset.tcl`.
The papers give no schematic for any of these; each circuit below was
derived here from their words and proven only by simulation.

| cell | T | sites | um2 | clocked gates (CDL) | transparency worst (45 PVT, extraction) |
|---|---|---|---|---|---|
| hs33_tgff24 | 24 | 24 | 43.5 | 2 + 10 local | (reference) |
| hs33_dff17 | 17 | 40 | 72.6 | 3 | - |
| hs33_lrff19 | 19 | 34 | 61.7 | 3 (PM6 has 2 fingers: 4 gates) | 294 mV (fs 125 C 3.6 V, CLK=0 Q=0) |
| hs33_tcff21 | 21 | 33 | 59.9 | 5 | 236 mV (fs -40 C 3.6 V, CLK=0 Q=1) |
| hs33_dfrbp_1 | 30 | 30 | 54.4 | 2 + 10 local | 0 mV (TG latches) |
| kit sg13g2_dfrbp_1 | 34 | 29 (1.2 V devices) | 52.6 | 2 + 10 local | - |

## hs33_lrff19 (19 T)

000_b0e21e42d7014050.txt Sec. II (Fig. 3, 4): master node x2 takes D while
CLK=0, x3 complementary; virtual nodes e (high while x2 is low) and f (high
while x3 is low); the bridging transistor PX keeps both high while CLK is
low; data written into the slave while CLK is high. The circuit is the
17T of this library (hs33_dff17) plus an output inverter PMO/NMO (Q = !QB):
the bistable node QS no longer carries the load, so the transparency glitch
that forced NM4/NM5 to L = 1.8 um in hs33_dff17 stays inside the cell and
NM4/NM5 are minimum devices (the inverter costs two columns, the short
NM4/NM5 save more).

Tried first and dropped: the literal CPL slave of 001_3a07dd30a96ee886.txt
Sec. II ("clocked nMOS with u1 at its source", QB passed from x3 and Q from
x2, 11 T slave + 8 T dual-rail master). With Q's 10 fF on a pass into the
master, the slave's charge (and its bistable's nMOS) flipped the master at
the clock edge in most corners; no sizing of the chain D pass > master
keeper > slave held at all nine corners tried.

| dev | D G S | W / L | why |
|---|---|---|---|
| PM6 | x2 CLK D | 2x0.945 / 0.45 | master pass, open while CLK=0 |
| PM1 / NM1 | x3 x2 | 2x0.945 / 0.45, 0.625 / 2.25 | x3 = !x2 with a high switching point: the pMOS pass only pulls x2 to about |Vtp| |
| PM0 / NM0 | x2 x3 | 0.945 / 2.25, 0.625 / 2.25 | weak keeper of x2 (the pass must overdrive it both ways) |
| NM4, NM5, NM6 | QB x2 k, QS x3 k, k CLK VSS | 0.625 / 0.45 | slave write over the shared clocked foot |
| PM2/NM2, PM3/NM3 | QB QS e/VSS, QS QB f/VSS | min | slave bistable |
| PM4 | e x2 VDD | 0.945 / 2.25 | e pull-up; shares NM1's column (same gate x2), so it has NM1's L |
| PM5, PX, PM7, PM8 | f x3 VDD, e CLK f, e QB VDD, f QS VDD | min | virtual supplies, bridge, holders |
| PMO / NMO | Q QB | min | output inverter |

Sizes: L of the two keeper columns swept 1.35/1.8/2.25 um (CDL, 8 hard
corners); NM1/PM4 at 1.8 um passed the CDL but the extraction failed the
100 MHz write of 0 at mos_ss -40 C 3.0 V, so 2.25 um. Layout: 14 gate
columns, 34 sites.

## hs33_tcff21 (21 T)

000_b0e21e42d7014050.txt Sec. II (Fig. 2c): the slave's two discharging
paths share one clocked nMOS (NM6), the pull-ups sit on virtual VDD nodes
that a pMOS turned on keeps high. Master: dual-rail pMOS passes (PA: x2 <-
D, PB: x3 <- DB, input inverter for DB) into a cross-coupled pair; slave as
hs33_lrff19 but each virtual node has its own clocked pull-up (PCE, PCF)
instead of the bridge (the LRFF's reduction), which holds Q's supply up
directly while the master switches at CLK=0.

Tried first and dropped: a master written through one shared clocked pMOS
head and two data-gated pMOS (the pull-up compression applied to the
master). It writes by pull-ups only, so while D changes at CLK=0 both x2
and x3 stay high for a long time; NM5-k-NM4 then join Q to QB and Q lost
0.5 to 1.4 V (transparency) whatever the sizes tried (up to L = 2.7 um on
NM4/NM5). The pass master overlaps far less (212 mV, then 173 mV with
PCE/PCF).

| dev | D G S | W / L | why |
|---|---|---|---|
| NI/PI | DB D | min | DB for the second pass |
| PA, PB | x2 CLK D, x3 CLK DB | 0.945 / 0.45 | master passes (CLK=0) |
| P0/N0, P1/N1 | x2 x3, x3 x2 | L 1.35 | keepers, weak enough for the passes |
| NM4, NM5 | QB x2 k, Q x3 k | 0.625 / 1.35 | slave write; L limits the Q-k-QB leak while x2, x3 cross at CLK=0 |
| NM6 | k CLK VSS | min | shared clocked foot |
| PM2/NM2, PM3/NM3 | slave bistable | min | |
| PM4, PM5 | e x2 VDD, f x3 VDD | 0.945 / 1.35 | share NM4/NM5's columns |
| PCE, PCF, PM7, PM8 | e/f CLK VDD, e QB VDD, f Q VDD | min | clocked pull-ups, holders |

Layout: 14 gate columns and one diffusion break, 33 sites.

## hs33_dfrbp_1 (30 T, asynchronous active-low RESET_B, Q and Q_N)

The kit's sg13g2_dfrbp_1 is the function and size reference (its CDL and
LEF size only). Circuit: hs33_tgff24's transmission-gate flop with the
master feedback inverter made m3 = NAND(m2, RESET_B) and the slave forward
inverter s2 = NAND(s1, RESET_B), plus Q_N = !s3. RESET_B=0 forces s2=1 (Q=0,
and s3=0, Q_N=1) at once whatever CLK does; while CLK=1 the master is also
forced (m3=1 through TG2: m1=1, m2=0) so that a release while CLK=1 keeps
Q=0 until the next edge. Every loop is opened by a transmission gate: no
ratioed node, all devices minimum.

Release of RESET_B against the edge (D=1, extraction): a release up to
0.30 ns (tt) / 0.50 ns (ss) after the CLK edge still lets the edge take D
(the internal clock CLK -> ckb -> cki lags); from 0.35 / 0.55 ns after the
edge the edge is ignored. So recovery is negative (-0.30 / -0.50 ns) and
removal 0.35 / 0.55 ns. The Verilog model checks with tREC = 0.1 ns (a
guard band) and tREM = 0.6 ns (covers ss) until the characterizer writes
recovery/removal tables; `tests/test_newflops.tcl` checks that the measured
values stay inside the model's limits.

Layout: 15 gate columns in three trails with two diffusion breaks, 30
sites (kit: 29 sites of 1.2 V devices).

Liberty: `tcl/charlib.tcl` stops with "hatsel: cell hs33_dfrbp_1: a D
flip-flop has two inputs, not 'D CLK RESET_B Q_N'". What the cell needs:
`ff (IQ, IQN) { clocked_on : "CLK"; next_state : "D"; clear : "RESET_B'"; }`;
pin Q `function : "IQ"`, pin Q_N `function : "IQN"`; CLK -> Q and CLK ->
Q_N arcs (`timing_type : rising_edge`, Q_N negative of D); RESET_B -> Q
(`timing_type : clear`, `timing_sense : positive_unate`, fall only) and
RESET_B -> Q_N (`clear`, `negative_unate`, rise only); on pin RESET_B
`recovery_rising` and `removal_rising` tables against CLK, and a
`min_pulse_width_low`; setup/hold on D `related_pin : "CLK"` as the other
flops (with `when`/`sdf_cond` on RESET_B high).

## What the simulation proved (issue 12 flops)

All on Magic's extraction (`build/ext`), D through the extracted hs33_inv_1
for the 45-point grid (mos_tt/ss/ff/sf/fs x -40/25/125 C x 3.0/3.3/3.6 V;
the grid script lives under build/, not committed), the committed benches
otherwise. hs33_dfrbp_1 with RESET_B tied high for the D-flop benches.

| | lrff19 | tcff21 | dfrbp_1 |
|---|---|---|---|
| function 100 MHz + 20 MHz, 45 PVT | pass | pass | pass (16-edge 100 MHz pattern at all 45; the full benches at tt ss) |
| transparency, 45 PVT, worst (limit 10 % VDD) | 294 mV, fs 125 C 3.6 V | 236 mV, fs -40 C 3.6 V | 1 mV (8 extreme PVT points) |
| float, 4 states Q=D, tt ss (test) and 8 extreme PVT points | pass | pass | pass (tt ss) |
| clock-to-Q rise / fall, tt (bench/flops timing) | 0.45 / 0.84 ns | 0.89 / 0.45 ns | 0.63 / 0.68 ns |
| setup D rise / fall, tt (10 % push-out, 0.1 ns steps) | 1.7 / 1.7 ns | 1.4 / 1.4 ns | 0.2 / 0.1 ns |
| Liberty (charlib, tt, build/try): setup / hold at the fastest slews | 0.43 / -0.31 ns | 0.69 / -0.09 ns | not characterized |
| Monte Carlo, 200 mismatch samples, function | 0 fails at tt and at ss -40 C 3.0 V | 0 fails at tt and at ss -40 C 3.0 V | - |

Worst PVT point: hs33_lrff19 mos_ss -40 C 3.0 V for the function (the
point that set NM1/PM4 to L = 2.25 um; passes now) and mos_fs 125 C 3.6 V
for transparency (294 of 360 mV); hs33_tcff21 mos_fs -40 C 3.6 V for
transparency (236 of 360 mV). The states with D changed after the edge
leave the slave's foot k at VDD - Vt without a holder (printed as NOTE, as
for hs33_dff17).

Checks that were broken on purpose once and seen to FAIL: the reset bench
with the slave NAND's RESET_B input tied high (Q stayed 3.35 V under
reset; the first version of the bench, reset asserted with Q already 0,
had passed it: it now writes Q=1 first); the Verilog recovery case with
the release 2 ns before the edge (no violation: the check is not always
on); the guards of `checks/mutate_newflops.tcl` (docs/guards.md).

Monte Carlo: the kit's `mos_<corner>_mismatch` sections (agauss drawn
again at each `reset`), 200 samples per corner in four decks of 50 with
their own seeds, each sample a 16-edge random pattern at 100 MHz with D
through the extracted hs33_inv_1; Q within 2 mV of its rail at every
sample (script under build/, not committed; the committed Monte Carlo
bench is another helper's bench/flops/grid.tcl).
