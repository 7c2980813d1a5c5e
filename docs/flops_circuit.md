# Flip-flop circuits: hs33_dff17 and hs33_tgff24

Hand-written CDL: `cdl/hs33_dff17.cdl`, `cdl/hs33_tgff24.cdl`. Benches:
`bench/flops/flops.tcl` (decks and checks), `bench/flops/run.tcl CELL NETFILE`
(tt/ss), `bench/flops/grid.tcl CELL NETFILE` (45 PVT points, two D drivers,
Monte Carlo; `make flopgrid CELL=hs33_dff17`). Tests:
`tclsh tests/test_flops_circuit.tcl`, `tclsh tests/test_flopgrid.tcl`
(CI subset), `sh tests/test_synth_flops.sh`. Clocked gates:
`tclsh checks/clkgates.tcl FILE.cdl`.

## hs33_dff17 (17 T, single-phase CLK, no clock inverter)

Sources: 000_b0e21e42d7014050.txt Sec. II (LRFF: virtual nodes e, f kept
high through x2/x3, bridging transistor px joining e and f while CLK is low,
data passed to the slave through pass transistors while CLK is high) and
Sec. III (17T: slave bistable PM2/PM3/NM2/NM3, PM6 clocked, "no floating
node"); 001_3a07dd30a96ee886.txt Sec. II (LRFF: a clocked transistor with
the master node at its source instead of a clocked series stack). The papers
give no schematic; this circuit was derived here and is proven only by the
benches below.

How it works:
- Master (transparent while CLK = 0): the pMOS pass PM6 writes D onto x2;
  x3 = !x2 (PM1/NM1). The keeper of x2 high, PM0, is gated by e, and e is
  high whenever CLK = 0 (below), so PM0 is off while the master is written:
  the weak 0 a pMOS pass gives (about |Vtp| above ground) only has to pull
  x2 below the x3 inverter's threshold, after which NM0 takes x2 to 0. The
  keeper of x2 low, NM0 (gate x3), is the only device the pass writes a 1
  against; it is narrow and 0.9 um long so that D through hs33_inv_1 wins at
  every corner.
- Slave write (CLK = 1): the pass NM4 joins QB to x3 (QB = !D, a static
  inverter output drives it), the pass NE joins e to QB. Writing QB low: e
  loses its pull-up (PM4 off because x2 = 1, PX off) and follows QB down
  through NE, so PM2 has no supply: no contention. Writing QB high: x3
  drives QB through NM4 to VDD - Vt, PM4 (x2 = 0) pulls e up and e helps QB
  through NE; QS falls through NM3 while its pull-up PM3 has no supply (f:
  PM5 off because x3 = 1, PX off, PM8 off because QS was 1).
- Hold (CLK = 1): QB = x3; e = QB (NE), so e = 0 exactly when x2 = 1 and
  PM0 then holds x2 high; D cannot reach x2 (PM6 off).
- Hold (CLK = 0): NM4 and NE are off, so the slave cannot see the master
  while D changes (transparency at CLK = 0 is exact); PX joins e and f and
  one of PM4 (x2 = 0) or PM5 (x3 = 0) pulls both up. PM8 keeps f high while
  QS = 0 with CLK = 1.
- Output: Q = !QB through PO/NO, so the bistable never carries the load and
  Q is an inverter output (next gate as OpenSTA predicts; its fall starts
  slowly because QB stalls, below).

| dev | type | D G S | W / L (um) | why |
|---|---|---|---|---|
| PM6 | p | x2 CLK D | 0.945 / 0.45 | master pass; full width: writes x2 through the upstream driver |
| PM1 | p | x3 x2 VDD | 0.945 / 0.45 | x3 = !x2; wide pull-up puts the x3 threshold above the weak 0 PM6 leaves on x2, and drives QB high through NM4 |
| NM1 | n | x3 x2 VSS | 0.30 / 0.45 | see PM1; narrow (threshold up) |
| PM0 | p | x2 e VDD | 0.30 / 0.90 | x2 high keeper while CLK = 1 (e = QB = 0); off while CLK = 0 (e = VDD), so never fights PM6; L 0.9 only because it shares a poly slot with NM0 |
| NM0 | n | x2 x3 VSS | 0.30 / 0.90 | x2 low keeper; PM6 writes 1 against it (0.3/0.45 failed, below) |
| NM4 | n | QB CLK x3 | 0.625 / 0.45 | slave pass: QB = x3 while CLK = 1 |
| NE | n | e CLK QB | 0.30 / 0.45 | e = QB while CLK = 1 (cuts QB's supply when QB is written low; keeps PM0 on when x2 = 1) |
| PM2 | p | QB QS e | 0.30 / 0.45 | slave bistable, QB side, on e |
| NM2 | n | QB QS VSS | 0.30 / 0.60 | slave bistable; narrow and 0.6 long so that NM4 writes QB high against it (and QB leaves its slow start sooner: a clean Q, below) |
| PM3 | p | QS QB f | 0.30 / 0.45 | slave bistable, QS side, on f |
| NM3 | n | QS QB VSS | 0.625 / 0.45 | slave bistable; wide: QS falls fast once QB rises |
| PM4 | p | e x2 VDD | 0.30 / 0.45 | e pull-up, off while QB is written low (x2 = 1) |
| PM5 | p | f x3 VDD | 0.30 / 0.45 | f pull-up, off while QS is written low (x3 = 1) |
| PX | p | e CLK f | 0.30 / 0.45 | bridge (LRFF px): e = f while CLK = 0 |
| PM8 | p | f QS VDD | 0.30 / 0.60 | holder: f high while QS = 0 and CLK = 1 (else f floats); L 0.6 only because it shares NM2's poly slot (g7) |
| PO | p | Q QB VDD | 0.945 / 0.45 | output inverter |
| NO | n | Q QB VSS | 0.40 / 0.45 | output inverter; narrower than PO's 0.945 so that its threshold is high and Q waits for QB's fast part (a clean Q, below) |

Narrow devices (0.3 um, the hv models' smallest W) make the keepers and the
bistable weak instead of long gates: the old design needed L up to 2.7 um and
40 sites; this one is 23 sites (11.04 x 3.78 um = 41.7 um2, hs33_tgff24 24
sites, 43.6 um2; NM2/PM8 at L 0.6 for a clean Q still fit in 23). Every static node is driven in all 8 states CLK x D x Q
(the floating-node bench below).

The D pin is the source of the pass PM6, not a gate (no 17-transistor
circuit with D on a gate was found, below). With CLK high D sees only PM6's
junction; with CLK low it sees x2 (the gates of PM1, NM1, PM4 and the drains
of PM0, NM0) plus, while x2 rises, the current NM0 sinks until x3 falls. The
Liberty models the pin as it is (tcl/charseqlib.tcl): the charge D's driver
delivers per edge divided by VDD, NM0's crowbar charge included, measured
with CLK low in both stored states at every table slew. `rise_capacitance`
is the value at the middle of the slew axis (0.3 ns), mean of the two states
(17.0 fF at tt, fall 6.2 fF); `rise_capacitance_range (15.8 fF, 32.9 fF)`
holds every state and slew, the top at a 2.5 ns edge, where the fight with
NM0 lasts longest. OpenSTA reads the range and loads D's driver with its
maximum in max (setup) analysis, so timing upstream of D is pessimistic,
never optimistic; tests/test_seq.tcl re-simulates the pin and fails if the
value or a measured state leaves the range. The benches
prove the function with D from hs33_inv_1 (the weakest driver a placer may
put there) at every PVT point and under mismatch.

### What was tried (CDL unless stated, function at 50 MHz with D toggling)

| circuit | result |
|---|---|
| old hs33_dff17 (PM6 pass, PM0 gated by x3, ratioed long keepers, slave through NM4/NM5 stacks on a clocked foot) | issue 9: fails at mos_ss/mos_fs -40 C 3.0 V; 40 sites; shelf on Q |
| slave through a clocked pass from x3, output inverter, PM0 still gated by x3, all keepers 0.3 wide, L 0.45 | x2 never below 1.2-1.5 V: write 0 lost at every corner (PM0 on while the pass pulls down) |
| same, PM6/PM1 two fingers, PM0 0.3/2.0, NM0 0.3/0.9 | all 45 points x 2 drivers pass (function, transparency); but PM0 0.3/1.0 fails at ss/fs -40 C 3.0 V, single-finger PM6/PM1 need NM1 L 1.35 and PM0 L 1.5: about 26-28 sites |
| PM0 gated by e (this circuit), NM0 0.3/0.45 | ideal D: pass at all hard corners; D from hs33_inv_1: write 1 lost at ss/fs/sf -40 C 3.0 V, fs 125 C 3.0 V, sf 125 C 3.6 V (x2 stuck at 0.4-1.0 V) |
| PM0 gated by e, NM0 0.3/0.9 (shipped) | all 45 points, both drivers, function, transparency, floating nodes: pass (CDL and extracted layout) |
| NM0 0.3/1.35 | also passes; 0.9 kept (smaller) |

D on a gate: a static master transparent while CLK = 0 needs a pull-down
that is on while CLK = 0 and off while CLK = 1 for the held value. Without a
local clock inverter that enable must come from a clocked gate (a NAND of
CLK and x3: 4 T plus the gated stack and a keeper, 9 T for the master, 19-21
T with the slave above), or from a clocked stack whose middle node floats in
some of the 8 states (CLK = 1, D = 1), which the floating-node bench
forbids. TSPC-like masters (the papers' 18TSPC) keep dynamic nodes. No
17-transistor arrangement with D on a gate passed these constraints on
paper; the pass-transistor master the paper describes (PM6) stays, and the
Liberty models the pin as it is.

## Evidence (extracted layout, build/ext/hs33_dff17.spice)

`make flopgrid CELL=hs33_dff17` (bench/flops/grid.tcl): at each of the 45
points and for D from an ideal source and from hs33_inv_1: 48 random bits at
50 MHz with D also toggling to random values twice while CLK is high (after
the hold window) and once while CLK is low (before the setup window), Q
sampled before every edge; transparency (flops::deck_transp: D toggling six
times with CLK held high, then low, Q within 10 % VDD); floating nodes
(flops::deck_float, all 8 states CLK x D x Q, +-1 uA into every node, every
node within 10 % VDD of a rail). Result: 90 of 90 point/driver runs pass, no
ngspice retry needed. Clock-to-Q (CLK pin 50 % to Q 50 %, worst over the
sequence, 10 fF) ranges from 0.29/0.31 ns (ff 3.6 V -40 C) to 0.61/0.96 ns
(ss 3.0 V 125 C, the slowest point); before NO went to 0.4 um and NM2/PM8
to L 0.6 (a clean Q, below) 0.31/0.28 to 0.64/0.99 ns: Q's fall into a
load on Q itself is now slower at the fast points and faster at the slow
ones. Table: docs/flops_grid_hs33_dff17.md.
The same grid on the CDL (before layout) passed too.

Monte Carlo (function and transparency, 200 samples of the mismatch
section, each sample its own `.option seed`: the kit's agauss draws are
made once per parse, so `reset` would repeat the same sample; the spread of
clock-to-Q shows the samples differ):

| point, D driver | failures | clock-to-Q rise, mean / sd / range (ns) | fall |
|---|---|---|---|
| tt 3.3 V 25 C, ideal | 0 of 200 | 0.402 / 0.0042 / 0.391-0.415 | 0.498 / 0.0092 / 0.470-0.521 |
| tt 3.3 V 25 C, hs33_inv_1 | 0 of 200 | 0.400 / 0.0041 / 0.388-0.414 | 0.498 / 0.0095 / 0.470-0.523 |
| ss 3.0 V 125 C, ideal | 0 of 200 | 0.609 / 0.0069 / 0.589-0.632 | 0.957 / 0.0233 / 0.897-1.027 |
| ss 3.0 V 125 C, hs33_inv_1 | 0 of 200 | 0.605 / 0.0067 / 0.585-0.628 | 0.957 / 0.0233 / 0.898-1.028 |
| fs 3.0 V -40 C (where the old circuit failed), hs33_inv_1 | 1 of 200 (seed 154) | 0.374 / 0.0039 / 0.363-0.391 (the 199 that pass) | 0.446 / 0.0098 / 0.420-0.472 |

The fs 3.0 V -40 C row is an extra run (`tclsh bench/flops/grid.tcl
hs33_dff17 build/ext/hs33_dff17.spice -points fs_3p00V_m40C -drivers inv1
-mc 200 -mcpoints fs_3p00V_m40C`), not part of `make flopgrid`. Sample 154
loses a write of 1 in the master: with CLK low, D from hs33_inv_1 reaches
only 2.47 V and x2 stays at 1.19 V (x3 2.77 V), the pass PM6 and the
inverter's pMOS against the keeper NM0 (0.3/0.9), so Q keeps 0 at 15 of 48
edges. The same sample fails the same way on the cell before NO/NM2/PM8
changed (e43fe5b; the master's devices and the order of the extracted
devices, hence the mismatch draws, are the same) and passes with an ideal
D: a margin of the master's write against NM0 at fs -40 C 3.0 V, not of the
output stage. The 0 of 200 this table showed before was measured with an
earlier version of the grid bench (743d836); with today's bench the
unchanged cell fails sample 154 too. Issue 9 was the output edge; this is
a separate, open margin of the master. Tried (2026-12-17) on an edited
copy of the extraction: NM0 and PM0 (one poly slot) at L 1.35 pass that
Monte Carlo (0 of 200 at fs 3.0 V -40 C with hs33_inv_1, seed 154
included), all 90 grid point/driver runs and the Q shape (worst 2.945, sf
3.6 V 125 C). Drawn, the cell grows to 24 sites and the kit's DRC fails:
alone TGO.f (the 0.3 um pMOS slice under the 1.35 um gate leaves a
ThickGateOx strip 0.84 um wide; PM0 at 0.32 um clears it) and, abutted
with mirrored rows, TGO.e (232 gaps 0.15 um high along the row edge over
that gate). Not shipped: the generator's narrow-slice drawing needs a fix
for long gates first (issue 9 stays open for it).

CI subset (tests/test_flopgrid.tcl): the 8 points sf/fs x 3.0/3.6 V x
-40/125 C, both drivers (24 bits), floating nodes with the ideal driver, 4
mismatch samples at tt and at the slowest of those points. On the old
circuit (cdl at e5285f7) it failed: function at fs 3.0 V -40 C with
hs33_inv_1, the stack node k floating at fs 125 C and 3.6 V -40 C,
transparency 449 mV at fs 3.6 V -40 C (the float bench now names k a
stack node and accepts its level; function and transparency still fail
there).

Timing and power (docs/flops.md, flops_report on the extracted layouts, tt):
setup 0.34 ns (D rise) / 0.79 ns (D fall) against tgff24's 0.07 / 0.03 ns:
the weak 0 of the pMOS pass is the price of a single clock phase and the
17-transistor count (the old dff17: 1.93 ns); hold -0.18 / -0.03 ns;
clock-to-Q 0.40 / 0.49 ns (tgff24 0.61 / 0.63); power at 100 MHz and 50 %
data activity 25.0 uW (tgff24 56.3 uW), 4.5 uW with no data activity (37.1);
PDP clock-to-Q 11.1 fJ (34.9). (Before the clean-Q sizes, below: setup
0.34 / 0.81 ns, clock-to-Q 0.42 / 0.47 ns, 26.4 uW.)

Q into the next gate: tests/test_cleanq.tcl (a step of tests/run.tcl)
checks it for every flip-flop of the Liberty (dff17, tgff24, lrff19,
tcff21, dfrbp_1 with RESET_B high) at tt, ss 3.0 V 125 C and ff 3.6 V
-40 C: Q loads the extracted hs33_inv_1, which drives 10 fF; CLK a ramp of
0.15 ns (20-80 %); OpenSTA on the same path and Liberty; CLK->Q and the
next inverter within 10 %, and the Q edge's 10-90 % time over its 30-70 %
time at most 3.0 (a ramp gives 2.0, an RC exponential 2.59). For
hs33_dff17 it also checks the shape alone (one deck a point) at the other
42 points of the flop grid (bench/flops/grid.tcl, `grid::points all`).
hs33_dff17 at tt, as the test prints it:

| | clock-to-Q SPICE / STA | next inverter SPICE / STA | shape |
|---|---|---|---|
| Q rise | 0.3332 / 0.3399 ns (+2.0 %) | 0.1045 / 0.1046 ns (+0.1 %) | 2.354 |
| Q fall | 0.4430 / 0.4536 ns (+2.4 %) | 0.1641 / 0.1729 ns (+5.4 %) | 2.751 |

The dff17 fall is not a tail but a slow start: QB (the output inverter's
input) is written high through NM4, an nMOS passing a 1, against the
slave's NM2, and crawls up before the bistable completes it; the output
inverter starts to pull Q down while QB creeps. With NO 0.625 um wide and
NM2 L 0.45 (before commit 7c9a233) QB took 0.27 ns from 30 to 50 % of
VDD at tt, Q 0.20 ns from 2 to 20 % of its fall and 0.19 ns from 20 to
90 %, shape 2.969 at tt, and over the 45 grid points the fall's shape
reached 2.64-3.145: above 3.0 at 14 points, all at 125 C but sf 3.3 and
3.6 V at 25 C (worst sf 3.6 V 125 C 3.145, sf 3.3 V 125 C 3.136, ff 3.0 V
125 C 3.125; the test then checked only four points and carried sf 3.0 V
125 C, 3.002, as a known limit). Two changes close it: NM2 at L 0.6 (PM8, on the same poly
slot, with it) lets NM4 win sooner (QB 30 to 50 % in 0.22 ns at tt), and NO
at 0.4 um raises the output inverter's threshold, so Q waits for the fast
part of QB's rise (Q 2 to 20 % 0.19 ns, 20 to 90 % 0.21 ns). Now, over the
45 points, Q fall 2.56-2.94 (worst sf 3.6 V 125 C 2.943, sf 3.3 V 125 C
2.933, ff 3.0 V 125 C 2.883) and Q rise 2.26-2.48: no point above 3.0 and
no known limit left. CLK->Q into hs33_inv_1 + 10 fF at tt: rise 0.358 ->
0.333 ns, fall 0.442 -> 0.443 ns. The width stays 23 sites. The other
flops at the three corners 2.30-2.56 (tcff21 rise 2.87-2.97; its fall, a
plateau, is its own known limit), a clean inverter from a ramp into the
same load 2.22-2.53 over the 45 points. At the three corners every flop
but tcff21's fall passes (next inverter -5.5 to +5.8 %, CLK->Q +0.9 to
+2.6 %).

The price of the narrower NO: Q's fall into a load on Q itself is weaker.
Liberty, CLK slew 0.15 ns, tt: cell_fall at 10 fF 0.516 -> 0.537 ns, at
40 fF 0.761 -> 0.856 ns, at 150 fF (max_capacitance) 1.395 -> 1.755 ns;
fall_transition at 150 fF 1.109 -> 1.618 ns; ss 125 C: 1.009 -> 0.982 ns at
10 fF (faster: there the slow QB start dominated), 2.344 -> 2.796 ns at
150 fF; ff -40 C: 0.327 -> 0.352 ns at 10 fF. Q rise is 0.007-0.058 ns faster
at every corner, CLK slew and load. A flop whose Q drives a long net should be
buffered (hs33_buf_*) or left to the resizer, which sees the tables.
Setup at the largest CLK slew (2.5 ns) and ff -40 C grew from 1.49-3.03 to
1.99-3.57 ns (D rise, the table's last column): with so slow a clock Q
rises almost when CLK crosses 50 % (cell_rise at 2.5 ns CLK slew and
10 fF: 0.047 ns before, 0.003 ns now), and the criterion, clock-to-Q at most 1.1 times
nominal, leaves 0.3 ps of push-out instead of 4.7 ps; for the same D
arrival the new cell's Q rises as early or earlier (a bench of that entry,
D an ideal 2.5 ns ramp, 10 fF: D 2.8 ns before the edge gives clock-to-Q
0.249 ns against 0.279 ns). The other setup and hold entries moved by
at most 0.056 ns (hold, D fall, 2.5 ns D slew: 0.056 ns more negative).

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
dff17: 4 direct (PM6, NM4, NE, PX), no local clock net.

## Benches of tests/test_flops_circuit.tcl (tt 3.3 V 25 C, ss 3.0 V 125 C)

D and CLK come through hs33-size inverters, Q carries 10 fF. Margin 10 % VDD.
- function: 72 random bits at 100 MHz and 64 at 20 MHz, D changes at the
  falling edge; Q sampled 5 % of a period before each rising edge.
- float: state written by an edge (then CLK left high, or taken low), a
  +1 uA or -1 uA source into one node at a time, every node within 10 % VDD
  of a rail, and every node read again after the last injection within
  10 % VDD of where it was before the first (no injection flipped a
  state). All 8 states decide (here, in the grid and in
  tests/test_newflops.tcl). One exception, named in the output: a series-
  stack node (flops::stack_nodes: an internal net that is the gate of no
  MOS and joins only drains/sources of two or more MOS of one type) may sit
  between the rails; it still must not move. See "The stack node k" below.
- transparency: CLK held high, then low, for 50 ns each while D toggles six
  times, with Q = 0 and Q = 1.
- timing (tt): clock-to-Q CLK 50 % -> Q 50 % with 4 ns setup; setup = smallest
  D-to-CLK time (0.1 ns steps) with clock-to-Q within 110 % of that value.

## Faults (damaged copies in build/flops/faults, hs33_dff17, tt)

| fault | how |
|---|---|
| swap_d_clk | nets D and CLK exchanged on every device |
| cut_crosscpl | gate of NM3 moved from QB to a new net |
| cut_e_slave | source of PM2 moved from e to a new net (QB loses its pull-up) |
| cut_e_pullup | drain of PM4 moved from e to a new net |

In the layout (checks/mutate_flops.tcl): D/CLK labels swapped; PM4's
contact on e (column C10) removed; QS's Metal1 wire to the NM2/PM8 gates
(and through Metal3 to PM2's) cut over column C8.

# The flops of issue 12: hs33_lrff19, hs33_tcff21, hs33_dfrbp_1

CDL: `cdl/hs33_lrff19.cdl`, `cdl/hs33_tcff21.cdl`, `cdl/hs33_dfrbp_1.cdl`.
Generators: `tcl/cells/lrff19.tcl`, `tcff21.tcl`, `dfrbp.tcl`, all routed by
the trunk router `tcl/cells/trunk.tcl` (one Metal3 trunk per net, Metal2
stubs at gate and column centres, a search that keeps the stubs sharing an
x apart). Test: `tclsh tests/test_newflops.tcl` (count, clocked gates,
function, float, transparency at tt and ss on the extraction; reset benches
and the Verilog model's removal check for dfrbp). Guards:
`checks/mutate_newflops.tcl`. Reset benches: `bench/flops/reset.tcl`.
The papers give no schematic for any of these; each circuit below was
derived here from their words and proven only by simulation.

| cell | T | sites | um2 | clocked gates (CDL) | transparency worst (45 PVT, extraction) |
|---|---|---|---|---|---|
| hs33_tgff24 | 24 | 24 | 43.5 | 2 + 10 local | (reference) |
| hs33_dff17 | 17 | 23 | 41.7 | 3 | - |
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

At the 45 grid points (docs/flops_grid_all.md, `make allcorners`, on the
current extraction) every point passes with D from hs33_inv_1, the driver
issue 12 names; with D from an ideal step, transparency fails at 8 points
(mos_fs at 3.0-3.6 V, 25 and 125 C, and ss/ff 3.6 V 125 C): Q dips 308-440
mV with CLK low and Q = 0 (QB and QS share charge through the stack node k
while NM4 and NM5 are both on as x2 and x3 cross). Known limits in
tcl/limits.tcl, named in the datasheet; the cure is longer NM4/NM5, a layout
change of columns 5 and 12. (docs/flops_grid_hs33_lrff19.md, an earlier
extraction, saw it at fs 3.6 V 125 C only.)

## hs33_tcff21 (21 T)

**A weak output, a smaller load axis** (docs/char.md): Q is the slave's
bistable node; at ss_3p00V_125C into 150 fF a 6 ns CLK-high pulse did not
finish writing it and the slave flipped back while CLK was low (found by
tests/test_seq.tcl's re-simulation, 2026-12-16), so with the drive-1 load
axis the cell was left out of the Liberty. It is in the Liberty now with its
load axis scaled by 0.2 (registry `-load_scale_pct 20`: 30 fF, Q's
max_capacitance 0.030 pF) and its pulse widths measured at 30 fF
(`-q_storage`): min_pulse_width_high 1.83 ns at ss_3p00V_125C, under the
benches' 2 ns preset phase. The grid below (D into an inverter's load)
passes; an output stage would take it past 21 transistors.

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

Q into the next gate (tests/test_cleanq.tcl): Q is the bistable's own node,
so its fall stalls inside 30-70 % of the swing while the bistable flips
(10-90 % over 30-70 % time 1.57-1.73; a ramp gives 2.0). The Liberty's ramp
then underestimates the next gate: hs33_inv_1 into 10 fF takes 0.337 ns in
SPICE against OpenSTA's 0.285 ns at tt (-15.6 %; ss -16.9 %, ff -15.8 %),
beyond the 10 % the test allows. Q rise is clean (next gate within 3 %). A
known limit (tcl/limits.tcl, issue 12): the platform makes the cell dont_use,
so synthesis and the resizer never pick it; the shift-register block places
it by hand (its Q reaches Q3Y through the mux2_2 with 0.688 ns of slack at
ss). An output inverter would cure it at 23 transistors, beyond the paper's 21.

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
removal 0.35 / 0.55 ns (from CLK's source, which the bench's inverter
delays by 0.042 / 0.059 ns at the pin). The Verilog model's limits come from
the Liberty's recovery/removal tables (README, "Verilog models"): at tt
removal 0.533 ns and no recovery check (negative). `tests/test_newflops.tcl`
takes the release from the CLK pin and checks the sweep's boundaries (50 ps
steps, the side that passes the model least) against the limits the writer
takes from the tt and the ss Liberty: tt -0.258 / 0.308 ns (limits: none,
0.533), ss -0.441 / 0.491 ns (none, 0.687); a tt Liberty copy with the
removal table halved fails it (0.308 against 0.266). A 5 ps sweep put the
boundaries at -0.288 / 0.293 (tt) and -0.441 / 0.446 ns (ss): the unsafe
window is 5 ps wide there.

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
| transparency, 45 PVT, worst (limit 10 % VDD) | 294 mV, fs 125 C 3.6 V (D from hs33_inv_1; an ideal D: 370 mV, FAIL, below) | 236 mV, fs -40 C 3.6 V | 1 mV (8 extreme PVT points) |
| float, 8 states, tt ss (test) | pass (stack node k named) | pass (stack node k named) | pass |
| clock-to-Q rise / fall, tt (bench/flops timing) | 0.45 / 0.84 ns | 0.89 / 0.45 ns | 0.63 / 0.68 ns |
| setup D rise / fall, tt (10 % push-out, 0.1 ns steps) | 1.7 / 1.7 ns | 1.4 / 1.4 ns | 0.2 / 0.1 ns |
| Liberty (charlib, tt, build/try): setup / hold at the fastest slews | 0.43 / -0.31 ns | 0.69 / -0.09 ns | not characterized |
| Monte Carlo, 200 mismatch samples, function | 0 fails at tt and at ss -40 C 3.0 V | 0 fails at tt and at ss -40 C 3.0 V | - |

### The PVT grid and Monte Carlo with the committed bench (2026-12-16)

bench/flops/grid.tcl on the extraction (hs33_dfrbp_1: RESET_B tied high),
45 points x D ideal and from hs33_inv_1 (function 48 bits at 50 MHz with D
toggling in both clock phases, transparency, floating nodes in all 8
states), then 200 mismatch samples (function, transparency) at tt and at
the worst point with D from hs33_inv_1 (the ideal-driver Monte Carlo of
`make flopgrid` did not fit the session). Tables: docs/flops_grid_hs33_lrff19.md,
docs/flops_grid_hs33_tcff21.md, docs/flops_grid_hs33_dfrbp_1.md.

| | lrff19 | tcff21 | dfrbp_1 |
|---|---|---|---|
| 45 points x 2 drivers | 89 of 90: transparency 370 mV (limit 360) at fs 3.6 V 125 C, ideal D | 90 of 90 | 90 of 90 (one point's decks stopped from outside, rerun: pass) |
| worst clock-to-Q r / f | 0.717 / 1.339 ns (ss 3.0 V 125 C) | 1.470 / 0.775 ns (ss 3.0 V 125 C) | 0.979 / 1.063 ns (ss 3.0 V 125 C) |
| Monte Carlo tt, inv1 | 0 of 200 | 0 of 200 | 0 of 200 |
| Monte Carlo worst, inv1 | 0 of 200 (fs 3.6 V 125 C) | 0 of 200 (ss 3.0 V 125 C) | 0 of 200 (ss 3.0 V 125 C) |

hs33_lrff19's failing point is not fixed (docs/flops_grid_hs33_lrff19.md:
x2 and x3 crossing with the foot NM6 off let QB share charge with QS
through k; longer NM4/NM5 would cure it, a layout change of two gate
columns).

Worst PVT point: hs33_lrff19 mos_ss -40 C 3.0 V for the function (the
point that set NM1/PM4 to L = 2.25 um; passes now) and mos_fs 125 C 3.6 V
for transparency (294 of 360 mV); hs33_tcff21 mos_fs -40 C 3.6 V for
transparency (236 of 360 mV). The states with D changed after the edge
leave the slave's foot k at VDD - Vt without a holder (a stack node on no
gate, named by the float check: see below).

Checks that were broken on purpose once and seen to FAIL: the reset bench
with the slave NAND's RESET_B input tied high (Q stayed 3.35 V under
reset; the first version of the bench, reset asserted with Q already 0,
had passed it: it now writes Q=1 first); the Verilog model without its
Icarus checks (`checks/mutate_vtiming.tcl`: no $removal report); the guards
of `checks/mutate_newflops.tcl` (docs/guards.md).

Monte Carlo: the kit's `mos_<corner>_mismatch` sections (agauss drawn
again at each `reset`), 200 samples per corner in four decks of 50 with
their own seeds, each sample a 16-edge random pattern at 100 MHz with D
through the extracted hs33_inv_1; Q within 2 mV of its rail at every
sample (script under build/, not committed; the committed Monte Carlo
bench is another helper's bench/flops/grid.tcl).

## The stack node k of hs33_lrff19 and hs33_tcff21 (harmless, named by the float bench)

With CLK low and D changed after the capturing edge (CLK=0, D != Q), the
slave's stack node k above the shared clocked nMOS NM6 (lrff19
a_1262_54#, tcff21 a_1412_54# in the extraction) sits near VDD - Vtn:
NM6 is off, and of NM4 (gate x2) and NM5 (gate x3) the one whose gate the
new D turned on joins k to the bistable node that is high (QB or QS/Q), so
k is pulled up through an nMOS to a threshold below that node (tt CDL:
2.44 V of 3.3, ss 2.16 of 3.0) and nothing pulls it higher. A +1 uA
injection then lifts it above VDD (6.2 V in the bench: only junction
leakage opposes it; no device of the cell can source that current), -1 uA
is answered by the on nMOS. It is no defect:
- k is the gate of no transistor (flops::stack_nodes checks it on the
  netlist: k joins only the source/drain of NM4, NM5, NM6, all nMOS), so
  its level can turn nothing on: no crowbar current, no state change (the
  leakage worry of 000_b0e21e42d7014050.txt Sec. III is about floating
  nodes that drive gates);
- the real leakage into k (NM6 off, the n+ junction to the substrate)
  pulls it down, which the on nMOS answers: k is held, not floating, in
  the direction that matters;
- at the next rising edge NM6 discharges k first; its charge (about 1 fF
  at 2.4 V) goes to VSS, not into a storage node; the function benches
  (100 MHz, 20 MHz, 45 PVT, 200 Monte Carlo samples) see no effect.
A holder would cost a transistor beyond 19 / 21. So the float check
(flops::check_float) names such a node "stack" and does not fail on its
level, but fails when any node, k included, ends the run more than 10 %
VDD from where it started (an injection flipped the state), and fails on
every storage node as before. Seen failing: the CDL of hs33_lrff19 with
NM2 removed (QB's pull-down) fails `tt CLK=0 D=0 Q=1: QB=L!934mV` while k is
accepted; every flop guard of docs/guards.md (virtual-VDD contact removed,
cross-coupling cut) still fails the float check on the damaged copies.
The virtual supplies e and f of lrff19/tcff21 also meet the stack-node
definition (pMOS only, on no gate); they never leave the rails in the
shipped cells, and when one floats the node it feeds (QB, QS or Q) fails
on its own (the guards above).
