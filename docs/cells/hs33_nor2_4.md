# hs33_nor2_4

Function: Y = !(A|B). Thick-oxide sg13_hv_nmos/sg13_hv_pmos, L 0.45 um, VDD 3.3 V. Views: `lef/hs33_nor2_4.lef`, `verilog/hs33_nor2_4.v`, `cdl/hs33_nor2_4.cdl`, `lib/hs33_<corner>.lib`.

| area | sites | um2 |
|---|---|---|
| hs33_nor2_4 | 16 | 29.03 |
| sg13g2_nor2_2 (kit, 1.2 V) | 6 | 10.89 |

| pin | direction | capacitance tt (pF) | capacitance ss (pF) |
|---|---|---|---|
| A | input | 0.018 | 0.017 |
| B | input | 0.018 | 0.017 |
| Y | output | - | - |
| VDD | power | - | - |
| VSS | power | - | - |

Delay and transition (ns) on the first arc at input slew 0.15 ns and load 10.0 fF; leakage averaged over input states (nW).

| | arc | rise delay | fall delay | rise tran | fall tran | leakage |
|---|---|---|---|---|---|---|
| hs33_nor2_4 tt | A -> Y | 0.140 | 0.070 | 0.113 | 0.065 | 0.00206 |
| sg13g2_nor2_2 typ 1.2 V | A -> Y | 0.104 | 0.080 | 0.072 | 0.052 | 0.166 |
| hs33_nor2_4 ss | A -> Y | 0.203 | 0.100 | 0.170 | 0.076 | 0.201 |
| sg13g2_nor2_2 slow 1.08 V | A -> Y | 0.149 | 0.108 | 0.100 | 0.066 | 0.818 |

Corner order exceptions (ss_3p00V_125C > tt_3p30V_25C > ff_3p60V_m40C does not hold; tests/test_corners.tcl):

| arc | table | input slew (ns) | load (pF) | ss 125 C | tt 25 C | ff -40 C |
|---|---|---|---|---|---|---|
| A -> Y | cell_rise | 2.50000 | 0.004000 | 0.51499 | 0.52677 | 0.54048 |
| A -> Y | fall_transition | 1.20000 | 0.004000 | 0.24138 | 0.22494 | 0.22858 |
| A -> Y | fall_transition | 2.50000 | 0.004000 | 0.40938 | 0.39168 | 0.40753 |
| A -> Y | fall_transition | 2.50000 | 0.016000 | 0.49254 | 0.46330 | 0.47094 |
| B -> Y | cell_rise | 2.50000 | 0.004000 | 0.65808 | 0.66240 | 0.68126 |
| B -> Y | fall_transition | 2.50000 | 0.004000 | 0.31747 | 0.29436 | 0.29801 |

At the slowest input ramp and the lightest load the delay is the time the input ramp takes from 50 % to the cell's switching point, not a matter of drive current; the switching point moves with the threshold voltages (higher at -40 C) against VDD, so here the fast corner is not the fastest. The same holds for an output transition at a slow input ramp and a light load: the output moves while the input is still ramping, so its edge is set by the input ramp and the gate's gain around the switching point rather than by drive current, and the fast corner's edge is not the shortest.

![layout of hs33_nor2_4](hs33_nor2_4.png)
