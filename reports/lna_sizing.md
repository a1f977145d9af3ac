# LNA sizing

`vilmar size lna` sizes the LNA in three steps. A DC plan from the gm/ID tables picks the stack current from the supply-current row at its worst corner and the divider that sets M2's gate. The amplifier model (`vilmar/lna/model.py`), read from the schematic's netlist with every transistor at the plan's operating point, then finds the first cut: the best worst margin of the binding rows over tt, slow and fast at 90, 100 and 110 uA, with Lg tied to Qin = 0.707 by the equations. Last, the refinement moves the first cut on schematic simulations. The first cut is `design/lna/lna_first_cut.sch` and the result `design/lna/lna.sch`. Every figure below was made at commit bb7e137 by `vilmar size lna && make netlists && vilmar size-report`.

## DC plan

| Choice | Value |
|---|---|
| Mref | 1 finger of 2.71 um |
| M1 | 95 fingers of 2.71 um, gm/ID 8.33 at tt |
| M2, M3 | 104 and 161 fingers of 5 um |
| divider | Rdiv2 / (Rdiv1 + Rdiv2) = 0.8654, 30 uA at 1.2 V |
| supply current at 1.2 V and 110 uA | 9.639 mA at its worst corner ff_hot |
| least VDS - VDsat of M1 and M2 at slow and ss_cold, 110 uA | 8.7 mV |

The plan's operating points of the first cut, from the tables:

| Corner | IBIAS | Stack mA | Supply mA | V(X) | V(Y) | V(Z) | M1 VDS - VDsat mV | M2 | M3 |
|---|---|---|---|---|---|---|---|---|---|
| tt | 90u | 7.251 | 7.371 | 0.363 | 0.422 | 0.628 | +154.8 | +25.7 | +362.0 |
| tt | 110u | 8.686 | 8.826 | 0.337 | 0.408 | 0.615 | +116.3 | +19.2 | +358.3 |
| slow | 90u | 6.701 | 6.817 | 0.282 | 0.357 | 0.557 | +65.7 | +14.8 | +352.3 |
| slow | 110u | 7.986 | 8.121 | 0.253 | 0.342 | 0.544 | +24.5 | +8.7 | +346.8 |
| fast | 90u | 7.794 | 7.919 | 0.444 | 0.485 | 0.694 | +246.5 | +38.7 | +384.5 |
| fast | 110u | 9.365 | 9.510 | 0.422 | 0.471 | 0.682 | +211.4 | +31.5 | +382.7 |
| ss_cold | 90u | 6.484 | 6.600 | 0.237 | 0.309 | 0.500 | +48.0 | +36.4 | +443.8 |
| ss_cold | 110u | 7.728 | 7.864 | 0.210 | 0.296 | 0.489 | +8.7 | +30.2 | +435.7 |
| ff_hot | 90u | 7.771 | 7.892 | 0.404 | 0.445 | 0.646 | +177.3 | +0.2 | +280.5 |
| ff_hot | 110u | 9.277 | 9.419 | 0.381 | 0.429 | 0.632 | +141.7 | -5.9 | +281.3 |
| ss_bcs | 90u | 6.994 | 7.115 | 0.317 | 0.353 | 0.556 | +101.4 | +16.2 | +388.9 |
| ss_bcs | 110u | 8.406 | 8.548 | 0.294 | 0.338 | 0.543 | +66.2 | +10.2 | +390.2 |
| ff_wcs | 90u | 7.492 | 7.611 | 0.404 | 0.488 | 0.695 | +205.9 | +37.5 | +343.7 |
| ff_wcs | 110u | 8.947 | 9.087 | 0.374 | 0.474 | 0.682 | +163.4 | +30.3 | +334.2 |

The supply column holds the corner's own VDD, so it is not the supply-current row, which is taken at 1.2 V.

## First cut

The model's worst normalised margin is +0.016 (mu@fast/110u) after 265 model evaluations. With the drawn Lg, Qin at 4 GHz is 0.707 by the equations (R' 65.3 ohm, C 228.6 fF).

The model beside `signoff sim --schematic` on the first cut, the worst value over the band of each figure:

| Corner | IBIAS | S11 model | S11 sim | S21 model | S21 sim | NF model | NF sim | mu model | mu sim |
|---|---|---|---|---|---|---|---|---|---|
| tt | 90u | -15.64 | -15.77 | 13.71 | 13.71 | 2.31 | 2.50 | 1.033 | 1.033 |
| tt | 100u | -15.42 | -15.93 | 14.30 | 14.31 | 2.25 | 2.43 | 1.033 | 1.033 |
| tt | 110u | -14.32 | -14.76 | 14.78 | 14.80 | 2.20 | 2.37 | 1.033 | 1.033 |
| slow | 90u | -12.24 | -12.03 | 12.66 | 12.66 | 2.87 | 3.09 | 1.053 | 1.053 |
| slow | 100u | -11.66 | -11.49 | 13.16 | 13.16 | 2.82 | 3.03 | 1.053 | 1.053 |
| slow | 110u | -10.98 | -10.74 | 13.55 | 13.54 | 2.80 | 3.00 | 1.053 | 1.053 |
| fast | 90u | -13.62 | -13.89 | 14.43 | 14.43 | 1.81 | 1.96 | 1.017 | 1.018 |
| fast | 100u | -12.74 | -13.10 | 15.01 | 15.02 | 1.75 | 1.89 | 1.017 | 1.018 |
| fast | 110u | -11.81 | -12.14 | 15.50 | 15.51 | 1.71 | 1.83 | 1.017 | 1.017 |

Binding rows of the first cut, from `signoff sim signoff/lna.toml BENCH --schematic`:

| Row | State | Worst | Limit | Margin | Where |
|---|---|---|---|---|---|
| s11 | met | -10.743 dB | at most -10 dB | +0.743 | slow ibias=110u |
| s21 | met | 12.658 dB | at least 12 dB | +0.658 | slow ibias=90u |
| mu | met | 1.017  | at least 1.001  | +0.016 | fast ibias=110u |
| s21_mismatch | met | 13.042 dB | at least 12 dB | +1.042 | tt ibias=90u sample 9 |
| s22 | missed | -3.264 dB | at most -8 dB | -4.736 | fast ibias=110u |
| s12 | met | -45.217 dB | at most -30 dB | +15.217 | fast ibias=90u |
| nf | met | 3.094 dB | at most 4 dB | +0.906 | slow ibias=90u |
| nf_ripple | met | 0.559 dB | at most 0.7 dB | +0.141 | slow ibias=90u |
| idd | met | 9.219 mA | at most 10 mA | +0.781 | fast ibias=110u vdd=1.2 |
| iip3 | missed | -12.281 dBm | at least -10 dBm | -2.281 | slow ibias=110u |

The first cut beside the refined schematic of commit 6bff1d9:

| Row | Worst at 6bff1d9 | Margin | First cut | Margin |
|---|---|---|---|---|
| s11 | -6.387 dB | -3.613 | -10.743 dB | +0.743 |
| s21 | 7.281 dB | -4.719 | 12.658 dB | +0.658 |
| mu | 1.024 | +0.023 | 1.017  | +0.016 |
| s21_mismatch | 6.880 dB | -5.120 | 13.042 dB | +1.042 |
| s22 | -4.069 dB | -3.931 | -3.264 dB | -4.736 |
| s12 | -47.606 dB | +17.606 | -45.217 dB | +15.217 |
| nf | 5.650 dB | -1.650 | 3.094 dB | +0.906 |
| nf_ripple | 0.403 dB | +0.297 | 0.559 dB | +0.141 |
| idd | 4.555 mA | +5.445 | 9.219 mA | +0.781 |
| iip3 | -11.037 dBm | -1.037 | -12.281 dBm | -2.281 |

### Rd across Ld

The model's worst margin of the first cut without Rd and with an rppd Rd across Ld, every other value kept. Rd stays out of the schematic unless it raises the worst margin.

| Rd ohm | Worst margin | Row |
|---|---|---|
| none | +0.016 | mu@fast/110u |
| 100 | -0.112 | s11@slow/110u |
| 200 | -0.013 | s11@slow/110u |
| 400 | +0.016 | mu@fast/110u |
| 800 | +0.016 | mu@fast/110u |
| 1600 | +0.016 | mu@fast/110u |
| 3200 | +0.016 | mu@fast/110u |

## Refinement

The refinement is the simplex of the first sizing on 8 knobs (lg, ls, rfb, rl, divider, current, m2, ll) with schematic simulations at tt, slow, fast, ss_cold and ff_hot, match, gain and noise at 90 and 110 uA and the two-tone bench at slow with both, with no headroom bound. VDS - VDsat is reported instead.

| Run | Evaluations | First meeting every row | Best worst margin | Time s |
|---|---|---|---|---|
| refinement | 97 | none | -0.000 | 253 |

| Device and corner | VDS - VDsat mV |
|---|---|
| M1@slow at 90 uA | +111.3 |
| M2@slow at 90 uA | -29.5 |
| M3@slow at 90 uA | +361.5 |
| M1@ss_cold at 90 uA | +94.1 |
| M2@ss_cold at 90 uA | -8.6 |
| M3@ss_cold at 90 uA | +451.8 |

10 fixed-seed mismatch samples at tt and 90 uA give a least S21 of 12.30 dB.

## Refined schematic

Binding rows from `signoff sim signoff/lna.toml BENCH --schematic`:

| Row | State | Worst | Limit | Margin | Where |
|---|---|---|---|---|---|
| s11 | met | -11.769 dB | at most -10 dB | +1.769 | slow ibias=110u |
| s21 | met | 12.372 dB | at least 12 dB | +0.372 | slow ibias=90u |
| mu | met | 1.017  | at least 1.001  | +0.016 | fast ibias=110u |
| s21_mismatch | met | 12.304 dB | at least 12 dB | +0.304 | tt ibias=90u sample 9 |
| s22 | missed | -3.218 dB | at most -8 dB | -4.782 | fast ibias=110u |
| s12 | met | -45.518 dB | at most -30 dB | +15.518 | fast ibias=90u |
| nf | met | 3.175 dB | at most 4 dB | +0.825 | slow ibias=90u |
| nf_ripple | met | 0.579 dB | at most 0.7 dB | +0.121 | slow ibias=90u |
| idd | met | 8.406 mA | at most 10 mA | +1.594 | fast ibias=110u vdd=1.2 |
| iip3 | missed | -13.463 dBm | at least -10 dBm | -3.463 | fast ibias=90u |

| Bench | Corner | Conditions | Figures |
|---|---|---|---|
| sp | tt | ibias=90u | s11_max_db -12.757, s21_min_db 13.332, s22_max_db -3.482, s12_max_db -45.532, mu_min 1.032 |
| sp | tt | ibias=100u | s11_max_db -13.077, s21_min_db 13.904, s22_max_db -3.464, s12_max_db -45.688, mu_min 1.032 |
| sp | tt | ibias=110u | s11_max_db -13.305, s21_min_db 14.380, s22_max_db -3.447, s12_max_db -45.825, mu_min 1.032 |
| sp | slow | ibias=90u | s11_max_db -12.162, s21_min_db 12.372, s22_max_db -3.657, s12_max_db -45.883, mu_min 1.052 |
| sp | slow | ibias=100u | s11_max_db -12.077, s21_min_db 12.901, s22_max_db -3.663, s12_max_db -46.006, mu_min 1.052 |
| sp | slow | ibias=110u | s11_max_db -11.769, s21_min_db 13.320, s22_max_db -3.645, s12_max_db -46.108, mu_min 1.052 |
| sp | fast | ibias=90u | s11_max_db -12.103, s21_min_db 13.988, s22_max_db -3.245, s12_max_db -45.518, mu_min 1.017 |
| sp | fast | ibias=100u | s11_max_db -11.990, s21_min_db 14.541, s22_max_db -3.230, s12_max_db -45.674, mu_min 1.017 |
| sp | fast | ibias=110u | s11_max_db -11.796, s21_min_db 15.004, s22_max_db -3.218, s12_max_db -45.810, mu_min 1.017 |
| noise | tt | ibias=90u | nf_max_db 2.603, nf_ripple_db 0.554 |
| noise | tt | ibias=100u | nf_max_db 2.522, nf_ripple_db 0.541 |
| noise | tt | ibias=110u | nf_max_db 2.459, nf_ripple_db 0.533 |
| noise | slow | ibias=90u | nf_max_db 3.175, nf_ripple_db 0.579 |
| noise | slow | ibias=100u | nf_max_db 3.098, nf_ripple_db 0.559 |
| noise | slow | ibias=110u | nf_max_db 3.043, nf_ripple_db 0.545 |
| noise | fast | ibias=90u | nf_max_db 2.054, nf_ripple_db 0.537 |
| noise | fast | ibias=100u | nf_max_db 1.985, nf_ripple_db 0.526 |
| noise | fast | ibias=110u | nf_max_db 1.930, nf_ripple_db 0.518 |
| dc | tt | ibias=110u vdd=1.2 | idd_ma 8.030 |
| dc | slow | ibias=110u vdd=1.2 | idd_ma 7.695 |
| dc | fast | ibias=110u vdd=1.2 | idd_ma 8.406 |
| iip3 | tt | ibias=90u | iip3_dbm -13.318, iip3_gain_db 16.655 |
| iip3 | tt | ibias=110u | iip3_dbm -13.279, iip3_gain_db 17.589 |
| iip3 | slow | ibias=90u | iip3_dbm -13.121, iip3_gain_db 15.843 |
| iip3 | slow | ibias=110u | iip3_dbm -13.257, iip3_gain_db 16.674 |
| iip3 | fast | ibias=90u | iip3_dbm -13.463, iip3_gain_db 17.099 |
| iip3 | fast | ibias=110u | iip3_dbm -13.267, iip3_gain_db 17.988 |
