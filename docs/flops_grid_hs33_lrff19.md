# hs33_lrff19 at the PVT grid

Made by bench/flops/grid.tcl on hs33_lrff19.spice (the Magic extraction), in two runs with `-jobs` 2 or 1 (issue 12):

    tclsh bench/flops/grid.tcl hs33_lrff19 NET -mc 0 -jobs 2            # the 45 points, D ideal and from hs33_inv_1
    tclsh bench/flops/grid.tcl hs33_lrff19 NET -points WORST -drivers inv1 -mc 200 -mcpoints "tt_3p30V_25C WORST"

(`make flopgrid CELL=hs33_lrff19` runs both in one, with Monte Carlo for both drivers; the time left on 2026-12-16 allowed the Monte Carlo only with D from hs33_inv_1.) Checks at each point: function (48 random bits at 50 MHz, D also toggling while CLK is high and while it is low), transparency, floating nodes (8 states, +-1 uA; a series-stack node on no gate named, not failed; every node keeps its state); pass/fail and the worst clock-to-Q (CLK pin 50 % to Q 50 %, 10 fF) over the random sequence. WORST: a failing point, else the one with the largest clock-to-Q.

| point | ideal | ideal clock-to-Q r/f (ns) | inv1 | inv1 clock-to-Q r/f (ns) |
|---|---|---|---|---|
| tt_3p00V_m40C | pass | 0.429 / 0.786 | pass | 0.424 / 0.790 |
| tt_3p00V_25C | pass | 0.508 / 0.934 | pass | 0.499 / 0.934 |
| tt_3p00V_125C | pass | 0.649 / 1.183 | pass | 0.635 / 1.183 |
| tt_3p30V_m40C | pass | 0.405 / 0.717 | pass | 0.399 / 0.717 |
| tt_3p30V_25C | pass | 0.470 / 0.842 | pass | 0.462 / 0.842 |
| tt_3p30V_125C | pass | 0.597 / 1.068 | pass | 0.587 / 1.069 |
| tt_3p60V_m40C | pass | 0.384 / 0.666 | pass | 0.380 / 0.666 |
| tt_3p60V_25C | pass | 0.443 / 0.779 | pass | 0.436 / 0.779 |
| tt_3p60V_125C | pass | 0.560 / 0.984 | pass | 0.548 / 0.983 |
| ss_3p00V_m40C | pass | 0.487 / 1.029 | pass | 0.481 / 1.121 |
| ss_3p00V_25C | pass | 0.571 / 1.072 | pass | 0.563 / 1.072 |
| ss_3p00V_125C | pass | 0.717 / 1.339 | pass | 0.704 / 1.339 |
| ss_3p30V_m40C | pass | 0.455 / 0.828 | pass | 0.448 / 0.828 |
| ss_3p30V_25C | pass | 0.530 / 0.965 | pass | 0.518 / 0.965 |
| ss_3p30V_125C | pass | 0.661 / 1.206 | pass | 0.649 / 1.206 |
| ss_3p60V_m40C | pass | 0.435 / 0.769 | pass | 0.428 / 0.769 |
| ss_3p60V_25C | pass | 0.496 / 0.889 | pass | 0.488 / 0.889 |
| ss_3p60V_125C | pass | 0.620 / 1.106 | pass | 0.609 / 1.106 |
| ff_3p00V_m40C | pass | 0.387 / 0.693 | pass | 0.381 / 0.692 |
| ff_3p00V_25C | pass | 0.456 / 0.821 | pass | 0.448 / 0.821 |
| ff_3p00V_125C | pass | 0.589 / 1.057 | pass | 0.578 / 1.057 |
| ff_3p30V_m40C | pass | 0.365 / 0.636 | pass | 0.358 / 0.636 |
| ff_3p30V_25C | pass | 0.423 / 0.748 | pass | 0.416 / 0.747 |
| ff_3p30V_125C | pass | 0.543 / 0.958 | pass | 0.533 / 0.959 |
| ff_3p60V_m40C | pass | 0.346 / 0.587 | pass | 0.339 / 0.587 |
| ff_3p60V_25C | pass | 0.402 / 0.694 | pass | 0.396 / 0.694 |
| ff_3p60V_125C | pass | 0.509 / 0.884 | pass | 0.501 / 0.884 |
| sf_3p00V_m40C | pass | 0.440 / 0.804 | pass | 0.434 / 0.804 |
| sf_3p00V_25C | pass | 0.518 / 0.947 | pass | 0.507 / 0.947 |
| sf_3p00V_125C | pass | 0.661 / 1.202 | pass | 0.647 / 1.202 |
| sf_3p30V_m40C | pass | 0.412 / 0.730 | pass | 0.408 / 0.729 |
| sf_3p30V_25C | pass | 0.479 / 0.858 | pass | 0.471 / 0.858 |
| sf_3p30V_125C | pass | 0.609 / 1.087 | pass | 0.597 / 1.087 |
| sf_3p60V_m40C | pass | 0.390 / 0.683 | pass | 0.390 / 0.675 |
| sf_3p60V_25C | pass | 0.453 / 0.790 | pass | 0.446 / 0.793 |
| sf_3p60V_125C | pass | 0.570 / 1.001 | pass | 0.560 / 1.001 |
| fs_3p00V_m40C | pass | 0.426 / 0.780 | pass | 0.420 / 0.784 |
| fs_3p00V_25C | pass | 0.501 / 0.925 | pass | 0.494 / 0.925 |
| fs_3p00V_125C | pass | 0.639 / 1.168 | pass | 0.627 / 1.168 |
| fs_3p30V_m40C | pass | 0.400 / 0.709 | pass | 0.392 / 0.709 |
| fs_3p30V_25C | pass | 0.463 / 0.833 | pass | 0.457 / 0.834 |
| fs_3p30V_125C | pass | 0.589 / 1.055 | pass | 0.580 / 1.055 |
| fs_3p60V_m40C | pass | 0.380 / 0.662 | pass | 0.374 / 0.662 |
| fs_3p60V_25C | pass | 0.438 / 0.768 | pass | 0.432 / 0.769 |
| fs_3p60V_125C | FAIL | 0.553 / 0.972 | pass | 0.541 / 0.972 |

Verdict: FAIL hs33_lrff19_grid: 1 of 90 point/driver runs failed

- FAIL fs_3p60V_125C ideal: transp: CLK=1,Q=0 0mV, CLK=0,Q=0 370mV, CLK=1,Q=1 0mV, CLK=0,Q=1 31mV

Monte Carlo (mos_<process>_mismatch, one `.option seed` per sample; checks function transp; D from hs33_inv_1):

| | result |
|---|---|
| MC | tt_3p30V_25C inv1: 0 of 200 failed; clock-to-Q rise mean 0.462 sd 0.0040 (0.453-0.479) ns, fall mean 0.843 sd 0.0059 (0.827-0.861) ns |
| MC | fs_3p60V_125C inv1: 0 of 200 failed; clock-to-Q rise mean 0.542 sd 0.0050 (0.531-0.561) ns, fall mean 0.972 sd 0.0067 (0.955-0.993) ns |

- PASS hs33_lrff19_mc tt_3p30V_25C inv1 (200 samples)
- PASS hs33_lrff19_mc fs_3p60V_125C inv1 (200 samples)

The failing point (not fixed): at mos_fs 3.6 V 125 C with D from an ideal
source, Q moves 370 mV (limit 10 % VDD = 360 mV) while CLK is low, Q = 0 and
D toggles. With CLK low the foot NM6 is off, and as x2 and x3 cross, NM4
and NM5 are on together for a moment: QB (high) and QS (low) share charge
through k, QB dips and the output inverter passes the dip to Q. The ideal
D edge makes x2/x3 cross fastest; from hs33_inv_1 (the weakest driver a
placer puts on D) the same point passes, and so do all 200 mismatch samples
there. A fix is longer NM4/NM5 (they are minimum devices, docs/flops_circuit.md),
which needs the layout's column 5 (NM4, split with the CLK gate of the p row)
and column 12 (NM5 with PM5) to change: not done in this session.
