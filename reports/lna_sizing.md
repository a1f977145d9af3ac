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

## Refinement

`vilmar size lna` refines the first cut with a Nelder-Mead simplex over 9 knobs (lg, ls, rfb, rd, rl, rshift, current, m2, ll), each a factor on its first-cut value, on schematic simulations at tt, slow, fast and the crossings ss_cold and ff_hot. Gain, noise and match are taken at IBIAS 90 uA, the supply current and mu at 110 uA, and the two-tone bench runs at slow and 90 uA on candidates that meet every other row. The stack must stay in saturation at slow and ss_cold with 50 mV to spare beyond the two-tone swing. The sections below were made at commit 6d19d75 by `vilmar size lna && make netlists && vilmar size-report --refined --against 6bff1d9`.

| Run | Evaluations | First meeting every row | Best worst margin | Time s |
|---|---|---|---|---|
| refinement | 100 | none | -0.335 | 67 |
| repeat after the mismatch miss | 50 | none | -0.496 | 30 |

The whole sizing took 102 s. The worst margin is normalised to each limit, with the headroom counted in units of 100 mV.

### Sizes

| Instance | Sizes |
|---|---|
| Cin | w 72.78e-6, l 72.78e-6 |
| Lg | w 12e-6, s 2e-6, d 147.18e-6, nr_r 1 |
| M1 | w 169.62u, l 0.13u, ng 66 |
| Ls | w 12e-6, s 2e-6, d 179.28e-6, nr_r 1 |
| Cfb | w 29.17e-6, l 29.17e-6 |
| Rfb | w 2e-6, l 3.14e-6 |
| Ld | w 4e-6, s 2e-6, d 96.21e-6, nr_r 6 |
| Rd | w 2e-6, l 2.04e-6 |
| Cbyp1 | w 39.1e-6, l 39.1e-6 |
| Cbyp2 | w 39.1e-6, l 39.1e-6 |
| Cd | w 32.74e-6, l 32.74e-6 |
| M2 | w 545u, l 0.13u, ng 109 |
| M3 | w 590u, l 0.13u, ng 118 |
| Rg3 | w 1e-6, l 7.47e-6 |
| Cdec | w 61.71e-6, l 61.71e-6 |
| LL | w 6.5e-6, s 2e-6, d 97.05e-6, nr_r 5 |
| RL | w 2e-6, l 2.99e-6 |
| Cout | w 72.78e-6, l 72.78e-6 |
| Lout | w 12e-6, s 2e-6, d 135.67e-6, nr_r 1 |
| Rshift | w 1e-6, l 8.87e-6 |
| Mref | w 2.57u, l 0.13u, ng 1 |
| Rb1 | w 1e-6, l 38.42e-6 |
| Rb2 | w 1e-6, l 38.42e-6 |

### Binding rows at the three corners

From `signoff sim signoff/lna.toml BENCH --schematic` on the refined schematic.

| Row | State | Worst | Limit | Margin | Where |
|---|---|---|---|---|---|
| s11 | missed | -6.600 dB | at most -10 dB | -3.400 | slow ibias=110u |
| s21 | missed | 8.392 dB | at least 12 dB | -3.608 | slow ibias=90u |
| mu | met | 1.006  | at least 1.001  | +0.005 | fast ibias=90u |
| s21_mismatch | missed | 7.950 dB | at least 12 dB | -4.050 | tt ibias=90u sample 4 |
| s22 | missed | -3.572 dB | at most -8 dB | -4.428 | fast ibias=110u |
| s12 | met | -45.035 dB | at most -30 dB | +15.035 | fast ibias=110u |
| nf | missed | 4.654 dB | at most 4 dB | -0.654 | slow ibias=90u |
| nf_ripple | met | 0.622 dB | at most 0.7 dB | +0.078 | slow ibias=90u |
| idd | met | 6.031 mA | at most 10 mA | +3.969 | fast ibias=110u vdd=1.2 |
| iip3 | missed | -10.622 dBm | at least -10 dBm | -0.622 | slow ibias=110u |

The same rows on the refined schematic of commit 6bff1d9, beside these:

| Row | Worst at 6bff1d9 | Margin | Where | Worst now | Margin | Where |
|---|---|---|---|---|---|---|
| s11 | -6.387 dB | -3.613 | slow ibias=90u | -6.600 dB | -3.400 | slow ibias=110u |
| s21 | 7.281 dB | -4.719 | slow ibias=90u | 8.392 dB | -3.608 | slow ibias=90u |
| mu | 1.024 | +0.023 | fast ibias=110u | 1.006  | +0.005 | fast ibias=90u |
| s21_mismatch | 6.880 dB | -5.120 | tt ibias=90u sample 4 | 7.950 dB | -4.050 | tt ibias=90u sample 4 |
| s22 | -4.069 dB | -3.931 | fast ibias=90u | -3.572 dB | -4.428 | fast ibias=110u |
| s12 | -47.606 dB | +17.606 | tt ibias=90u | -45.035 dB | +15.035 | fast ibias=110u |
| nf | 5.650 dB | -1.650 | slow ibias=90u | 4.654 dB | -0.654 | slow ibias=90u |
| nf_ripple | 0.403 dB | +0.297 | slow ibias=90u | 0.622 dB | +0.078 | slow ibias=90u |
| idd | 4.555 mA | +5.445 | fast ibias=110u vdd=1.2 | 6.031 mA | +3.969 | fast ibias=110u vdd=1.2 |
| iip3 | -11.037 dBm | -1.037 | slow ibias=110u | -10.622 dBm | -0.622 | slow ibias=110u |

| Bench | Corner | Conditions | Figures |
|---|---|---|---|
| sp | tt | ibias=90u | s11_max_db -7.203, s21_min_db 8.900, s22_max_db -3.784, s12_max_db -45.419, mu_min 1.011 |
| sp | tt | ibias=100u | s11_max_db -7.069, s21_min_db 9.922, s22_max_db -3.793, s12_max_db -45.403, mu_min 1.011 |
| sp | tt | ibias=110u | s11_max_db -6.896, s21_min_db 10.787, s22_max_db -3.803, s12_max_db -45.380, mu_min 1.011 |
| sp | slow | ibias=90u | s11_max_db -6.736, s21_min_db 8.392, s22_max_db -3.952, s12_max_db -46.200, mu_min 1.018 |
| sp | slow | ibias=100u | s11_max_db -6.682, s21_min_db 9.233, s22_max_db -3.992, s12_max_db -46.213, mu_min 1.018 |
| sp | slow | ibias=110u | s11_max_db -6.600, s21_min_db 9.742, s22_max_db -4.062, s12_max_db -46.230, mu_min 1.018 |
| sp | fast | ibias=90u | s11_max_db -7.681, s21_min_db 9.330, s22_max_db -3.574, s12_max_db -45.168, mu_min 1.006 |
| sp | fast | ibias=100u | s11_max_db -7.445, s21_min_db 10.365, s22_max_db -3.573, s12_max_db -45.107, mu_min 1.006 |
| sp | fast | ibias=110u | s11_max_db -7.174, s21_min_db 11.267, s22_max_db -3.572, s12_max_db -45.035, mu_min 1.006 |
| noise | tt | ibias=90u | nf_max_db 3.996, nf_ripple_db 0.569 |
| noise | tt | ibias=100u | nf_max_db 3.731, nf_ripple_db 0.505 |
| noise | tt | ibias=110u | nf_max_db 3.521, nf_ripple_db 0.460 |
| noise | slow | ibias=90u | nf_max_db 4.654, nf_ripple_db 0.622 |
| noise | slow | ibias=100u | nf_max_db 4.414, nf_ripple_db 0.584 |
| noise | slow | ibias=110u | nf_max_db 4.268, nf_ripple_db 0.592 |
| noise | fast | ibias=90u | nf_max_db 3.284, nf_ripple_db 0.532 |
| noise | fast | ibias=100u | nf_max_db 3.043, nf_ripple_db 0.467 |
| noise | fast | ibias=110u | nf_max_db 2.849, nf_ripple_db 0.419 |
| dc | tt | ibias=110u vdd=1.2 | idd_ma 5.903 |
| dc | slow | ibias=110u vdd=1.2 | idd_ma 5.849 |
| dc | fast | ibias=110u vdd=1.2 | idd_ma 6.031 |
| iip3 | tt | ibias=90u | iip3_dbm -7.005, iip3_gain_db 12.922 |
| iip3 | tt | ibias=110u | iip3_dbm -8.023, iip3_gain_db 14.840 |
| iip3 | slow | ibias=90u | iip3_dbm -8.094, iip3_gain_db 12.498 |
| iip3 | slow | ibias=110u | iip3_dbm -10.622, iip3_gain_db 13.803 |
| iip3 | fast | ibias=90u | iip3_dbm -7.301, iip3_gain_db 13.206 |
| iip3 | fast | ibias=110u | iip3_dbm -7.535, iip3_gain_db 15.159 |

### DC headroom

VDS less VDsat, 50 mV and the peak two-tone swing across each device (20 mV at the input times the device's gain at 4 GHz), for the chosen candidate. A negative value is a violated constraint.

| Device and corner | Headroom mV |
|---|---|
| M1@slow | -31.7 |
| M2@slow | -14.9 |
| M3@slow | +310.5 |
| M1@ss_cold | -24.1 |
| M2@ss_cold | -32.5 |
| M3@ss_cold | +389.3 |

### Mismatch

10 fixed-seed samples (seeds 1 to 10) at tt and 90 uA give a least S21 of 7.95 dB, against the limit of 12 dB. The first loop's samples gave 7.95 dB. The repeat with the S21 margin raised gave 9.94 dB.

### The sizing against signoff sim

The sizing's own ngspice runs (through spicelib) and `signoff sim ... --schematic` at tt and 100 uA:

| Figure | Sizing | signoff sim |
|---|---|---|
| sp.s21_min_db | 9.9220 | 9.9220 |
| sp.s11_max_db | -7.0686 | -7.0686 |
| noise.nf_max_db | 3.7306 | 3.7306 |
| dc.idd_ma | 5.3021 | 5.3021 |
