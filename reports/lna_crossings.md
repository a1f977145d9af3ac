# LNA at the corner crossings

The four crossings of the plan at schematic level, from the sizing's own runs of the sp, noise and dc benches (IBIAS 90 and 110 uA) on the first cut and the refined schematic, at commit 202dc0a, `vilmar size lna && make netlists && vilmar size-report`. They are to be run again on the extracted netlist once the layout exists.

| Crossing | MOS | Resistor and capacitor | VDD | Temperature |
|---|---|---|---|---|
| ss_cold | mos_ss | res_wcs, cap_wcs | 1.14 V | -40 C |
| ff_hot | mos_ff | res_bcs, cap_bcs | 1.14 V | 85 C |
| ss_bcs | mos_ss | res_bcs, cap_bcs | 1.14 V | 85 C |
| ff_wcs | mos_ff | res_wcs, cap_wcs | 1.26 V | -40 C |

## First cut

| Figure | Corner | IBIAS | Value | Row | Margin |
|---|---|---|---|---|---|
| dc.idd_ma | ff_hot | 110u | 9.542 | idd | +0.458 |
| dc.idd_ma | ff_wcs | 110u | 9.133 | idd | +0.867 |
| dc.idd_ma | ss_bcs | 110u | 9.400 | idd | +0.600 |
| dc.idd_ma | ss_cold | 110u | 9.015 | idd | +0.985 |
| noise.nf_max_db | ff_hot | 110u | 3.024 | nf | +0.976 |
| noise.nf_max_db | ff_hot | 90u | 3.238 | nf | +0.762 |
| noise.nf_max_db | ff_wcs | 110u | 1.884 | nf | +2.116 |
| noise.nf_max_db | ff_wcs | 90u | 2.026 | nf | +1.974 |
| noise.nf_max_db | ss_bcs | 110u | 3.115 | nf | +0.885 |
| noise.nf_max_db | ss_bcs | 90u | 3.273 | nf | +0.727 |
| noise.nf_max_db | ss_cold | 110u | 2.069 | nf | +1.931 |
| noise.nf_max_db | ss_cold | 90u | 2.123 | nf | +1.877 |
| noise.nf_ripple_db | ff_hot | 110u | 0.637 |  |  |
| noise.nf_ripple_db | ff_hot | 90u | 0.704 |  |  |
| noise.nf_ripple_db | ff_wcs | 110u | 0.361 |  |  |
| noise.nf_ripple_db | ff_wcs | 90u | 0.400 |  |  |
| noise.nf_ripple_db | ss_bcs | 110u | 0.548 |  |  |
| noise.nf_ripple_db | ss_bcs | 90u | 0.618 |  |  |
| noise.nf_ripple_db | ss_cold | 110u | 0.310 |  |  |
| noise.nf_ripple_db | ss_cold | 90u | 0.354 |  |  |
| sp.mu_min | ff_hot | 110u | 1.019 | mu | +0.018 |
| sp.mu_min | ff_hot | 90u | 1.019 | mu | +0.018 |
| sp.mu_min | ff_wcs | 110u | 1.056 | mu | +0.055 |
| sp.mu_min | ff_wcs | 90u | 1.056 | mu | +0.055 |
| sp.mu_min | ss_bcs | 110u | 1.019 | mu | +0.018 |
| sp.mu_min | ss_bcs | 90u | 1.019 | mu | +0.018 |
| sp.mu_min | ss_cold | 110u | 1.057 | mu | +0.056 |
| sp.mu_min | ss_cold | 90u | 1.057 | mu | +0.056 |
| sp.s11_max_db | ff_hot | 110u | -12.941 | s11 | +2.941 |
| sp.s11_max_db | ff_hot | 90u | -11.853 | s11 | +1.853 |
| sp.s11_max_db | ff_wcs | 110u | -11.710 | s11 | +1.710 |
| sp.s11_max_db | ff_wcs | 90u | -10.882 | s11 | +0.882 |
| sp.s11_max_db | ss_bcs | 110u | -12.162 | s11 | +2.162 |
| sp.s11_max_db | ss_bcs | 90u | -11.988 | s11 | +1.988 |
| sp.s11_max_db | ss_cold | 110u | -10.570 | s11 | +0.570 |
| sp.s11_max_db | ss_cold | 90u | -12.279 | s11 | +2.279 |
| sp.s12_max_db | ff_hot | 110u | -42.669 |  |  |
| sp.s12_max_db | ff_hot | 90u | -42.489 |  |  |
| sp.s12_max_db | ff_wcs | 110u | -45.005 |  |  |
| sp.s12_max_db | ff_wcs | 90u | -44.852 |  |  |
| sp.s12_max_db | ss_bcs | 110u | -43.948 |  |  |
| sp.s12_max_db | ss_bcs | 90u | -43.839 |  |  |
| sp.s12_max_db | ss_cold | 110u | -46.195 |  |  |
| sp.s12_max_db | ss_cold | 90u | -46.229 |  |  |
| sp.s21_min_db | ff_hot | 110u | 13.538 | s21 | +1.538 |
| sp.s21_min_db | ff_hot | 90u | 12.344 | s21 | +0.344 |
| sp.s21_min_db | ff_wcs | 110u | 16.113 | s21 | +4.113 |
| sp.s21_min_db | ff_wcs | 90u | 14.820 | s21 | +2.820 |
| sp.s21_min_db | ss_bcs | 110u | 13.952 | s21 | +1.952 |
| sp.s21_min_db | ss_bcs | 90u | 12.885 | s21 | +0.885 |
| sp.s21_min_db | ss_cold | 110u | 15.844 | s21 | +3.844 |
| sp.s21_min_db | ss_cold | 90u | 14.987 | s21 | +2.987 |
| sp.s22_max_db | ff_hot | 110u | -2.593 |  |  |
| sp.s22_max_db | ff_hot | 90u | -2.628 |  |  |
| sp.s22_max_db | ff_wcs | 110u | -2.811 |  |  |
| sp.s22_max_db | ff_wcs | 90u | -2.875 |  |  |
| sp.s22_max_db | ss_bcs | 110u | -2.525 |  |  |
| sp.s22_max_db | ss_bcs | 90u | -2.555 |  |  |
| sp.s22_max_db | ss_cold | 110u | -2.691 |  |  |
| sp.s22_max_db | ss_cold | 90u | -2.763 |  |  |

| Device and corner | VDS - VDsat mV |
|---|---|
| M1@slow at 90 uA | +63.4 |
| M2@slow at 90 uA | +10.3 |
| M3@slow at 90 uA | +350.8 |
| M1@ss_cold at 90 uA | +37.7 |
| M2@ss_cold at 90 uA | +35.0 |
| M3@ss_cold at 90 uA | +438.2 |

## Refined schematic

| Figure | Corner | IBIAS | Value | Row | Margin |
|---|---|---|---|---|---|
| dc.idd_ma | ff_hot | 110u | 9.213 | idd | +0.787 |
| dc.idd_ma | ff_wcs | 110u | 8.801 | idd | +1.199 |
| dc.idd_ma | ss_bcs | 110u | 9.050 | idd | +0.950 |
| dc.idd_ma | ss_cold | 110u | 8.613 | idd | +1.387 |
| noise.nf_max_db | ff_hot | 110u | 3.408 | nf | +0.592 |
| noise.nf_max_db | ff_hot | 90u | 3.636 | nf | +0.364 |
| noise.nf_max_db | ff_wcs | 110u | 2.221 | nf | +1.779 |
| noise.nf_max_db | ff_wcs | 90u | 2.378 | nf | +1.622 |
| noise.nf_max_db | ss_bcs | 110u | 3.517 | nf | +0.483 |
| noise.nf_max_db | ss_bcs | 90u | 3.668 | nf | +0.332 |
| noise.nf_max_db | ss_cold | 110u | 2.547 | nf | +1.453 |
| noise.nf_max_db | ss_cold | 90u | 2.546 | nf | +1.454 |
| noise.nf_ripple_db | ff_hot | 110u | 1.042 |  |  |
| noise.nf_ripple_db | ff_hot | 90u | 1.122 |  |  |
| noise.nf_ripple_db | ff_wcs | 110u | 0.677 |  |  |
| noise.nf_ripple_db | ff_wcs | 90u | 0.733 |  |  |
| noise.nf_ripple_db | ss_bcs | 110u | 0.967 |  |  |
| noise.nf_ripple_db | ss_bcs | 90u | 1.039 |  |  |
| noise.nf_ripple_db | ss_cold | 110u | 0.668 |  |  |
| noise.nf_ripple_db | ss_cold | 90u | 0.704 |  |  |
| sp.mu_min | ff_hot | 110u | 1.013 | mu | +0.012 |
| sp.mu_min | ff_hot | 90u | 1.013 | mu | +0.012 |
| sp.mu_min | ff_wcs | 110u | 1.038 | mu | +0.037 |
| sp.mu_min | ff_wcs | 90u | 1.038 | mu | +0.037 |
| sp.mu_min | ss_bcs | 110u | 1.013 | mu | +0.012 |
| sp.mu_min | ss_bcs | 90u | 1.013 | mu | +0.012 |
| sp.mu_min | ss_cold | 110u | 1.038 | mu | +0.037 |
| sp.mu_min | ss_cold | 90u | 1.038 | mu | +0.037 |
| sp.s11_max_db | ff_hot | 110u | -13.525 | s11 | +3.525 |
| sp.s11_max_db | ff_hot | 90u | -14.949 | s11 | +4.949 |
| sp.s11_max_db | ff_wcs | 110u | -13.208 | s11 | +3.208 |
| sp.s11_max_db | ff_wcs | 90u | -13.680 | s11 | +3.680 |
| sp.s11_max_db | ss_bcs | 110u | -12.589 | s11 | +2.589 |
| sp.s11_max_db | ss_bcs | 90u | -13.872 | s11 | +3.872 |
| sp.s11_max_db | ss_cold | 110u | -10.051 | s11 | +0.051 |
| sp.s11_max_db | ss_cold | 90u | -12.955 | s11 | +2.955 |
| sp.s12_max_db | ff_hot | 110u | -41.406 |  |  |
| sp.s12_max_db | ff_hot | 90u | -41.084 |  |  |
| sp.s12_max_db | ff_wcs | 110u | -43.783 |  |  |
| sp.s12_max_db | ff_wcs | 90u | -43.504 |  |  |
| sp.s12_max_db | ss_bcs | 110u | -42.728 |  |  |
| sp.s12_max_db | ss_bcs | 90u | -42.467 |  |  |
| sp.s12_max_db | ss_cold | 110u | -45.030 |  |  |
| sp.s12_max_db | ss_cold | 90u | -44.892 |  |  |
| sp.s21_min_db | ff_hot | 110u | 13.644 | s21 | +1.644 |
| sp.s21_min_db | ff_hot | 90u | 12.354 | s21 | +0.354 |
| sp.s21_min_db | ff_wcs | 110u | 15.910 | s21 | +3.910 |
| sp.s21_min_db | ff_wcs | 90u | 14.554 | s21 | +2.554 |
| sp.s21_min_db | ss_bcs | 110u | 13.889 | s21 | +1.889 |
| sp.s21_min_db | ss_bcs | 90u | 12.820 | s21 | +0.820 |
| sp.s21_min_db | ss_cold | 110u | 15.032 | s21 | +3.032 |
| sp.s21_min_db | ss_cold | 90u | 14.438 | s21 | +2.438 |
| sp.s22_max_db | ff_hot | 110u | -2.319 |  |  |
| sp.s22_max_db | ff_hot | 90u | -2.364 |  |  |
| sp.s22_max_db | ff_wcs | 110u | -2.759 |  |  |
| sp.s22_max_db | ff_wcs | 90u | -2.823 |  |  |
| sp.s22_max_db | ss_bcs | 110u | -2.262 |  |  |
| sp.s22_max_db | ss_bcs | 90u | -2.298 |  |  |
| sp.s22_max_db | ss_cold | 110u | -2.616 |  |  |
| sp.s22_max_db | ss_cold | 90u | -2.696 |  |  |

| Device and corner | VDS - VDsat mV |
|---|---|
| M1@slow at 90 uA | +24.1 |
| M2@slow at 90 uA | +88.0 |
| M3@slow at 90 uA | +380.1 |
| M1@ss_cold at 90 uA | -3.6 |
| M2@ss_cold at 90 uA | +115.9 |
| M3@ss_cold at 90 uA | +468.1 |
