# hs33_nand2_1

Function: Y = !(A&B). Thick-oxide sg13_hv_nmos/sg13_hv_pmos, L 0.45 um, VDD 3.3 V. Views: `lef/hs33_nand2_1.lef`, `verilog/hs33_nand2_1.v`, `cdl/hs33_nand2_1.cdl`, `lib/hs33_<corner>.lib`.

| area | sites | um2 |
|---|---|---|
| hs33_nand2_1 | 5 | 9.07 |
| sg13g2_nand2_1 (kit, 1.2 V) | 4 | 7.26 |

| pin | direction | capacitance tt (pF) | capacitance ss (pF) |
|---|---|---|---|
| A | input | 0.005 | 0.004 |
| B | input | 0.004 | 0.004 |
| Y | output | - | - |
| VDD | power | - | - |
| VSS | power | - | - |

Delay and transition (ns) on the first arc at input slew 0.15 ns and load 10.0 fF; leakage averaged over input states (nW).

| | arc | rise delay | fall delay | rise tran | fall tran | leakage |
|---|---|---|---|---|---|---|
| hs33_nand2_1 tt | A -> Y | 0.166 | 0.146 | 0.145 | 0.137 | 0.000494 |
| sg13g2_nand2_1 typ 1.2 V | A -> Y | 0.092 | 0.113 | 0.074 | 0.089 | 0.0812 |
| hs33_nand2_1 ss | A -> Y | 0.232 | 0.209 | 0.225 | 0.204 | 0.0369 |
| sg13g2_nand2_1 slow 1.08 V | A -> Y | 0.126 | 0.160 | 0.099 | 0.130 | 0.316 |

![layout of hs33_nand2_1](hs33_nand2_1.png)
