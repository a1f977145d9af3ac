# gm/ID tables

The tables hold `sg13_lv_nmos` and `sg13_lv_pmos` per micrometre of width, swept as one 100 um transistor of 20 fingers (5 um each) at each corner whose MOS library and temperature differ (tt, slow, fast, ss_cold, ff_hot); the other corners of the kit read the table of the one with their MOS library and temperature. The sweep and the lookup are described in [gm/ID tables](../doc/gmid.md). This page shows the typical corner at VDS 0.6 V and VSB 0 V.

Made at commit dd4539d with uncommitted changes by `make tables && .venv/bin/python -m vilmar gmid-report`, from tables of ihp-sg13g2 [Unreleased] - 2024-10-14, MOS models sha256 0a352e09f0828021.

Each plot keeps the strong-inversion side of the gm/ID peak. Each table row gives the peak fT at one L, the gm/ID where it lies, and the current density, fT and gamma at three values of gm/ID.

## sg13_lv_nmos

![sg13_lv_nmos at tt](gmid/sg13_lv_nmos_tt.png)

| L um | peak fT GHz | gm/ID at peak fT 1/V | gm/ID 8: ID/W uA/um / fT GHz / gamma | gm/ID 12: ID/W uA/um / fT GHz / gamma | gm/ID 16: ID/W uA/um / fT GHz / gamma |
|---|---|---|---|---|---|
| 0.13 | 86.7 | 2.3 | 43.30 / 43.1 / 0.66 | 12.94 / 21.0 / 0.63 | 4.88 / 11.5 / 0.59 |
| 0.24 | 34.4 | 2.5 | 30.31 / 18.3 / 0.68 | 10.35 / 10.5 / 0.64 | 4.31 / 6.7 / 0.60 |
| 0.5 | 11.3 | 2.5 | 17.27 / 5.4 / 0.66 | 6.16 / 3.3 / 0.63 | 2.68 / 2.2 / 0.59 |
| 1 | 3.3 | 2.6 | 9.23 / 1.5 / 0.65 | 3.35 / 0.9 / 0.62 | 1.48 / 0.6 / 0.58 |
| 2 | 0.9 | 2.6 | 4.77 / 0.4 / 0.64 | 1.74 / 0.2 / 0.61 | 0.77 / 0.2 / 0.57 |

## sg13_lv_pmos

![sg13_lv_pmos at tt](gmid/sg13_lv_pmos_tt.png)

| L um | peak fT GHz | gm/ID at peak fT 1/V | gm/ID 8: ID/W uA/um / fT GHz / gamma | gm/ID 12: ID/W uA/um / fT GHz / gamma | gm/ID 16: ID/W uA/um / fT GHz / gamma |
|---|---|---|---|---|---|
| 0.13 | 37.2 | 2.3 | 17.40 / 18.1 / 1.19 | 6.43 / 10.5 / 1.07 | 2.82 / 6.5 / 0.97 |
| 0.24 | 10.4 | 2.3 | 8.47 / 4.9 / 1.19 | 3.18 / 3.0 / 1.09 | 1.44 / 1.9 / 1.00 |
| 0.5 | 2.7 | 2.5 | 4.34 / 1.3 / 1.19 | 1.67 / 0.8 / 1.11 | 0.77 / 0.5 / 1.03 |
| 1 | 0.7 | 2.5 | 2.26 / 0.3 / 1.20 | 0.87 / 0.2 / 1.11 | 0.40 / 0.1 / 1.04 |
| 2 | 0.2 | 2.5 | 1.14 / 0.1 / 1.19 | 0.44 / 0.1 / 1.11 | 0.20 / 0.0 / 1.04 |
