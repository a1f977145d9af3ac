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

`vilmar size lna` refines the first cut with a Nelder-Mead simplex over 9 knobs (lg, ls, rfb, rd, rl, rshift, current, m2, ll), each a factor on its first-cut value, on schematic simulations at tt, slow, fast and the crossings ss_cold and ff_hot. Gain, noise and match are taken at IBIAS 90 uA, the supply current and mu at 110 uA, and the two-tone bench runs at slow and 90 uA on candidates that meet every other row. The stack must stay in saturation at slow and ss_cold with 50 mV to spare beyond the two-tone swing. The sections below were made at commit 73d8e61 with uncommitted changes by `vilmar size lna && vilmar bench-sizing && make netlists && vilmar size-report --refined`.

| Run | Evaluations | First meeting every row | Best worst margin | Time s |
|---|---|---|---|---|
| refinement | 99 | none | -0.481 | 73 |
| repeat after the mismatch miss | 51 | none | -0.685 | 38 |

The whole sizing took 116 s. The worst margin is normalised to each limit, with the headroom counted in units of 100 mV.

Pinned to 2 cores (`taskset -c 6,7 vilmar size lna --jobs 2 --output build/lna/timed.sch --folder build/lna/refine_timed`), the same 150 evaluations and both mismatch sets took 317 s and wrote the same schematic.

### Against a blind optimizer

`make bench-sizing` runs the refinement and scipy's differential evolution (a fixed seed, the same bounds and evaluation function, at most 300 evaluations) from the same first cut.

| Optimizer | Evaluations | First meeting every row | Best worst margin | Time s |
|---|---|---|---|---|
| refinement | 149 | none | -0.437 | 133 |
| differential evolution | 255 | none | -0.540 | 238 |

### Sizes

| Instance | Sizes |
|---|---|
| Cin | w 72.78e-6, l 72.78e-6 |
| Lg | w 12e-6, s 2e-6, d 177.29e-6, nr_r 1 |
| M1 | w 128.5u, l 0.13u, ng 50 |
| Ls | w 12e-6, s 2e-6, d 70.24e-6, nr_r 1 |
| Cfb | w 29.58e-6, l 29.58e-6 |
| Rfb | w 2e-6, l 2.7e-6 |
| Ld | w 4e-6, s 2e-6, d 96.21e-6, nr_r 6 |
| Rd | w 2e-6, l 2.66e-6 |
| Cbyp1 | w 39.1e-6, l 39.1e-6 |
| Cbyp2 | w 39.1e-6, l 39.1e-6 |
| Cd | w 32.74e-6, l 32.74e-6 |
| M2 | w 385u, l 0.13u, ng 77 |
| M3 | w 445u, l 0.13u, ng 89 |
| Rg3 | w 1e-6, l 7.47e-6 |
| Cdec | w 61.71e-6, l 61.71e-6 |
| LL | w 4e-6, s 2e-6, d 82.23e-6, nr_r 6 |
| RL | w 2e-6, l 3.61e-6 |
| Cout | w 72.78e-6, l 72.78e-6 |
| Lout | w 12e-6, s 2e-6, d 135.67e-6, nr_r 1 |
| Rshift | w 1e-6, l 9.69e-6 |
| Mref | w 2.57u, l 0.13u, ng 1 |
| Rb1 | w 1e-6, l 38.42e-6 |
| Rb2 | w 1e-6, l 38.42e-6 |

### Binding rows at the three corners

From `signoff sim signoff/lna.toml BENCH --schematic` on the refined schematic.

| Row | State | Worst | Limit | Margin | Where |
|---|---|---|---|---|---|
| s11 | missed | -6.387 dB | at most -10 dB | -3.613 | slow ibias=90u |
| s21 | missed | 7.281 dB | at least 12 dB | -4.719 | slow ibias=90u |
| mu | met | 1.024  | at least 1.001  | +0.023 | fast ibias=110u |
| s21_mismatch | missed | 6.880 dB | at least 12 dB | -5.120 | tt ibias=90u sample 4 |
| s22 | missed | -4.069 dB | at most -8 dB | -3.931 | fast ibias=90u |
| s12 | met | -47.606 dB | at most -30 dB | +17.606 | tt ibias=90u |
| nf | missed | 5.650 dB | at most 4 dB | -1.650 | slow ibias=90u |
| nf_ripple | met | 0.403 dB | at most 0.7 dB | +0.297 | slow ibias=90u |
| idd | met | 4.555 mA | at most 10 mA | +5.445 | fast ibias=110u vdd=1.2 |
| iip3 | missed | -11.037 dBm | at least -10 dBm | -1.037 | slow ibias=110u |

| Bench | Corner | Conditions | Figures |
|---|---|---|---|
| sp | tt | ibias=90u | s11_max_db -7.241, s21_min_db 7.875, s22_max_db -4.199, s12_max_db -47.606, mu_min 1.039 |
| sp | tt | ibias=100u | s11_max_db -7.724, s21_min_db 9.055, s22_max_db -4.218, s12_max_db -47.768, mu_min 1.039 |
| sp | tt | ibias=110u | s11_max_db -8.194, s21_min_db 10.051, s22_max_db -4.239, s12_max_db -47.913, mu_min 1.039 |
| sp | slow | ibias=90u | s11_max_db -6.387, s21_min_db 7.281, s22_max_db -4.194, s12_max_db -48.187, mu_min 1.057 |
| sp | slow | ibias=100u | s11_max_db -6.763, s21_min_db 8.193, s22_max_db -4.280, s12_max_db -48.342, mu_min 1.057 |
| sp | slow | ibias=110u | s11_max_db -7.097, s21_min_db 8.643, s22_max_db -4.412, s12_max_db -48.508, mu_min 1.057 |
| sp | fast | ibias=90u | s11_max_db -8.268, s21_min_db 8.360, s22_max_db -4.069, s12_max_db -47.637, mu_min 1.024 |
| sp | fast | ibias=100u | s11_max_db -8.844, s21_min_db 9.558, s22_max_db -4.070, s12_max_db -47.786, mu_min 1.024 |
| sp | fast | ibias=110u | s11_max_db -9.406, s21_min_db 10.607, s22_max_db -4.071, s12_max_db -47.914, mu_min 1.024 |
| noise | tt | ibias=90u | nf_max_db 4.905, nf_ripple_db 0.367 |
| noise | tt | ibias=100u | nf_max_db 4.573, nf_ripple_db 0.307 |
| noise | tt | ibias=110u | nf_max_db 4.309, nf_ripple_db 0.265 |
| noise | slow | ibias=90u | nf_max_db 5.650, nf_ripple_db 0.403 |
| noise | slow | ibias=100u | nf_max_db 5.357, nf_ripple_db 0.371 |
| noise | slow | ibias=110u | nf_max_db 5.186, nf_ripple_db 0.386 |
| noise | fast | ibias=90u | nf_max_db 4.084, nf_ripple_db 0.354 |
| noise | fast | ibias=100u | nf_max_db 3.777, nf_ripple_db 0.292 |
| noise | fast | ibias=110u | nf_max_db 3.530, nf_ripple_db 0.247 |
| dc | tt | ibias=110u vdd=1.2 | idd_ma 4.479 |
| dc | slow | ibias=110u vdd=1.2 | idd_ma 4.462 |
| dc | fast | ibias=110u vdd=1.2 | idd_ma 4.555 |
| iip3 | tt | ibias=90u | iip3_dbm -7.691, iip3_gain_db 10.515 |
| iip3 | tt | ibias=110u | iip3_dbm -8.728, iip3_gain_db 12.516 |
| iip3 | slow | ibias=90u | iip3_dbm -8.769, iip3_gain_db 10.038 |
| iip3 | slow | ibias=110u | iip3_dbm -11.037, iip3_gain_db 11.169 |
| iip3 | fast | ibias=90u | iip3_dbm -7.904, iip3_gain_db 10.847 |
| iip3 | fast | ibias=110u | iip3_dbm -8.170, iip3_gain_db 12.908 |

### DC headroom

VDS less VDsat, 50 mV and the peak two-tone swing across each device (20 mV at the input times the device's gain at 4 GHz), for the chosen candidate. A negative value is a violated constraint.

| Device and corner | Headroom mV |
|---|---|
| M1@slow | -43.2 |
| M2@slow | -28.9 |
| M3@slow | +287.3 |
| M1@ss_cold | -36.9 |
| M2@ss_cold | -47.3 |
| M3@ss_cold | +367.6 |

### Mismatch

10 fixed-seed samples (seeds 1 to 10) at tt and 90 uA give a least S21 of 6.88 dB, against the limit of 12 dB. The first loop's samples gave 6.88 dB. The repeat with the S21 margin raised gave 8.98 dB.

### The sizing against signoff sim

The sizing's own ngspice runs (through spicelib) and `signoff sim ... --schematic` at tt and 100 uA:

| Figure | Sizing | signoff sim |
|---|---|---|
| sp.s21_min_db | 9.0552 | 9.0552 |
| sp.s11_max_db | -7.7242 | -7.7242 |
| noise.nf_max_db | 4.5727 | 4.5727 |
| dc.idd_ma | 4.0236 | 4.0236 |
