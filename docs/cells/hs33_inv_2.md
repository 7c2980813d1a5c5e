# hs33_inv_2

Function: Y = !A. Thick-oxide sg13_hv_nmos/sg13_hv_pmos, L 0.45 um, VDD 3.3 V. Views: `lef/hs33_inv_2.lef`, `verilog/hs33_inv_2.v`, `cdl/hs33_inv_2.cdl`, `lib/hs33_<corner>.lib`.

| area | sites | um2 |
|---|---|---|
| hs33_inv_2 | 5 | 9.07 |
| sg13g2_inv_2 (kit, 1.2 V) | 4 | 7.26 |

| pin | direction | capacitance tt (pF) | capacitance ss (pF) |
|---|---|---|---|
| A | input | 0.009 | 0.008 |
| Y | output | - | - |
| VDD | power | - | - |
| VSS | power | - | - |

Delay and transition (ns) on the first arc at input slew 0.15 ns and load 10.0 fF; leakage averaged over input states (nW).

| | arc | rise delay | fall delay | rise tran | fall tran | leakage |
|---|---|---|---|---|---|---|
| hs33_inv_2 tt | A -> Y | 0.114 | 0.069 | 0.087 | 0.065 | 0.00099 |
| sg13g2_inv_2 typ 1.2 V | A -> Y | 0.061 | 0.060 | 0.050 | 0.043 | 0.126 |
| hs33_inv_2 ss | A -> Y | 0.149 | 0.099 | 0.124 | 0.078 | 0.073 |
| sg13g2_inv_2 slow 1.08 V | A -> Y | 0.085 | 0.083 | 0.065 | 0.057 | 0.613 |

Corner order exceptions (ss_3p00V_125C > tt_3p30V_25C > ff_3p60V_m40C does not hold; tests/test_corners.tcl):

| arc | table | input slew (ns) | load (pF) | ss 125 C | tt 25 C | ff -40 C |
|---|---|---|---|---|---|---|
| A -> Y | cell_rise | 2.50000 | 0.002000 | 0.41004 | 0.43137 | 0.44251 |
| A -> Y | fall_transition | 2.50000 | 0.002000 | 0.28351 | 0.26535 | 0.26805 |

At the slowest input ramp and the lightest load the delay is the time the input ramp takes from 50 % to the cell's switching point, not a matter of drive current; the switching point moves with the threshold voltages (higher at -40 C) against VDD, so here the fast corner is not the fastest. The same holds for an output transition at a slow input ramp and a light load: the output moves while the input is still ramping, so its edge is set by the input ramp and the gate's gain around the switching point rather than by drive current, and the fast corner's edge is not the shortest.

![layout of hs33_inv_2](hs33_inv_2.png)
