# hs33_buf_2

Function: X = A. Thick-oxide sg13_hv_nmos/sg13_hv_pmos, L 0.45 um, VDD 3.3 V. Views: `lef/hs33_buf_2.lef`, `verilog/hs33_buf_2.v`, `cdl/hs33_buf_2.cdl`, `lib/hs33_<corner>.lib`.

| area | sites | um2 |
|---|---|---|
| hs33_buf_2 | 7 | 12.70 |
| sg13g2_buf_2 (kit, 1.2 V) | 5 | 9.07 |

| pin | direction | capacitance tt (pF) | capacitance ss (pF) |
|---|---|---|---|
| A | input | 0.005 | 0.004 |
| X | output | - | - |
| VDD | power | - | - |
| VSS | power | - | - |

Delay and transition (ns) on the first arc at input slew 0.15 ns and load 10.0 fF; leakage averaged over input states (nW).

| | arc | rise delay | fall delay | rise tran | fall tran | leakage |
|---|---|---|---|---|---|---|
| hs33_buf_2 tt | A -> X | 0.183 | 0.213 | 0.080 | 0.063 | 0.00149 |
| sg13g2_buf_2 typ 1.2 V | A -> X | 0.124 | 0.126 | 0.038 | 0.033 | 0.182 |
| hs33_buf_2 ss | A -> X | 0.259 | 0.301 | 0.126 | 0.096 | 0.11 |
| sg13g2_buf_2 slow 1.08 V | A -> X | 0.173 | 0.175 | 0.055 | 0.050 | 0.882 |

![layout of hs33_buf_2](hs33_buf_2.png)
