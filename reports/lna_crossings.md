# LNA at the corner crossings

The four crossings of the plan at schematic level, from the sizing's own runs of the sp, noise and dc benches (IBIAS 90 and 110 uA) on the first cut and the refined schematic, at commit 59deda7, `vilmar size lna && make netlists && vilmar size-report`. They are to be run again on the extracted netlist once the layout exists.

| Crossing | MOS | Resistor and capacitor | VDD | Temperature |
|---|---|---|---|---|
| ss_cold | mos_ss | res_wcs, cap_wcs | 1.14 V | -40 C |
| ff_hot | mos_ff | res_bcs, cap_bcs | 1.14 V | 85 C |
| ss_bcs | mos_ss | res_bcs, cap_bcs | 1.14 V | 85 C |
| ff_wcs | mos_ff | res_wcs, cap_wcs | 1.26 V | -40 C |

## First cut

| Figure | Corner | IBIAS | Value | Row | Margin |
|---|---|---|---|---|---|
| dc.idd_ma | ff_hot | 110u | 9.570 | idd | +0.430 |
| dc.idd_ma | ff_wcs | 110u | 9.194 | idd | +0.806 |
| dc.idd_ma | ss_bcs | 110u | 9.425 | idd | +0.575 |
| dc.idd_ma | ss_cold | 110u | 9.087 | idd | +0.913 |
| noise.nf_max_db | ff_hot | 110u | 3.119 | nf | +0.881 |
| noise.nf_max_db | ff_hot | 90u | 3.359 | nf | +0.641 |
| noise.nf_max_db | ff_wcs | 110u | 1.941 | nf | +2.059 |
| noise.nf_max_db | ff_wcs | 90u | 2.101 | nf | +1.899 |
| noise.nf_max_db | ss_bcs | 110u | 3.185 | nf | +0.815 |
| noise.nf_max_db | ss_bcs | 90u | 3.372 | nf | +0.628 |
| noise.nf_max_db | ss_cold | 110u | 2.084 | nf | +1.916 |
| noise.nf_max_db | ss_cold | 90u | 2.169 | nf | +1.831 |
| noise.nf_ripple_db | ff_hot | 110u | 0.750 |  |  |
| noise.nf_ripple_db | ff_hot | 90u | 0.835 |  |  |
| noise.nf_ripple_db | ff_wcs | 110u | 0.424 |  |  |
| noise.nf_ripple_db | ff_wcs | 90u | 0.477 |  |  |
| noise.nf_ripple_db | ss_bcs | 110u | 0.659 |  |  |
| noise.nf_ripple_db | ss_bcs | 90u | 0.743 |  |  |
| noise.nf_ripple_db | ss_cold | 110u | 0.380 |  |  |
| noise.nf_ripple_db | ss_cold | 90u | 0.430 |  |  |
| sp.mu_min | ff_hot | 110u | 1.008 | mu | +0.007 |
| sp.mu_min | ff_hot | 90u | 1.008 | mu | +0.007 |
| sp.mu_min | ff_wcs | 110u | 1.025 | mu | +0.024 |
| sp.mu_min | ff_wcs | 90u | 1.025 | mu | +0.024 |
| sp.mu_min | ss_bcs | 110u | 1.008 | mu | +0.007 |
| sp.mu_min | ss_bcs | 90u | 1.008 | mu | +0.007 |
| sp.mu_min | ss_cold | 110u | 1.025 | mu | +0.024 |
| sp.mu_min | ss_cold | 90u | 1.025 | mu | +0.024 |
| sp.s11_max_db | ff_hot | 110u | -13.276 | s11 | +3.276 |
| sp.s11_max_db | ff_hot | 90u | -12.246 | s11 | +2.246 |
| sp.s11_max_db | ff_wcs | 110u | -11.917 | s11 | +1.917 |
| sp.s11_max_db | ff_wcs | 90u | -11.162 | s11 | +1.162 |
| sp.s11_max_db | ss_bcs | 110u | -11.803 | s11 | +1.803 |
| sp.s11_max_db | ss_bcs | 90u | -12.190 | s11 | +2.190 |
| sp.s11_max_db | ss_cold | 110u | -11.316 | s11 | +1.316 |
| sp.s11_max_db | ss_cold | 90u | -12.388 | s11 | +2.388 |
| sp.s12_max_db | ff_hot | 110u | -41.527 |  |  |
| sp.s12_max_db | ff_hot | 90u | -41.330 |  |  |
| sp.s12_max_db | ff_wcs | 110u | -43.951 |  |  |
| sp.s12_max_db | ff_wcs | 90u | -43.764 |  |  |
| sp.s12_max_db | ss_bcs | 110u | -42.786 |  |  |
| sp.s12_max_db | ss_bcs | 90u | -42.660 |  |  |
| sp.s12_max_db | ss_cold | 110u | -45.157 |  |  |
| sp.s12_max_db | ss_cold | 90u | -45.145 |  |  |
| sp.s21_min_db | ff_hot | 110u | 13.716 | s21 | +1.716 |
| sp.s21_min_db | ff_hot | 90u | 12.448 | s21 | +0.448 |
| sp.s21_min_db | ff_wcs | 110u | 16.357 | s21 | +4.357 |
| sp.s21_min_db | ff_wcs | 90u | 14.979 | s21 | +2.979 |
| sp.s21_min_db | ss_bcs | 110u | 14.215 | s21 | +2.215 |
| sp.s21_min_db | ss_bcs | 90u | 13.057 | s21 | +1.057 |
| sp.s21_min_db | ss_cold | 110u | 16.327 | s21 | +4.327 |
| sp.s21_min_db | ss_cold | 90u | 15.312 | s21 | +3.312 |
| sp.s22_max_db | ff_hot | 110u | -2.072 |  |  |
| sp.s22_max_db | ff_hot | 90u | -2.098 |  |  |
| sp.s22_max_db | ff_wcs | 110u | -2.525 |  |  |
| sp.s22_max_db | ff_wcs | 90u | -2.561 |  |  |
| sp.s22_max_db | ss_bcs | 110u | -2.009 |  |  |
| sp.s22_max_db | ss_bcs | 90u | -2.030 |  |  |
| sp.s22_max_db | ss_cold | 110u | -2.461 |  |  |
| sp.s22_max_db | ss_cold | 90u | -2.485 |  |  |

| Device and corner | VDS - VDsat mV |
|---|---|
| M1@slow at 90 uA | +75.6 |
| M2@slow at 90 uA | +22.8 |
| M3@slow at 90 uA | +398.3 |
| M1@ss_cold at 90 uA | +48.4 |
| M2@ss_cold at 90 uA | +48.6 |
| M3@ss_cold at 90 uA | +486.2 |

## Refined schematic

| Figure | Corner | IBIAS | Value | Row | Margin |
|---|---|---|---|---|---|
| dc.idd_ma | ff_hot | 110u | 9.339 | idd | +0.661 |
| dc.idd_ma | ff_wcs | 110u | 8.959 | idd | +1.041 |
| dc.idd_ma | ss_bcs | 110u | 9.185 | idd | +0.815 |
| dc.idd_ma | ss_cold | 110u | 8.795 | idd | +1.205 |
| noise.nf_max_db | ff_hot | 110u | 3.470 | nf | +0.530 |
| noise.nf_max_db | ff_hot | 90u | 3.718 | nf | +0.282 |
| noise.nf_max_db | ff_wcs | 110u | 2.223 | nf | +1.777 |
| noise.nf_max_db | ff_wcs | 90u | 2.393 | nf | +1.607 |
| noise.nf_max_db | ss_bcs | 110u | 3.589 | nf | +0.411 |
| noise.nf_max_db | ss_bcs | 90u | 3.762 | nf | +0.238 |
| noise.nf_max_db | ss_cold | 110u | 2.508 | nf | +1.492 |
| noise.nf_max_db | ss_cold | 90u | 2.543 | nf | +1.457 |
| noise.nf_ripple_db | ff_hot | 110u | 0.985 |  |  |
| noise.nf_ripple_db | ff_hot | 90u | 1.076 |  |  |
| noise.nf_ripple_db | ff_wcs | 110u | 0.601 |  |  |
| noise.nf_ripple_db | ff_wcs | 90u | 0.660 |  |  |
| noise.nf_ripple_db | ss_bcs | 110u | 0.911 |  |  |
| noise.nf_ripple_db | ss_bcs | 90u | 0.996 |  |  |
| noise.nf_ripple_db | ss_cold | 110u | 0.572 |  |  |
| noise.nf_ripple_db | ss_cold | 90u | 0.620 |  |  |
| sp.mu_min | ff_hot | 110u | 1.011 | mu | +0.010 |
| sp.mu_min | ff_hot | 90u | 1.011 | mu | +0.010 |
| sp.mu_min | ff_wcs | 110u | 1.034 | mu | +0.033 |
| sp.mu_min | ff_wcs | 90u | 1.034 | mu | +0.033 |
| sp.mu_min | ss_bcs | 110u | 1.011 | mu | +0.010 |
| sp.mu_min | ss_bcs | 90u | 1.011 | mu | +0.010 |
| sp.mu_min | ss_cold | 110u | 1.034 | mu | +0.033 |
| sp.mu_min | ss_cold | 90u | 1.034 | mu | +0.033 |
| sp.s11_max_db | ff_hot | 110u | -13.043 | s11 | +3.043 |
| sp.s11_max_db | ff_hot | 90u | -13.496 | s11 | +3.496 |
| sp.s11_max_db | ff_wcs | 110u | -13.184 | s11 | +3.184 |
| sp.s11_max_db | ff_wcs | 90u | -13.376 | s11 | +3.376 |
| sp.s11_max_db | ss_bcs | 110u | -11.752 | s11 | +1.752 |
| sp.s11_max_db | ss_bcs | 90u | -12.519 | s11 | +2.519 |
| sp.s11_max_db | ss_cold | 110u | -10.557 | s11 | +0.557 |
| sp.s11_max_db | ss_cold | 90u | -12.777 | s11 | +2.777 |
| sp.s12_max_db | ff_hot | 110u | -40.693 |  |  |
| sp.s12_max_db | ff_hot | 90u | -40.404 |  |  |
| sp.s12_max_db | ff_wcs | 110u | -43.103 |  |  |
| sp.s12_max_db | ff_wcs | 90u | -42.854 |  |  |
| sp.s12_max_db | ss_bcs | 110u | -41.980 |  |  |
| sp.s12_max_db | ss_bcs | 90u | -41.748 |  |  |
| sp.s12_max_db | ss_cold | 110u | -44.335 |  |  |
| sp.s12_max_db | ss_cold | 90u | -44.221 |  |  |
| sp.s21_min_db | ff_hot | 110u | 13.860 | s21 | +1.860 |
| sp.s21_min_db | ff_hot | 90u | 12.528 | s21 | +0.528 |
| sp.s21_min_db | ff_wcs | 110u | 16.302 | s21 | +4.302 |
| sp.s21_min_db | ff_wcs | 90u | 14.896 | s21 | +2.896 |
| sp.s21_min_db | ss_bcs | 110u | 14.143 | s21 | +2.143 |
| sp.s21_min_db | ss_bcs | 90u | 13.015 | s21 | +1.015 |
| sp.s21_min_db | ss_cold | 110u | 15.685 | s21 | +3.685 |
| sp.s21_min_db | ss_cold | 90u | 14.921 | s21 | +2.921 |
| sp.s22_max_db | ff_hot | 110u | -2.105 |  |  |
| sp.s22_max_db | ff_hot | 90u | -2.139 |  |  |
| sp.s22_max_db | ff_wcs | 110u | -2.574 |  |  |
| sp.s22_max_db | ff_wcs | 90u | -2.622 |  |  |
| sp.s22_max_db | ss_bcs | 110u | -2.056 |  |  |
| sp.s22_max_db | ss_bcs | 90u | -2.083 |  |  |
| sp.s22_max_db | ss_cold | 110u | -2.474 |  |  |
| sp.s22_max_db | ss_cold | 90u | -2.528 |  |  |

| Device and corner | VDS - VDsat mV |
|---|---|
| M1@slow at 90 uA | +31.4 |
| M2@slow at 90 uA | +85.9 |
| M3@slow at 90 uA | +385.5 |
| M1@ss_cold at 90 uA | +3.0 |
| M2@ss_cold at 90 uA | +114.1 |
| M3@ss_cold at 90 uA | +473.3 |
