# hs33_antenna

Function: reverse-biased diodes from A to the rails (the router's antenna repair). Thick-oxide sg13_hv_nmos/sg13_hv_pmos, L 0.45 um, VDD 3.3 V. Views: `lef/hs33_antenna.lef`, `verilog/hs33_antenna.v`, `cdl/hs33_antenna.cdl`, `lib/hs33_<corner>.lib`.

| area | sites | um2 |
|---|---|---|
| hs33_antenna | 3 | 5.44 |
| sg13g2_antennanp (kit, 1.2 V) | 3 | 5.44 |

| pin | direction | capacitance tt (pF) | capacitance ss (pF) |
|---|---|---|---|
| A | input | 0.001 | 0.001 |
| VDD | power | - | - |
| VSS | power | - | - |

Delay and transition (ns) on the first arc at input slew 0.15 ns and load 10.0 fF; leakage averaged over input states (nW).

| | arc | rise delay | fall delay | rise tran | fall tran | leakage |
|---|---|---|---|---|---|---|
| hs33_antenna tt |  | - | - | - | - | 0.795 |
| sg13g2_antennanp typ 1.2 V |  | - | - | - | - | 0.00432 |
| hs33_antenna ss |  | - | - | - | - | 3.23 |
| sg13g2_antennanp slow 1.08 V |  | - | - | - | - | 0.00357 |

![layout of hs33_antenna](hs33_antenna.png)
