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

Known limits (checks this cell fails, tcl/limits.tcl; the test run prints them as XFAIL):

- flopgrid_mc_hs33_dff17_fs_3p00V_m40C_inv1_s154 (issue 9): one of 200 mismatch samples (seed 154 of the kit's mos_fs_mismatch) at mos_fs, 3.0 V, -40 C with D from hs33_inv_1 loses a write of 1 in the master: D reaches only 2.47 V and x2 stays near 1.2 V against the keeper NM0 (0.3/0.9), so Q keeps 0 at 10 of 24 edges; it passes with an ideal D, and 0 of 200 fail at tt and at ss 3.0 V 125 C with either driver. NM0 and PM0 at L 1.35 pass it (0 of 200) but the drawn 24-site cell fails the kit's TGO.f/TGO.e (docs/flops_circuit.md).

![layout of hs33_dff17](hs33_dff17.png)
