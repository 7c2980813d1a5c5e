# hs33_nor2_1

Function: Y = !(A|B). Thick-oxide sg13_hv_nmos/sg13_hv_pmos, L 0.45 um, VDD 3.3 V. Views: `lef/hs33_nor2_1.lef`, `verilog/hs33_nor2_1.v`, `cdl/hs33_nor2_1.cdl`, `lib/hs33_<corner>.lib`.

| area | sites | um2 |
|---|---|---|
| hs33_nor2_1 | 5 | 9.07 |
| sg13g2_nor2_1 (kit, 1.2 V) | 4 | 7.26 |

| pin | direction | capacitance tt (pF) | capacitance ss (pF) |
|---|---|---|---|
| A | input | 0.004 | 0.004 |
| B | input | 0.005 | 0.004 |
| Y | output | - | - |
| VDD | power | - | - |
| VSS | power | - | - |

Delay and transition (ns) on the first arc at input slew 0.15 ns and load 10.0 fF; leakage averaged over input states (nW).

| | arc | rise delay | fall delay | rise tran | fall tran | leakage |
|---|---|---|---|---|---|---|
| hs33_nor2_1 tt | A -> Y | 0.266 | 0.122 | 0.280 | 0.105 | 0.000516 |
| sg13g2_nor2_1 typ 1.2 V | A -> Y | 0.134 | 0.096 | 0.112 | 0.066 | 0.0829 |
| hs33_nor2_1 ss | A -> Y | 0.407 | 0.163 | 0.449 | 0.139 | 0.0505 |
| sg13g2_nor2_1 slow 1.08 V | A -> Y | 0.194 | 0.131 | 0.163 | 0.089 | 0.409 |

Corner order exceptions (ss_3p00V_125C > tt_3p30V_25C > ff_3p60V_m40C does not hold; tests/test_corners.tcl):

| arc | table | input slew (ns) | load (pF) | ss 125 C | tt 25 C | ff -40 C |
|---|---|---|---|---|---|---|
| A -> Y | cell_rise | 2.50000 | 0.001000 | 0.52952 | 0.53718 | 0.54837 |
| A -> Y | fall_transition | 1.20000 | 0.001000 | 0.24597 | 0.22868 | 0.23187 |
| A -> Y | fall_transition | 2.50000 | 0.001000 | 0.41635 | 0.39868 | 0.41284 |
| A -> Y | fall_transition | 2.50000 | 0.004000 | 0.49720 | 0.46699 | 0.47444 |
| B -> Y | cell_rise | 2.50000 | 0.001000 | 0.67906 | 0.67657 | 0.69190 |
| B -> Y | fall_transition | 2.50000 | 0.001000 | 0.33192 | 0.30557 | 0.30735 |

At the slowest input ramp and the lightest load the delay is the time the input ramp takes from 50 % to the cell's switching point, not a matter of drive current; the switching point moves with the threshold voltages (higher at -40 C) against VDD, so here the fast corner is not the fastest. The same holds for an output transition at a slow input ramp and a light load: the output moves while the input is still ramping, so its edge is set by the input ramp and the gate's gain around the switching point rather than by drive current, and the fast corner's edge is not the shortest.

![layout of hs33_nor2_1](hs33_nor2_1.png)
