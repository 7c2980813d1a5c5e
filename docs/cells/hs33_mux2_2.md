# hs33_mux2_2

Function: X = (A0&!S)|(A1&S). Thick-oxide sg13_hv_nmos/sg13_hv_pmos, L 0.45 um, VDD 3.3 V. Views: `lef/hs33_mux2_2.lef`, `verilog/hs33_mux2_2.v`, `cdl/hs33_mux2_2.cdl`, `lib/hs33_<corner>.lib`.

| area | sites | um2 |
|---|---|---|
| hs33_mux2_2 | 14 | 25.40 |
| sg13g2_mux2_2 (kit, 1.2 V) | 11 | 19.96 |

| pin | direction | capacitance tt (pF) | capacitance ss (pF) |
|---|---|---|---|
| A0 | input | 0.004 | 0.004 |
| A1 | input | 0.004 | 0.004 |
| S | input | 0.011 | 0.01 |
| X | output | - | - |
| VDD | power | - | - |
| VSS | power | - | - |

Delay and transition (ns) on the first arc at input slew 0.15 ns and load 10.0 fF; leakage averaged over input states (nW).

| | arc | rise delay | fall delay | rise tran | fall tran | leakage |
|---|---|---|---|---|---|---|
| hs33_mux2_2 tt | A0 -> X | 0.266 | 0.330 | 0.094 | 0.102 | 0.00225 |
| sg13g2_mux2_2 typ 1.2 V | A0 -> X | 0.162 | 0.187 | 0.043 | 0.050 | 0.309 |
| hs33_mux2_2 ss | A0 -> X | 0.389 | 0.497 | 0.148 | 0.157 | 0.178 |
| sg13g2_mux2_2 slow 1.08 V | A0 -> X | 0.229 | 0.264 | 0.064 | 0.076 | 1.36 |

![layout of hs33_mux2_2](hs33_mux2_2.png)
