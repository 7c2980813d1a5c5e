# hs33_decap_4

Function: physical only (no logic). Thick-oxide sg13_hv_nmos/sg13_hv_pmos, L 0.45 um, VDD 3.3 V. Views: `lef/hs33_decap_4.lef`, `verilog/hs33_decap_4.v`, `cdl/hs33_decap_4.cdl`, `lib/hs33_<corner>.lib`.

| area | sites | um2 |
|---|---|---|
| hs33_decap_4 | 4 | 7.26 |
| sg13g2_decap_4 (kit, 1.2 V) | 4 | 7.26 |

| pin | direction | capacitance tt (pF) | capacitance ss (pF) |
|---|---|---|---|
| VDD | power | - | - |
| VSS | power | - | - |

Delay and transition (ns) on the first arc at input slew 0.15 ns and load 10.0 fF; leakage averaged over input states (nW).

| | arc | rise delay | fall delay | rise tran | fall tran | leakage |
|---|---|---|---|---|---|---|
| hs33_decap_4 tt |  | - | - | - | - | - |
| sg13g2_decap_4 typ 1.2 V |  | - | - | - | - | 0.396 |
| hs33_decap_4 ss |  | - | - | - | - | - |
| sg13g2_decap_4 slow 1.08 V |  | - | - | - | - | 0.0986 |

![layout of hs33_decap_4](hs33_decap_4.png)
