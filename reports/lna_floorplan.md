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

Each lead is listed with its drawn length and width and a hand estimate: the partial self-inductance of each straight piece on its own (the exact bar formula, so mutual inductance is left out), the DC resistance from the nominal sheet resistance of the kit's Magic extraction file, and for TopMetal2 the capacitance to the substrate from its area and fringe values. `reports/lna_leads.md` puts the same leads into the extracted netlist and runs the benches on it.

| Lead | Layer | Width (um) | Length (um) | L (pH) | R (ohm) | C (fF) |
|---|---|---|---|---|---|---|
| M1's gate strap | Metal1 | 2 | 15 | 9 | 0.800 | not estimated |
| RFIN to Cin | TopMetal2 | 4 | 84 | 53 | 0.232 | 6.4 |
| Ls to RFIN's ground pin | TopMetal2 | 13.5 | 54 | 27 | 0.044 | 5.7 |
| a: Cin to Lg | TopMetal2 | 4 | 99 | 76 | 0.272 | 7.5 |
| g: M1 to Lg | TopMetal1 | 3 | 41 | 28 | 0.248 | not estimated |
| s1: M1's source to Ls | TopMetal2 | 5 | 16 | 6 | 0.035 | 1.3 |
| M1's source bus | Metal2 to TopMetal2 | 4 | 22 | 11 | 0.061 | 1.7 |
| x: M1 to Ld | TopMetal2 | 4 | 348 | 355 | 0.957 | 26.2 |
| x: to Cd1 and Cd2 | TopMetal2 | 4 | 84 | 62 | 0.232 | 6.3 |
| y: Ld to M2's sources | TopMetal2 | 4 | 237 | 223 | 0.651 | 17.8 |
| g2: Cd to M2 | TopMetal2 | 4 | 299 | 260 | 0.823 | 22.5 |
| o: M3 to Cout | TopMetal2 | 4 | 212 | 195 | 0.582 | 15.9 |
| o: LL to the o wire | TopMetal2 | 4 | 157 | 135 | 0.432 | 11.8 |
| o2: Cout to Lout | TopMetal2 | 4 | 119 | 97 | 0.329 | 9.0 |
| RFOUT: Lout to the pin | TopMetal2 | 4 | 110 | 87 | 0.302 | 8.3 |
| VDD: the pin to LL | TopMetal1 | 4, 6 | 358 | 340 | 1.115 | not estimated |

M1's source bus is counted over half its length, because the fingers feed it evenly, and its gate strap over a third of its length, because it is fed from one end and the fingers draw along it. The poly of each finger is left out. The leads step splits the source bus by finger group and takes the gate strap as a third of its whole length.

## Budget

The budget is the one of `reports/lna_budget.md`, split from the refined schematic's margins at the three corners and the four crossings. Each entry stands beside what the drawn block has of it: the sum of its leads as the leads step computes them, or Magic's wiring capacitance on its net in the own extraction. An entry is over when the drawn value passes its budget.

| Entry | Quantity | Budget | Drawn | Measured as | Over |
|---|---|---|---|---|---|
| ground | inductance | 5.387 pH | see the returns netlist | the wide ground, piece by piece, in the returns netlist | not one figure |
| source | inductance | 25 pH | 35.6 pH | s1: M1's source to Ls + M1's source bus + Ls to RFIN's ground pin | over |
| source | resistance | 0.05627 ohm | 0.0908 ohm | s1: M1's source to Ls + M1's source bus + Ls to RFIN's ground pin | over |
| gate | resistance | 0.6517 ohm | 1.05 ohm | M1's gate strap + g: M1 to Lg | over |
| lead_Lg | inductance | 50 pH | 104 pH | a: Cin to Lg + g: M1 to Lg | over |
| lead_Lg | resistance | 0.3 ohm | 0.521 ohm | a: Cin to Lg + g: M1 to Lg | over |
| lead_Ld | inductance | 50 pH | 579 pH | x: M1 to Ld + y: Ld to M2's sources | over |
| lead_Ld | resistance | 0.3 ohm | 1.61 ohm | x: M1 to Ld + y: Ld to M2's sources | over |
| lead_LL | inductance | 50 pH | 475 pH | o: LL to the o wire + VDD: the pin to LL | over |
| lead_LL | resistance | 0.3 ohm | 1.55 ohm | o: LL to the o wire + VDD: the pin to LL | over |
| lead_Lout | inductance | 50 pH | 184 pH | o2: Cout to Lout + RFOUT: Lout to the pin | over |
| lead_Lout | resistance | 0.3 ohm | 0.631 ohm | o2: Cout to Lout + RFOUT: Lout to the pin | over |
| cap_x | capacitance | 10.69 fF | 180 fF | Magic's wiring C on x | over |
| cap_g2 | capacitance | 11.08 fF | 202 fF | Magic's wiring C on g2 | over |
| cap_o | capacitance | 11.27 fF | 252 fF | Magic's wiring C on o | over |
| cap_o2 | capacitance | 11.59 fF | 126 fF | Magic's wiring C on o2 | over |
| cap_RFOUT | capacitance | 13.56 fF | 10.8 fF | Magic's wiring C on RFOUT | within |
| cap_a | capacitance | 5 fF | 81.7 fF | Magic's wiring C on a | over |
| cap_g | capacitance | 5 fF | 52.4 fF | Magic's wiring C on g | over |
| vdd | inductance | 100 pH | 340 pH | VDD: the pin to LL | over |

Over: source inductance, source resistance, gate resistance, lead_Lg inductance, lead_Lg resistance, lead_Ld inductance, lead_Ld resistance, lead_LL inductance, lead_LL resistance, lead_Lout inductance, lead_Lout resistance, cap_x capacitance, cap_g2 capacitance, cap_o capacitance, cap_o2 capacitance, cap_a capacitance, cap_g capacitance, vdd inductance. The ground shared by the input loop and the output stage is not one element on the drawn block. The returns netlist models the wide ground piece by piece, and `reports/lna_leads.md` names the piece that costs each row there.

Written at commit 5b42597 by `make layouts pictures pex && signoff run signoff/lna.toml --only lvs && .venv/bin/python -m vilmar floorplan-report` from the built layout, signoff's report, the leads step, the own extraction and the budget table.
