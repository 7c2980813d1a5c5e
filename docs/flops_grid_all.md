# Flip-flops at the PVT grid

Made by `make allcorners` (bench/flops/allgrid.tcl, the benches of bench/flops/grid.tcl) on the extracted netlists (build/ext): at each of the 45 points (mos_tt/ss/ff/sf/fs x 3.0/3.3/3.6 V x -40/25/125 C; the 15 Liberty corners are the rows with each process at its nominal supply: tt/sf/fs 3.3 V, ss 3.0 V, ff 3.6 V) and for D from {ideal inv1}: function (48 random bits at 50 MHz, D also toggling while CLK is high and while it is low), transparency, floating nodes (8 states, +-1 uA). pass = every check with every driver; clock-to-Q = the worst over the drivers and the random sequence (CLK pin 50 % to Q 50 %, 10 fF). hs33_dfrbp_1 (RESET_B) is not in this bench. Monte Carlo of hs33_dff17: docs/flops_grid_hs33_dff17.md.

| point | hs33_dff17 | hs33_dff17 clock-to-Q r/f (ns) | hs33_tgff24 | hs33_tgff24 clock-to-Q r/f (ns) |
|---|---|---|---|---|
| tt_3p00V_m40C | pass | 0.391 / 0.482 | pass | 0.595 / 0.618 |
| tt_3p00V_25C | pass | 0.455 / 0.591 | pass | 0.674 / 0.712 |
| tt_3p00V_125C | pass | 0.571 / 0.759 | pass | 0.823 / 0.872 |
| tt_3p30V_m40C | pass | 0.366 / 0.395 | pass | 0.553 / 0.574 |
| tt_3p30V_25C | pass | 0.422 / 0.473 | pass | 0.615 / 0.649 |
| tt_3p30V_125C | pass | 0.525 / 0.609 | pass | 0.755 / 0.798 |
| tt_3p60V_m40C | pass | 0.347 / 0.339 | pass | 0.520 / 0.534 |
| tt_3p60V_25C | pass | 0.397 / 0.402 | pass | 0.585 / 0.606 |
| tt_3p60V_125C | pass | 0.491 / 0.513 | pass | 0.700 / 0.737 |
| ss_3p00V_m40C | pass | 0.444 / 0.648 | pass | 0.687 / 0.717 |
| ss_3p00V_25C | pass | 0.515 / 0.784 | pass | 0.783 / 0.816 |
| ss_3p00V_125C | pass | 0.636 / 0.985 | pass | 0.946 / 0.989 |
| ss_3p30V_m40C | pass | 0.414 / 0.502 | pass | 0.639 / 0.661 |
| ss_3p30V_25C | pass | 0.475 / 0.603 | pass | 0.720 / 0.750 |
| ss_3p30V_125C | pass | 0.587 / 0.765 | pass | 0.867 / 0.903 |
| ss_3p60V_m40C | pass | 0.394 / 0.422 | pass | 0.610 / 0.614 |
| ss_3p60V_25C | pass | 0.450 / 0.498 | pass | 0.676 / 0.701 |
| ss_3p60V_125C | pass | 0.549 / 0.630 | pass | 0.809 / 0.841 |
| ff_3p00V_m40C | pass | 0.350 / 0.380 | pass | 0.523 / 0.553 |
| ff_3p00V_25C | pass | 0.409 / 0.460 | pass | 0.592 / 0.627 |
| ff_3p00V_125C | pass | 0.516 / 0.600 | pass | 0.732 / 0.780 |
| ff_3p30V_m40C | pass | 0.326 / 0.320 | pass | 0.487 / 0.514 |
| ff_3p30V_25C | pass | 0.380 / 0.385 | pass | 0.552 / 0.581 |
| ff_3p30V_125C | pass | 0.475 / 0.498 | pass | 0.668 / 0.709 |
| ff_3p60V_m40C | pass | 0.309 / 0.282 | pass | 0.454 / 0.477 |
| ff_3p60V_25C | pass | 0.358 / 0.335 | pass | 0.514 / 0.544 |
| ff_3p60V_125C | pass | 0.444 / 0.428 | pass | 0.623 / 0.660 |
| sf_3p00V_m40C | pass | 0.392 / 0.559 | pass | 0.591 / 0.621 |
| sf_3p00V_25C | pass | 0.456 / 0.682 | pass | 0.667 / 0.708 |
| sf_3p00V_125C | pass | 0.571 / 0.865 | pass | 0.813 / 0.871 |
| sf_3p30V_m40C | pass | 0.367 / 0.445 | pass | 0.548 / 0.573 |
| sf_3p30V_25C | pass | 0.423 / 0.533 | pass | 0.611 / 0.648 |
| sf_3p30V_125C | pass | 0.526 / 0.681 | pass | 0.746 / 0.796 |
| sf_3p60V_m40C | pass | 0.349 / 0.377 | pass | 0.516 / 0.547 |
| sf_3p60V_25C | pass | 0.399 / 0.446 | pass | 0.573 / 0.603 |
| sf_3p60V_125C | pass | 0.491 / 0.568 | pass | 0.691 / 0.734 |
| fs_3p00V_m40C | pass | 0.394 / 0.425 | pass | 0.603 / 0.619 |
| fs_3p00V_25C | pass | 0.459 / 0.519 | FAIL | 0.686 / 0.716 |
| fs_3p00V_125C | pass | 0.574 / 0.673 | pass | 0.836 / 0.877 |
| fs_3p30V_m40C | pass | 0.365 / 0.355 | pass | 0.561 / 0.575 |
| fs_3p30V_25C | pass | 0.424 / 0.426 | pass | 0.633 / 0.654 |
| fs_3p30V_125C | pass | 0.528 / 0.551 | pass | 0.768 / 0.796 |
| fs_3p60V_m40C | pass | 0.348 / 0.311 | pass | 0.531 / 0.541 |
| fs_3p60V_25C | pass | 0.400 / 0.366 | pass | 0.591 / 0.610 |
| fs_3p60V_125C | pass | 0.495 / 0.468 | pass | 0.714 / 0.742 |

2 flops, 180 point/driver runs, 3526 s with 1 jobs.

Failures (the first check that failed at each point and driver):

- hs33_tgff24 fs_3p00V_25C inv1: float: error: hatsel: ngspice failed for hs33_tgff24 fs_3p00V_25C,inv1, fl111_fs_3p00V_25C_inv1.sp:
