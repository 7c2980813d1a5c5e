# hs33_o21ai_1

Function: Y = !((A1|A2)&B1). Thick-oxide sg13_hv_nmos/sg13_hv_pmos, L 0.45 um, VDD 3.3 V. Views: `lef/hs33_o21ai_1.lef`, `verilog/hs33_o21ai_1.v`, `cdl/hs33_o21ai_1.cdl`, `lib/hs33_<corner>.lib`.

| area | sites | um2 |
|---|---|---|
| hs33_o21ai_1 | 7 | 12.70 |
| sg13g2_o21ai_1 (kit, 1.2 V) | 5 | 9.07 |

| pin | direction | capacitance tt (pF) | capacitance ss (pF) |
|---|---|---|---|
| A1 | input | 0.004 | 0.004 |
| A2 | input | 0.004 | 0.004 |
| B1 | input | 0.005 | 0.004 |
| Y | output | - | - |
| VDD | power | - | - |
| VSS | power | - | - |

Delay and transition (ns) on the first arc at input slew 0.15 ns and load 10.0 fF; leakage averaged over input states (nW).

| | arc | rise delay | fall delay | rise tran | fall tran | leakage |
|---|---|---|---|---|---|---|
| hs33_o21ai_1 tt | A1 -> Y | 0.312 | 0.169 | 0.328 | 0.154 | 0.000626 |
| sg13g2_o21ai_1 typ 1.2 V | A1 -> Y | 0.175 | 0.130 | 0.143 | 0.090 | 0.127 |
| hs33_o21ai_1 ss | A1 -> Y | 0.482 | 0.253 | 0.520 | 0.233 | 0.0525 |
| sg13g2_o21ai_1 slow 1.08 V | A1 -> Y | 0.248 | 0.190 | 0.208 | 0.137 | 0.493 |

![layout of hs33_o21ai_1](hs33_o21ai_1.png)
