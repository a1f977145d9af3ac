# LNA sizing

`vilmar size lna` sizes the LNA in three steps. A DC plan from the gm/ID tables picks the stack current from the supply-current row at its worst corner and the divider that sets M2's gate. The amplifier model (`vilmar/lna/model.py`), read from the schematic's netlist with every transistor at the plan's operating point, then finds the first cut: the best worst margin of the binding rows over tt, slow and fast at 90, 100 and 110 uA, past the margins that the refinement stops at, with Lg tied to Qin = 0.707 by the equations. Last, the refinement moves the first cut on schematic simulations. The first cut is `design/lna/lna_first_cut.sch` and the result `design/lna/lna.sch`. Every figure below was made at commit 59deda7 by `vilmar size lna && make netlists && vilmar size-report`.

## DC plan

| Choice | Value |
|---|---|
| Mref | 1 finger of 2.54 um |
| M1 | 88 fingers of 2.54 um, gm/ID 8.11 at tt |
| M2, M3 | 159 and 149 fingers of 5 um |
| divider | Rdiv2 / (Rdiv1 + Rdiv2) = 0.8362, 30 uA at 1.2 V |
| supply current at 1.2 V and 110 uA | 9.663 mA at its worst corner ff_hot |
| least VDS - VDsat of M1 and M2 at slow and ss_cold, 110 uA | 15.3 mV |

The plan's operating points of the first cut, from the tables:

| Corner | IBIAS | Stack mA | Supply mA | V(X) | V(Y) | V(Z) | M1 VDS - VDsat mV | M2 | M3 |
|---|---|---|---|---|---|---|---|---|---|
| tt | 90u | 7.614 | 7.735 | 0.386 | 0.418 | 0.621 | +167.0 | +37.5 | +398.6 |
| tt | 110u | 9.233 | 9.374 | 0.365 | 0.404 | 0.607 | +132.4 | +30.4 | +401.3 |
| slow | 90u | 7.448 | 7.564 | 0.307 | 0.351 | 0.547 | +77.5 | +22.3 | +398.0 |
| slow | 110u | 8.984 | 9.120 | 0.284 | 0.336 | 0.532 | +40.1 | +15.3 | +399.9 |
| fast | 90u | 7.763 | 7.889 | 0.461 | 0.482 | 0.691 | +254.9 | +56.1 | +409.7 |
| fast | 110u | 9.439 | 9.585 | 0.443 | 0.469 | 0.677 | +223.1 | +48.3 | +412.7 |
| ss_cold | 90u | 7.404 | 7.520 | 0.255 | 0.298 | 0.489 | +50.6 | +48.1 | +486.1 |
| ss_cold | 110u | 8.903 | 9.039 | 0.234 | 0.286 | 0.477 | +15.4 | +40.9 | +484.9 |
| ff_hot | 90u | 7.785 | 7.907 | 0.426 | 0.448 | 0.642 | +191.8 | +8.8 | +306.3 |
| ff_hot | 110u | 9.445 | 9.586 | 0.407 | 0.433 | 0.627 | +158.3 | +2.2 | +311.9 |
| ss_bcs | 90u | 7.663 | 7.784 | 0.328 | 0.348 | 0.546 | +98.5 | +22.6 | +415.2 |
| ss_bcs | 110u | 9.305 | 9.446 | 0.308 | 0.334 | 0.531 | +65.0 | +15.5 | +420.7 |
| ff_wcs | 90u | 7.559 | 7.678 | 0.440 | 0.484 | 0.692 | +233.4 | +55.9 | +392.4 |
| ff_wcs | 110u | 9.156 | 9.295 | 0.418 | 0.471 | 0.678 | +197.3 | +48.2 | +391.8 |

The supply column holds the corner's own VDD, so it is not the supply-current row, which is taken at 1.2 V.

## First cut

The model's worst margin past the refinement's margins, normalised to each row's limit, is -0.031 (s11@slow/110u) after 283 model evaluations. With the drawn Lg, Qin at 4 GHz is 0.707 by the equations (R' 77.7 ohm, C 132.4 fF).

The model beside `signoff sim --schematic` on the first cut, the worst value over the band of each figure. IIP3 is the model's third-order estimate from the tables (`vilmar/lna/distortion.py`), which the signoff benches run at 90 and 110 uA only:

| Corner | IBIAS | S11 model | S11 sim | S21 model | S21 sim | NF model | NF sim | mu model | mu sim | IIP3 model | IIP3 sim |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 90u | -11.71 | -11.68 | 14.13 | 14.10 | 2.48 | 2.71 | 1.015 | 1.016 | -9.42 | -10.65 |
| tt | 100u | -12.19 | -12.19 | 14.84 | 14.82 | 2.39 | 2.60 | 1.015 | 1.016 | -9.87 | not run |
| tt | 110u | -12.65 | -12.69 | 15.45 | 15.43 | 2.32 | 2.52 | 1.015 | 1.016 | -10.24 | -11.22 |
| slow | 90u | -11.27 | -11.04 | 13.51 | 13.49 | 3.02 | 3.27 | 1.025 | 1.025 | -9.88 | -10.87 |
| slow | 100u | -11.14 | -10.88 | 14.12 | 14.12 | 2.95 | 3.18 | 1.025 | 1.025 | -10.31 | not run |
| slow | 110u | -10.69 | -10.51 | 14.61 | 14.62 | 2.91 | 3.12 | 1.025 | 1.025 | -10.67 | -11.43 |
| fast | 90u | -11.86 | -11.92 | 14.49 | 14.46 | 1.99 | 2.18 | 1.008 | 1.008 | -9.10 | -10.49 |
| fast | 100u | -12.01 | -12.11 | 15.21 | 15.18 | 1.91 | 2.08 | 1.008 | 1.008 | -9.47 | not run |
| fast | 110u | -12.08 | -12.22 | 15.82 | 15.80 | 1.84 | 2.00 | 1.008 | 1.008 | -9.78 | -10.96 |

Binding rows of the first cut, from `signoff sim signoff/lna.toml BENCH --schematic`:

| Row | State | Worst | Limit | Margin | Where |
|---|---|---|---|---|---|
| s11 | met | -10.514 dB | at most -10 dB | +0.514 | slow ibias=110u |
| s21 | met | 13.495 dB | at least 12 dB | +1.495 | slow ibias=90u |
| mu | met | 1.008  | at least 1.001  | +0.007 | fast ibias=90u |
| s21_mismatch | met | 13.335 dB | at least 12 dB | +1.335 | tt ibias=90u sample 4 |
| s22 | missed | -1.957 dB | at most -8 dB | -6.043 | fast ibias=110u |
| s12 | met | -42.728 dB | at most -30 dB | +12.728 | fast ibias=90u |
| nf | met | 3.275 dB | at most 4 dB | +0.725 | slow ibias=90u |
| nf_ripple | met | 0.598 dB | at most 0.7 dB | +0.102 | slow ibias=90u |
| idd | met | 9.484 mA | at most 10 mA | +0.516 | fast ibias=110u vdd=1.2 |
| iip3 | missed | -11.426 dBm | at least -10 dBm | -1.426 | slow ibias=110u |

The first cut misses iip3 (-11.426 dBm at slow ibias=110u).
The first cut's search holds S11, S21, NF and mu only, because IIP3 is not linear: the model's estimate there is -10.67 dBm, and the DC plan leaves M1 and M2 at least 15.3 mV of VDS - VDsat at slow and ss_cold with 110 uA, which leaves little room for the two-tone swing. The refinement carries IIP3 as a row.

The first cut beside the refined schematic of commit 4a7cc3a:

| Row | Worst at 4a7cc3a | Margin | First cut | Margin |
|---|---|---|---|---|
| s11 | -11.194 dB | +1.194 | -10.514 dB | +0.514 |
| s21 | 13.070 dB | +1.070 | 13.495 dB | +1.495 |
| mu | 1.013 | +0.012 | 1.008  | +0.007 |
| s21_mismatch | 13.089 dB | +1.089 | 13.335 dB | +1.335 |
| s22 | -2.224 dB | -5.776 | -1.957 dB | -6.043 |
| s12 | -42.590 dB | +12.590 | -42.728 dB | +12.728 |
| nf | 3.605 dB | +0.395 | 3.275 dB | +0.725 |
| nf_ripple | 0.883 dB | -0.183 | 0.598 dB | +0.102 |
| idd | 9.128 mA | +0.872 | 9.484 mA | +0.516 |
| iip3 | -8.610 dBm | +1.390 | -11.426 dBm | -1.426 |

### Rd across Ld

The model's worst margin of the first cut without Rd and with an rppd Rd across Ld, every other value kept. Rd stays out of the schematic unless it raises the worst margin.

| Rd ohm | Worst margin | Row |
|---|---|---|
| none | -0.031 | s11@slow/110u |
| 100 | -0.198 | s11@slow/90u |
| 200 | -0.112 | s11@slow/110u |
| 400 | -0.069 | s11@slow/110u |
| 800 | -0.049 | s11@slow/110u |
| 1600 | -0.040 | s11@slow/110u |
| 3200 | -0.035 | s11@slow/110u |

## Refinement

The refinement corrects the model by simulation (space mapping) on 12 knobs (gm_id1, fingers2, current, ls, lg, rfb, ld, cd, ll, rl, lout, divider), each a factor on its first-cut value. Each evaluation simulates one candidate: `sp` and `noise` at tt, slow and fast with 90 and 110 uA and `dc` at fast, and, once those rows are met, the two-tone bench at slow and ss_cold with both IBIAS values and `sp`, `noise` and `dc` at the four crossings, and once those are met, the ten mismatch samples. Each row's difference between the simulation and the model corrects the model, at each simulated point and elsewhere by the difference at the row's worst point, and the corrected model is optimised again inside a trust region. The rows stop at the targets' margins at tt, slow and fast and at their limits at the crossings.

It stopped because every row keeps its margin, after 14 evaluations in 330 s. The first candidate meeting every row was evaluation 2, and the chosen one is evaluation 14, whose least margin past the targets is +0.0004 (normalised to each row's limit).

| Evaluation | Least margin past the targets | Predicted | Trust radius | Accepted | Every row run | M1, M2, M3 VDS - VDsat at slow, 110 uA, mV | at ss_cold, mV |
|---|---|---|---|---|---|---|---|
| 1 | -0.3406 | first cut | 0.150 | yes | no | +38, +16, +400 | +13, +41, +485 |
| 2 | -0.0337 | -0.0338 | 0.150 | yes | yes | +1, +65, +399 | -25, +92, +484 |
| 3 | -0.0203 | -0.0080 | 0.150 | yes | yes | -1, +73, +403 | -27, +100, +488 |
| 4 | -0.0100 | -0.0040 | 0.150 | yes | yes | +0, +72, +407 | -26, +99, +492 |
| 5 | -0.0038 | -0.0038 | 0.150 | yes | yes | +1, +75, +407 | -26, +103, +492 |
| 6 | -0.0032 | -0.0032 | 0.150 | yes | yes | +1, +75, +403 | -25, +103, +489 |
| 7 | -0.0026 | -0.0026 | 0.150 | yes | yes | +1, +75, +400 | -25, +103, +485 |
| 8 | -0.0019 | -0.0019 | 0.150 | yes | yes | +1, +75, +396 | -25, +103, +481 |
| 9 | -0.0014 | -0.0014 | 0.150 | yes | yes | -5, +78, +393 | -31, +106, +478 |
| 10 | -0.0009 | -0.0010 | 0.150 | yes | yes | -5, +78, +388 | -31, +106, +473 |
| 11 | -0.0046 | -0.0003 | 0.150 | no | yes | -1, +76, +388 | -28, +103, +473 |
| 12 | -0.0033 | -0.0003 | 0.075 | no | yes | -2, +77, +388 | -28, +105, +473 |
| 13 | -0.0003 | -0.0003 | 0.037 | yes | yes | -2, +77, +387 | -28, +105, +472 |
| 14 | +0.0004 | +0.0004 | 0.037 | yes | yes | -3, +79, +385 | -29, +107, +470 |

10 fixed-seed mismatch samples at tt and 90 uA (seeds 1 to 10) give S21 of 14.27, 14.08, 13.83, 13.30, 13.89, 14.23, 14.38, 13.86, 14.14, 14.85 dB, the least 13.30 dB.

`make bench-sizing` runs the space mapping and scipy's differential evolution (seed 1, the same bounds and simulations, at most 300 evaluations) side by side from the same first cut. It was run at commit 25d6676, `make bench-sizing`.

| Optimizer | Evaluations | First meeting every row | Best least margin past the targets | Time s |
|---|---|---|---|---|
| space mapping | 14 | 2 | +0.0004 | 264 |
| differential evolution | 300 | none | -0.1709 | 118 |

The chosen candidate's simulated rows, the worst of each over its corners and IBIAS values:

| Row | Worst | Where |
|---|---|---|
| s11 | -11.239 | slow/110u |
| s21 | 13.397 | slow/90u |
| nf | 3.652 | slow/90u |
| mu | 1.011 | fast/110u |
| idd | 9.257 | fast/110u |
| iip3 | -8.994 | ss_cold/90u |
| s11_x | -10.557 | ss_cold/110u |
| s21_x | 12.528 | ff_hot/90u |
| nf_x | 3.762 | ss_bcs/90u |
| mu_x | 1.011 | ff_hot/110u |
| idd_x | 9.339 | ff_hot/110u |
| s21_mismatch | 13.299 | tt/90u |

## Refined schematic

Binding rows from `signoff sim signoff/lna.toml BENCH --schematic`:

| Row | State | Worst | Limit | Margin | Where |
|---|---|---|---|---|---|
| s11 | met | -11.239 dB | at most -10 dB | +1.239 | slow ibias=110u |
| s21 | met | 13.397 dB | at least 12 dB | +1.397 | slow ibias=90u |
| mu | met | 1.011  | at least 1.001  | +0.010 | fast ibias=110u |
| s21_mismatch | met | 13.299 dB | at least 12 dB | +1.299 | tt ibias=90u sample 4 |
| s22 | missed | -2.013 dB | at most -8 dB | -5.987 | fast ibias=110u |
| s12 | met | -41.839 dB | at most -30 dB | +11.839 | fast ibias=90u |
| nf | met | 3.652 dB | at most 4 dB | +0.348 | slow ibias=90u |
| nf_ripple | missed | 0.811 dB | at most 0.7 dB | -0.111 | tt ibias=90u |
| idd | met | 9.257 mA | at most 10 mA | +0.743 | fast ibias=110u vdd=1.2 |
| iip3 | met | -8.609 dBm | at least -10 dBm | +1.391 | slow ibias=110u |

The model beside `signoff sim --schematic` on the refined schematic:

| Corner | IBIAS | S11 model | S11 sim | S21 model | S21 sim | NF model | NF sim | mu model | mu sim | IIP3 model | IIP3 sim |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 90u | -14.24 | -14.29 | 14.03 | 14.04 | 2.83 | 3.05 | 1.021 | 1.021 | -5.83 | -7.61 |
| tt | 100u | -14.27 | -14.37 | 14.76 | 14.77 | 2.74 | 2.94 | 1.021 | 1.021 | -6.26 | not run |
| tt | 110u | -14.22 | -14.39 | 15.37 | 15.38 | 2.67 | 2.86 | 1.021 | 1.021 | -6.63 | -8.20 |
| slow | 90u | -12.54 | -12.34 | 13.41 | 13.40 | 3.40 | 3.65 | 1.034 | 1.034 | -6.51 | -8.12 |
| slow | 100u | -11.90 | -11.88 | 13.97 | 13.99 | 3.35 | 3.57 | 1.034 | 1.034 | -6.93 | not run |
| slow | 110u | -11.16 | -11.24 | 14.40 | 14.45 | 3.32 | 3.53 | 1.034 | 1.034 | -7.25 | -8.61 |
| fast | 90u | -12.82 | -12.97 | 14.38 | 14.39 | 2.30 | 2.49 | 1.011 | 1.011 | -5.57 | -7.36 |
| fast | 100u | -12.35 | -12.51 | 15.12 | 15.14 | 2.22 | 2.38 | 1.011 | 1.011 | -5.81 | not run |
| fast | 110u | -11.88 | -12.05 | 15.75 | 15.77 | 2.15 | 2.30 | 1.011 | 1.011 | -6.01 | -7.70 |

With the drawn Lg, Qin at 4 GHz is 0.634 by the equations.

The stack current and VDS - VDsat by the DC plan from the tables, at the corner's own VDD:

| Corner | IBIAS | Stack mA | M1 VDS - VDsat mV | M2 | M3 |
|---|---|---|---|---|---|
| tt | 90u | 7.430 | +116.3 | +104.5 | +388.9 |
| tt | 100u | 8.223 | +99.5 | +100.9 | +389.4 |
| tt | 110u | 9.010 | +83.7 | +97.4 | +389.5 |
| slow | 90u | 7.245 | +31.6 | +85.5 | +385.1 |
| slow | 100u | 7.984 | +13.8 | +82.0 | +384.9 |
| slow | 110u | 8.707 | -3.1 | +78.6 | +384.4 |
| fast | 90u | 7.581 | +199.5 | +127.4 | +403.4 |
| fast | 100u | 8.400 | +184.1 | +123.6 | +404.3 |
| fast | 110u | 9.216 | +169.5 | +119.9 | +405.0 |
| ss_cold | 90u | 7.165 | +3.5 | +113.6 | +473.1 |
| ss_cold | 100u | 7.870 | -13.1 | +110.0 | +471.4 |
| ss_cold | 110u | 8.554 | -28.6 | +106.6 | +469.5 |
| ff_hot | 90u | 7.602 | +144.8 | +71.0 | +300.1 |
| ff_hot | 100u | 8.417 | +128.6 | +67.8 | +302.5 |
| ff_hot | 110u | 9.227 | +113.3 | +64.5 | +304.4 |
| ss_bcs | 90u | 7.473 | +49.7 | +86.2 | +409.0 |
| ss_bcs | 100u | 8.275 | +33.4 | +82.6 | +411.3 |
| ss_bcs | 110u | 9.069 | +18.0 | +79.1 | +413.2 |
| ff_wcs | 90u | 7.374 | +180.8 | +126.9 | +379.2 |
| ff_wcs | 100u | 8.154 | +163.4 | +123.1 | +377.6 |
| ff_wcs | 110u | 8.929 | +146.8 | +119.4 | +375.7 |

From slow with 90 uA to fast with 110 uA the stack current grows 1.272 times, against the 1.222 of the IBIAS range alone.

| Bench | Corner | Conditions | Figures |
|---|---|---|---|
| sp | tt | ibias=90u | s11_max_db -14.295, s21_min_db 14.041, s22_max_db -2.382, s12_max_db -42.084, mu_min 1.021 |
| sp | tt | ibias=100u | s11_max_db -14.372, s21_min_db 14.769, s22_max_db -2.363, s12_max_db -42.226, mu_min 1.021 |
| sp | tt | ibias=110u | s11_max_db -14.391, s21_min_db 15.379, s22_max_db -2.346, s12_max_db -42.351, mu_min 1.021 |
| sp | slow | ibias=90u | s11_max_db -12.336, s21_min_db 13.397, s22_max_db -2.668, s12_max_db -42.614, mu_min 1.034 |
| sp | slow | ibias=100u | s11_max_db -11.883, s21_min_db 13.995, s22_max_db -2.645, s12_max_db -42.721, mu_min 1.034 |
| sp | slow | ibias=110u | s11_max_db -11.239, s21_min_db 14.448, s22_max_db -2.624, s12_max_db -42.810, mu_min 1.034 |
| sp | fast | ibias=90u | s11_max_db -12.967, s21_min_db 14.390, s22_max_db -2.042, s12_max_db -41.839, mu_min 1.011 |
| sp | fast | ibias=100u | s11_max_db -12.505, s21_min_db 15.136, s22_max_db -2.026, s12_max_db -41.981, mu_min 1.011 |
| sp | fast | ibias=110u | s11_max_db -12.050, s21_min_db 15.771, s22_max_db -2.013, s12_max_db -42.107, mu_min 1.011 |
| noise | tt | ibias=90u | nf_max_db 3.053, nf_ripple_db 0.811 |
| noise | tt | ibias=100u | nf_max_db 2.944, nf_ripple_db 0.771 |
| noise | tt | ibias=110u | nf_max_db 2.860, nf_ripple_db 0.740 |
| noise | slow | ibias=90u | nf_max_db 3.652, nf_ripple_db 0.797 |
| noise | slow | ibias=100u | nf_max_db 3.573, nf_ripple_db 0.756 |
| noise | slow | ibias=110u | nf_max_db 3.528, nf_ripple_db 0.724 |
| noise | fast | ibias=90u | nf_max_db 2.489, nf_ripple_db 0.804 |
| noise | fast | ibias=100u | nf_max_db 2.384, nf_ripple_db 0.763 |
| noise | fast | ibias=110u | nf_max_db 2.301, nf_ripple_db 0.732 |
| dc | tt | ibias=110u vdd=1.2 | idd_ma 9.067 |
| dc | slow | ibias=110u vdd=1.2 | idd_ma 8.877 |
| dc | fast | ibias=110u vdd=1.2 | idd_ma 9.257 |
| iip3 | tt | ibias=90u | iip3_dbm -7.609, iip3_gain_db 17.242 |
| iip3 | tt | ibias=110u | iip3_dbm -8.204, iip3_gain_db 18.342 |
| iip3 | slow | ibias=90u | iip3_dbm -8.117, iip3_gain_db 16.690 |
| iip3 | slow | ibias=110u | iip3_dbm -8.609, iip3_gain_db 17.482 |
| iip3 | fast | ibias=90u | iip3_dbm -7.356, iip3_gain_db 17.371 |
| iip3 | fast | ibias=110u | iip3_dbm -7.699, iip3_gain_db 18.486 |
