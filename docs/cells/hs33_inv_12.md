# hs33_inv_12

Function: Y = !A. Thick-oxide sg13_hv_nmos/sg13_hv_pmos, L 0.45 um, VDD 3.3 V. Views: `lef/hs33_inv_12.lef`, `verilog/hs33_inv_12.v`, `cdl/hs33_inv_12.cdl`, `lib/hs33_<corner>.lib`.

| area | sites | um2 |
|---|---|---|
| hs33_inv_12 | 23 | 41.73 |
| sg13g2_inv_16 (kit, 1.2 V) | 19 | 34.47 |

| pin | direction | capacitance tt (pF) | capacitance ss (pF) |
|---|---|---|---|
| A | input | 0.051 | 0.049 |
| Y | output | - | - |
| VDD | power | - | - |
| VSS | power | - | - |

Delay and transition (ns) on the first arc at input slew 0.15 ns and load 10.0 fF; leakage averaged over input states (nW).

| | arc | rise delay | fall delay | rise tran | fall tran | leakage |
|---|---|---|---|---|---|---|
| hs33_inv_12 tt | A -> Y | 0.068 | 0.030 | 0.044 | 0.037 | 0.00594 |
| sg13g2_inv_16 typ 1.2 V | A -> Y | 0.041 | 0.043 | 0.033 | 0.029 | 1.01 |
| hs33_inv_12 ss | A -> Y | 0.085 | 0.051 | 0.061 | 0.042 | 0.438 |
| sg13g2_inv_16 slow 1.08 V | A -> Y | 0.057 | 0.058 | 0.040 | 0.036 | 4.9 |

Corner order exceptions (ss_3p00V_125C > tt_3p30V_25C > ff_3p60V_m40C does not hold; tests/test_corners.tcl):

| arc | table | input slew (ns) | load (pF) | ss 125 C | tt 25 C | ff -40 C |
|---|---|---|---|---|---|---|
| A -> Y | cell_rise | 2.50000 | 0.012000 | 0.41107 | 0.43228 | 0.44317 |
| A -> Y | fall_transition | 2.50000 | 0.012000 | 0.28364 | 0.26548 | 0.26785 |

At the slowest input ramp and the lightest load the delay is the time the input ramp takes from 50 % to the cell's switching point, not a matter of drive current; the switching point moves with the threshold voltages (higher at -40 C) against VDD, so here the fast corner is not the fastest. The same holds for an output transition at a slow input ramp and a light load: the output moves while the input is still ramping, so its edge is set by the input ramp and the gate's gain around the switching point rather than by drive current, and the fast corner's edge is not the shortest.

![layout of hs33_inv_12](hs33_inv_12.png)
