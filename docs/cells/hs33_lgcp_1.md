# hs33_lgcp_1

Function: GCLK = CLK & GATE, GATE latched while CLK = 0 (integrated clock gate). Thick-oxide sg13_hv_nmos/sg13_hv_pmos, L 0.45 um, VDD 3.3 V. Views: `lef/hs33_lgcp_1.lef`, `verilog/hs33_lgcp_1.v`, `cdl/hs33_lgcp_1.cdl`, `lib/hs33_<corner>.lib`.

| area | sites | um2 |
|---|---|---|
| hs33_lgcp_1 | 16 | 29.03 |
| sg13g2_lgcp_1 (kit, 1.2 V) | 15 | 27.22 |

| pin | direction | capacitance tt (pF) | capacitance ss (pF) |
|---|---|---|---|
| CLK | input | 0.009 | 0.008 |
| GATE | input | 0.004 | 0.004 |
| GCLK | output | - | - |
| VDD | power | - | - |
| VSS | power | - | - |

Delay and transition (ns) on the first arc at input slew 0.15 ns and load 10.0 fF; leakage averaged over input states (nW).

| | arc | rise delay | fall delay | rise tran | fall tran | leakage |
|---|---|---|---|---|---|---|
| hs33_lgcp_1 tt | CLK -> GCLK | 0.360 | 0.268 | 0.284 | 0.111 | 0.00216 |
| sg13g2_lgcp_1 typ 1.2 V | CLK -> GCLK | 0.148 | 0.136 | 0.056 | 0.044 | 0.39 |
| hs33_lgcp_1 ss | CLK -> GCLK | 0.543 | 0.385 | 0.455 | 0.165 | 0.184 |
| sg13g2_lgcp_1 slow 1.08 V | CLK -> GCLK | 0.211 | 0.192 | 0.085 | 0.069 | 1.82 |

![layout of hs33_lgcp_1](hs33_lgcp_1.png)
