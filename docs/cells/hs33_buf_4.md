# hs33_buf_4

Function: X = A. Thick-oxide sg13_hv_nmos/sg13_hv_pmos, L 0.45 um, VDD 3.3 V. Views: `lef/hs33_buf_4.lef`, `verilog/hs33_buf_4.v`, `cdl/hs33_buf_4.cdl`, `lib/hs33_<corner>.lib`.

| area | sites | um2 |
|---|---|---|
| hs33_buf_4 | 11 | 19.96 |
| sg13g2_buf_4 (kit, 1.2 V) | 8 | 14.52 |

| pin | direction | capacitance tt (pF) | capacitance ss (pF) |
|---|---|---|---|
| A | input | 0.005 | 0.004 |
| X | output | - | - |
| VDD | power | - | - |
| VSS | power | - | - |

Delay and transition (ns) on the first arc at input slew 0.15 ns and load 10.0 fF; leakage averaged over input states (nW).

| | arc | rise delay | fall delay | rise tran | fall tran | leakage |
|---|---|---|---|---|---|---|
| hs33_buf_4 tt | A -> X | 0.215 | 0.266 | 0.063 | 0.067 | 0.00248 |
| sg13g2_buf_4 typ 1.2 V | A -> X | 0.141 | 0.123 | 0.034 | 0.028 | 0.337 |
| hs33_buf_4 ss | A -> X | 0.296 | 0.386 | 0.096 | 0.102 | 0.183 |
| sg13g2_buf_4 slow 1.08 V | A -> X | 0.193 | 0.168 | 0.048 | 0.040 | 1.65 |

![layout of hs33_buf_4](hs33_buf_4.png)
