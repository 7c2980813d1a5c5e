# hs33_nor2_2

Function: Y = !(A|B). Thick-oxide sg13_hv_nmos/sg13_hv_pmos, L 0.45 um, VDD 3.3 V. Views: `lef/hs33_nor2_2.lef`, `verilog/hs33_nor2_2.v`, `cdl/hs33_nor2_2.cdl`, `lib/hs33_<corner>.lib`.

| area | sites | um2 |
|---|---|---|
| hs33_nor2_2 | 9 | 16.33 |
| sg13g2_nor2_2 (kit, 1.2 V) | 6 | 10.89 |

| pin | direction | capacitance tt (pF) | capacitance ss (pF) |
|---|---|---|---|
| A | input | 0.009 | 0.009 |
| B | input | 0.009 | 0.009 |
| Y | output | - | - |
| VDD | power | - | - |
| VSS | power | - | - |

Delay and transition (ns) on the first arc at input slew 0.15 ns and load 10.0 fF; leakage averaged over input states (nW).

| | arc | rise delay | fall delay | rise tran | fall tran | leakage |
|---|---|---|---|---|---|---|
| hs33_nor2_2 tt | A -> Y | 0.180 | 0.089 | 0.165 | 0.078 | 0.00103 |
| sg13g2_nor2_2 typ 1.2 V | A -> Y | 0.104 | 0.080 | 0.072 | 0.052 | 0.166 |
| hs33_nor2_2 ss | A -> Y | 0.267 | 0.122 | 0.257 | 0.094 | 0.1 |
| sg13g2_nor2_2 slow 1.08 V | A -> Y | 0.149 | 0.108 | 0.100 | 0.066 | 0.818 |

Corner order exceptions (ss_3p00V_125C > tt_3p30V_25C > ff_3p60V_m40C does not hold; tests/test_corners.tcl):

| arc | table | input slew (ns) | load (pF) | ss 125 C | tt 25 C | ff -40 C |
|---|---|---|---|---|---|---|
| A -> Y | cell_rise | 2.50000 | 0.002000 | 0.51416 | 0.52644 | 0.54028 |
| A -> Y | fall_transition | 1.20000 | 0.002000 | 0.23940 | 0.22419 | 0.22793 |
| A -> Y | fall_transition | 2.50000 | 0.002000 | 0.40837 | 0.39103 | 0.40772 |
| A -> Y | fall_transition | 2.50000 | 0.008000 | 0.49127 | 0.46117 | 0.47032 |
| B -> Y | cell_rise | 2.50000 | 0.002000 | 0.65990 | 0.66358 | 0.68217 |
| B -> Y | fall_transition | 2.50000 | 0.002000 | 0.31979 | 0.29615 | 0.29866 |

At the slowest input ramp and the lightest load the delay is the time the input ramp takes from 50 % to the cell's switching point, not a matter of drive current; the switching point moves with the threshold voltages (higher at -40 C) against VDD, so here the fast corner is not the fastest. The same holds for an output transition at a slow input ramp and a light load: the output moves while the input is still ramping, so its edge is set by the input ramp and the gate's gain around the switching point rather than by drive current, and the fast corner's edge is not the shortest.

![layout of hs33_nor2_2](hs33_nor2_2.png)
