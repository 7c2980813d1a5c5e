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
| hs33_dff17 tt | CLK -> Q | 0.434 | 0.516 | 0.204 | 0.207 | 0.00222 |
| sg13g2_dfrbp_1 typ 1.2 V | CLK -> Q | 0.269 | 0.248 | 0.054 | 0.041 | 0.567 |
| hs33_dff17 ss | CLK -> Q | 0.640 | 1.009 | 0.321 | 0.349 | 0.163 |
| sg13g2_dfrbp_1 slow 1.08 V | CLK -> Q | 0.398 | 0.371 | 0.083 | 0.067 | 2.63 |

Clocked gates (checks/clkgates.tcl on cdl/hs33_dff17.cdl): 4 (4 tied to CLK, 0 through local clock inverters). Flop timing, power and PDP: docs/flops.md.

Known limits (checks this cell fails, tcl/limits.tcl; the test run prints them as XFAIL):

- cleanq_shape_hs33_dff17_sf_3p00V_125C_qfall (issue 9): at mos_sf, 3.0 V, 125 C the Q fall's 10-90 % time is 3.00 times its 30-70 % time (bound 3.0, tests/test_cleanq.tcl; 2.72-2.97 at the other points, 2.2-2.6 for the other flops): a slow start, not a shelf: QB, the output inverter's input, is written high through the nMOS pass NM4 against the slave's NM2 and creeps from 30 to 50 % of VDD before Q moves. OpenSTA predicts the next gate within 10 % at every Liberty corner (+6.8 % at tt).

![layout of hs33_dff17](hs33_dff17.png)
