# hs33_decap_8

Function: physical only (no logic). Thick-oxide sg13_hv_nmos/sg13_hv_pmos, L 0.45 um, VDD 3.3 V. Views: `lef/hs33_decap_8.lef`, `verilog/hs33_decap_8.v`, `cdl/hs33_decap_8.cdl`, `lib/hs33_<corner>.lib`.

| area | sites | um2 |
|---|---|---|
| hs33_decap_8 | 8 | 14.52 |
| sg13g2_decap_8 (kit, 1.2 V) | 7 | 12.70 |

| pin | direction | capacitance tt (pF) | capacitance ss (pF) |
|---|---|---|---|
| VDD | power | - | - |
| VSS | power | - | - |

Delay and transition (ns) on the first arc at input slew 0.15 ns and load 10.0 fF; leakage averaged over input states (nW).

| | arc | rise delay | fall delay | rise tran | fall tran | leakage |
|---|---|---|---|---|---|---|
| hs33_decap_8 tt |  | - | - | - | - | - |
| sg13g2_decap_8 typ 1.2 V |  | - | - | - | - | 0.791 |
| hs33_decap_8 ss |  | - | - | - | - | - |
| sg13g2_decap_8 slow 1.08 V |  | - | - | - | - | 0.197 |

![layout of hs33_decap_8](hs33_decap_8.png)
