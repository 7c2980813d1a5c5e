# hs33_tcff21

Function: physical only (no logic). Thick-oxide sg13_hv_nmos/sg13_hv_pmos, L 0.45 um, VDD 3.3 V. Views: `lef/hs33_tcff21.lef`, `verilog/hs33_tcff21.v`, `cdl/hs33_tcff21.cdl`, `lib/hs33_<corner>.lib`.

| area | sites | um2 |
|---|---|---|
| hs33_tcff21 | 33 | 59.88 |
| sg13g2_dfrbp_1 (kit, 1.2 V) | 29 | 52.62 |

| pin | direction | capacitance tt (pF) | capacitance ss (pF) |
|---|---|---|---|
| D | input | 0.036 | 0.034 |
| CLK | input | 0.015 | 0.014 |
| Q | input | - | - |
| VDD | power | - | - |
| VSS | power | - | - |

Delay and transition (ns) on the first arc at input slew 0.15 ns and load 10.0 fF; leakage averaged over input states (nW).

| | arc | rise delay | fall delay | rise tran | fall tran | leakage |
|---|---|---|---|---|---|---|
| hs33_tcff21 tt | CLK -> Q | 0.890 | 0.449 | 0.746 | 0.674 | 0.00276 |
| sg13g2_dfrbp_1 typ 1.2 V | CLK -> Q | 0.269 | 0.248 | 0.054 | 0.041 | 0.567 |
| hs33_tcff21 ss | CLK -> Q | 1.453 | 0.753 | 1.178 | 1.121 | 0.199 |
| sg13g2_dfrbp_1 slow 1.08 V | CLK -> Q | 0.398 | 0.371 | 0.083 | 0.067 | 2.63 |

Clocked gates (checks/clkgates.tcl on cdl/hs33_tcff21.cdl): 5 (5 tied to CLK, 0 through local clock inverters). Flop timing, power and PDP: docs/flops.md.

![layout of hs33_tcff21](hs33_tcff21.png)
