# hs33_and2_1

Function: X = (A&B). Thick-oxide sg13_hv_nmos/sg13_hv_pmos, L 0.45 um, VDD 3.3 V. Views: `lef/hs33_and2_1.lef`, `verilog/hs33_and2_1.v`, `cdl/hs33_and2_1.cdl`, `lib/hs33_<corner>.lib`.

| area | sites | um2 |
|---|---|---|
| hs33_and2_1 | 7 | 12.70 |
| sg13g2_and2_1 (kit, 1.2 V) | 5 | 9.07 |

| pin | direction | capacitance tt (pF) | capacitance ss (pF) |
|---|---|---|---|
| A | input | 0.005 | 0.004 |
| B | input | 0.004 | 0.004 |
| X | output | - | - |
| VDD | power | - | - |
| VSS | power | - | - |

Delay and transition (ns) on the first arc at input slew 0.15 ns and load 10.0 fF; leakage averaged over input states (nW).

| | arc | rise delay | fall delay | rise tran | fall tran | leakage |
|---|---|---|---|---|---|---|
| hs33_and2_1 tt | A -> X | 0.239 | 0.212 | 0.147 | 0.088 | 0.00112 |
| sg13g2_and2_1 typ 1.2 V | A -> X | 0.141 | 0.128 | 0.057 | 0.045 | 0.138 |
| hs33_and2_1 ss | A -> X | 0.357 | 0.297 | 0.233 | 0.132 | 0.0832 |
| sg13g2_and2_1 slow 1.08 V | A -> X | 0.203 | 0.182 | 0.086 | 0.069 | 0.635 |

![layout of hs33_and2_1](hs33_and2_1.png)
