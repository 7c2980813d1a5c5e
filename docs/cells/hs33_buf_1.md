# hs33_buf_1

Function: X = A. Thick-oxide sg13_hv_nmos/sg13_hv_pmos, L 0.45 um, VDD 3.3 V. Views: `lef/hs33_buf_1.lef`, `verilog/hs33_buf_1.v`, `cdl/hs33_buf_1.cdl`, `lib/hs33_<corner>.lib`.

| area | sites | um2 |
|---|---|---|
| hs33_buf_1 | 5 | 9.07 |
| sg13g2_buf_1 (kit, 1.2 V) | 4 | 7.26 |

| pin | direction | capacitance tt (pF) | capacitance ss (pF) |
|---|---|---|---|
| A | input | 0.005 | 0.004 |
| X | output | - | - |
| VDD | power | - | - |
| VSS | power | - | - |

Delay and transition (ns) on the first arc at input slew 0.15 ns and load 10.0 fF; leakage averaged over input states (nW).

| | arc | rise delay | fall delay | rise tran | fall tran | leakage |
|---|---|---|---|---|---|---|
| hs33_buf_1 tt | A -> X | 0.197 | 0.205 | 0.140 | 0.086 | 0.000997 |
| sg13g2_buf_1 typ 1.2 V | A -> X | 0.124 | 0.122 | 0.054 | 0.044 | 0.11 |
| hs33_buf_1 ss | A -> X | 0.294 | 0.285 | 0.223 | 0.129 | 0.0737 |
| sg13g2_buf_1 slow 1.08 V | A -> X | 0.177 | 0.174 | 0.082 | 0.069 | 0.532 |

![layout of hs33_buf_1](hs33_buf_1.png)
