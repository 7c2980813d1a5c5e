# hs33_xor2_1

Function: X = (A^B). Thick-oxide sg13_hv_nmos/sg13_hv_pmos, L 0.45 um, VDD 3.3 V. Views: `lef/hs33_xor2_1.lef`, `verilog/hs33_xor2_1.v`, `cdl/hs33_xor2_1.cdl`, `lib/hs33_<corner>.lib`.

| area | sites | um2 |
|---|---|---|
| hs33_xor2_1 | 11 | 19.96 |
| sg13g2_xor2_1 (kit, 1.2 V) | 8 | 14.52 |

| pin | direction | capacitance tt (pF) | capacitance ss (pF) |
|---|---|---|---|
| A | input | 0.008 | 0.008 |
| B | input | 0.008 | 0.008 |
| X | output | - | - |
| VDD | power | - | - |
| VSS | power | - | - |

Delay and transition (ns) on the first arc at input slew 0.15 ns and load 10.0 fF; leakage averaged over input states (nW).

| | arc | rise delay | fall delay | rise tran | fall tran | leakage |
|---|---|---|---|---|---|---|
| hs33_xor2_1 tt | A -> X | 0.340 | 0.314 | 0.318 | 0.116 | 0.00105 |
| sg13g2_xor2_1 typ 1.2 V | A -> X | 0.179 | 0.156 | 0.104 | 0.050 | 0.185 |
| hs33_xor2_1 ss | A -> X | 0.529 | 0.466 | 0.506 | 0.177 | 0.113 |
| sg13g2_xor2_1 slow 1.08 V | A -> X | 0.260 | 0.228 | 0.161 | 0.078 | 0.862 |

![layout of hs33_xor2_1](hs33_xor2_1.png)
