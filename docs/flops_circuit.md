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
  Q is an inverter output (no shelf, next gate as OpenSTA predicts, below).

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
| NM2 | n | QB QS VSS | 0.30 / 0.45 | slave bistable; narrow so that NM4 writes QB high against it |
| PM3 | p | QS QB f | 0.30 / 0.45 | slave bistable, QS side, on f |
| NM3 | n | QS QB VSS | 0.625 / 0.45 | slave bistable; wide: QS falls fast once QB rises |
| PM4 | p | e x2 VDD | 0.30 / 0.45 | e pull-up, off while QB is written low (x2 = 1) |
| PM5 | p | f x3 VDD | 0.30 / 0.45 | f pull-up, off while QS is written low (x3 = 1) |
| PX | p | e CLK f | 0.30 / 0.45 | bridge (LRFF px): e = f while CLK = 0 |
| PM8 | p | f QS VDD | 0.30 / 0.45 | holder: f high while QS = 0 and CLK = 1 (else f floats) |
| PO | p | Q QB VDD | 0.945 / 0.45 | output inverter |
| NO | n | Q QB VSS | 0.625 / 0.45 | output inverter |

Narrow devices (0.3 um, the hv models' smallest W) make the keepers and the
bistable weak instead of long gates: the old design needed L up to 2.7 um and
40 sites; this one is 23 sites (11.04 x 3.78 um = 41.7 um2, hs33_tgff24 24
sites, 43.6 um2). Every static node is driven in all 8 states CLK x D x Q
(the floating-node bench below).

The D pin is the source of the pass PM6, not a gate (no 17-transistor
circuit with D on a gate was found, below). With CLK high D sees only PM6's
junction; with CLK low it sees x2 (the gates of PM1, NM1, PM4 and the drains
of PM0, NM0) plus, while x2 rises, the current NM0 sinks until x3 falls. The
Liberty's D capacitance is what the characterizer (tcl/charseq.tcl) measures
with CLK low: the charge D's driver delivers per edge divided by VDD, NM0's
crowbar charge included (rise 15.8 fF, fall 6.2 fF, mean 11.0 fF at tt, from
the extracted layout): the pin as a driving gate sees it in the worse clock
phase, so timing upstream of D is pessimistic, never optimistic. The benches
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
sequence, 10 fF) ranges from 0.29/0.26 ns (ff 3.6 V -40 C) to 0.64/0.99 ns
(ss 3.0 V 125 C, the slowest point). Table: docs/flops_grid_hs33_dff17.md.
The same grid on the CDL (before layout) passed too.

Monte Carlo (function and transparency, 200 samples of the mismatch
section, each sample its own `.option seed`: the kit's agauss draws are
made once per parse, so `reset` would repeat the same sample; the spread of
clock-to-Q shows the samples differ):

| point, D driver | failures | clock-to-Q rise, mean / sd / range (ns) | fall |
|---|---|---|---|
| tt 3.3 V 25 C, ideal | 0 of 200 | 0.422 / 0.0040 / 0.410-0.432 | 0.471 / 0.0116 / 0.437-0.507 |
| tt 3.3 V 25 C, hs33_inv_1 | 0 of 200 | 0.419 / 0.0042 / 0.408-0.431 | 0.473 / 0.0115 / 0.443-0.502 |
| ss 3.0 V 125 C, ideal | 0 of 200 | 0.636 / 0.0064 / 0.618-0.651 | 0.985 / 0.0327 / 0.887-1.082 |
| ss 3.0 V 125 C, hs33_inv_1 | 0 of 200 | 0.631 / 0.0069 / 0.613-0.650 | 0.989 / 0.0333 / 0.903-1.078 |
| fs 3.0 V -40 C (where the old circuit failed), hs33_inv_1 | 0 of 200 | 0.390 / 0.0037 / 0.381-0.401 | 0.426 / 0.0106 / 0.396-0.452 |

CI subset (tests/test_flopgrid.tcl): the 8 points sf/fs x 3.0/3.6 V x
-40/125 C, both drivers (24 bits), floating nodes with the ideal driver, 4
mismatch samples at tt and at the slowest of those points. On the old
circuit (cdl at e5285f7) it fails: function at fs 3.0 V -40 C with
hs33_inv_1, the stack node k floating at fs 125 C and 3.6 V -40 C,
transparency 449 mV at fs 3.6 V -40 C.

Timing and power (docs/flops.md, flops_report on the extracted layouts, tt):
setup 0.34 ns (D rise) / 0.81 ns (D fall) against tgff24's 0.07 / 0.03 ns:
the weak 0 of the pMOS pass is the price of a single clock phase and the
17-transistor count (the old dff17: 1.93 ns); hold -0.17 / -0.03 ns;
clock-to-Q 0.42 / 0.47 ns (tgff24 0.61 / 0.63); power at 100 MHz and 50 %
data activity 26.4 uW (tgff24 56.3 uW), 4.4 uW with no data activity (37.1);
PDP clock-to-Q 11.7 fJ (34.9).

Q into the next gate (tt, Q loading the extracted hs33_inv_1, which drives
10 fF; CLK 20-80 % 0.052 ns): SPICE vs OpenSTA on the new Liberty

| | clock-to-Q SPICE / STA | next inverter SPICE / STA |
|---|---|---|
| Q rise | 0.340 / 0.344 ns | 0.1044 / 0.1045 ns (+0.1 %) |
| Q fall | 0.407 / 0.405 ns | 0.1556 / 0.1671 ns (+7.4 %) |

Q edges (10-90 % over 30-70 % time, 10 fF; a straight ramp gives 2.0-2.5, a
shelf much more): dff17 rise 2.37-2.45, fall 2.61-2.70 at tt, ss 125 C,
fs/sf -40 C 3.0 V, ff -40 C 3.6 V; tgff24 2.31-2.43.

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
  of a rail. The four states with Q = D decide PASS there; the grid above
  holds all 8 to the same bound.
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
