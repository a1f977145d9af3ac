# LNA sizing

`vilmar size lna` sizes the LNA in three steps. A DC plan from the gm/ID tables picks the stack current from the supply-current row at its worst corner and the divider that sets M2's gate. The amplifier model (`vilmar/lna/model.py`), read from the schematic's netlist with every transistor at the plan's operating point, then finds the first cut: the best worst margin of the binding rows over tt, slow and fast at 90, 100 and 110 uA, with Lg tied to Qin = 0.707 by the equations. Last, the refinement moves the first cut on schematic simulations. The first cut is `design/lna/lna_first_cut.sch` and the result `design/lna/lna.sch`. Every figure below was made at commit 202dc0a by `vilmar size lna && make netlists && vilmar size-report`.

## DC plan

| Choice | Value |
|---|---|
| Mref | 1 finger of 2.38 um |
| M1 | 88 fingers of 2.38 um, gm/ID 7.89 at tt |
| M2, M3 | 138 and 149 fingers of 5 um |
| divider | Rdiv2 / (Rdiv1 + Rdiv2) = 0.8512, 30 uA at 1.2 V |
| supply current at 1.2 V and 110 uA | 9.620 mA at its worst corner ff_hot |
| least VDS - VDsat of M1 and M2 at slow and ss_cold, 110 uA | 2.6 mV |

The plan's operating points of the first cut, from the tables:

| Corner | IBIAS | Stack mA | Supply mA | V(X) | V(Y) | V(Z) | M1 VDS - VDsat mV | M2 | M3 |
|---|---|---|---|---|---|---|---|---|---|
| tt | 90u | 7.571 | 7.691 | 0.382 | 0.424 | 0.619 | +159.5 | +24.5 | +362.4 |
| tt | 110u | 9.175 | 9.315 | 0.359 | 0.409 | 0.605 | +121.9 | +17.0 | +357.3 |
| slow | 90u | 7.386 | 7.502 | 0.300 | 0.355 | 0.544 | +65.8 | +9.8 | +350.1 |
| slow | 110u | 8.876 | 9.012 | 0.274 | 0.341 | 0.529 | +25.2 | +2.6 | +342.3 |
| fast | 90u | 7.738 | 7.864 | 0.462 | 0.489 | 0.690 | +251.8 | +42.1 | +385.9 |
| fast | 110u | 9.403 | 9.549 | 0.442 | 0.475 | 0.676 | +217.7 | +34.2 | +383.6 |
| ss_cold | 90u | 7.342 | 7.458 | 0.249 | 0.304 | 0.488 | +40.5 | +34.6 | +437.6 |
| ss_cold | 110u | 8.784 | 8.920 | 0.226 | 0.292 | 0.475 | +2.6 | +27.4 | +427.0 |
| ff_hot | 90u | 7.757 | 7.878 | 0.424 | 0.452 | 0.640 | +185.5 | -2.0 | +282.8 |
| ff_hot | 110u | 9.401 | 9.542 | 0.403 | 0.436 | 0.625 | +149.7 | -8.8 | +283.3 |
| ss_bcs | 90u | 7.632 | 7.753 | 0.326 | 0.353 | 0.544 | +92.8 | +11.7 | +391.9 |
| ss_bcs | 110u | 9.256 | 9.397 | 0.305 | 0.337 | 0.529 | +57.1 | +4.4 | +392.3 |
| ff_wcs | 90u | 7.509 | 7.628 | 0.434 | 0.491 | 0.689 | +224.1 | +40.6 | +343.3 |
| ff_wcs | 110u | 9.086 | 9.225 | 0.409 | 0.478 | 0.676 | +184.3 | +32.5 | +332.3 |

The supply column holds the corner's own VDD, so it is not the supply-current row, which is taken at 1.2 V.

## First cut

The model's worst normalised margin is +0.017 (mu@fast/110u) after 280 model evaluations. With the drawn Lg, Qin at 4 GHz is 0.707 by the equations (R' 80.4 ohm, C 123.9 fF).

The model beside `signoff sim --schematic` on the first cut, the worst value over the band of each figure. IIP3 is the model's third-order estimate from the tables (`vilmar/lna/distortion.py`), which the signoff benches run at 90 and 110 uA only:

| Corner | IBIAS | S11 model | S11 sim | S21 model | S21 sim | NF model | NF sim | mu model | mu sim | IIP3 model | IIP3 sim |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 90u | -11.38 | -11.37 | 13.97 | 13.96 | 2.40 | 2.62 | 1.035 | 1.035 | -10.68 | -11.60 |
| tt | 100u | -11.90 | -11.91 | 14.64 | 14.64 | 2.32 | 2.53 | 1.035 | 1.035 | -11.08 | not run |
| tt | 110u | -12.40 | -12.47 | 15.21 | 15.20 | 2.26 | 2.45 | 1.035 | 1.035 | -11.42 | -12.05 |
| slow | 90u | -11.08 | -11.00 | 13.19 | 13.21 | 2.96 | 3.21 | 1.056 | 1.056 | -11.01 | -11.71 |
| slow | 100u | -10.93 | -10.68 | 13.73 | 13.77 | 2.92 | 3.13 | 1.056 | 1.056 | -11.38 | not run |
| slow | 110u | -10.28 | -10.08 | 14.15 | 14.20 | 2.89 | 3.09 | 1.056 | 1.056 | -11.70 | -12.17 |
| fast | 90u | -11.41 | -11.49 | 14.42 | 14.37 | 1.90 | 2.09 | 1.018 | 1.019 | -10.40 | -11.51 |
| fast | 100u | -11.58 | -11.72 | 15.12 | 15.07 | 1.83 | 2.00 | 1.018 | 1.018 | -10.76 | not run |
| fast | 110u | -11.70 | -11.87 | 15.70 | 15.65 | 1.77 | 1.93 | 1.018 | 1.018 | -11.05 | -11.86 |

Binding rows of the first cut, from `signoff sim signoff/lna.toml BENCH --schematic`:

| Row | State | Worst | Limit | Margin | Where |
|---|---|---|---|---|---|
| s11 | met | -10.083 dB | at most -10 dB | +0.083 | slow ibias=110u |
| s21 | met | 13.213 dB | at least 12 dB | +1.213 | slow ibias=90u |
| mu | met | 1.018  | at least 1.001  | +0.017 | fast ibias=110u |
| s21_mismatch | met | 12.763 dB | at least 12 dB | +0.763 | tt ibias=90u sample 9 |
| s22 | missed | -2.457 dB | at most -8 dB | -5.543 | fast ibias=110u |
| s12 | met | -43.945 dB | at most -30 dB | +13.945 | fast ibias=90u |
| nf | met | 3.206 dB | at most 4 dB | +0.794 | slow ibias=90u |
| nf_ripple | met | 0.495 dB | at most 0.7 dB | +0.205 | tt ibias=90u |
| idd | met | 9.462 mA | at most 10 mA | +0.538 | fast ibias=110u vdd=1.2 |
| iip3 | missed | -12.166 dBm | at least -10 dBm | -2.166 | slow ibias=110u |

The first cut misses iip3 (-12.166 dBm at slow ibias=110u).
The first cut's search holds S11, S21, NF and mu only, because IIP3 is not linear: the model's estimate there is -11.70 dBm, and the DC plan leaves M1 and M2 at least 2.6 mV of VDS - VDsat at slow and ss_cold with 110 uA, which leaves little room for the two-tone swing. The refinement carries IIP3 as a row.

The first cut beside the refined schematic of commit 6bff1d9:

| Row | Worst at 6bff1d9 | Margin | First cut | Margin |
|---|---|---|---|---|
| s11 | -6.387 dB | -3.613 | -10.083 dB | +0.083 |
| s21 | 7.281 dB | -4.719 | 13.213 dB | +1.213 |
| mu | 1.024 | +0.023 | 1.018  | +0.017 |
| s21_mismatch | 6.880 dB | -5.120 | 12.763 dB | +0.763 |
| s22 | -4.069 dB | -3.931 | -2.457 dB | -5.543 |
| s12 | -47.606 dB | +17.606 | -43.945 dB | +13.945 |
| nf | 5.650 dB | -1.650 | 3.206 dB | +0.794 |
| nf_ripple | 0.403 dB | +0.297 | 0.495 dB | +0.205 |
| idd | 4.555 mA | +5.445 | 9.462 mA | +0.538 |
| iip3 | -11.037 dBm | -1.037 | -12.166 dBm | -2.166 |

### Rd across Ld

The model's worst margin of the first cut without Rd and with an rppd Rd across Ld, every other value kept. Rd stays out of the schematic unless it raises the worst margin.

| Rd ohm | Worst margin | Row |
|---|---|---|
| none | +0.017 | mu@fast/110u |
| 100 | -0.160 | s11@slow/110u |
| 200 | -0.072 | s11@slow/110u |
| 400 | -0.023 | s11@slow/110u |
| 800 | +0.003 | s11@slow/110u |
| 1600 | +0.015 | s11@slow/110u |
| 3200 | +0.017 | mu@fast/110u |

## Refinement

The refinement corrects the model by simulation (space mapping) on 12 knobs (gm_id1, fingers2, current, ls, lg, rfb, ld, cd, ll, rl, lout, divider), each a factor on its first-cut value. Each evaluation simulates one candidate: `sp` and `noise` at tt, slow and fast with 90 and 110 uA and `dc` at fast, and, once those rows are met, the two-tone bench at slow and ss_cold with both IBIAS values and `sp`, `noise` and `dc` at the four crossings, and once those are met, the ten mismatch samples. Each row's difference between the simulation and the model corrects the model, at each simulated point and elsewhere by the difference at the row's worst point, and the corrected model is optimised again inside a trust region. The rows stop at the targets' margins at tt, slow and fast and at their limits at the crossings.

It stopped because every row keeps its margin, after 10 evaluations in 196 s. The first candidate meeting every row was evaluation 5, and the chosen one is evaluation 10, whose least margin past the targets is +0.0016 (normalised to each row's limit).

| Evaluation | Least margin past the targets | Predicted | Trust radius | Accepted | Every row run | M1, M2, M3 VDS - VDsat at slow, 110 uA, mV | at ss_cold, mV |
|---|---|---|---|---|---|---|---|
| 1 | -0.4166 | first cut | 0.150 | yes | no | +23, +3, +343 | -1, +27, +428 |
| 2 | -0.2472 | -0.2472 | 0.150 | yes | no | +7, +31, +345 | -17, +56, +430 |
| 3 | -0.0840 | -0.0357 | 0.150 | yes | no | +2, +56, +355 | -23, +84, +440 |
| 4 | -0.0289 | -0.0263 | 0.300 | yes | no | -10, +72, +370 | -35, +100, +456 |
| 5 | -0.0249 | -0.0151 | 0.300 | yes | yes | -10, +74, +378 | -35, +102, +463 |
| 6 | -0.0387 | -0.0113 | 0.300 | no | yes | -5, +77, +370 | -30, +105, +456 |
| 7 | -0.0168 | -0.0091 | 0.150 | yes | yes | -11, +77, +384 | -36, +104, +470 |
| 8 | -0.0248 | +0.0016 | 0.150 | no | yes | -13, +82, +378 | -38, +109, +463 |
| 9 | -0.0346 | -0.0006 | 0.075 | no | yes | -14, +80, +383 | -39, +108, +469 |
| 10 | +0.0016 | +0.0016 | 0.037 | yes | yes | -12, +81, +378 | -37, +109, +464 |

10 fixed-seed mismatch samples at tt and 90 uA (seeds 1 to 10) give S21 of 14.25, 13.74, 14.00, 13.97, 13.85, 13.67, 13.54, 13.85, 13.09, 13.51 dB, the least 13.09 dB.

`make bench-sizing` runs the space mapping and scipy's differential evolution (seed 1, the same bounds and simulations, at most 300 evaluations) side by side from the same first cut. It was run at commit b478e3c, `make bench-sizing`.

| Optimizer | Evaluations | First meeting every row | Best least margin past the targets | Time s |
|---|---|---|---|---|
| space mapping | 10 | 5 | +0.0016 | 145 |
| differential evolution | 300 | none | -0.1872 | 52 |

The chosen candidate's simulated rows, the worst of each over its corners and IBIAS values:

| Row | Worst | Where |
|---|---|---|
| s11 | -11.194 | slow/110u |
| s21 | 13.070 | slow/90u |
| nf | 3.605 | slow/90u |
| mu | 1.013 | fast/110u |
| idd | 9.128 | fast/110u |
| iip3 | -8.948 | ss_cold/90u |
| s11_x | -10.051 | ss_cold/110u |
| s21_x | 12.354 | ff_hot/90u |
| nf_x | 3.668 | ss_bcs/90u |
| mu_x | 1.013 | ff_hot/110u |
| idd_x | 9.213 | ff_hot/110u |
| s21_mismatch | 13.089 | tt/90u |

## Refined schematic

Binding rows from `signoff sim signoff/lna.toml BENCH --schematic`:

| Row | State | Worst | Limit | Margin | Where |
|---|---|---|---|---|---|
| s11 | met | -11.194 dB | at most -10 dB | +1.194 | slow ibias=110u |
| s21 | met | 13.070 dB | at least 12 dB | +1.070 | slow ibias=90u |
| mu | met | 1.013  | at least 1.001  | +0.012 | fast ibias=110u |
| s21_mismatch | met | 13.089 dB | at least 12 dB | +1.089 | tt ibias=90u sample 9 |
| s22 | missed | -2.224 dB | at most -8 dB | -5.776 | fast ibias=110u |
| s12 | met | -42.590 dB | at most -30 dB | +12.590 | fast ibias=90u |
| nf | met | 3.605 dB | at most 4 dB | +0.395 | slow ibias=90u |
| nf_ripple | missed | 0.883 dB | at most 0.7 dB | -0.183 | slow ibias=90u |
| idd | met | 9.128 mA | at most 10 mA | +0.872 | fast ibias=110u vdd=1.2 |
| iip3 | met | -8.610 dBm | at least -10 dBm | +1.390 | slow ibias=110u |

The model beside `signoff sim --schematic` on the refined schematic:

| Corner | IBIAS | S11 model | S11 sim | S21 model | S21 sim | NF model | NF sim | mu model | mu sim | IIP3 model | IIP3 sim |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 90u | -14.48 | -14.57 | 13.75 | 13.77 | 2.79 | 3.01 | 1.024 | 1.024 | -5.86 | -7.70 |
| tt | 100u | -14.31 | -14.47 | 14.45 | 14.47 | 2.71 | 2.91 | 1.024 | 1.024 | -6.31 | not run |
| tt | 110u | -13.35 | -13.57 | 15.02 | 15.05 | 2.65 | 2.83 | 1.023 | 1.024 | -6.66 | -8.28 |
| slow | 90u | -12.92 | -12.89 | 13.03 | 13.07 | 3.38 | 3.61 | 1.038 | 1.038 | -6.54 | -8.18 |
| slow | 100u | -12.04 | -12.13 | 13.56 | 13.62 | 3.34 | 3.54 | 1.038 | 1.038 | -6.95 | not run |
| slow | 110u | -11.11 | -11.19 | 13.96 | 14.02 | 3.32 | 3.51 | 1.038 | 1.038 | -7.20 | -8.61 |
| fast | 90u | -12.62 | -12.76 | 14.11 | 14.14 | 2.28 | 2.45 | 1.013 | 1.013 | -5.57 | -7.45 |
| fast | 100u | -12.06 | -12.21 | 14.82 | 14.86 | 2.20 | 2.35 | 1.013 | 1.013 | -5.83 | not run |
| fast | 110u | -11.51 | -11.66 | 15.43 | 15.47 | 2.13 | 2.28 | 1.012 | 1.013 | -6.04 | -7.78 |

With the drawn Lg, Qin at 4 GHz is 0.671 by the equations.

The stack current and VDS - VDsat by the DC plan from the tables, at the corner's own VDD:

| Corner | IBIAS | Stack mA | M1 VDS - VDsat mV | M2 | M3 |
|---|---|---|---|---|---|
| tt | 90u | 7.315 | +110.4 | +106.5 | +384.7 |
| tt | 100u | 8.086 | +93.2 | +103.0 | +384.8 |
| tt | 110u | 8.847 | +76.9 | +99.5 | +384.5 |
| slow | 90u | 7.099 | +24.1 | +87.8 | +379.6 |
| slow | 100u | 7.814 | +5.6 | +84.3 | +379.0 |
| slow | 110u | 8.513 | -11.8 | +81.0 | +377.9 |
| fast | 90u | 7.473 | +196.1 | +129.4 | +400.6 |
| fast | 100u | 8.278 | +180.4 | +125.5 | +401.2 |
| fast | 110u | 9.081 | +165.5 | +121.8 | +401.6 |
| ss_cold | 90u | 7.006 | -3.4 | +115.5 | +467.8 |
| ss_cold | 100u | 7.684 | -20.5 | +112.0 | +465.6 |
| ss_cold | 110u | 8.338 | -36.5 | +108.6 | +463.4 |
| ff_hot | 90u | 7.499 | +141.0 | +73.3 | +297.3 |
| ff_hot | 100u | 8.300 | +124.5 | +70.0 | +299.3 |
| ff_hot | 110u | 9.090 | +108.9 | +66.9 | +300.9 |
| ss_bcs | 90u | 7.364 | +46.1 | +88.4 | +406.2 |
| ss_bcs | 100u | 8.152 | +29.5 | +84.8 | +408.2 |
| ss_bcs | 110u | 8.912 | +14.0 | +81.5 | +409.7 |
| ff_wcs | 90u | 7.248 | +172.9 | +128.8 | +373.6 |
| ff_wcs | 100u | 8.009 | +154.9 | +124.9 | +371.5 |
| ff_wcs | 110u | 8.762 | +137.6 | +121.3 | +369.1 |

From slow with 90 uA to fast with 110 uA the stack current grows 1.279 times, against the 1.222 of the IBIAS range alone.

| Bench | Corner | Conditions | Figures |
|---|---|---|---|
| sp | tt | ibias=90u | s11_max_db -14.566, s21_min_db 13.771, s22_max_db -2.590, s12_max_db -42.757, mu_min 1.024 |
| sp | tt | ibias=100u | s11_max_db -14.468, s21_min_db 14.472, s22_max_db -2.566, s12_max_db -42.916, mu_min 1.024 |
| sp | tt | ibias=110u | s11_max_db -13.569, s21_min_db 15.054, s22_max_db -2.542, s12_max_db -43.055, mu_min 1.024 |
| sp | slow | ibias=90u | s11_max_db -12.886, s21_min_db 13.070, s22_max_db -2.861, s12_max_db -43.218, mu_min 1.038 |
| sp | slow | ibias=100u | s11_max_db -12.127, s21_min_db 13.619, s22_max_db -2.828, s12_max_db -43.334, mu_min 1.038 |
| sp | slow | ibias=110u | s11_max_db -11.194, s21_min_db 14.015, s22_max_db -2.796, s12_max_db -43.432, mu_min 1.038 |
| sp | fast | ibias=90u | s11_max_db -12.764, s21_min_db 14.137, s22_max_db -2.262, s12_max_db -42.590, mu_min 1.013 |
| sp | fast | ibias=100u | s11_max_db -12.206, s21_min_db 14.860, s22_max_db -2.241, s12_max_db -42.751, mu_min 1.013 |
| sp | fast | ibias=110u | s11_max_db -11.665, s21_min_db 15.473, s22_max_db -2.224, s12_max_db -42.895, mu_min 1.013 |
| noise | tt | ibias=90u | nf_max_db 3.005, nf_ripple_db 0.875 |
| noise | tt | ibias=100u | nf_max_db 2.905, nf_ripple_db 0.839 |
| noise | tt | ibias=110u | nf_max_db 2.829, nf_ripple_db 0.812 |
| noise | slow | ibias=90u | nf_max_db 3.605, nf_ripple_db 0.883 |
| noise | slow | ibias=100u | nf_max_db 3.542, nf_ripple_db 0.848 |
| noise | slow | ibias=110u | nf_max_db 3.513, nf_ripple_db 0.821 |
| noise | fast | ibias=90u | nf_max_db 2.450, nf_ripple_db 0.850 |
| noise | fast | ibias=100u | nf_max_db 2.353, nf_ripple_db 0.812 |
| noise | fast | ibias=110u | nf_max_db 2.275, nf_ripple_db 0.784 |
| dc | tt | ibias=110u vdd=1.2 | idd_ma 8.918 |
| dc | slow | ibias=110u vdd=1.2 | idd_ma 8.704 |
| dc | fast | ibias=110u vdd=1.2 | idd_ma 9.128 |
| iip3 | tt | ibias=90u | iip3_dbm -7.696, iip3_gain_db 17.256 |
| iip3 | tt | ibias=110u | iip3_dbm -8.278, iip3_gain_db 18.326 |
| iip3 | slow | ibias=90u | iip3_dbm -8.176, iip3_gain_db 16.657 |
| iip3 | slow | ibias=110u | iip3_dbm -8.610, iip3_gain_db 17.379 |
| iip3 | fast | ibias=90u | iip3_dbm -7.455, iip3_gain_db 17.414 |
| iip3 | fast | ibias=110u | iip3_dbm -7.780, iip3_gain_db 18.508 |
