# hs33_dff17

Function: Q = D at each rising edge of CLK (D flip-flop). Thick-oxide sg13_hv_nmos/sg13_hv_pmos, L 0.45 um, VDD 3.3 V. Views: `lef/hs33_dff17.lef`, `verilog/hs33_dff17.v`, `cdl/hs33_dff17.cdl`, `lib/hs33_<corner>.lib`.

| area | sites | um2 |
|---|---|---|
| hs33_dff17 | 23 | 41.73 |
| sg13g2_dfrbp_1 (kit, 1.2 V) | 29 | 52.62 |

| pin | direction | capacitance tt (pF) | capacitance ss (pF) |
|---|---|---|---|
| D | input | 0.012 | 0.011 |
| CLK | input | 0.007 | 0.007 |
| Q | output | - | - |
| VDD | power | - | - |
| VSS | power | - | - |

Delay and transition (ns) on the first arc at input slew 0.15 ns and load 10.0 fF; leakage averaged over input states (nW).

| | arc | rise delay | fall delay | rise tran | fall tran | leakage |
|---|---|---|---|---|---|---|
| hs33_dff17 tt | CLK -> Q | 0.414 | 0.536 | 0.203 | 0.245 | 0.00212 |
| sg13g2_dfrbp_1 typ 1.2 V | CLK -> Q | 0.269 | 0.248 | 0.054 | 0.041 | 0.567 |
| hs33_dff17 ss | CLK -> Q | 0.613 | 0.981 | 0.319 | 0.407 | 0.157 |
| sg13g2_dfrbp_1 slow 1.08 V | CLK -> Q | 0.398 | 0.371 | 0.083 | 0.067 | 2.63 |

Clocked gates (checks/clkgates.tcl on cdl/hs33_dff17.cdl): 4 (4 tied to CLK, 0 through local clock inverters). Flop timing, power and PDP: docs/flops.md.

![layout of hs33_dff17](hs33_dff17.png)
