# Flip-flops at the PVT grid

Made by `make allcorners` (bench/flops/allgrid.tcl, the benches of bench/flops/grid.tcl) on the extracted netlists (build/ext): at each of the 45 points (mos_tt/ss/ff/sf/fs x 3.0/3.3/3.6 V x -40/25/125 C; the 15 Liberty corners are the rows with each process at its nominal supply: tt/sf/fs 3.3 V, ss 3.0 V, ff 3.6 V) and for D from {ideal inv1}: function (48 random bits at 50 MHz, D also toggling while CLK is high and while it is low), transparency, floating nodes (8 states, +-1 uA). pass = every check with every driver; clock-to-Q = the worst over the drivers and the random sequence (CLK pin 50 % to Q 50 %, 10 fF). hs33_dfrbp_1 (RESET_B) is not in this bench. Monte Carlo of hs33_dff17: docs/flops_grid_hs33_dff17.md.

| point | hs33_dff17 | hs33_dff17 clock-to-Q r/f (ns) | hs33_lrff19 | hs33_lrff19 clock-to-Q r/f (ns) | hs33_tcff21 | hs33_tcff21 clock-to-Q r/f (ns) | hs33_tgff24 | hs33_tgff24 clock-to-Q r/f (ns) |
|---|---|---|---|---|---|---|---|---|
| tt_3p00V_m40C | pass | 0.375 / 0.504 | pass | 0.407 / 0.793 | pass | 0.754 / 0.374 | pass | 0.595 / 0.618 |
| tt_3p00V_25C | pass | 0.437 / 0.597 | pass | 0.481 / 0.936 | pass | 0.962 / 0.494 | pass | 0.674 / 0.712 |
| tt_3p00V_125C | pass | 0.546 / 0.752 | pass | 0.615 / 1.190 | pass | 1.376 / 0.720 | pass | 0.823 / 0.872 |
| tt_3p30V_m40C | pass | 0.348 / 0.421 | pass | 0.385 / 0.721 | pass | 0.694 / 0.351 | pass | 0.553 / 0.574 |
| tt_3p30V_25C | pass | 0.403 / 0.498 | pass | 0.446 / 0.850 | pass | 0.895 / 0.460 | pass | 0.615 / 0.649 |
| tt_3p30V_125C | pass | 0.500 / 0.623 | pass | 0.566 / 1.076 | pass | 1.290 / 0.668 | pass | 0.755 / 0.798 |
| tt_3p60V_m40C | pass | 0.328 / 0.371 | pass | 0.366 / 0.672 | pass | 0.656 / 0.333 | pass | 0.520 / 0.534 |
| tt_3p60V_25C | pass | 0.376 / 0.433 | pass | 0.421 / 0.786 | pass | 0.851 / 0.437 | pass | 0.585 / 0.606 |
| tt_3p60V_125C | pass | 0.466 / 0.539 | pass | 0.530 / 0.991 | pass | 1.232 / 0.630 | pass | 0.700 / 0.737 |
| ss_3p00V_m40C | pass | 0.428 / 0.657 | pass | 0.465 / 1.064 | pass | 0.847 / 0.412 | pass | 0.687 / 0.717 |
| ss_3p00V_25C | pass | 0.495 / 0.775 | pass | 0.541 / 1.075 | pass | 1.060 / 0.539 | pass | 0.783 / 0.816 |
| ss_3p00V_125C | pass | 0.609 / 0.957 | pass | 0.681 / 1.347 | pass | 1.470 / 0.775 | pass | 0.946 / 0.989 |
| ss_3p30V_m40C | pass | 0.396 / 0.537 | pass | 0.433 / 0.834 | pass | 0.775 / 0.386 | pass | 0.639 / 0.661 |
| ss_3p30V_25C | pass | 0.455 / 0.625 | pass | 0.501 / 0.971 | pass | 0.977 / 0.501 | pass | 0.720 / 0.750 |
| ss_3p30V_125C | pass | 0.559 / 0.773 | pass | 0.628 / 1.213 | pass | 1.372 / 0.719 | pass | 0.867 / 0.903 |
| ss_3p60V_m40C | pass | 0.375 / 0.465 | pass | 0.414 / 0.774 | pass | 0.728 / 0.367 | pass | 0.610 / 0.614 |
| ss_3p60V_25C | pass | 0.427 / 0.534 | pass | 0.472 / 0.895 | pass | 0.925 / 0.474 | pass | 0.676 / 0.701 |
| ss_3p60V_125C | pass | 0.522 / 0.656 | known limit | 0.588 / 1.115 | pass | 1.306 / 0.677 | pass | 0.809 / 0.841 |
| ff_3p00V_m40C | pass | 0.332 / 0.397 | pass | 0.368 / 0.697 | pass | 0.682 / 0.341 | pass | 0.523 / 0.553 |
| ff_3p00V_25C | pass | 0.391 / 0.479 | pass | 0.434 / 0.828 | pass | 0.888 / 0.453 | pass | 0.592 / 0.627 |
| ff_3p00V_125C | pass | 0.491 / 0.608 | pass | 0.558 / 1.065 | pass | 1.296 / 0.667 | pass | 0.732 / 0.780 |
| ff_3p30V_m40C | pass | 0.311 / 0.344 | pass | 0.347 / 0.640 | pass | 0.631 / 0.317 | pass | 0.487 / 0.514 |
| ff_3p30V_25C | pass | 0.359 / 0.409 | pass | 0.403 / 0.753 | pass | 0.831 / 0.423 | pass | 0.552 / 0.581 |
| ff_3p30V_125C | pass | 0.450 / 0.518 | pass | 0.515 / 0.968 | pass | 1.219 / 0.618 | pass | 0.668 / 0.709 |
| ff_3p60V_m40C | pass | 0.291 / 0.307 | pass | 0.329 / 0.592 | pass | 0.599 / 0.303 | pass | 0.454 / 0.477 |
| ff_3p60V_25C | pass | 0.336 / 0.359 | pass | 0.382 / 0.701 | pass | 0.792 / 0.401 | pass | 0.514 / 0.544 |
| ff_3p60V_125C | pass | 0.419 / 0.453 | known limit | 0.484 / 0.894 | pass | 1.165 / 0.585 | pass | 0.623 / 0.660 |
| sf_3p00V_m40C | pass | 0.375 / 0.573 | pass | 0.418 / 0.809 | pass | 0.756 / 0.401 | pass | 0.591 / 0.621 |
| sf_3p00V_25C | pass | 0.437 / 0.677 | pass | 0.491 / 0.953 | pass | 0.980 / 0.531 | pass | 0.667 / 0.708 |
| sf_3p00V_125C | pass | 0.544 / 0.847 | pass | 0.624 / 1.210 | pass | 1.421 / 0.778 | pass | 0.813 / 0.871 |
| sf_3p30V_m40C | pass | 0.349 / 0.477 | pass | 0.393 / 0.734 | pass | 0.704 / 0.374 | pass | 0.548 / 0.573 |
| sf_3p30V_25C | pass | 0.403 / 0.555 | pass | 0.455 / 0.864 | pass | 0.918 / 0.495 | pass | 0.611 / 0.648 |
| sf_3p30V_125C | pass | 0.499 / 0.692 | pass | 0.575 / 1.095 | pass | 1.344 / 0.721 | pass | 0.746 / 0.796 |
| sf_3p60V_m40C | pass | 0.327 / 0.413 | pass | 0.372 / 0.687 | pass | 0.671 / 0.357 | pass | 0.516 / 0.547 |
| sf_3p60V_25C | pass | 0.378 / 0.479 | pass | 0.428 / 0.800 | pass | 0.880 / 0.470 | pass | 0.573 / 0.603 |
| sf_3p60V_125C | pass | 0.464 / 0.593 | pass | 0.540 / 1.010 | pass | 1.298 / 0.684 | pass | 0.691 / 0.734 |
| fs_3p00V_m40C | pass | 0.377 / 0.446 | pass | 0.406 / 0.785 | pass | 0.754 / 0.351 | pass | 0.603 / 0.619 |
| fs_3p00V_25C | pass | 0.440 / 0.532 | known limit | 0.475 / 0.929 | pass | 0.953 / 0.464 | pass | 0.686 / 0.716 |
| fs_3p00V_125C | pass | 0.549 / 0.672 | known limit | 0.608 / 1.176 | pass | 1.338 / 0.670 | pass | 0.836 / 0.877 |
| fs_3p30V_m40C | pass | 0.349 / 0.383 | pass | 0.379 / 0.714 | pass | 0.691 / 0.328 | pass | 0.561 / 0.575 |
| fs_3p30V_25C | pass | 0.405 / 0.450 | known limit | 0.440 / 0.842 | pass | 0.880 / 0.430 | pass | 0.633 / 0.654 |
| fs_3p30V_125C | pass | 0.503 / 0.566 | known limit | 0.558 / 1.063 | pass | 1.247 / 0.620 | pass | 0.768 / 0.796 |
| fs_3p60V_m40C | pass | 0.328 / 0.337 | pass | 0.361 / 0.665 | pass | 0.652 / 0.312 | pass | 0.531 / 0.541 |
| fs_3p60V_25C | pass | 0.380 / 0.396 | known limit | 0.417 / 0.773 | pass | 0.830 / 0.407 | pass | 0.591 / 0.610 |
| fs_3p60V_125C | pass | 0.469 / 0.494 | known limit | 0.523 / 0.979 | pass | 1.181 / 0.585 | pass | 0.714 / 0.742 |

4 flops, 360 point/driver runs, 515 s with 6 jobs.

Known limits (tcl/limits.tcl, named in the cell's datasheet), still failing as stated:

- hs33_lrff19 ss_3p60V_125C ideal: transp: CLK=1,Q=0 0mV, CLK=0,Q=0 361mV, CLK=1,Q=1 0mV, CLK=0,Q=1 11mV (known limit of hs33_lrff19, issue 12: tcl/limits.tcl, its datasheet)
- hs33_lrff19 ff_3p60V_125C ideal: transp: CLK=1,Q=0 0mV, CLK=0,Q=0 362mV, CLK=1,Q=1 0mV, CLK=0,Q=1 16mV (known limit of hs33_lrff19, issue 12: tcl/limits.tcl, its datasheet)
- hs33_lrff19 fs_3p00V_25C ideal: transp: CLK=1,Q=0 0mV, CLK=0,Q=0 308mV, CLK=1,Q=1 0mV, CLK=0,Q=1 11mV (known limit of hs33_lrff19, issue 12: tcl/limits.tcl, its datasheet)
- hs33_lrff19 fs_3p00V_125C ideal: transp: CLK=1,Q=0 1mV, CLK=0,Q=0 318mV, CLK=1,Q=1 0mV, CLK=0,Q=1 10mV (known limit of hs33_lrff19, issue 12: tcl/limits.tcl, its datasheet)
- hs33_lrff19 fs_3p30V_25C ideal: transp: CLK=1,Q=0 0mV, CLK=0,Q=0 353mV, CLK=1,Q=1 0mV, CLK=0,Q=1 12mV (known limit of hs33_lrff19, issue 12: tcl/limits.tcl, its datasheet)
- hs33_lrff19 fs_3p30V_125C ideal: transp: CLK=1,Q=0 0mV, CLK=0,Q=0 378mV, CLK=1,Q=1 0mV, CLK=0,Q=1 14mV (known limit of hs33_lrff19, issue 12: tcl/limits.tcl, its datasheet)
- hs33_lrff19 fs_3p60V_25C ideal: transp: CLK=1,Q=0 0mV, CLK=0,Q=0 400mV, CLK=1,Q=1 0mV, CLK=0,Q=1 13mV (known limit of hs33_lrff19, issue 12: tcl/limits.tcl, its datasheet)
- hs33_lrff19 fs_3p60V_125C ideal: transp: CLK=1,Q=0 0mV, CLK=0,Q=0 440mV, CLK=1,Q=1 0mV, CLK=0,Q=1 22mV (known limit of hs33_lrff19, issue 12: tcl/limits.tcl, its datasheet)

Rerun with other integration options after ngspice stopped (timestep too small): {fl010_tt_3p00V_25C_inv1.sp (method=gear maxord=2)} {fl010_fs_3p30V_25C_inv1.sp (method=gear maxord=2)}
