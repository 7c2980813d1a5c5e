# hs33_inv_1

Function: Y = !A. Thick-oxide sg13_hv_nmos/sg13_hv_pmos, L 0.45 um, VDD 3.3 V. Views: `lef/hs33_inv_1.lef`, `verilog/hs33_inv_1.v`, `cdl/hs33_inv_1.cdl`, `lib/hs33_<corner>.lib`.

| area | sites | um2 |
|---|---|---|
| hs33_inv_1 | 4 | 7.26 |
| sg13g2_inv_1 (kit, 1.2 V) | 3 | 5.44 |

| pin | direction | capacitance tt (pF) | capacitance ss (pF) |
|---|---|---|---|
| A | input | 0.004 | 0.004 |
| Y | output | - | - |
| VDD | power | - | - |
| VSS | power | - | - |

Delay and transition (ns) on the first arc at input slew 0.15 ns and load 10.0 fF; leakage averaged over input states (nW).

| | arc | rise delay | fall delay | rise tran | fall tran | leakage |
|---|---|---|---|---|---|---|
| hs33_inv_1 tt | A -> Y | 0.163 | 0.109 | 0.145 | 0.095 | 0.000499 |
| sg13g2_inv_1 typ 1.2 V | A -> Y | 0.088 | 0.085 | 0.072 | 0.061 | 0.063 |
| hs33_inv_1 ss | A -> Y | 0.226 | 0.146 | 0.225 | 0.123 | 0.0369 |
| sg13g2_inv_1 slow 1.08 V | A -> Y | 0.121 | 0.117 | 0.096 | 0.083 | 0.307 |

Corner order exceptions (ss_3p00V_125C > tt_3p30V_25C > ff_3p60V_m40C does not hold; tests/test_corners.tcl):

| arc | table | input slew (ns) | load (pF) | ss 125 C | tt 25 C | ff -40 C |
|---|---|---|---|---|---|---|
| A -> Y | cell_rise | 2.50000 | 0.001000 | 0.44842 | 0.45855 | 0.46353 |

At the slowest input ramp and the lightest load the delay is the time the input ramp takes from 50 % to the cell's switching point, not a matter of drive current; the switching point moves with the threshold voltages (higher at -40 C) against VDD, so here the fast corner is not the fastest. The same holds for an output transition at a slow input ramp and a light load: the output moves while the input is still ramping, so its edge is set by the input ramp and the gate's gain around the switching point rather than by drive current, and the fast corner's edge is not the shortest.

![layout of hs33_inv_1](hs33_inv_1.png)
