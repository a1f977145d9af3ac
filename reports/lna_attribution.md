# LNA parasitic attribution

Made at commit 54c5762 by `.venv/bin/python -m vilmar attribute lna`, from build/pex/lna.spice (sha256 a178b2ba50c4) and build/lna/lna.spice (sha256 f6bb053fbd32).

| Row | Limit (dB) | Schematic (dB) | Extracted (dB) | Costliest group |
|---|---|---|---|---|
| least gain from 2 to 6 GHz (slow, IBIAS 90 uA) | at least 12 | 13.397 | 9.616 | wiring capacitance |
| worst noise figure from 2 to 6 GHz (slow, IBIAS 90 uA) | at most 4 | 3.652 | 4.106 | wiring capacitance |
| least gain from 2 to 6 GHz over fixed-seed mismatch samples at the low end of the bias range (tt, IBIAS 90 uA, least of 10 samples) | at least 12 | 13.299 | 9.473 | wiring capacitance |

You see here which parasitics of the own extraction (build/pex/lna.spice) cost the rows that the extracted LNA misses and the schematic meets. Parasitics are added to the schematic one group at a time. Every variant runs the sp and noise benches at slow (1.14 V, 85 C) with IBIAS 90 uA, the worst case of the S21 and NF rows, in its own folder under build/attribution/, one ngspice thread a run. S21 is the worse of the pi and ladder spiral models, the least over 2 to 6 GHz; NF is the greatest from 2 to 6 GHz, as signoff's post scripts take them. The schematic, the merged devices and the full extraction also run 10 fixed-seed mismatch samples at tt with IBIAS 90 uA, seeds 1 to 10, for the mismatch row.

## Groups

| Variant | S21 (dB) | NF (dB) | Least S21 of the samples (dB) |
|---|---|---|---|
| schematic | 13.397 | 3.652 | 13.299 |
| merged devices only, no wiring C | 13.402 | 3.652 | 13.192 |
| full extraction | 9.616 | 4.106 | 9.473 |

signoff's report (build/signoff/lna/report.json) reads 9.616 dB, 4.106 dB and 9.473 dB on the extracted LNA, the full extraction's row.

A group's cost is how much worse it makes a figure when it is added: the merged devices from the schematic to the extracted netlist with every Magic wiring capacitor removed (drawn devices, merged fingers, spirals with their drawn geometry and shunt elements), the wiring capacitance from there to the full extraction. The extraction holds 168 Magic wiring capacitors, 1620.4 fF in all, 1184.8 fF of it to VSS.

| Group | S21 cost (dB) | NF cost (dB) | Mismatch S21 cost (dB) |
|---|---|---|---|
| merged devices | -0.005 | +0.000 | +0.106 |
| wiring capacitance | +3.787 | +0.455 | +3.720 |
| wiring resistance | not measured | not measured | not measured |

The wiring capacitance is the costliest group for all three rows. The wiring resistance is not measured: the extraction holds Magic's capacitance only, so no figure here says what it costs. A seed draws the mismatch of each device in netlist order, so the samples of two netlists whose devices differ in order or number are not the same draws, and a mismatch cost of a tenth of a dB says nothing about either group.

## Nets

Each net carrying more than 20 fF of Magic C in all has that C removed alone from the full extraction. A net's cost is what the figure recovers. VSS stands for every net's C to ground. A capacitor between two listed nets is removed with either, so the costs overlap and do not add up to the group's. The schematic net is read through the devices that both netlists share.

| Magic net | Schematic net | On the net | Wiring C (fF) | S21 (dB) | S21 cost (dB) | NF (dB) | NF cost (dB) |
|---|---|---|---|---|---|---|---|
| VSS | VSS | Ls, Cbyp1, Cbyp2, Cdec, Mref source, Rdiv2, Cdiv | 1184.8 | 12.715 | +3.099 | 3.812 | +0.294 |
| a_53988_56634# | z | M2 drain, M3 source | 269.6 | 10.043 | +0.428 | 4.019 | +0.088 |
| vilmar_L4_LB | o | M3 drain, LL, RL, Cout1, Cout2 | 252.4 | 10.639 | +1.023 | 4.095 | +0.011 |
| vilmar_L1_LB | y | Ld, Cbyp1, Cbyp2, M2 source | 241.7 | 9.802 | +0.186 | 4.058 | +0.049 |
| a_54039_50564# | g2 | Cd1, Cd2, M2 gate, Rb2 | 202.3 | 10.526 | +0.910 | 3.885 | +0.222 |
| vilmar_L1_LA | x | M1 drain, Cfb, Ld, Cd1, Cd2 | 179.9 | 10.457 | +0.841 | 3.898 | +0.209 |
| a_54039_56538# | g3 | M3 gate, Rg3, Cdec | 135.7 | 9.750 | +0.135 | 4.097 | +0.010 |
| vilmar_L5_LA | o2 | Cout1, Cout2, Lout | 126.0 | 10.453 | +0.837 | 4.100 | +0.007 |
| RFIN | RFIN | Cin1, Cin2 | 122.8 | 9.673 | +0.057 | 4.128 | -0.021 |
| VDD | VDD | Rg3, LL, RL, Rdiv1 | 94.7 | 9.636 | +0.021 | 4.107 | -0.000 |
| vilmar_L3_LA | a | Cin1, Cin2, Lg | 81.7 | 9.653 | +0.037 | 4.114 | -0.007 |
| vilmar_L2_LA | s1 | M1 source, Ls | 75.7 | 9.802 | +0.186 | 4.049 | +0.058 |
| a_43693_22618# | vdiv | Mrep gate, Rdiv1, Rdiv2, Cdiv, Rb2 | 62.1 | 9.620 | +0.004 | 4.105 | +0.001 |
| IBIAS | IBIAS | Mref gate, Mrep drain, Rb1 | 57.5 | 9.618 | +0.002 | 4.104 | +0.002 |
| vilmar_L3_LB | g | Lg, M1 gate, Rfb, Rb1 | 52.4 | 9.820 | +0.204 | 4.021 | +0.085 |

For S21 the costliest net is VSS (+3.099 dB); past the rails it is vilmar_L4_LB (o) (+1.023 dB).
For NF the costliest net is VSS (+0.294 dB); past the rails it is a_54039_50564# (g2) (+0.222 dB).

## The 10 largest wiring capacitors

| Capacitor | Between | C (fF) |
|---|---|---|
| C155 | a_54039_50564# (g2) and VSS | 145.1 |
| C154 | vilmar_L1_LB (y) and VSS | 116.1 |
| C156 | vilmar_L4_LB (o) and VSS | 113.5 |
| C159 | a_54039_56538# (g3) and VSS | 104.9 |
| C160 | vilmar_L1_LA (x) and VSS | 103.5 |
| C3 | vilmar_L1_LB (y) and a_53988_56634# (z) | 101.6 |
| C124 | vilmar_L5_LA (o2) and VSS | 93.7 |
| C50 | vilmar_L4_LB (o) and a_53988_56634# (z) | 93.5 |
| C121 | RFIN and VSS | 90.9 |
| C122 | VDD and VSS | 87.7 |

## Not run

- The wiring resistance, which the extraction leaves out.
- Other corners and IBIAS values: slow with IBIAS 90 uA is where the S21 and NF rows are worst.
- The nets for the mismatch row, whose groups alone are run.
