# LNA

The LNA is a 2 to 6 GHz resistive-feedback current-reuse amplifier. Its first stage is the common-source transistor M1 with shunt feedback from drain to gate, a gate inductor Lg and a source inductor Ls. This folder holds the block's schematics and their notes. The cells are drawn by `vilmar layout CELL` from the netlist that xschem writes of each schematic, so a size is set in the schematic only.

## M1 in its guard ring (`lna_m1`)

M1 is an `sg13_lv_nmos` at L = 0.13 um inside a closed p+ substrate-tie ring on Activ and Metal1 that is tied to VSS. The ring keeps substrate noise and the other stages' return currents away from the input device. Extraction cannot see the ring, so `rules/guard_ring.py` checks it on the built GDS (`make rules`).

The gate strap runs below the fingers and the drain bus above them, so no drain metal crosses the gate and the gate-drain overlap stays that of the device. The source reaches its Metal2 bus over the gate strap, which adds a little gate-source capacitance instead. The ring is closed on Metal1, so G, D and S leave the cell on Metal2.

| Port | Direction | Layer | Place | Description |
|---|---|---|---|---|
| G | input | Metal2 | left edge | gate of M1, where Lg and the feedback branch will join |
| D | inout | Metal2 | top edge | drain of M1, the node X |
| S | inout | Metal2 | bottom edge | source of M1, where Ls will join |
| VSS | ground | Metal1 | right side of the ring | substrate tie ring and M1's body |

### First estimate of M1

The width is provisional. It comes from the hand estimate below, and the sizing (`vilmar size lna`) replaces it.

The stack of M3, M2, Ld and M1 carries one current, and the supply current including IBIAS and the bias mirror must stay at or below 10 mA. A stack current near 5 mA leaves room for the mirror and for the rise of the current at the fast corner. At a gate bias of 0.55 V, M1 sits in moderate inversion at a gm/ID of about 11 per volt, which trades noise and gain against current reasonably well at this length.

The current density and gm/ID at that bias come from an ngspice operating point of a 10 um device with two 5 um fingers at VDS = 0.6 V and the tt corner. The table was made at commit b12c87d by `make estimate`, which runs `design/lna/m1_estimate.sp` in ngspice 45.

| VGS (V) | ID/W (uA/um) | gm/W (mS/um) | gm/ID (1/V) |
|---|---|---|---|
| 0.50 | 8.14 | 0.112 | 13.7 |
| 0.55 | 15.2 | 0.174 | 11.4 |
| 0.60 | 25.7 | 0.249 | 9.66 |
| 0.65 | 40.2 | 0.331 | 8.23 |

A 5 mA drain current at 15.2 uA/um needs W = 5 mA / 15.2 uA/um = 329 um. M1 is drawn with 60 fingers of 5 um, W = 300 um, which at VGS = 0.55 V gives ID = 4.6 mA and gm = 0.174 mS/um x 300 um = 52 mS. Fingers of 5 um keep the cell short. `vilmar layout lna_m1` draws it 35.77 um by 12.37 um with its ring (commit 7b7c201).
