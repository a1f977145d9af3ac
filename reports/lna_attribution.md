# LNA parasitic attribution

Made at commit f1ab3a2 by `.venv/bin/python -m vilmar attribute lna --resistance`, from build/pex/lna.spice (sha256 21cf514c0aaa) and build/lna/lna.spice (sha256 f6bb053fbd32).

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

No signoff report at build/signoff/lna/report.json to hold the full extraction's row against.

A group's cost is how much worse it makes a figure when it is added: the merged devices from the schematic to the extracted netlist with every Magic wiring capacitor removed (drawn devices, merged fingers, spirals with their drawn geometry and shunt elements), the wiring capacitance from there to the full extraction. The extraction holds 168 Magic wiring capacitors, 1620.4 fF in all, 1184.8 fF of it to VSS.

| Group | S21 cost (dB) | NF cost (dB) | Mismatch S21 cost (dB) |
|---|---|---|---|
| merged devices | -0.005 | +0.000 | +0.106 |
| wiring capacitance | +3.787 | +0.455 | +3.720 |
| wiring resistance | +4.145 | +1.984 | not run |

The wiring capacitance is the costliest group for all three rows. The wiring resistance is not in the extracted netlist, so it is not named in the first table; it would come on top. It is measured on other netlists than the two groups above, with every finger its own instance; see the section on it below. A seed draws the mismatch of each device in netlist order, so the samples of two netlists whose devices differ in order or number are not the same draws, and a mismatch cost of a tenth of a dB says nothing about either group.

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
| C48 | vilmar_L1_LB (y) and a_53988_56634# (z) | 101.6 |
| C124 | vilmar_L5_LA (o2) and VSS | 93.7 |
| C95 | vilmar_L4_LB (o) and a_53988_56634# (z) | 93.5 |
| C121 | RFIN and VSS | 90.9 |
| C122 | VDD and VSS | 87.7 |

## Wiring resistance

The R extraction (build/pex/lna_rc.spice, sha256 6946af1a8f3e, 2.2 MB) is Magic's `extract do resistance`, `extresist all` and `ext2spice extresist on` on the same stripped layout, with the spirals put back as in the C extraction. Each finger's terminals land on sub-nodes of their own, so no two fingers share all four nets and none is merged. You compare it with its twin in which every wiring resistor is shorted, its ends joined into one node: the two differ in the wiring R alone. The C extraction with the fingers unmerged (build/pex/lna_unmerged.spice, sha256 017ef3b4023b) shows how far the twin's C and devices stand from the signed-off netlist.

| Netlist | Wiring R | Wiring C | MOS instances |
|---|---|---|---|
| build/pex/lna_rc.spice | 42060 | 8482 | 389 |
| build/pex/lna_unmerged.spice | 0 | 168 | 389 |

| Variant | S21 (dB) | NF (dB) | sp and noise run time (s) |
|---|---|---|---|
| full extraction (merged fingers, signed off) | 9.616 | 4.106 | 0.3 |
| Magic C, fingers unmerged | 4.537 | 5.481 | 4.5 |
| Magic R and C, every wiring R shorted | 3.465 | 5.479 | 5.2 |
| Magic R and C | -0.679 | 7.463 | 153.7 |

The wiring resistance costs +4.145 dB of S21 and +1.984 dB of NF, from the shorted twin to the R extraction. Unmerging the fingers alone moves S21 from 9.616 to 4.537 dB, with the same Magic C: the kit's model does not treat many one-finger instances as one instance of as many fingers. So the R cost is measured on a weaker amplifier than the signed-off one and need not carry over to it dB for dB. From the unmerged C extraction to the shorted twin S21 moves to 3.465 dB, because extresist's C is not Magic's plain C: the R extraction holds 1769.7 fF of wiring C, 140.7 fF of it between two signal nets, against 1620.4 and 435.6 fF in the C extraction. It writes much of the coupling C as C to ground on the sub-nodes of the nets it splits.

Each net whose wiring resistors add up to at least 50 ohm has them shorted alone in the R extraction. A net's cost is what the figure recovers, with every other net's R in place, so the costs need not add up to the group's. VSS's network also holds each device's bulk terminal as a sub-node.

| Magic net | Schematic net | Wiring R | Sum of R (ohm) | S21 (dB) | S21 cost (dB) | NF (dB) | NF cost (dB) |
|---|---|---|---|---|---|---|---|
| VSS | VSS | 28058 | 12374 | -0.454 | +0.226 | 7.361 | +0.102 |
| vilmar_L1_LB | y | 2315 | 2172 | -0.322 | +0.357 | 7.288 | +0.175 |
| vilmar_L4_LB | o | 1868 | 1815 | -0.453 | +0.227 | 7.382 | +0.080 |
| vilmar_L1_LA | x | 1855 | 1780 | -0.342 | +0.337 | 7.245 | +0.218 |
| vilmar_L5_LA | o2 | 1656 | 1620 | -0.570 | +0.109 | 7.416 | +0.047 |
| RFIN | RFIN | 1655 | 1620 | -0.587 | +0.092 | 7.373 | +0.090 |
| a_54039_50564# | g2 | 1450 | 1422 | -0.179 | +0.500 | 7.113 | +0.350 |
| a_54039_56538# | g3 | 1048 | 1057 | 1.045 | +1.724 | 6.778 | +0.685 |
| a_43693_22618# | vdiv | 742 | 836 | -0.678 | +0.001 | 7.462 | +0.001 |
| vilmar_L2_LA | s1 | 722 | 434 | -0.446 | +0.234 | 7.329 | +0.134 |
| a_53988_56634# | z | 298 | 430 | -0.573 | +0.106 | 7.420 | +0.043 |
| a_14786_102516# | fb | 264 | 270 | -0.691 | -0.011 | 7.475 | -0.012 |
| IBIAS | IBIAS | 5 | 152 | -0.640 | +0.039 | 7.446 | +0.017 |
| VDD | VDD | 52 | 79 | -0.679 | +0.000 | 7.462 | +0.001 |
| vilmar_L3_LB | g | 59 | 65 | -0.430 | +0.249 | 7.219 | +0.244 |

For S21 the costliest net's wiring R is that of a_54039_56538# (g3) (+1.724 dB).
For NF the costliest net's wiring R is that of a_54039_56538# (g3) (+0.685 dB).

## Not run

- The wiring resistance's mismatch samples: each R run takes minutes.
- Other corners and IBIAS values: slow with IBIAS 90 uA is where the S21 and NF rows are worst.
- The nets for the mismatch row, whose groups alone are run.
