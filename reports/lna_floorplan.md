# LNA floorplan

![The LNA as drawn](../doc/lna_layout.png)

The spirals sit in two rows about a spine of devices. Lg is turned so that both of its ports face RFIN on the left edge, where Cin1 and Cin2, M1 in its substrate-tie ring and Ls stand in one column. Ls's ground end is tied to RFIN's lower ground pin by a wide TopMetal2 strap under M1, so the input loop closes at the left edge. Ld and LL are below the spine with their ports up, and Lout is above it with its ports down, next to RFOUT on the right edge. The second stage, Cd1 and Cd2, Cbyp1 and Cbyp2 and Cout1 and Cout2 fill the spine, the mirror and the divider sit between Ld and LL above the supply pins, and Cdec sits between Lg and Lout. The wide ground is a mesh of 20 um rails and 18 um strips on Metal1 to Metal3.

The block is 453,123 um2 (signoff's figure lna.area_um2), against the stretch row's 600,000 um2.

## Spirals

Every pair of spirals keeps its metal at least one outer diameter of the smaller one apart.

| Spiral | Centre (um) | Outer diameter (um) |
|---|---|---|
| LL | (437.5, 123.5) | 159.5 |
| Ld | (109.1, 114.1) | 178.2 |
| Lg | (215.9, 529.1) | 221.7 |
| Lout | (577.6, 495.2) | 163.9 |
| Ls | (55.0, 445.3) | 40.2 |

The gap is measured between all TopMetal2 inside the two markers, the lead stubs included.

| Pair | Gap between the metal (um) | Least (um) |
|---|---|---|
| Ld and LL | 159.5 | 159.5 |
| Ld and Ls | 215.4 | 40.2 |
| Ld and Lout | 436.7 | 163.9 |
| Ld and Lg | 217.9 | 178.2 |
| LL and Ls | 398.2 | 40.2 |
| LL and Lout | 230.1 | 159.5 |
| LL and Lg | 259.5 | 159.5 |
| Ls and Lout | 420.9 | 40.2 |
| Ls and Lg | 49.1 | 40.2 |
| Lout and Lg | 163.9 | 163.9 |

## Leads

Each lead is listed with its drawn length and width and a hand estimate: the partial self-inductance of a straight bar (Grover's formula, each straight piece on its own, so mutual inductance is left out), the DC resistance from the nominal sheet resistance of the kit's Magic extraction file, and for TopMetal2 the capacitance to the substrate from its area and fringe values. The budget is the plan's starting budget, and a lead marked over spends more than its entry on its own. The leads and returns netlist of a later step replaces these estimates.

| Lead | Layer | Width (um) | Length (um) | L (pH) | R (ohm) | C (fF) | Budget entry | Budget | Over |
|---|---|---|---|---|---|---|---|---|---|
| M1's gate strap | Metal1 | 2 | 15 | 9 | 0.800 | not estimated | M1's gate resistance | 2 ohm with the gate wire | no |
| RFIN to Cin | TopMetal2 | 4 | 84 | 54 | 0.232 | 6.4 | none |  | no |
| Ls to RFIN's ground pin | TopMetal2 | 13.5 | 54 | 27 | 0.044 | 5.7 | M1's source path (Ls's return) | 25 pH and 0.3 ohm in all | L |
| a: Cin to Lg | TopMetal2 | 4 | 99 | 77 | 0.272 | 7.5 | Lg's leads; capacitance on a | 50 pH, 0.3 ohm; 5 fF | L, C |
| g: M1 to Lg | TopMetal1 | 3 | 41 | 28 | 0.248 | not estimated | Lg's leads and M1's gate resistance; capacitance on g | 50 pH, 2 ohm; 5 fF | no |
| s1: M1's source to Ls | TopMetal2 | 5 | 16 | 7 | 0.035 | 1.3 | M1's source path | 25 pH and 0.3 ohm in all | no |
| M1's source bus | Metal2 to TopMetal2 | 4 | 22 | 11 | 0.061 | 1.7 | M1's source path | 25 pH and 0.3 ohm in all | no |
| x: M1 to Ld | TopMetal2 | 4 | 348 | 356 | 0.957 | 26.2 | Ld's leads; capacitance on x | 50 pH, 0.3 ohm; 20 fF | L, R, C |
| x: to Cd1 and Cd2 | TopMetal2 | 4 | 84 | 63 | 0.232 | 6.3 | capacitance on x | 20 fF | no |
| y: Ld to M2's sources | TopMetal2 | 4 | 237 | 223 | 0.651 | 17.8 | Ld's leads | 50 pH, 0.3 ohm | L, R |
| g2: Cd to M2 | TopMetal2 | 4 | 299 | 260 | 0.823 | 22.5 | capacitance on g2 | 20 fF | C |
| o: M3 to Cout | TopMetal2 | 4 | 212 | 195 | 0.582 | 15.9 | LL's leads; capacitance on o | 50 pH, 0.3 ohm; 20 fF | L, R |
| o: LL to the o wire | TopMetal2 | 4 | 157 | 136 | 0.432 | 11.8 | LL's leads; capacitance on o | 50 pH, 0.3 ohm; 20 fF | L, R |
| o2: Cout to Lout | TopMetal2 | 4 | 119 | 97 | 0.329 | 9.0 | Lout's leads; capacitance on o2 | 50 pH, 0.3 ohm; 20 fF | L, R |
| RFOUT: Lout to the pin | TopMetal2 | 4 | 110 | 87 | 0.302 | 8.3 | Lout's leads; capacitance on RFOUT | 50 pH, 0.3 ohm; 20 fF | L, R |
| VDD: the pin to LL | TopMetal1 | 4, 6 | 358 | 340 | 1.115 | not estimated | VDD feed | 100 pH | L |

M1's source bus is counted over half its length, because the fingers feed it evenly, and its gate strap over a third of its length, because it is fed from one end and the fingers draw along it. The poly of each finger is left out. The leads step will split both straps by finger group.

Written at commit d4d0658 by `make layouts pictures && signoff run signoff/lna.toml --only lvs && .venv/bin/python -m vilmar floorplan-report` from the built layout and signoff's report.
