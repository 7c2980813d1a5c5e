# hs33_or2_1

Function: X = (A|B). Thick-oxide sg13_hv_nmos/sg13_hv_pmos, L 0.45 um, VDD 3.3 V. Views: `lef/hs33_or2_1.lef`, `verilog/hs33_or2_1.v`, `cdl/hs33_or2_1.cdl`, `lib/hs33_<corner>.lib`.

| area | sites | um2 |
|---|---|---|
| hs33_or2_1 | 7 | 12.70 |
| sg13g2_or2_1 (kit, 1.2 V) | 5 | 9.07 |

| pin | direction | capacitance tt (pF) | capacitance ss (pF) |
|---|---|---|---|
| A | input | 0.005 | 0.004 |
| B | input | 0.005 | 0.004 |
| X | output | - | - |
| VDD | power | - | - |
| VSS | power | - | - |

Delay and transition (ns) on the first arc at input slew 0.15 ns and load 10.0 fF; leakage averaged over input states (nW).

| | arc | rise delay | fall delay | rise tran | fall tran | leakage |
|---|---|---|---|---|---|---|
| hs33_or2_1 tt | A -> X | 0.221 | 0.288 | 0.142 | 0.108 | 0.000891 |
| sg13g2_or2_1 typ 1.2 V | A -> X | 0.137 | 0.163 | 0.054 | 0.050 | 0.115 |
| hs33_or2_1 ss | A -> X | 0.324 | 0.433 | 0.226 | 0.164 | 0.078 |
| sg13g2_or2_1 slow 1.08 V | A -> X | 0.194 | 0.238 | 0.082 | 0.079 | 0.523 |

![layout of hs33_or2_1](hs33_or2_1.png)
