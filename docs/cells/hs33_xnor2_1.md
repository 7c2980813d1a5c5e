# hs33_xnor2_1

Function: Y = !(A^B). Thick-oxide sg13_hv_nmos/sg13_hv_pmos, L 0.45 um, VDD 3.3 V. Views: `lef/hs33_xnor2_1.lef`, `verilog/hs33_xnor2_1.v`, `cdl/hs33_xnor2_1.cdl`, `lib/hs33_<corner>.lib`.

| area | sites | um2 |
|---|---|---|
| hs33_xnor2_1 | 11 | 19.96 |
| sg13g2_xnor2_1 (kit, 1.2 V) | 8 | 14.52 |

| pin | direction | capacitance tt (pF) | capacitance ss (pF) |
|---|---|---|---|
| A | input | 0.008 | 0.008 |
| B | input | 0.008 | 0.008 |
| Y | output | - | - |
| VDD | power | - | - |
| VSS | power | - | - |

Delay and transition (ns) on the first arc at input slew 0.15 ns and load 10.0 fF; leakage averaged over input states (nW).

| | arc | rise delay | fall delay | rise tran | fall tran | leakage |
|---|---|---|---|---|---|---|
| hs33_xnor2_1 tt | A -> Y | 0.312 | 0.171 | 0.337 | 0.161 | 0.00126 |
| sg13g2_xnor2_1 typ 1.2 V | A -> Y | 0.147 | 0.162 | 0.058 | 0.074 | 0.195 |
| hs33_xnor2_1 ss | A -> Y | 0.482 | 0.258 | 0.536 | 0.247 | 0.109 |
| sg13g2_xnor2_1 slow 1.08 V | A -> Y | 0.213 | 0.234 | 0.088 | 0.119 | 0.857 |

![layout of hs33_xnor2_1](hs33_xnor2_1.png)
