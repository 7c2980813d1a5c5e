# hs33_tcff21

Function: Q = D at each rising edge of CLK (D flip-flop). Thick-oxide sg13_hv_nmos/sg13_hv_pmos, L 0.45 um, VDD 3.3 V. Views: `lef/hs33_tcff21.lef`, `verilog/hs33_tcff21.v`, `cdl/hs33_tcff21.cdl`, `lib/hs33_<corner>.lib`.

| area | sites | um2 |
|---|---|---|
| hs33_tcff21 | 33 | 59.88 |
| sg13g2_dfrbp_1 (kit, 1.2 V) | 29 | 52.62 |

| pin | direction | capacitance tt (pF) | capacitance ss (pF) |
|---|---|---|---|
| D | input | 0.036 | 0.034 |
| CLK | input | 0.015 | 0.014 |
| Q | output | - | - |
| VDD | power | - | - |
| VSS | power | - | - |

Delay and transition (ns) on the first arc at input slew 0.15 ns and load 10.0 fF; leakage averaged over input states (nW).

| | arc | rise delay | fall delay | rise tran | fall tran | leakage |
|---|---|---|---|---|---|---|
| hs33_tcff21 tt | CLK -> Q | 0.891 | 0.449 | 0.747 | 0.676 | 0.00276 |
| sg13g2_dfrbp_1 typ 1.2 V | CLK -> Q | 0.269 | 0.248 | 0.054 | 0.041 | 0.567 |
| hs33_tcff21 ss | CLK -> Q | 1.453 | 0.755 | 1.178 | 1.121 | 0.199 |
| sg13g2_dfrbp_1 slow 1.08 V | CLK -> Q | 0.398 | 0.371 | 0.083 | 0.067 | 2.63 |

Clocked gates (checks/clkgates.tcl on cdl/hs33_tcff21.cdl): 5 (5 tied to CLK, 0 through local clock inverters). Flop timing, power and PDP: docs/flops.md.

Known limits (checks this cell fails, tcl/limits.tcl; the test run prints them as XFAIL):

- cleanq_hs33_tcff21_tt_3p30V_25C_qfall (issue 12): Q is the slave's bistable node itself (21 T, no output inverter): its fall has a plateau inside 30-70 % of the swing while the bistable flips (10-90 % over 30-70 % time 1.64, a ramp gives 2.0), so the next gate (hs33_inv_1 into 10 fF) is 0.337 ns in SPICE against OpenSTA's 0.285 ns from the Liberty's ramp: -15.6 %, beyond 10 % (tests/test_cleanq.tcl); an NLDM table cannot describe the plateau; dont_use in synthesis (flow/platform_cells.tcl).
- cleanq_hs33_tcff21_ss_3p00V_125C_qfall (issue 12): the same plateau on the Q fall at ss 3.0 V 125 C: next gate 0.532 ns in SPICE, 0.442 ns in OpenSTA (-16.9 %); dont_use in synthesis (flow/platform_cells.tcl).
- cleanq_hs33_tcff21_ff_3p60V_m40C_qfall (issue 12): the same plateau on the Q fall at ff 3.6 V -40 C: next gate 0.234 ns in SPICE, 0.197 ns in OpenSTA (-15.8 %); dont_use in synthesis (flow/platform_cells.tcl).

![layout of hs33_tcff21](hs33_tcff21.png)
