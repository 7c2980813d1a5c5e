# hs33_tcff21 at the PVT grid

Made by bench/flops/grid.tcl on hs33_tcff21.spice (the Magic extraction), in two runs with `-jobs` 2 or 1 (issue 12):

    tclsh bench/flops/grid.tcl hs33_tcff21 NET -mc 0 -jobs 2            # the 45 points, D ideal and from hs33_inv_1
    tclsh bench/flops/grid.tcl hs33_tcff21 NET -points WORST -drivers inv1 -mc 200 -mcpoints "tt_3p30V_25C WORST"

(`make flopgrid CELL=hs33_tcff21` runs both in one, with Monte Carlo for both drivers; the time left on 2026-12-16 allowed the Monte Carlo only with D from hs33_inv_1.) Checks at each point: function (48 random bits at 50 MHz, D also toggling while CLK is high and while it is low), transparency, floating nodes (8 states, +-1 uA; a series-stack node on no gate named, not failed; every node keeps its state); pass/fail and the worst clock-to-Q (CLK pin 50 % to Q 50 %, 10 fF) over the random sequence. WORST: a failing point, else the one with the largest clock-to-Q.

| point | ideal | ideal clock-to-Q r/f (ns) | inv1 | inv1 clock-to-Q r/f (ns) |
|---|---|---|---|---|
| tt_3p00V_m40C | pass | 0.754 / 0.371 | pass | 0.749 / 0.374 |
| tt_3p00V_25C | pass | 0.962 / 0.494 | pass | 0.955 / 0.493 |
| tt_3p00V_125C | pass | 1.376 / 0.720 | pass | 1.362 / 0.719 |
| tt_3p30V_m40C | pass | 0.694 / 0.351 | pass | 0.692 / 0.351 |
| tt_3p30V_25C | pass | 0.895 / 0.460 | pass | 0.887 / 0.459 |
| tt_3p30V_125C | pass | 1.290 / 0.668 | pass | 1.277 / 0.668 |
| tt_3p60V_m40C | pass | 0.656 / 0.333 | pass | 0.655 / 0.333 |
| tt_3p60V_25C | pass | 0.851 / 0.436 | pass | 0.843 / 0.437 |
| tt_3p60V_125C | pass | 1.232 / 0.630 | pass | 1.219 / 0.630 |
| ss_3p00V_m40C | pass | 0.847 / 0.412 | pass | 0.842 / 0.412 |
| ss_3p00V_25C | pass | 1.060 / 0.539 | pass | 1.048 / 0.537 |
| ss_3p00V_125C | pass | 1.470 / 0.775 | pass | 1.456 / 0.775 |
| ss_3p30V_m40C | pass | 0.775 / 0.386 | pass | 0.769 / 0.386 |
| ss_3p30V_25C | pass | 0.977 / 0.501 | pass | 0.971 / 0.501 |
| ss_3p30V_125C | pass | 1.372 / 0.719 | pass | 1.359 / 0.716 |
| ss_3p60V_m40C | pass | 0.728 / 0.365 | pass | 0.725 / 0.367 |
| ss_3p60V_25C | pass | 0.925 / 0.474 | pass | 0.916 / 0.474 |
| ss_3p60V_125C | pass | 1.306 / 0.677 | pass | 1.294 / 0.676 |
| ff_3p00V_m40C | pass | 0.682 / 0.341 | pass | 0.677 / 0.341 |
| ff_3p00V_25C | pass | 0.888 / 0.453 | pass | 0.881 / 0.453 |
| ff_3p00V_125C | pass | 1.296 / 0.667 | pass | 1.282 / 0.667 |
| ff_3p30V_m40C | pass | 0.631 / 0.317 | pass | 0.627 / 0.317 |
| ff_3p30V_25C | pass | 0.831 / 0.423 | pass | 0.822 / 0.423 |
| ff_3p30V_125C | pass | 1.219 / 0.618 | pass | 1.205 / 0.618 |
| ff_3p60V_m40C | pass | 0.597 / 0.303 | pass | 0.599 / 0.302 |
| ff_3p60V_25C | pass | 0.792 / 0.401 | pass | 0.784 / 0.401 |
| ff_3p60V_125C | pass | 1.165 / 0.585 | pass | 1.152 / 0.585 |
| sf_3p00V_m40C | pass | 0.756 / 0.401 | pass | 0.754 / 0.401 |
| sf_3p00V_25C | pass | 0.980 / 0.531 | pass | 0.973 / 0.528 |
| sf_3p00V_125C | pass | 1.421 / 0.778 | pass | 1.407 / 0.778 |
| sf_3p30V_m40C | pass | 0.704 / 0.373 | pass | 0.699 / 0.374 |
| sf_3p30V_25C | pass | 0.918 / 0.495 | pass | 0.909 / 0.492 |
| sf_3p30V_125C | pass | 1.344 / 0.721 | pass | 1.331 / 0.721 |
| sf_3p60V_m40C | pass | 0.671 / 0.357 | pass | 0.666 / 0.357 |
| sf_3p60V_25C | pass | 0.880 / 0.470 | pass | 0.872 / 0.470 |
| sf_3p60V_125C | pass | 1.298 / 0.683 | pass | 1.281 / 0.684 |
| fs_3p00V_m40C | pass | 0.754 / 0.351 | pass | 0.748 / 0.351 |
| fs_3p00V_25C | pass | 0.953 / 0.463 | pass | 0.944 / 0.464 |
| fs_3p00V_125C | pass | 1.338 / 0.670 | pass | 1.324 / 0.670 |
| fs_3p30V_m40C | pass | 0.691 / 0.328 | pass | 0.686 / 0.327 |
| fs_3p30V_25C | pass | 0.880 / 0.430 | pass | 0.872 / 0.430 |
| fs_3p30V_125C | pass | 1.247 / 0.620 | pass | 1.235 / 0.620 |
| fs_3p60V_m40C | pass | 0.652 / 0.312 | pass | 0.647 / 0.312 |
| fs_3p60V_25C | pass | 0.830 / 0.407 | pass | 0.824 / 0.407 |
| fs_3p60V_125C | pass | 1.181 / 0.585 | pass | 1.169 / 0.584 |

Verdict: PASS hs33_tcff21_grid (90 point/driver runs, checks function transp float)

Monte Carlo (mos_<process>_mismatch, one `.option seed` per sample; checks function transp; D from hs33_inv_1):

| | result |
|---|---|
| MC | tt_3p30V_25C inv1: 0 of 200 failed; clock-to-Q rise mean 0.889 sd 0.0080 (0.868-0.909) ns, fall mean 0.460 sd 0.0033 (0.451-0.471) ns |
| MC | ss_3p00V_125C inv1: 1 of 200 failed; clock-to-Q rise mean 1.458 sd 0.0142 (1.422-1.495) ns, fall mean 0.775 sd 0.0064 (0.759-0.795) ns |

- PASS hs33_tcff21_mc tt_3p30V_25C inv1 (200 samples)
- FAIL hs33_tcff21_mc ss_3p00V_125C inv1: 1 failed: {seed 62: function: error: hatsel: ngspice failed for hs33_tcff21 ss_3p00V_125C,inv1,62 fn_ss_3p00V_125C_mos_ss_mismatch_inv1_s62.sp:}

Sample 62 at ss_3p00V_125C is no circuit failure: its function deck's
ngspice was stopped from outside at 15:13:48 (the log ends mid-run, no
ngspice message; decks of two other grids running then ended the same
second). Run again alone (grid::run with seed 62, same deck): pass,
clock-to-Q 1.468 / 0.776 ns. So 0 of 200 samples fail at either point.

Worst point: ss_3p00V_125C (largest clock-to-Q, Q rise 1.470 ns with an
ideal D: Q is the bistable node itself, pulled up through PM3 from the
virtual supply f, docs/char.md). No point fails.
