# hs33_dff17 at the PVT grid

Made by `make flopgrid CELL=hs33_dff17` (bench/flops/grid.tcl) on hs33_dff17.spice (the Magic extraction), checks {function transp float} at each point (function: 48 random bits at 50 MHz, D also toggling while CLK is high and while it is low; transparency; floating nodes: 8 states, +-1 uA), D from {ideal inv1} (ideal source, hs33_inv_1); pass/fail and the worst clock-to-Q (CLK pin 50 % to Q 50 %, 10 fF) over the random sequence.

| point | ideal | ideal clock-to-Q r/f (ns) | inv1 | inv1 clock-to-Q r/f (ns) |
|---|---|---|---|---|
| tt_3p00V_m40C | pass | 0.375 / 0.498 | pass | 0.373 / 0.504 |
| tt_3p00V_25C | pass | 0.437 / 0.595 | pass | 0.434 / 0.597 |
| tt_3p00V_125C | pass | 0.546 / 0.751 | pass | 0.542 / 0.752 |
| tt_3p30V_m40C | pass | 0.348 / 0.421 | pass | 0.345 / 0.421 |
| tt_3p30V_25C | pass | 0.403 / 0.498 | pass | 0.400 / 0.498 |
| tt_3p30V_125C | pass | 0.500 / 0.623 | pass | 0.497 / 0.623 |
| tt_3p60V_m40C | pass | 0.328 / 0.369 | pass | 0.325 / 0.371 |
| tt_3p60V_25C | pass | 0.376 / 0.433 | pass | 0.375 / 0.432 |
| tt_3p60V_125C | pass | 0.466 / 0.539 | pass | 0.463 / 0.538 |
| ss_3p00V_m40C | pass | 0.428 / 0.657 | pass | 0.425 / 0.657 |
| ss_3p00V_25C | pass | 0.495 / 0.775 | pass | 0.491 / 0.775 |
| ss_3p00V_125C | pass | 0.609 / 0.957 | pass | 0.605 / 0.957 |
| ss_3p30V_m40C | pass | 0.396 / 0.537 | pass | 0.394 / 0.537 |
| ss_3p30V_25C | pass | 0.455 / 0.624 | pass | 0.453 / 0.625 |
| ss_3p30V_125C | pass | 0.559 / 0.773 | pass | 0.555 / 0.773 |
| ss_3p60V_m40C | pass | 0.375 / 0.465 | pass | 0.373 / 0.465 |
| ss_3p60V_25C | pass | 0.427 / 0.533 | pass | 0.424 / 0.534 |
| ss_3p60V_125C | pass | 0.522 / 0.656 | pass | 0.518 / 0.656 |
| ff_3p00V_m40C | pass | 0.332 / 0.397 | pass | 0.331 / 0.397 |
| ff_3p00V_25C | pass | 0.391 / 0.479 | pass | 0.388 / 0.479 |
| ff_3p00V_125C | pass | 0.491 / 0.608 | pass | 0.487 / 0.608 |
| ff_3p30V_m40C | pass | 0.311 / 0.344 | pass | 0.307 / 0.343 |
| ff_3p30V_25C | pass | 0.359 / 0.409 | pass | 0.358 / 0.407 |
| ff_3p30V_125C | pass | 0.450 / 0.517 | pass | 0.447 / 0.518 |
| ff_3p60V_m40C | pass | 0.290 / 0.307 | pass | 0.291 / 0.306 |
| ff_3p60V_25C | pass | 0.336 / 0.358 | pass | 0.335 / 0.359 |
| ff_3p60V_125C | pass | 0.419 / 0.453 | pass | 0.416 / 0.453 |
| sf_3p00V_m40C | pass | 0.375 / 0.569 | pass | 0.373 / 0.573 |
| sf_3p00V_25C | pass | 0.437 / 0.677 | pass | 0.434 / 0.677 |
| sf_3p00V_125C | pass | 0.544 / 0.845 | pass | 0.540 / 0.847 |
| sf_3p30V_m40C | pass | 0.349 / 0.477 | pass | 0.344 / 0.476 |
| sf_3p30V_25C | pass | 0.403 / 0.553 | pass | 0.400 / 0.555 |
| sf_3p30V_125C | pass | 0.499 / 0.692 | pass | 0.496 / 0.692 |
| sf_3p60V_m40C | pass | 0.327 / 0.411 | pass | 0.325 / 0.413 |
| sf_3p60V_25C | pass | 0.378 / 0.479 | pass | 0.375 / 0.479 |
| sf_3p60V_125C | pass | 0.464 / 0.592 | pass | 0.461 / 0.593 |
| fs_3p00V_m40C | pass | 0.377 / 0.446 | pass | 0.374 / 0.446 |
| fs_3p00V_25C | pass | 0.440 / 0.531 | pass | 0.436 / 0.532 |
| fs_3p00V_125C | pass | 0.549 / 0.672 | pass | 0.544 / 0.672 |
| fs_3p30V_m40C | pass | 0.349 / 0.382 | pass | 0.346 / 0.383 |
| fs_3p30V_25C | pass | 0.405 / 0.450 | pass | 0.403 / 0.448 |
| fs_3p30V_125C | pass | 0.503 / 0.566 | pass | 0.500 / 0.565 |
| fs_3p60V_m40C | pass | 0.328 / 0.337 | pass | 0.327 / 0.337 |
| fs_3p60V_25C | pass | 0.380 / 0.394 | pass | 0.378 / 0.396 |
| fs_3p60V_125C | pass | 0.469 / 0.494 | pass | 0.465 / 0.494 |

Monte Carlo (mos_<process>_mismatch, one `.option seed` per sample; checks function transp):

| | result |
|---|---|
| MC | tt_3p30V_25C ideal: 0 of 200 failed; clock-to-Q rise mean 0.402 sd 0.0042 (0.391-0.415) ns, fall mean 0.498 sd 0.0092 (0.470-0.521) ns |
| MC | tt_3p30V_25C inv1: 0 of 200 failed; clock-to-Q rise mean 0.400 sd 0.0041 (0.388-0.414) ns, fall mean 0.498 sd 0.0095 (0.470-0.523) ns |
| MC | ss_3p00V_125C ideal: 0 of 200 failed; clock-to-Q rise mean 0.609 sd 0.0069 (0.589-0.632) ns, fall mean 0.957 sd 0.0233 (0.897-1.027) ns |
| MC | ss_3p00V_125C inv1: 0 of 200 failed; clock-to-Q rise mean 0.605 sd 0.0067 (0.585-0.628) ns, fall mean 0.957 sd 0.0233 (0.898-1.028) ns |
| MC | fs_3p00V_m40C inv1: 1 of 200 failed (seed 154: a write of 1 lost in the master, x2 stuck at 1.19 V against NM0; the same sample fails on the cell before NO/NM2/PM8 changed, e43fe5b: docs/flops_circuit.md); clock-to-Q of the 199 that pass rise mean 0.374 sd 0.0039 (0.363-0.391) ns, fall mean 0.446 sd 0.0098 (0.420-0.472) ns (extra run: -points fs_3p00V_m40C -drivers inv1 -mcpoints fs_3p00V_m40C) |
