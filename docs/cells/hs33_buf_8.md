# hs33_buf_8

Function: X = A. Thick-oxide sg13_hv_nmos/sg13_hv_pmos, L 0.45 um, VDD 3.3 V. Views: `lef/hs33_buf_8.lef`, `verilog/hs33_buf_8.v`, `cdl/hs33_buf_8.cdl`, `lib/hs33_<corner>.lib`.

| area | sites | um2 |
|---|---|---|
| hs33_buf_8 | 19 | 34.47 |
| sg13g2_buf_8 (kit, 1.2 V) | 13 | 23.59 |

| pin | direction | capacitance tt (pF) | capacitance ss (pF) |
|---|---|---|---|
| A | input | 0.009 | 0.008 |
| X | output | - | - |
| VDD | power | - | - |
| VSS | power | - | - |

Delay and transition (ns) on the first arc at input slew 0.15 ns and load 10.0 fF; leakage averaged over input states (nW).

| | arc | rise delay | fall delay | rise tran | fall tran | leakage |
|---|---|---|---|---|---|---|
| hs33_buf_8 tt | A -> X | 0.194 | 0.245 | 0.048 | 0.056 | 0.00495 |
| sg13g2_buf_8 typ 1.2 V | A -> X | 0.114 | 0.121 | 0.025 | 0.025 | 0.693 |
| hs33_buf_8 ss | A -> X | 0.264 | 0.352 | 0.072 | 0.084 | 0.365 |
| sg13g2_buf_8 slow 1.08 V | A -> X | 0.156 | 0.164 | 0.035 | 0.034 | 3.37 |

![layout of hs33_buf_8](hs33_buf_8.png)
