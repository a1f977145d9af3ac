# LNA at the corner crossings

The crossings ss_cold (ss models, -40 C, 1.14 V) and ff_hot (ff models, 85 C, 1.26 V) at schematic level, from the sizing's own runs of the sp, noise and dc benches on `design/lna/lna.sch` at commit 6d19d75, `vilmar size lna && make netlists && vilmar size-report --refined --against 6bff1d9`. They are to be run again on the extracted netlist once the layout exists.

| Figure | Corner | IBIAS | Value | Row | Margin |
|---|---|---|---|---|---|
| dc.idd_ma | ff_hot | 110u | 6.139 | idd | +3.861 |
| dc.idd_ma | ss_cold | 110u | 5.788 | idd | +4.212 |
| noise.nf_max_db | ff_hot | 90u | 4.795 | nf | -0.795 |
| noise.nf_max_db | ss_cold | 90u | 3.125 | nf | +0.875 |
| noise.nf_ripple_db | ff_hot | 90u | 0.628 |  |  |
| noise.nf_ripple_db | ss_cold | 90u | 0.497 |  |  |
| sp.mu_min | ff_hot | 110u | 1.006 | mu | +0.005 |
| sp.mu_min | ff_hot | 90u | 1.006 | mu | +0.005 |
| sp.mu_min | ss_cold | 110u | 1.017 | mu | +0.016 |
| sp.mu_min | ss_cold | 90u | 1.017 | mu | +0.016 |
| sp.s11_max_db | ff_hot | 110u | -7.531 | s11 | -2.469 |
| sp.s11_max_db | ff_hot | 90u | -7.803 | s11 | -2.197 |
| sp.s11_max_db | ss_cold | 110u | -6.406 | s11 | -3.594 |
| sp.s11_max_db | ss_cold | 90u | -6.691 | s11 | -3.309 |
| sp.s12_max_db | ff_hot | 110u | -43.693 |  |  |
| sp.s12_max_db | ff_hot | 90u | -43.745 |  |  |
| sp.s12_max_db | ss_cold | 110u | -47.688 |  |  |
| sp.s12_max_db | ss_cold | 90u | -47.806 |  |  |
| sp.s21_min_db | ff_hot | 110u | 9.893 | s21 | -2.107 |
| sp.s21_min_db | ff_hot | 90u | 7.986 | s21 | -4.014 |
| sp.s21_min_db | ss_cold | 110u | 10.772 | s21 | -1.228 |
| sp.s21_min_db | ss_cold | 90u | 9.976 | s21 | -2.024 |
| sp.s22_max_db | ff_hot | 110u | -3.722 |  |  |
| sp.s22_max_db | ff_hot | 90u | -3.706 |  |  |
| sp.s22_max_db | ss_cold | 110u | -3.962 |  |  |
| sp.s22_max_db | ss_cold | 90u | -3.818 |  |  |

| Device and corner | Headroom mV |
|---|---|
| M1@slow | -31.7 |
| M2@slow | -14.9 |
| M3@slow | +310.5 |
| M1@ss_cold | -24.1 |
| M2@ss_cold | -32.5 |
| M3@ss_cold | +389.3 |
