# hs33_clkbuf_16

Function: X = A. Thick-oxide sg13_hv_nmos/sg13_hv_pmos, L 0.45 um, VDD 3.3 V. Views: `lef/hs33_clkbuf_16.lef`, `verilog/hs33_clkbuf_16.v`, `cdl/hs33_clkbuf_16.cdl`, `lib/hs33_<corner>.lib`.

| area | sites | um2 |
|---|---|---|
| hs33_clkbuf_16 | 44 | 79.83 |
| sg13g2_buf_16 (kit, 1.2 V) | 25 | 45.36 |

| pin | direction | capacitance tt (pF) | capacitance ss (pF) |
|---|---|---|---|
| A | input | 0.034 | 0.033 |
| X | output | - | - |
| VDD | power | - | - |
| VSS | power | - | - |

Delay and transition (ns) on the first arc at input slew 0.15 ns and load 10.0 fF; leakage averaged over input states (nW).

| | arc | rise delay | fall delay | rise tran | fall tran | leakage |
|---|---|---|---|---|---|---|
| hs33_clkbuf_16 tt | A -> X | 0.134 | 0.170 | 0.032 | 0.032 | 0.0119 |
| sg13g2_buf_16 typ 1.2 V | A -> X | 0.112 | 0.119 | 0.023 | 0.023 | 1.39 |
| hs33_clkbuf_16 ss | A -> X | 0.183 | 0.233 | 0.047 | 0.048 | 0.876 |
| sg13g2_buf_16 slow 1.08 V | A -> X | 0.153 | 0.160 | 0.032 | 0.032 | 6.74 |

![layout of hs33_clkbuf_16](hs33_clkbuf_16.png)
