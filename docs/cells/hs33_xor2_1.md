# hs33_xor2_1

Function: X = (A^B). Thick-oxide sg13_hv_nmos/sg13_hv_pmos, L 0.45 um, VDD 3.3 V. Views: `lef/hs33_xor2_1.lef`, `verilog/hs33_xor2_1.v`, `cdl/hs33_xor2_1.cdl`, `lib/hs33_<corner>.lib`.

| area | sites | um2 |
|---|---|---|
| hs33_xor2_1 | 11 | 19.96 |
| sg13g2_xor2_1 (kit, 1.2 V) | 8 | 14.52 |

| pin | direction | capacitance tt (pF) | capacitance ss (pF) |
|---|---|---|---|
| A | input | 0.008 | 0.008 |
| B | input | 0.009 | 0.008 |
| X | output | - | - |
| VDD | power | - | - |
| VSS | power | - | - |

Delay and transition (ns) on the first arc at input slew 0.15 ns and load 10.0 fF; leakage averaged over input states (nW).

| | arc | rise delay | fall delay | rise tran | fall tran | leakage |
|---|---|---|---|---|---|---|
| hs33_xor2_1 tt | A -> X | 0.342 | 0.309 | 0.324 | 0.117 | 0.00105 |
| sg13g2_xor2_1 typ 1.2 V | A -> X | 0.179 | 0.156 | 0.104 | 0.050 | 0.185 |
| hs33_xor2_1 ss | A -> X | 0.532 | 0.457 | 0.517 | 0.178 | 0.112 |
| sg13g2_xor2_1 slow 1.08 V | A -> X | 0.260 | 0.228 | 0.161 | 0.078 | 0.862 |

Corner order exceptions (ss_3p00V_125C > tt_3p30V_25C > ff_3p60V_m40C does not hold; tests/test_corners.tcl):

| arc | table | input slew (ns) | load (pF) | ss 125 C | tt 25 C | ff -40 C |
|---|---|---|---|---|---|---|
| A -> X when B | fall_transition | 2.50000 | 0.001000 | 0.49263 | 0.45396 | 0.45815 |
| B -> X when A | fall_transition | 2.50000 | 0.001000 | 0.47686 | 0.44543 | 0.45586 |
| B -> X when A | fall_transition | 2.50000 | 0.004000 | 0.54705 | 0.50221 | 0.50563 |

At the slowest input ramp and the lightest load the delay is the time the input ramp takes from 50 % to the cell's switching point, not a matter of drive current; the switching point moves with the threshold voltages (higher at -40 C) against VDD, so here the fast corner is not the fastest. The same holds for an output transition at a slow input ramp and a light load: the output moves while the input is still ramping, so its edge is set by the input ramp and the gate's gain around the switching point rather than by drive current, and the fast corner's edge is not the shortest.

![layout of hs33_xor2_1](hs33_xor2_1.png)
