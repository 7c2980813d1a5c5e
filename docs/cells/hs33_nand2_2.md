# hs33_nand2_2

Function: Y = !(A&B). Thick-oxide sg13_hv_nmos/sg13_hv_pmos, L 0.45 um, VDD 3.3 V. Views: `lef/hs33_nand2_2.lef`, `verilog/hs33_nand2_2.v`, `cdl/hs33_nand2_2.cdl`, `lib/hs33_<corner>.lib`.

| area | sites | um2 |
|---|---|---|
| hs33_nand2_2 | 9 | 16.33 |
| sg13g2_nand2_2 (kit, 1.2 V) | 6 | 10.89 |

| pin | direction | capacitance tt (pF) | capacitance ss (pF) |
|---|---|---|---|
| A | input | 0.011 | 0.01 |
| B | input | 0.008 | 0.008 |
| Y | output | - | - |
| VDD | power | - | - |
| VSS | power | - | - |

Delay and transition (ns) on the first arc at input slew 0.15 ns and load 10.0 fF; leakage averaged over input states (nW).

| | arc | rise delay | fall delay | rise tran | fall tran | leakage |
|---|---|---|---|---|---|---|
| hs33_nand2_2 tt | A -> Y | 0.130 | 0.109 | 0.097 | 0.096 | 0.000991 |
| sg13g2_nand2_2 typ 1.2 V | A -> Y | 0.066 | 0.084 | 0.054 | 0.063 | 0.161 |
| hs33_nand2_2 ss | A -> Y | 0.174 | 0.157 | 0.142 | 0.132 | 0.0739 |
| sg13g2_nand2_2 slow 1.08 V | A -> Y | 0.092 | 0.118 | 0.070 | 0.089 | 0.627 |

![layout of hs33_nand2_2](hs33_nand2_2.png)
