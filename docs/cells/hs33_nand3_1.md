# hs33_nand3_1

Function: Y = !(A&B&C). Thick-oxide sg13_hv_nmos/sg13_hv_pmos, L 0.45 um, VDD 3.3 V. Views: `lef/hs33_nand3_1.lef`, `verilog/hs33_nand3_1.v`, `cdl/hs33_nand3_1.cdl`, `lib/hs33_<corner>.lib`.

| area | sites | um2 |
|---|---|---|
| hs33_nand3_1 | 7 | 12.70 |
| sg13g2_nand3_1 (kit, 1.2 V) | 5 | 9.07 |

| pin | direction | capacitance tt (pF) | capacitance ss (pF) |
|---|---|---|---|
| A | input | 0.005 | 0.004 |
| B | input | 0.004 | 0.004 |
| C | input | 0.004 | 0.004 |
| Y | output | - | - |
| VDD | power | - | - |
| VSS | power | - | - |

Delay and transition (ns) on the first arc at input slew 0.15 ns and load 10.0 fF; leakage averaged over input states (nW).

| | arc | rise delay | fall delay | rise tran | fall tran | leakage |
|---|---|---|---|---|---|---|
| hs33_nand3_1 tt | A -> Y | 0.174 | 0.188 | 0.153 | 0.198 | 0.00038 |
| sg13g2_nand3_1 typ 1.2 V | A -> Y | 0.097 | 0.145 | 0.078 | 0.124 | 0.0872 |
| hs33_nand3_1 ss | A -> Y | 0.245 | 0.285 | 0.241 | 0.316 | 0.0288 |
| sg13g2_nand3_1 slow 1.08 V | A -> Y | 0.133 | 0.211 | 0.104 | 0.188 | 0.251 |

![layout of hs33_nand3_1](hs33_nand3_1.png)
