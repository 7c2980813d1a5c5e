# hs33_dff17 at the PVT grid

Made by `make flopgrid CELL=hs33_dff17` (bench/flops/grid.tcl) on hs33_dff17.spice (the Magic extraction), checks {function transp float} at each point (function: 48 random bits at 50 MHz, D also toggling while CLK is high and while it is low; transparency; floating nodes: 8 states, +-1 uA), D from {ideal inv1} (ideal source, hs33_inv_1); pass/fail and the worst clock-to-Q (CLK pin 50 % to Q 50 %, 10 fF) over the random sequence.

| point | ideal | ideal clock-to-Q r/f (ns) | inv1 | inv1 clock-to-Q r/f (ns) |
|---|---|---|---|---|
| tt_3p00V_m40C | pass | 0.391 / 0.481 | pass | 0.389 / 0.482 |
| tt_3p00V_25C | pass | 0.455 / 0.589 | pass | 0.453 / 0.591 |
| tt_3p00V_125C | pass | 0.571 / 0.756 | pass | 0.566 / 0.759 |
| tt_3p30V_m40C | pass | 0.366 / 0.395 | pass | 0.362 / 0.395 |
| tt_3p30V_25C | pass | 0.422 / 0.471 | pass | 0.419 / 0.473 |
| tt_3p30V_125C | pass | 0.525 / 0.609 | pass | 0.521 / 0.608 |
| tt_3p60V_m40C | pass | 0.347 / 0.339 | pass | 0.342 / 0.336 |
| tt_3p60V_25C | pass | 0.397 / 0.402 | pass | 0.395 / 0.402 |
| tt_3p60V_125C | pass | 0.491 / 0.513 | pass | 0.488 / 0.513 |
| ss_3p00V_m40C | pass | 0.444 / 0.643 | pass | 0.440 / 0.648 |
| ss_3p00V_25C | pass | 0.515 / 0.784 | pass | 0.510 / 0.784 |
| ss_3p00V_125C | pass | 0.636 / 0.985 | pass | 0.632 / 0.985 |
| ss_3p30V_m40C | pass | 0.414 / 0.501 | pass | 0.412 / 0.502 |
| ss_3p30V_25C | pass | 0.475 / 0.603 | pass | 0.473 / 0.602 |
| ss_3p30V_125C | pass | 0.587 / 0.765 | pass | 0.581 / 0.764 |
| ss_3p60V_m40C | pass | 0.394 / 0.422 | pass | 0.392 / 0.422 |
| ss_3p60V_25C | pass | 0.450 / 0.498 | pass | 0.445 / 0.498 |
| ss_3p60V_125C | pass | 0.549 / 0.628 | pass | 0.545 / 0.630 |
| ff_3p00V_m40C | pass | 0.350 / 0.377 | pass | 0.347 / 0.380 |
| ff_3p00V_25C | pass | 0.409 / 0.459 | pass | 0.406 / 0.460 |
| ff_3p00V_125C | pass | 0.516 / 0.600 | pass | 0.511 / 0.600 |
| ff_3p30V_m40C | pass | 0.326 / 0.318 | pass | 0.320 / 0.320 |
| ff_3p30V_25C | pass | 0.380 / 0.384 | pass | 0.377 / 0.385 |
| ff_3p30V_125C | pass | 0.475 / 0.498 | pass | 0.471 / 0.498 |
| ff_3p60V_m40C | pass | 0.306 / 0.281 | pass | 0.309 / 0.282 |
| ff_3p60V_25C | pass | 0.358 / 0.334 | pass | 0.354 / 0.335 |
| ff_3p60V_125C | pass | 0.444 / 0.428 | pass | 0.440 / 0.428 |
| sf_3p00V_m40C | pass | 0.392 / 0.559 | pass | 0.388 / 0.559 |
| sf_3p00V_25C | pass | 0.456 / 0.680 | pass | 0.453 / 0.682 |
| sf_3p00V_125C | pass | 0.571 / 0.862 | pass | 0.566 / 0.865 |
| sf_3p30V_m40C | pass | 0.367 / 0.445 | pass | 0.363 / 0.444 |
| sf_3p30V_25C | pass | 0.423 / 0.533 | pass | 0.420 / 0.533 |
| sf_3p30V_125C | pass | 0.526 / 0.681 | pass | 0.522 / 0.681 |
| sf_3p60V_m40C | pass | 0.349 / 0.377 | pass | 0.346 / 0.377 |
| sf_3p60V_25C | pass | 0.399 / 0.446 | pass | 0.395 / 0.446 |
| sf_3p60V_125C | pass | 0.491 / 0.568 | pass | 0.487 / 0.567 |
| fs_3p00V_m40C | pass | 0.394 / 0.422 | pass | 0.391 / 0.425 |
| fs_3p00V_25C | pass | 0.459 / 0.519 | pass | 0.455 / 0.519 |
| fs_3p00V_125C | pass | 0.574 / 0.671 | pass | 0.569 / 0.673 |
| fs_3p30V_m40C | pass | 0.365 / 0.351 | pass | 0.365 / 0.355 |
| fs_3p30V_25C | pass | 0.424 / 0.426 | pass | 0.422 / 0.426 |
| fs_3p30V_125C | pass | 0.528 / 0.551 | pass | 0.525 / 0.550 |
| fs_3p60V_m40C | pass | 0.348 / 0.306 | pass | 0.342 / 0.311 |
| fs_3p60V_25C | pass | 0.400 / 0.365 | pass | 0.398 / 0.366 |
| fs_3p60V_125C | pass | 0.495 / 0.468 | pass | 0.491 / 0.468 |

Monte Carlo (mos_<process>_mismatch, one `.option seed` per sample; checks function transp):

| | result |
|---|---|
| MC | tt_3p30V_25C ideal: 0 of 200 failed; clock-to-Q rise mean 0.422 sd 0.0040 (0.410-0.432) ns, fall mean 0.471 sd 0.0116 (0.437-0.507) ns |
| MC | tt_3p30V_25C inv1: 0 of 200 failed; clock-to-Q rise mean 0.419 sd 0.0042 (0.408-0.431) ns, fall mean 0.473 sd 0.0115 (0.443-0.502) ns |
| MC | ss_3p00V_125C ideal: 0 of 200 failed; clock-to-Q rise mean 0.636 sd 0.0064 (0.618-0.651) ns, fall mean 0.985 sd 0.0327 (0.887-1.082) ns |
| MC | ss_3p00V_125C inv1: 0 of 200 failed; clock-to-Q rise mean 0.631 sd 0.0069 (0.613-0.650) ns, fall mean 0.989 sd 0.0333 (0.903-1.078) ns |
| MC | fs_3p00V_m40C inv1: 0 of 200 failed; clock-to-Q rise mean 0.390 sd 0.0037 (0.381-0.401) ns, fall mean 0.426 sd 0.0106 (0.396-0.452) ns (extra run: -points fs_3p00V_m40C -mcpoints fs_3p00V_m40C) |
