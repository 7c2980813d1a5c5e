# hs33_nand2_4

Function: Y = !(A&B). Thick-oxide sg13_hv_nmos/sg13_hv_pmos, L 0.45 um, VDD 3.3 V. Views: `lef/hs33_nand2_4.lef`, `verilog/hs33_nand2_4.v`, `cdl/hs33_nand2_4.cdl`, `lib/hs33_<corner>.lib`.

| area | sites | um2 |
|---|---|---|
| hs33_nand2_4 | 16 | 29.03 |
| sg13g2_nand2_2 (kit, 1.2 V) | 6 | 10.89 |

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
| hs33_nand2_4 tt | A -> Y | 0.094 | 0.073 | 0.067 | 0.067 | 0.00196 |
| sg13g2_nand2_2 typ 1.2 V | A -> Y | 0.066 | 0.084 | 0.054 | 0.063 | 0.161 |
| hs33_nand2_4 ss | A -> Y | 0.122 | 0.107 | 0.091 | 0.087 | 0.147 |
| sg13g2_nand2_2 slow 1.08 V | A -> Y | 0.092 | 0.118 | 0.070 | 0.089 | 0.627 |

![layout of hs33_nand2_4](hs33_nand2_4.png)
