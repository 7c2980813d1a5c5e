# Characterization run time and make allcorners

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
