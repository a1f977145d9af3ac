# LNA at the corner crossings

The crossings ss_cold (ss models, -40 C, 1.14 V) and ff_hot (ff models, 85 C, 1.26 V) at schematic level, from the sizing's own runs of the sp, noise and dc benches on `design/lna/lna.sch` at commit 73d8e61 with uncommitted changes, `vilmar size lna && vilmar bench-sizing && make netlists && vilmar size-report --refined`. They are to be run again on the extracted netlist once the layout exists.

| Figure | Corner | IBIAS | Value | Row | Margin |
|---|---|---|---|---|---|
| dc.idd_ma | ff_hot | 110u | 4.627 | idd | +5.373 |
| dc.idd_ma | ss_cold | 110u | 4.428 | idd | +5.572 |
| noise.nf_max_db | ff_hot | 90u | 5.924 | nf | -1.924 |
| noise.nf_max_db | ss_cold | 90u | 3.826 | nf | +0.174 |
| noise.nf_ripple_db | ff_hot | 90u | 0.440 |  |  |
| noise.nf_ripple_db | ss_cold | 90u | 0.310 |  |  |
| sp.mu_min | ff_hot | 110u | 1.024 | mu | +0.023 |
| sp.mu_min | ff_hot | 90u | 1.024 | mu | +0.023 |
| sp.mu_min | ss_cold | 110u | 1.057 | mu | +0.056 |
| sp.mu_min | ss_cold | 90u | 1.057 | mu | +0.056 |
| sp.s11_max_db | ff_hot | 110u | -8.101 | s11 | -1.899 |
| sp.s11_max_db | ff_hot | 90u | -7.208 | s11 | -2.792 |
| sp.s11_max_db | ss_cold | 110u | -8.159 | s11 | -1.841 |
| sp.s11_max_db | ss_cold | 90u | -7.422 | s11 | -2.578 |
| sp.s12_max_db | ff_hot | 110u | -46.152 |  |  |
| sp.s12_max_db | ff_hot | 90u | -45.831 |  |  |
| sp.s12_max_db | ss_cold | 110u | -50.378 |  |  |
| sp.s12_max_db | ss_cold | 90u | -50.158 |  |  |
| sp.s21_min_db | ff_hot | 110u | 8.855 | s21 | -3.145 |
| sp.s21_min_db | ff_hot | 90u | 6.644 | s21 | -5.356 |
| sp.s21_min_db | ss_cold | 110u | 9.716 | s21 | -2.284 |
| sp.s21_min_db | ss_cold | 90u | 9.179 | s21 | -2.821 |
| sp.s22_max_db | ff_hot | 110u | -4.243 |  |  |
| sp.s22_max_db | ff_hot | 90u | -4.220 |  |  |
| sp.s22_max_db | ss_cold | 110u | -4.221 |  |  |
| sp.s22_max_db | ss_cold | 90u | -3.946 |  |  |

| Device and corner | Headroom mV |
|---|---|
| M1@slow | -43.2 |
| M2@slow | -28.9 |
| M3@slow | +287.3 |
| M1@ss_cold | -36.9 |
| M2@ss_cold | -47.3 |
| M3@ss_cold | +367.6 |
