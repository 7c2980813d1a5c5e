# hs33_dlhq_1

Function: Q = D while GATE = 1, held while GATE = 0 (positive-level latch). Thick-oxide sg13_hv_nmos/sg13_hv_pmos, L 0.45 um, VDD 3.3 V. Views: `lef/hs33_dlhq_1.lef`, `verilog/hs33_dlhq_1.v`, `cdl/hs33_dlhq_1.cdl`, `lib/hs33_<corner>.lib`.

| area | sites | um2 |
|---|---|---|
| hs33_dlhq_1 | 12 | 21.77 |
| sg13g2_dlhq_1 (kit, 1.2 V) | 17 | 30.84 |

| pin | direction | capacitance tt (pF) | capacitance ss (pF) |
|---|---|---|---|
| D | input | 0.003 | 0.003 |
| GATE | input | 0.009 | 0.009 |
| Q | output | - | - |
| VDD | power | - | - |
| VSS | power | - | - |

Delay and transition (ns) on the first arc at input slew 0.15 ns and load 10.0 fF; leakage averaged over input states (nW).

| | arc | rise delay | fall delay | rise tran | fall tran | leakage |
|---|---|---|---|---|---|---|
| hs33_dlhq_1 tt | D -> Q | 0.284 | 0.317 | 0.198 | 0.139 | 0.0015 |
| sg13g2_dlhq_1 typ 1.2 V | D -> Q | 0.252 | 0.227 | 0.052 | 0.041 | 0.369 |
| hs33_dlhq_1 ss | D -> Q | 0.427 | 0.468 | 0.310 | 0.208 | 0.138 |
| sg13g2_dlhq_1 slow 1.08 V | D -> Q | 0.376 | 0.338 | 0.080 | 0.067 | 1.7 |

![layout of hs33_dlhq_1](hs33_dlhq_1.png)
