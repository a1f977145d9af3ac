# gm/ID tables

The tables hold `sg13_lv_nmos` and `sg13_lv_pmos` per micrometre of width, swept as one 10 um transistor of 2 fingers (5 um each) at every corner of the specification and the two crossings. The sweep and the lookup are described in [gm/ID tables](../doc/gmid.md). This page shows the typical corner at VDS 0.6 V and VSB 0 V.

Made at commit fd1426f by `make tables && .venv/bin/python -m vilmar gmid-report`, from tables of ihp-sg13g2 [Unreleased] - 2024-10-14, MOS models sha256 0a352e09f0828021.

Each plot keeps the strong-inversion side of the gm/ID peak. Each table row gives the peak fT at one L, the gm/ID where it lies, and the current density, fT and gamma at three values of gm/ID.

## sg13_lv_nmos

![sg13_lv_nmos at tt](gmid/sg13_lv_nmos_tt.png)

| L um | peak fT GHz | gm/ID at peak fT 1/V | gm/ID 8: ID/W uA/um / fT GHz / gamma | gm/ID 12: ID/W uA/um / fT GHz / gamma | gm/ID 16: ID/W uA/um / fT GHz / gamma |
|---|---|---|---|---|---|
| 0.13 | 77.4 | 2.3 | 43.30 / 37.8 / 0.66 | 12.94 / 18.2 / 0.63 | 4.88 / 9.9 / 0.59 |
| 0.15 | 63.6 | 2.3 | 40.06 / 31.7 / 0.67 | 12.44 / 16.1 / 0.64 | 4.87 / 9.2 / 0.60 |
| 0.18 | 49.2 | 2.4 | 36.30 / 25.2 / 0.68 | 11.79 / 13.5 / 0.65 | 4.75 / 8.0 / 0.60 |
| 0.24 | 32.2 | 2.4 | 30.31 / 16.9 / 0.68 | 10.35 / 9.6 / 0.64 | 4.31 / 6.0 / 0.60 |
| 0.36 | 18.2 | 2.4 | 22.66 / 9.1 / 0.66 | 7.96 / 5.4 / 0.63 | 3.42 / 3.5 / 0.59 |
| 0.5 | 10.9 | 2.5 | 17.27 / 5.2 / 0.66 | 6.16 / 3.1 / 0.63 | 2.68 / 2.1 / 0.59 |
| 1 | 3.3 | 2.5 | 9.23 / 1.5 / 0.65 | 3.35 / 0.9 / 0.62 | 1.48 / 0.6 / 0.58 |
| 2 | 0.9 | 2.6 | 4.77 / 0.4 / 0.64 | 1.74 / 0.2 / 0.61 | 0.77 / 0.2 / 0.57 |

## sg13_lv_pmos

![sg13_lv_pmos at tt](gmid/sg13_lv_pmos_tt.png)

| L um | peak fT GHz | gm/ID at peak fT 1/V | gm/ID 8: ID/W uA/um / fT GHz / gamma | gm/ID 12: ID/W uA/um / fT GHz / gamma | gm/ID 16: ID/W uA/um / fT GHz / gamma |
|---|---|---|---|---|---|
| 0.13 | 34.8 | 2.3 | 17.40 / 16.9 / 1.19 | 6.43 / 9.8 / 1.07 | 2.82 / 6.0 / 0.97 |
| 0.15 | 25.0 | 2.3 | 14.00 / 11.9 / 1.19 | 5.18 / 6.9 / 1.08 | 2.29 / 4.3 / 0.98 |
| 0.18 | 17.2 | 2.3 | 11.27 / 8.1 / 1.19 | 4.18 / 4.8 / 1.08 | 1.87 / 3.0 / 0.99 |
| 0.24 | 10.1 | 2.3 | 8.47 / 4.7 / 1.19 | 3.18 / 2.8 / 1.09 | 1.44 / 1.8 / 1.00 |
| 0.36 | 4.8 | 2.4 | 5.86 / 2.3 / 1.19 | 2.23 / 1.4 / 1.10 | 1.03 / 0.9 / 1.02 |
| 0.5 | 2.7 | 2.5 | 4.34 / 1.2 / 1.19 | 1.67 / 0.8 / 1.11 | 0.77 / 0.5 / 1.03 |
| 1 | 0.7 | 2.5 | 2.26 / 0.3 / 1.20 | 0.87 / 0.2 / 1.11 | 0.40 / 0.1 / 1.04 |
| 2 | 0.2 | 2.5 | 1.14 / 0.1 / 1.19 | 0.44 / 0.1 / 1.11 | 0.20 / 0.0 / 1.04 |
