# LNA sizing

This is the first cut of `vilmar size lna`: the sizes that the design equations and the gm/ID tables give from `design/lna/targets.toml`, before any refinement on simulations. It misses several binding rows, which the refinement is there to meet. Every figure below was made at commit fd1426f, `make netlists && .venv/bin/python -m vilmar size-report`. The simulations are `signoff sim signoff/lna.toml BENCH --schematic` on `design/lna/lna.sch`.

## Equations against the schematic

The equations are those of `vilmar/lna/equations.py` (Zin from (1), S21 from (3) with the input stage's V(X)/Vs, NF from (4), which holds the input stage only), evaluated with the table values of M1 and M2 and the model of each drawn spiral. The simulation is at tt and IBIAS 100 uA.

| f GHz | Zin equations ohm | Zin simulated ohm | S21 equations dB | S21 simulated dB | NF equations dB | NF simulated dB |
|---|---|---|---|---|---|---|
| 2 | 57.3 -76.2j | 86.9 -75.4j | 19.42 | 12.68 | 2.12 | 3.40 |
| 3 | 49.4 -42.1j | 72.1 -47.6j | 20.91 | 14.98 | 2.10 | 3.30 |
| 4 | 50.0 -24.8j | 71.9 -33.7j | 20.13 | 14.70 | 2.06 | 3.31 |
| 5 | 51.3 -15.2j | 72.2 -29.2j | 18.61 | 13.47 | 2.02 | 3.36 |
| 6 | 51.9 -9.2j | 69.7 -27.9j | 16.88 | 12.04 | 1.98 | 3.45 |

## Spirals

Each inductance is synthesised into the spiral of best Q at 4 GHz within an outer diameter of 250 um, on the model of `models/inductor2.lib` at the tt sheet.

| Spiral | L nH | w um | s um | d um | turns | outer um | Q at 4 GHz | self-resonance GHz |
|---|---|---|---|---|---|---|---|---|
| Ld | 6.884 | 4 | 2 | 96.21 | 6 | 164.21 | 4.5 | 13.5 |
| Lg | 0.521 | 12 | 2 | 197.93 | 1 | 221.93 | 8.4 | 68.5 |
| Ls | 0.130 | 11.5 | 2 | 60.98 | 1 | 83.98 | 6.0 | 237.3 |
| LL | 5.214 | 4.5 | 2 | 73.71 | 6 | 147.71 | 5.5 | 16.0 |
| Lout | 0.332 | 12 | 2 | 135.67 | 1 | 159.67 | 7.7 | 102.4 |

## Operating point

From ngspice on the dc bench's deck at IBIAS 100 uA and VDD 1.2 V, with the PSP operating-point values of each transistor printed.

| Corner | Device | VGS V | VDS V | VDsat V | gm/ID 1/V | ID mA |
|---|---|---|---|---|---|---|
| tt | M1 | 0.656 | 0.240 | 0.217 | 8.8 | 4.549 |
| tt | M2 | 0.611 | 0.315 | 0.182 | 11.1 | 4.549 |
| tt | M3 | 0.569 | 0.513 | 0.152 | 13.1 | 4.549 |
| tt | Mref | 0.659 | 0.659 | 0.219 | 8.2 | 0.100 |
| slow | M1 | 0.688 | 0.250 | 0.225 | 8.1 | 4.523 |
| slow | M2 | 0.644 | 0.268 | 0.192 | 10.4 | 4.523 |
| slow | M3 | 0.589 | 0.520 | 0.159 | 12.6 | 4.523 |
| slow | Mref | 0.691 | 0.691 | 0.227 | 7.5 | 0.100 |
| fast | M1 | 0.632 | 0.230 | 0.208 | 9.3 | 4.647 |
| fast | M2 | 0.584 | 0.356 | 0.170 | 11.8 | 4.647 |
| fast | M3 | 0.555 | 0.512 | 0.139 | 14.0 | 4.647 |
| fast | Mref | 0.634 | 0.634 | 0.210 | 8.8 | 0.100 |

## Binding rows

The worst value of each row over the three corners and the bias values of its `at` list, and its margin to the limit (negative where it misses).

| Row | State | Worst | Limit | Margin | Where |
|---|---|---|---|---|---|
| s11 | missed | -4.420 dB | at most -10 dB | -5.580 | slow ibias=90u |
| s21 | missed | 10.273 dB | at least 12 dB | -1.727 | slow ibias=90u |
| mu | met | 1.021  | at least 1.001  | +0.020 | fast ibias=110u |
| s21_mismatch | missed | 10.131 dB | at least 12 dB | -1.869 | tt ibias=90u sample 4 |
| s22 | missed | -4.440 dB | at most -8 dB | -3.560 | slow ibias=90u |
| s12 | met | -49.334 dB | at most -30 dB | +19.334 | tt ibias=90u |
| nf | missed | 4.359 dB | at most 4 dB | -0.359 | slow ibias=90u |
| nf_ripple | met | 0.204 dB | at most 0.7 dB | +0.496 | slow ibias=90u |
| idd | met | 5.286 mA | at most 10 mA | +4.714 | fast ibias=110u vdd=1.2 |
| iip3 | missed | -12.807 dBm | at least -10 dBm | -2.807 | slow ibias=110u |

## Every run

| Bench | Corner | Conditions | Figures |
|---|---|---|---|
| sp | tt | ibias=90u | s11_max_db -5.073, s21_min_db 10.945, s22_max_db -4.521, s12_max_db -49.334, mu_min 1.033 |
| sp | tt | ibias=100u | s11_max_db -5.397, s21_min_db 12.036, s22_max_db -4.556, s12_max_db -49.531, mu_min 1.033 |
| sp | tt | ibias=110u | s11_max_db -5.705, s21_min_db 12.943, s22_max_db -4.596, s12_max_db -49.708, mu_min 1.033 |
| sp | slow | ibias=90u | s11_max_db -4.420, s21_min_db 10.273, s22_max_db -4.441, s12_max_db -49.756, mu_min 1.049 |
| sp | slow | ibias=100u | s11_max_db -4.663, s21_min_db 11.104, s22_max_db -4.519, s12_max_db -49.926, mu_min 1.049 |
| sp | slow | ibias=110u | s11_max_db -4.870, s21_min_db 11.535, s22_max_db -4.645, s12_max_db -50.090, mu_min 1.049 |
| sp | fast | ibias=90u | s11_max_db -5.882, s21_min_db 11.443, s22_max_db -4.527, s12_max_db -49.423, mu_min 1.020 |
| sp | fast | ibias=100u | s11_max_db -6.277, s21_min_db 12.560, s22_max_db -4.527, s12_max_db -49.620, mu_min 1.020 |
| sp | fast | ibias=110u | s11_max_db -6.658, s21_min_db 13.529, s22_max_db -4.528, s12_max_db -49.793, mu_min 1.020 |
| noise | tt | ibias=90u | nf_max_db 3.688, nf_ripple_db 0.180 |
| noise | tt | ibias=100u | nf_max_db 3.446, nf_ripple_db 0.149 |
| noise | tt | ibias=110u | nf_max_db 3.255, nf_ripple_db 0.129 |
| noise | slow | ibias=90u | nf_max_db 4.359, nf_ripple_db 0.204 |
| noise | slow | ibias=100u | nf_max_db 4.137, nf_ripple_db 0.189 |
| noise | slow | ibias=110u | nf_max_db 3.997, nf_ripple_db 0.200 |
| noise | fast | ibias=90u | nf_max_db 2.979, nf_ripple_db 0.173 |
| noise | fast | ibias=100u | nf_max_db 2.762, nf_ripple_db 0.141 |
| noise | fast | ibias=110u | nf_max_db 2.588, nf_ripple_db 0.118 |
| dc | tt | ibias=110u vdd=1.2 | idd_ma 5.181 |
| dc | slow | ibias=110u vdd=1.2 | idd_ma 5.153 |
| dc | fast | ibias=110u vdd=1.2 | idd_ma 5.286 |
| iip3 | tt | ibias=90u | iip3_dbm -10.104, iip3_gain_db 13.350 |
| iip3 | tt | ibias=110u | iip3_dbm -10.945, iip3_gain_db 15.176 |
| iip3 | slow | ibias=90u | iip3_dbm -10.966, iip3_gain_db 12.755 |
| iip3 | slow | ibias=110u | iip3_dbm -12.807, iip3_gain_db 13.782 |
| iip3 | fast | ibias=90u | iip3_dbm -10.337, iip3_gain_db 13.723 |
| iip3 | fast | ibias=110u | iip3_dbm -10.478, iip3_gain_db 15.645 |
