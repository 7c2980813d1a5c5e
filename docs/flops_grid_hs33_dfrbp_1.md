# hs33_dfrbp_1 at the PVT grid

Made by bench/flops/grid.tcl on hs33_dfrbp_1_tied.spice (RESET_B tied high) (the Magic extraction), in two runs with `-jobs` 2 or 1 (issue 12):

    tclsh bench/flops/grid.tcl hs33_dfrbp_1 NET -mc 0 -jobs 2            # the 45 points, D ideal and from hs33_inv_1
    tclsh bench/flops/grid.tcl hs33_dfrbp_1 NET -points WORST -drivers inv1 -mc 200 -mcpoints "tt_3p30V_25C WORST"

(`make flopgrid CELL=hs33_dfrbp_1` runs both in one, with Monte Carlo for both drivers; the time left on 2026-12-16 allowed the Monte Carlo only with D from hs33_inv_1.) Checks at each point: function (48 random bits at 50 MHz, D also toggling while CLK is high and while it is low), transparency, floating nodes (8 states, +-1 uA; a series-stack node on no gate named, not failed; every node keeps its state); pass/fail and the worst clock-to-Q (CLK pin 50 % to Q 50 %, 10 fF) over the random sequence. WORST: a failing point, else the one with the largest clock-to-Q.

| point | ideal | ideal clock-to-Q r/f (ns) | inv1 | inv1 clock-to-Q r/f (ns) |
|---|---|---|---|---|
| tt_3p00V_m40C | pass | 0.607 / 0.662 | pass | 0.607 / 0.662 |
| tt_3p00V_25C | pass | 0.701 / 0.762 | pass | 0.696 / 0.762 |
| tt_3p00V_125C | pass | 0.860 / 0.935 | pass | 0.860 / 0.934 |
| tt_3p30V_m40C | pass | 0.566 / 0.609 | pass | 0.566 / 0.603 |
| tt_3p30V_25C | pass | 0.645 / 0.697 | pass | 0.645 / 0.694 |
| tt_3p30V_125C | pass | 0.791 / 0.854 | pass | 0.792 / 0.854 |
| tt_3p60V_m40C | pass | 0.537 / 0.565 | pass | 0.537 / 0.565 |
| tt_3p60V_25C | pass | 0.601 / 0.646 | pass | 0.604 / 0.648 |
| tt_3p60V_125C | pass | 0.739 / 0.791 | pass | 0.739 / 0.791 |
| ss_3p00V_m40C | pass | 0.702 / 0.766 | pass | 0.699 / 0.766 |
| ss_3p00V_25C | pass | 0.803 / 0.871 | pass | 0.803 / 0.872 |
| ss_3p00V_125C | pass | 0.979 / 1.063 | pass | 0.977 / 1.063 |
| ss_3p30V_m40C | pass | 0.651 / 0.704 | pass | 0.650 / 0.706 |
| ss_3p30V_25C | pass | 0.739 / 0.797 | pass | 0.736 / 0.797 |
| ss_3p30V_125C | pass | 0.900 / 0.968 | pass | 0.900 / 0.970 |
| ss_3p60V_m40C | pass | 0.615 / 0.658 | pass | 0.615 / 0.655 |
| ss_3p60V_25C | pass | 0.698 / 0.745 | pass | 0.694 / 0.743 |
| ss_3p60V_125C | pass | 0.841 / 0.897 | pass | 0.841 / 0.900 |
| ff_3p00V_m40C | pass | 0.541 / 0.582 | pass | 0.538 / 0.583 |
| ff_3p00V_25C | pass | 0.620 / 0.670 | pass | 0.620 / 0.671 |
| ff_3p00V_125C | pass | 0.770 / 0.834 | pass | 0.771 / 0.835 |
| ff_3p30V_m40C | pass | 0.504 / 0.546 | pass | 0.504 / 0.537 |
| ff_3p30V_25C | pass | 0.572 / 0.618 | pass | 0.569 / 0.618 |
| ff_3p30V_125C | pass | 0.710 / 0.761 | pass | 0.710 / 0.760 |
| ff_3p60V_m40C | pass | 0.468 / 0.507 | pass | 0.476 / 0.511 |
| ff_3p60V_25C | pass | 0.540 / 0.577 | pass | 0.540 / 0.579 |
| ff_3p60V_125C | pass | 0.661 / 0.706 | pass | 0.660 / 0.706 |
| sf_3p00V_m40C | pass | 0.608 / 0.661 | pass | 0.608 / 0.660 |
| sf_3p00V_25C | pass | 0.695 / 0.760 | pass | 0.697 / 0.760 |
| sf_3p00V_125C | pass | 0.855 / 0.931 | pass | 0.855 / 0.933 |
| sf_3p30V_m40C | pass | 0.563 / 0.604 | pass | 0.563 / 0.607 |
| sf_3p30V_25C | pass | 0.639 / 0.697 | pass | 0.639 / 0.697 |
| sf_3p30V_125C | FAIL | 0.000 / 0.000 | pass | 0.786 / 0.851 |
| sf_3p60V_m40C | pass | 0.531 / 0.571 | pass | 0.533 / 0.577 |
| sf_3p60V_25C | pass | 0.598 / 0.645 | pass | 0.597 / 0.646 |
| sf_3p60V_125C | pass | 0.730 / 0.787 | pass | 0.728 / 0.787 |
| fs_3p00V_m40C | pass | 0.611 / 0.664 | pass | 0.614 / 0.664 |
| fs_3p00V_25C | pass | 0.707 / 0.764 | pass | 0.706 / 0.764 |
| fs_3p00V_125C | pass | 0.871 / 0.938 | pass | 0.871 / 0.942 |
| fs_3p30V_m40C | pass | 0.572 / 0.610 | pass | 0.571 / 0.611 |
| fs_3p30V_25C | pass | 0.654 / 0.702 | pass | 0.655 / 0.702 |
| fs_3p30V_125C | pass | 0.801 / 0.859 | pass | 0.800 / 0.860 |
| fs_3p60V_m40C | pass | 0.542 / 0.576 | pass | 0.542 / 0.574 |
| fs_3p60V_25C | pass | 0.612 / 0.652 | pass | 0.612 / 0.652 |
| fs_3p60V_125C | pass | 0.745 / 0.794 | pass | 0.745 / 0.794 |

Verdict of the run (before the rerun below): FAIL hs33_dfrbp_1_grid: 1 of 90 point/driver runs failed

- FAIL sf_3p30V_125C ideal: function: error: hatsel: ngspice failed for hs33_dfrbp_1 sf_3p30V_125C,ideal, fn_sf_3p30V_125C_ideal.sp:; transp: error: hatsel: ngspice failed for hs33_dfrbp_1 sf_3p30V_125C,ideal, tr_sf_3p30V_125C_ideal.sp:

Monte Carlo (mos_<process>_mismatch, one `.option seed` per sample; checks function transp; D from hs33_inv_1):

| | result |
|---|---|
| MC | tt_3p30V_25C inv1: 0 of 200 failed; clock-to-Q rise mean 0.645 sd 0.0035 (0.635-0.655) ns, fall mean 0.696 sd 0.0046 (0.683-0.713) ns |
| MC | ss_3p00V_125C inv1: 0 of 200 failed; clock-to-Q rise mean 0.979 sd 0.0060 (0.964-0.996) ns, fall mean 1.062 sd 0.0069 (1.043-1.088) ns |

- PASS hs33_dfrbp_1_mc tt_3p30V_25C inv1 (200 samples)
- PASS hs33_dfrbp_1_mc ss_3p00V_125C inv1 (200 samples)

The point sf_3p30V_125C with an ideal D is no circuit failure: its function
and transparency decks' ngspice were stopped from outside at 15:13:48 (logs
end mid-run with no ngspice message; decks of two other grids running then
ended the same second). Run again alone (grid::run, same decks): pass,
clock-to-Q 0.786 / 0.850 ns. So 90 of 90 point/driver runs pass.

Worst point for the Monte Carlo: ss_3p00V_125C (largest clock-to-Q,
0.979 / 1.063 ns); a first Monte Carlo run had taken sf_3p30V_125C (the
stopped point counted as failing) and was stopped at its start.
