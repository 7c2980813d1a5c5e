# hs33_o21ai_1

Function: Y = !((A1|A2)&B1). Thick-oxide sg13_hv_nmos/sg13_hv_pmos, L 0.45 um, VDD 3.3 V. Views: `lef/hs33_o21ai_1.lef`, `verilog/hs33_o21ai_1.v`, `cdl/hs33_o21ai_1.cdl`, `lib/hs33_<corner>.lib`.

| area | sites | um2 |
|---|---|---|
| hs33_o21ai_1 | 7 | 12.70 |
| sg13g2_o21ai_1 (kit, 1.2 V) | 5 | 9.07 |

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
| hs33_o21ai_1 tt | A1 -> Y | 0.313 | 0.169 | 0.328 | 0.154 | 0.000626 |
| sg13g2_o21ai_1 typ 1.2 V | A1 -> Y | 0.175 | 0.130 | 0.143 | 0.090 | 0.127 |
| hs33_o21ai_1 ss | A1 -> Y | 0.482 | 0.253 | 0.521 | 0.234 | 0.0525 |
| sg13g2_o21ai_1 slow 1.08 V | A1 -> Y | 0.248 | 0.190 | 0.208 | 0.137 | 0.493 |

Corner order exceptions (ss_3p00V_125C > tt_3p30V_25C > ff_3p60V_m40C does not hold; tests/test_corners.tcl):

| arc | table | input slew (ns) | load (pF) | ss 125 C | tt 25 C | ff -40 C |
|---|---|---|---|---|---|---|
| A1 -> Y | fall_transition | 0.60000 | 0.001000 | 0.16707 | 0.15388 | 0.15512 |
| A1 -> Y | fall_transition | 1.20000 | 0.001000 | 0.27167 | 0.25659 | 0.26113 |
| A1 -> Y | fall_transition | 2.50000 | 0.001000 | 0.46607 | 0.44442 | 0.45846 |
| A1 -> Y | fall_transition | 2.50000 | 0.004000 | 0.53296 | 0.49847 | 0.50527 |

At the slowest input ramp and the lightest load the delay is the time the input ramp takes from 50 % to the cell's switching point, not a matter of drive current; the switching point moves with the threshold voltages (higher at -40 C) against VDD, so here the fast corner is not the fastest. The same holds for an output transition at a slow input ramp and a light load: the output moves while the input is still ramping, so its edge is set by the input ramp and the gate's gain around the switching point rather than by drive current, and the fast corner's edge is not the shortest.

![layout of hs33_o21ai_1](hs33_o21ai_1.png)
