# hs33_lrff19

Function: Q = D at each rising edge of CLK (D flip-flop). Thick-oxide sg13_hv_nmos/sg13_hv_pmos, L 0.45 um, VDD 3.3 V. Views: `lef/hs33_lrff19.lef`, `verilog/hs33_lrff19.v`, `cdl/hs33_lrff19.cdl`, `lib/hs33_<corner>.lib`.

| area | sites | um2 |
|---|---|---|
| hs33_lrff19 | 34 | 61.69 |
| sg13g2_dfrbp_1 (kit, 1.2 V) | 29 | 52.62 |

| pin | direction | capacitance tt (pF) | capacitance ss (pF) |
|---|---|---|---|
| D | input | 0.044 | 0.041 |
| CLK | input | 0.009 | 0.009 |
| Q | output | - | - |
| VDD | power | - | - |
| VSS | power | - | - |

Delay and transition (ns) on the first arc at input slew 0.15 ns and load 10.0 fF; leakage averaged over input states (nW).

| | arc | rise delay | fall delay | rise tran | fall tran | leakage |
|---|---|---|---|---|---|---|
| hs33_lrff19 tt | CLK -> Q | 0.445 | 0.851 | 0.208 | 0.201 | 0.00339 |
| sg13g2_dfrbp_1 typ 1.2 V | CLK -> Q | 0.269 | 0.248 | 0.054 | 0.041 | 0.567 |
| hs33_lrff19 ss | CLK -> Q | 0.668 | 1.339 | 0.329 | 0.312 | 0.244 |
| sg13g2_dfrbp_1 slow 1.08 V | CLK -> Q | 0.398 | 0.371 | 0.083 | 0.067 | 2.63 |

Clocked gates (checks/clkgates.tcl on cdl/hs33_lrff19.cdl): 3 (3 tied to CLK, 0 through local clock inverters). Flop timing, power and PDP: docs/flops.md.

Known limits (checks this cell fails, tcl/limits.tcl; the test run prints them as XFAIL):

- allgrid_hs33_lrff19_ss_3p60V_125C_ideal (issue 12): with D from an ideal source (a step no cell gives), Q moves 361 mV (limit 10 % of VDD, 360 mV) while CLK is low, Q = 0 and D toggles: with the foot NM6 off, NM4 and NM5 are on together while x2 and x3 cross, QB and QS share charge through k and the output inverter passes QB's dip to Q (docs/flops_circuit.md); with D from hs33_inv_1 every grid point passes, and 200 mismatch samples at fs 3.6 V 125 C pass; a fix is longer NM4/NM5 (make allcorners, bench/flops/allgrid.tcl).
- allgrid_hs33_lrff19_ff_3p60V_125C_ideal (issue 12): the same transparency dip with an ideal D: Q moves 362 mV (limit 360 mV); passes with D from hs33_inv_1.
- allgrid_hs33_lrff19_fs_3p00V_25C_ideal (issue 12): the same transparency dip with an ideal D: Q moves 308 mV (limit 300 mV); passes with D from hs33_inv_1.
- allgrid_hs33_lrff19_fs_3p00V_125C_ideal (issue 12): the same transparency dip with an ideal D: Q moves 318 mV (limit 300 mV); passes with D from hs33_inv_1.
- allgrid_hs33_lrff19_fs_3p30V_25C_ideal (issue 12): the same transparency dip with an ideal D: Q moves 353 mV (limit 330 mV); passes with D from hs33_inv_1.
- allgrid_hs33_lrff19_fs_3p30V_125C_ideal (issue 12): the same transparency dip with an ideal D: Q moves 378 mV (limit 330 mV); passes with D from hs33_inv_1.
- allgrid_hs33_lrff19_fs_3p60V_25C_ideal (issue 12): the same transparency dip with an ideal D: Q moves 400 mV (limit 360 mV); passes with D from hs33_inv_1.
- allgrid_hs33_lrff19_fs_3p60V_125C_ideal (issue 12): the same transparency dip with an ideal D: Q moves 440 mV (limit 360 mV); passes with D from hs33_inv_1.

![layout of hs33_lrff19](hs33_lrff19.png)
