# hs33_dfrbp_1

Function: Q = D at each rising edge of CLK (D flip-flop), Q_N = !Q; RESET_B = 0 clears Q to 0 at once (asynchronous, active low). Thick-oxide sg13_hv_nmos/sg13_hv_pmos, L 0.45 um, VDD 3.3 V. Views: `lef/hs33_dfrbp_1.lef`, `verilog/hs33_dfrbp_1.v`, `cdl/hs33_dfrbp_1.cdl`, `lib/hs33_<corner>.lib`.

| area | sites | um2 |
|---|---|---|
| hs33_dfrbp_1 | 30 | 54.43 |
| sg13g2_dfrbp_1 (kit, 1.2 V) | 29 | 52.62 |

| pin | direction | capacitance tt (pF) | capacitance ss (pF) |
|---|---|---|---|
| D | input | 0.004 | 0.004 |
| CLK | input | 0.004 | 0.004 |
| RESET_B | input | 0.011 | 0.01 |
| Q | output | - | - |
| Q_N | output | - | - |
| VDD | power | - | - |
| VSS | power | - | - |

Delay and transition (ns) on the first arc at input slew 0.15 ns and load 10.0 fF; leakage averaged over input states (nW).

| | arc | rise delay | fall delay | rise tran | fall tran | leakage |
|---|---|---|---|---|---|---|
| hs33_dfrbp_1 tt | CLK -> Q | 0.652 | 0.703 | 0.169 | 0.114 | 0.00617 |
| sg13g2_dfrbp_1 typ 1.2 V | CLK -> Q | 0.269 | 0.248 | 0.054 | 0.041 | 0.567 |
| hs33_dfrbp_1 ss | CLK -> Q | 0.985 | 1.067 | 0.268 | 0.173 | 0.459 |
| sg13g2_dfrbp_1 slow 1.08 V | CLK -> Q | 0.398 | 0.371 | 0.083 | 0.067 | 2.63 |

Clocked gates (checks/clkgates.tcl on cdl/hs33_dfrbp_1.cdl): 12 (2 tied to CLK, 10 through local clock inverters). Flop timing, power and PDP: docs/flops.md.

![layout of hs33_dfrbp_1](hs33_dfrbp_1.png)
