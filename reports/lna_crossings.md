# LNA at the corner crossings

The four crossings of the plan at schematic level, from the sizing's own runs of the sp, noise and dc benches (IBIAS 90 and 110 uA) on the first cut and the refined schematic, at commit bb7e137, `vilmar size lna && make netlists && vilmar size-report`. They are to be run again on the extracted netlist once the layout exists.

| Crossing | MOS | Resistor and capacitor | VDD | Temperature |
|---|---|---|---|---|
| ss_cold | mos_ss | res_wcs, cap_wcs | 1.14 V | -40 C |
| ff_hot | mos_ff | res_bcs, cap_bcs | 1.14 V | 85 C |
| ss_bcs | mos_ss | res_bcs, cap_bcs | 1.14 V | 85 C |
| ff_wcs | mos_ff | res_wcs, cap_wcs | 1.26 V | -40 C |

## First cut

| Figure | Corner | IBIAS | Value | Row | Margin |
|---|---|---|---|---|---|
| dc.idd_ma | ff_hot | 110u | 9.610 | idd | +0.390 |
| dc.idd_ma | ff_wcs | 110u | 8.804 | idd | +1.196 |
| dc.idd_ma | ss_bcs | 110u | 8.747 | idd | +1.253 |
| dc.idd_ma | ss_cold | 110u | 8.116 | idd | +1.884 |
| noise.nf_max_db | ff_hot | 110u | 2.845 | nf | +1.155 |
| noise.nf_max_db | ff_hot | 90u | 3.009 | nf | +0.991 |
| noise.nf_max_db | ff_wcs | 110u | 1.829 | nf | +2.171 |
| noise.nf_max_db | ff_wcs | 90u | 1.939 | nf | +2.061 |
| noise.nf_max_db | ss_bcs | 110u | 2.957 | nf | +1.043 |
| noise.nf_max_db | ss_bcs | 90u | 3.103 | nf | +0.897 |
| noise.nf_max_db | ss_cold | 110u | 2.046 | nf | +1.954 |
| noise.nf_max_db | ss_cold | 90u | 2.093 | nf | +1.907 |
| noise.nf_ripple_db | ff_hot | 110u | 0.653 |  |  |
| noise.nf_ripple_db | ff_hot | 90u | 0.689 |  |  |
| noise.nf_ripple_db | ff_wcs | 110u | 0.421 |  |  |
| noise.nf_ripple_db | ff_wcs | 90u | 0.444 |  |  |
| noise.nf_ripple_db | ss_bcs | 110u | 0.594 |  |  |
| noise.nf_ripple_db | ss_bcs | 90u | 0.640 |  |  |
| noise.nf_ripple_db | ss_cold | 110u | 0.409 |  |  |
| noise.nf_ripple_db | ss_cold | 90u | 0.437 |  |  |
| sp.mu_min | ff_hot | 110u | 1.018 | mu | +0.017 |
| sp.mu_min | ff_hot | 90u | 1.018 | mu | +0.017 |
| sp.mu_min | ff_wcs | 110u | 1.053 | mu | +0.052 |
| sp.mu_min | ff_wcs | 90u | 1.053 | mu | +0.052 |
| sp.mu_min | ss_bcs | 110u | 1.018 | mu | +0.017 |
| sp.mu_min | ss_bcs | 90u | 1.018 | mu | +0.017 |
| sp.mu_min | ss_cold | 110u | 1.053 | mu | +0.052 |
| sp.mu_min | ss_cold | 90u | 1.053 | mu | +0.052 |
| sp.s11_max_db | ff_hot | 110u | -14.403 | s11 | +4.403 |
| sp.s11_max_db | ff_hot | 90u | -15.495 | s11 | +5.495 |
| sp.s11_max_db | ff_wcs | 110u | -14.006 | s11 | +4.006 |
| sp.s11_max_db | ff_wcs | 90u | -15.066 | s11 | +5.066 |
| sp.s11_max_db | ss_bcs | 110u | -13.073 | s11 | +3.073 |
| sp.s11_max_db | ss_bcs | 90u | -14.035 | s11 | +4.035 |
| sp.s11_max_db | ss_cold | 110u | -11.457 | s11 | +1.457 |
| sp.s11_max_db | ss_cold | 90u | -13.947 | s11 | +3.947 |
| sp.s12_max_db | ff_hot | 110u | -43.972 |  |  |
| sp.s12_max_db | ff_hot | 90u | -43.677 |  |  |
| sp.s12_max_db | ff_wcs | 110u | -46.210 |  |  |
| sp.s12_max_db | ff_wcs | 90u | -45.936 |  |  |
| sp.s12_max_db | ss_bcs | 110u | -45.240 |  |  |
| sp.s12_max_db | ss_bcs | 90u | -44.991 |  |  |
| sp.s12_max_db | ss_cold | 110u | -47.452 |  |  |
| sp.s12_max_db | ss_cold | 90u | -47.306 |  |  |
| sp.s21_min_db | ff_hot | 110u | 13.572 | s21 | +1.572 |
| sp.s21_min_db | ff_hot | 90u | 12.565 | s21 | +0.565 |
| sp.s21_min_db | ff_wcs | 110u | 15.802 | s21 | +3.802 |
| sp.s21_min_db | ff_wcs | 90u | 14.721 | s21 | +2.721 |
| sp.s21_min_db | ss_bcs | 110u | 13.531 | s21 | +1.531 |
| sp.s21_min_db | ss_bcs | 90u | 12.522 | s21 | +0.522 |
| sp.s21_min_db | ss_cold | 110u | 14.840 | s21 | +2.840 |
| sp.s21_min_db | ss_cold | 90u | 14.069 | s21 | +2.069 |
| sp.s22_max_db | ff_hot | 110u | -3.408 |  |  |
| sp.s22_max_db | ff_hot | 90u | -3.450 |  |  |
| sp.s22_max_db | ff_wcs | 110u | -3.304 |  |  |
| sp.s22_max_db | ff_wcs | 90u | -3.322 |  |  |
| sp.s22_max_db | ss_bcs | 110u | -3.345 |  |  |
| sp.s22_max_db | ss_bcs | 90u | -3.389 |  |  |
| sp.s22_max_db | ss_cold | 110u | -3.090 |  |  |
| sp.s22_max_db | ss_cold | 90u | -3.106 |  |  |

| Device and corner | VDS - VDsat mV |
|---|---|
| M1@slow at 90 uA | +64.8 |
| M2@slow at 90 uA | +15.2 |
| M3@slow at 90 uA | +353.1 |
| M1@ss_cold at 90 uA | +46.7 |
| M2@ss_cold at 90 uA | +37.0 |
| M3@ss_cold at 90 uA | +444.1 |

## Refined schematic

| Figure | Corner | IBIAS | Value | Row | Margin |
|---|---|---|---|---|---|
| dc.idd_ma | ff_hot | 110u | 8.763 | idd | +1.237 |
| dc.idd_ma | ff_wcs | 110u | 8.081 | idd | +1.919 |
| dc.idd_ma | ss_bcs | 110u | 8.004 | idd | +1.996 |
| dc.idd_ma | ss_cold | 110u | 7.493 | idd | +2.507 |
| noise.nf_max_db | ff_hot | 110u | 2.992 | nf | +1.008 |
| noise.nf_max_db | ff_hot | 90u | 3.162 | nf | +0.838 |
| noise.nf_max_db | ff_wcs | 110u | 1.908 | nf | +2.092 |
| noise.nf_max_db | ff_wcs | 90u | 2.021 | nf | +1.979 |
| noise.nf_max_db | ss_bcs | 110u | 3.057 | nf | +0.943 |
| noise.nf_max_db | ss_bcs | 90u | 3.220 | nf | +0.780 |
| noise.nf_max_db | ss_cold | 110u | 2.043 | nf | +1.957 |
| noise.nf_max_db | ss_cold | 90u | 2.131 | nf | +1.869 |
| noise.nf_ripple_db | ff_hot | 110u | 0.724 |  |  |
| noise.nf_ripple_db | ff_hot | 90u | 0.749 |  |  |
| noise.nf_ripple_db | ff_wcs | 110u | 0.449 |  |  |
| noise.nf_ripple_db | ff_wcs | 90u | 0.464 |  |  |
| noise.nf_ripple_db | ss_bcs | 110u | 0.643 |  |  |
| noise.nf_ripple_db | ss_bcs | 90u | 0.678 |  |  |
| noise.nf_ripple_db | ss_cold | 110u | 0.427 |  |  |
| noise.nf_ripple_db | ss_cold | 90u | 0.451 |  |  |
| sp.mu_min | ff_hot | 110u | 1.017 | mu | +0.016 |
| sp.mu_min | ff_hot | 90u | 1.017 | mu | +0.016 |
| sp.mu_min | ff_wcs | 110u | 1.052 | mu | +0.051 |
| sp.mu_min | ff_wcs | 90u | 1.052 | mu | +0.051 |
| sp.mu_min | ss_bcs | 110u | 1.017 | mu | +0.016 |
| sp.mu_min | ss_bcs | 90u | 1.017 | mu | +0.016 |
| sp.mu_min | ss_cold | 110u | 1.052 | mu | +0.051 |
| sp.mu_min | ss_cold | 90u | 1.052 | mu | +0.051 |
| sp.s11_max_db | ff_hot | 110u | -13.721 | s11 | +3.721 |
| sp.s11_max_db | ff_hot | 90u | -13.282 | s11 | +3.282 |
| sp.s11_max_db | ff_wcs | 110u | -12.806 | s11 | +2.806 |
| sp.s11_max_db | ff_wcs | 90u | -12.491 | s11 | +2.491 |
| sp.s11_max_db | ss_bcs | 110u | -13.950 | s11 | +3.950 |
| sp.s11_max_db | ss_bcs | 90u | -12.965 | s11 | +2.965 |
| sp.s11_max_db | ss_cold | 110u | -14.066 | s11 | +4.066 |
| sp.s11_max_db | ss_cold | 90u | -13.039 | s11 | +3.039 |
| sp.s12_max_db | ff_hot | 110u | -44.225 |  |  |
| sp.s12_max_db | ff_hot | 90u | -43.940 |  |  |
| sp.s12_max_db | ff_wcs | 110u | -46.522 |  |  |
| sp.s12_max_db | ff_wcs | 90u | -46.246 |  |  |
| sp.s12_max_db | ss_bcs | 110u | -45.527 |  |  |
| sp.s12_max_db | ss_bcs | 90u | -45.283 |  |  |
| sp.s12_max_db | ss_cold | 110u | -47.858 |  |  |
| sp.s12_max_db | ss_cold | 90u | -47.689 |  |  |
| sp.s21_min_db | ff_hot | 110u | 12.953 | s21 | +0.953 |
| sp.s21_min_db | ff_hot | 90u | 11.998 | s21 | -0.002 |
| sp.s21_min_db | ff_wcs | 110u | 15.348 | s21 | +3.348 |
| sp.s21_min_db | ff_wcs | 90u | 14.322 | s21 | +2.322 |
| sp.s21_min_db | ss_bcs | 110u | 13.134 | s21 | +1.134 |
| sp.s21_min_db | ss_bcs | 90u | 12.129 | s21 | +0.129 |
| sp.s21_min_db | ss_cold | 110u | 14.810 | s21 | +2.810 |
| sp.s21_min_db | ss_cold | 90u | 13.889 | s21 | +1.889 |
| sp.s22_max_db | ff_hot | 110u | -3.387 |  |  |
| sp.s22_max_db | ff_hot | 90u | -3.414 |  |  |
| sp.s22_max_db | ff_wcs | 110u | -3.551 |  |  |
| sp.s22_max_db | ff_wcs | 90u | -3.559 |  |  |
| sp.s22_max_db | ss_bcs | 110u | -3.295 |  |  |
| sp.s22_max_db | ss_bcs | 90u | -3.319 |  |  |
| sp.s22_max_db | ss_cold | 110u | -3.333 |  |  |
| sp.s22_max_db | ss_cold | 90u | -3.294 |  |  |

| Device and corner | VDS - VDsat mV |
|---|---|
| M1@slow at 90 uA | +111.3 |
| M2@slow at 90 uA | -29.5 |
| M3@slow at 90 uA | +361.5 |
| M1@ss_cold at 90 uA | +94.1 |
| M2@ss_cold at 90 uA | -8.6 |
| M3@ss_cold at 90 uA | +451.8 |
