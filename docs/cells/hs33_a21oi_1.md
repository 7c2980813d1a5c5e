# hs33_a21oi_1

Function: Y = !((A1&A2)|B1). Thick-oxide sg13_hv_nmos/sg13_hv_pmos, L 0.45 um, VDD 3.3 V. Views: `lef/hs33_a21oi_1.lef`, `verilog/hs33_a21oi_1.v`, `cdl/hs33_a21oi_1.cdl`, `lib/hs33_<corner>.lib`.

| area | sites | um2 |
|---|---|---|
| hs33_a21oi_1 | 7 | 12.70 |
| sg13g2_a21oi_1 (kit, 1.2 V) | 5 | 9.07 |

| pin | direction | capacitance tt (pF) | capacitance ss (pF) |
|---|---|---|---|
| A1 | input | 0.004 | 0.004 |
| A2 | input | 0.004 | 0.004 |
| B1 | input | 0.005 | 0.004 |
| Y | output | - | - |
| VDD | power | - | - |
| VSS | power | - | - |

Delay and transition (ns) on the first arc at input slew 0.15 ns and load 10.0 fF; leakage averaged over input states (nW).

| | arc | rise delay | fall delay | rise tran | fall tran | leakage |
|---|---|---|---|---|---|---|
| hs33_a21oi_1 tt | A1 -> Y | 0.281 | 0.169 | 0.283 | 0.161 | 0.000565 |
| sg13g2_a21oi_1 typ 1.2 V | A1 -> Y | 0.142 | 0.130 | 0.112 | 0.097 | 0.114 |
| hs33_a21oi_1 ss | A1 -> Y | 0.432 | 0.247 | 0.454 | 0.244 | 0.0528 |
| sg13g2_a21oi_1 slow 1.08 V | A1 -> Y | 0.205 | 0.182 | 0.163 | 0.141 | 0.439 |

Corner order exceptions (ss_3p00V_125C > tt_3p30V_25C > ff_3p60V_m40C does not hold; tests/test_corners.tcl):

| arc | table | input slew (ns) | load (pF) | ss 125 C | tt 25 C | ff -40 C |
|---|---|---|---|---|---|---|
| A1 -> Y | fall_transition | 2.50000 | 0.001000 | 0.47234 | 0.43755 | 0.44469 |
| A2 -> Y | fall_transition | 1.20000 | 0.001000 | 0.27896 | 0.25664 | 0.25670 |
| A2 -> Y | fall_transition | 2.50000 | 0.001000 | 0.46261 | 0.43461 | 0.44797 |
| A2 -> Y | fall_transition | 2.50000 | 0.004000 | 0.53551 | 0.49388 | 0.49825 |
| B1 -> Y | cell_rise | 2.50000 | 0.001000 | 0.58501 | 0.58737 | 0.59686 |

At the slowest input ramp and the lightest load the delay is the time the input ramp takes from 50 % to the cell's switching point, not a matter of drive current; the switching point moves with the threshold voltages (higher at -40 C) against VDD, so here the fast corner is not the fastest. The same holds for an output transition at a slow input ramp and a light load: the output moves while the input is still ramping, so its edge is set by the input ramp and the gate's gain around the switching point rather than by drive current, and the fast corner's edge is not the shortest.

![layout of hs33_a21oi_1](hs33_a21oi_1.png)
