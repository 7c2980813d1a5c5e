# hs33_nor3_1

Function: Y = !(A|B|C). Thick-oxide sg13_hv_nmos/sg13_hv_pmos, L 0.45 um, VDD 3.3 V. Views: `lef/hs33_nor3_1.lef`, `verilog/hs33_nor3_1.v`, `cdl/hs33_nor3_1.cdl`, `lib/hs33_<corner>.lib`.

| area | sites | um2 |
|---|---|---|
| hs33_nor3_1 | 7 | 12.70 |
| sg13g2_nor3_1 (kit, 1.2 V) | 5 | 9.07 |

| pin | direction | capacitance tt (pF) | capacitance ss (pF) |
|---|---|---|---|
| A | input | 0.004 | 0.004 |
| B | input | 0.004 | 0.004 |
| C | input | 0.005 | 0.004 |
| Y | output | - | - |
| VDD | power | - | - |
| VSS | power | - | - |

Delay and transition (ns) on the first arc at input slew 0.15 ns and load 10.0 fF; leakage averaged over input states (nW).

| | arc | rise delay | fall delay | rise tran | fall tran | leakage |
|---|---|---|---|---|---|---|
| hs33_nor3_1 tt | A -> Y | 0.415 | 0.131 | 0.453 | 0.119 | 0.000478 |
| sg13g2_nor3_1 typ 1.2 V | A -> Y | 0.195 | 0.103 | 0.168 | 0.070 | 0.0951 |
| hs33_nor3_1 ss | A -> Y | 0.656 | 0.176 | 0.730 | 0.161 | 0.0553 |
| sg13g2_nor3_1 slow 1.08 V | A -> Y | 0.291 | 0.140 | 0.255 | 0.095 | 0.471 |

Corner order exceptions (ss_3p00V_125C > tt_3p30V_25C > ff_3p60V_m40C does not hold; tests/test_corners.tcl):

| arc | table | input slew (ns) | load (pF) | ss 125 C | tt 25 C | ff -40 C |
|---|---|---|---|---|---|---|
| A -> Y | cell_rise | 2.50000 | 0.001000 | 0.66331 | 0.65842 | 0.67647 |
| A -> Y | fall_transition | 1.20000 | 0.001000 | 0.29883 | 0.27596 | 0.27723 |
| A -> Y | fall_transition | 2.50000 | 0.001000 | 0.51196 | 0.48140 | 0.49513 |
| A -> Y | fall_transition | 2.50000 | 0.004000 | 0.57931 | 0.54248 | 0.55074 |
| A -> Y | fall_transition | 2.50000 | 0.010000 | 0.67591 | 0.62501 | 0.62543 |
| B -> Y | cell_rise | 2.50000 | 0.001000 | 0.78833 | 0.76579 | 0.77695 |
| B -> Y | fall_transition | 2.50000 | 0.001000 | 0.43589 | 0.40667 | 0.41643 |
| B -> Y | fall_transition | 2.50000 | 0.004000 | 0.50986 | 0.47088 | 0.47319 |
| C -> Y | cell_rise | 2.50000 | 0.001000 | 0.87856 | 0.85142 | 0.86393 |

At the slowest input ramp and the lightest load the delay is the time the input ramp takes from 50 % to the cell's switching point, not a matter of drive current; the switching point moves with the threshold voltages (higher at -40 C) against VDD, so here the fast corner is not the fastest. The same holds for an output transition at a slow input ramp and a light load: the output moves while the input is still ramping, so its edge is set by the input ramp and the gate's gain around the switching point rather than by drive current, and the fast corner's edge is not the shortest.

![layout of hs33_nor3_1](hs33_nor3_1.png)
