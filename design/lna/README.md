# LNA

The LNA is a 2 to 6 GHz resistive-feedback current-reuse amplifier. Its first stage is the common-source transistor M1 with shunt feedback from drain to gate, a gate inductor Lg and a source inductor Ls. This folder holds the block's schematics and their notes. The cells are drawn by `vilmar layout CELL` from the netlist that xschem writes of each schematic, so a size is set in the schematic only.

## M1 in its guard ring (`lna_m1`)

M1 is an `sg13_lv_nmos` at L = 0.13 um inside a closed p+ substrate-tie ring on Activ and Metal1 that is tied to VSS. The ring keeps substrate noise and the other stages' return currents away from the input device. The ring is drawn 0.64 um wide with two rows of contacts on every side. Extraction cannot see the ring, so `rules/guard_ring.py` checks it on the built GDS (`make rules`): closed, contacted on Metal1, tied to VSS, around M1, at least `RING_LEAST_WIDTH` wide and with at least `RING_LEAST_ROWS` rows of contacts across each side (both in `vilmar/layout/lna.py`).

The gate strap runs below the fingers and the drain bus above them, so no drain metal crosses the gate and the gate-drain overlap stays that of the device. The source reaches its Metal2 bus over the gate strap, which adds a little gate-source capacitance instead. The ring is closed on Metal1, so G, D and S leave the cell on Metal2.

Every finger has its own contact from the gate strap to the gate Metal1. A finger that lost its contact would still be joined to the others by the poly strap, so drc and lvs pass, but its gate resistance rises by the strap's poly between it and the next contact. `rules/gate_contacts.py` therefore checks on the built GDS of every cell that holds a MOS (`make rules`) that each finger's gate poly carries a contact covered by Metal1, and it names the cell, the device and the first bare finger of a device that fails. The fault `gate_contact_missing` drops the contact of M1's middle finger and must fail that rule.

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

## The input stage (`lna_stage1`)

The input stage is M1 in its ring (the cell `lna_m1`) with its local shunt feedback and its bias. The feedback branch runs from the drain X to the gate G through the DC block Cfb and the rppd resistor Rfb. The gate is biased from the diode-connected device Mref through the rppd resistor Rb, so M1's drain current is the mirror ratio times IBIAS. Lg will join at G, Ls at S, and the second stage at X.

| Port | Direction | Layer | Description |
|---|---|---|---|
| G | input | Metal2 | gate of M1, where Lg will join |
| X | inout | Metal2 | drain of M1, where Ld, Cd1 and Cd2 will join |
| S | inout | Metal2 | source of M1, where Ls will join |
| IBIAS | input | Metal2 | reference current, sunk into Mref |
| VSS | ground | Metal1 | the substrate-tie rings of M1 and Mref |

### First estimate of the stage

The values are provisional, and the sizing (`vilmar size lna`) replaces them.

Mref is one 5 um finger of `sg13_lv_nmos` at L = 0.13 um, the finger of M1, so the mirror ratio is set by the finger count at 60. At the tt corner with M1's drain held at 0.6 V, `design/lna/stage1_bias.sp` gives the currents below (commit 477d720, `make estimate`). The ratio is a little above 60 because M1's drain sits above the mirror's.

| IBIAS (uA) | VGS (V) | ID of M1 (mA) | gm of M1 (mS) | ID / IBIAS |
|---|---|---|---|---|
| 90 | 0.567 | 5.51 | 59.4 | 61.2 |
| 100 | 0.576 | 6.08 | 63.5 | 60.8 |
| 110 | 0.585 | 6.65 | 67.5 | 60.5 |

The real part of the input impedance of a shunt-feedback stage with load RL is (Rfb + RL) / (1 + gm1 RL). With gm1 = 63.5 mS and a load at X of about 150 ohm, 50 ohm needs Rfb = 50 (1 + gm1 RL) - RL = 376 ohm. Rfb is drawn 2 um wide and 2.6 um long, which the kit's sheet and head values make 372 ohm.

Cfb blocks the DC between X and G. Its reactance at 2 GHz should be about a tenth of Rfb, so Cfb = 2 pF (40 ohm at 2 GHz). The plate is 36.5 um square.

Rb isolates the gate from the mirror. At 10 kohm, 200 times the source resistance, its noise current adds about 0.5% to the noise factor (0.02 dB). Rb is drawn 1 um wide and 38.4 um long in three segments.

### Drawn values and what LVS reads

`vilmar layout lna_stage1` draws each passive from the schematic's w and l. Rfb is one straight body. Rb is drawn as three bodies of 12.8 um side by side, joined in series by Metal1 at alternate ends, so no poly bend enters the resistance. The drawn values are those that `Rppd.resistance_of` and `Cmim.capacitance_of` give for the drawn sizes, and the LVS column is what `signoff run signoff/lna.toml` at commit 477d720 extracts from the layout (the netlist in `build/signoff/lna/netlists/lna_stage1.spice`).

| Device | Schematic | Drawn | Drawn value | LVS reads |
|---|---|---|---|---|
| Rfb | w 2 um, l 2.6 um | one body of 2 x 2.6 um | 372.0 ohm | one rppd, w 2 um, l 2.6 um |
| Rb | w 1 um, l 38.4 um | three bodies of 1 x 12.8 um | 10134 ohm | three rppd in series, w 1 um, l 12.8 um each |
| Cfb | w 36.5 um, l 36.5 um | one plate of 36.5 x 36.5 um | 2004 fF | one cap_cmim, w 36.5 um, l 36.5 um |

signoff merges series resistors before it compares sizes, so the three bodies of Rb match the one resistor of the schematic. The resistances differ by the heads. The kit gives each head rzspec / w (35 ohm at w = 1 um), and the schematic's one body has two heads where the drawing has six, so the drawn Rb is 140 ohm (1.4%) above the schematic's 9994 ohm. That difference is harmless in a bias resistor that carries no DC current. Rfb has the same two heads in both, so its drawn value equals the schematic's.

The extracted netlist, on which signoff simulates, marks every rppd with `postsim=1`. The kit's model then takes 4.5 ohm um off each head, because Magic extracts the contacts and the metal itself. Note also that the kit's ngspice model reads a little below the formula of its xschem symbol, which the generator follows (0.27% at w = 2 um and 1.11% at w = 0.5 um in `tests/test_rppd.py`, from `make test` at commit 477d720).

signoff's LVS compares the plate area of a capacitor, so a plate of the same area and another shape would also match.

## Lone spirals (`lna_spiral2`, `lna_spiral3`)

The LNA's five inductors are symmetric octagonal spirals on TopMetal2, drawn by `vilmar/layout/spiral.py`. Two lone spirals, of two and of three turns, take the primitive through signoff before the LNA is drawn. Each schematic holds one kit `inductor` symbol between the ports A and B, with its substrate pin on VSS.

| Port | Layer | Description |
|---|---|---|
| A | TopMetal2 | lead of the spiral's LA end, below the marker |
| B | TopMetal2 | lead of the spiral's LB end, below the marker |
| VSS | Metal1 | a small substrate-tie ring left of the leads, outside the marker |

Adjacent turns cross at the top and at the bottom in turn, one link on TopMetal2 and the other on TopMetal1 with TopVia2 at both ends. TopMetal2 therefore falls into one piece a turn, which is how the kit's LVS deck counts turns. Both ends leave the outer turn at the bottom, so no lead runs under the winding. Every vertex is on the 5 nm grid and every edge is at a multiple of 45 degrees. A diagonal side is drawn a few nm wider than w and spaced a few nm wider than s, so the straight sides set the width and spacing that the deck reads. The marker (IND), the fill blocks of every layer and PWell.block cover an octagon 10 um outside the outer turn, and the IND pins with the texts LA and LB sit where the leads cross the marker's lower edge.

d is the inner flat-to-flat diameter, and the outer diameter is d + 2 nr_r w + 2 (nr_r - 1) s, which is the deck's own definition. The primitive refuses a geometry it cannot draw: fewer than one turn, a w or s below the kit's TopMetal2 rules, a w above the width at which metal needs slits, a size off the 10 nm grid, and a d too small for the crossings to sit on straight sides. The least d grows with w (75.26 um at w = 8 um, s = 2.1 um and two turns, the same as the kit's own inductor PCell allows). `vilmar spiral W S D TURNS` prints a spiral's model figures, and the model is described in `doc/spiral.md`.

The kit's LVS deck read both spirals as drawn in `signoff run signoff/lna.toml` (commit 189be53 in `.ci/run`, the deck's netlist in `build/signoff/lna/cells/CELL/deck/layout.cir`).

| Cell | Schematic w, s, d | nr_r | The deck reads |
|---|---|---|---|
| `lna_spiral2` | 8, 2.1, 80 um | 2 | `inductor w=8u s=2.1u d=80u nr_r=2` |
| `lna_spiral3` | 6, 2.1, 70 um | 3 | `inductor w=6u s=2.1u d=70u nr_r=3` |

### Own extraction

Magic cannot extract a spiral, so both cells sign off on the netlist of `vilmar extract CELL` (`make pex`, written to `build/pex/CELL.spice`). The extractor reads each spiral from its drawn metal the way the kit's deck does: the turns from the TopMetal2 pieces in the marker, w and s from the least width and spacing, and d from the width of the core. It traces TopMetal2 and TopMetal1 through TopVia2 from LA to LB, and a broken path is written as an open. It then writes a flat copy of the GDS without the spirals' metal except the stubs at their ports, runs Magic with the kit's tech file for C, and puts back one `inductor` instance per spiral with the measured geometry.

The instance carries `shunt=0`, and each end gets its shunt branch as explicit elements (the oxide C in series with the substrate R and C in parallel), because signoff counts no capacitor inside a model as wiring. `make spiral-check` runs `vilmar check-shunt` on both cells. With the ends tied against VSS, it compares Im(Y)/omega at 100 MHz with the model's total shunt capacitance, and the admittance at 0.1, 2, 4 and 6 GHz with the same netlist where the model's own shunt takes the place of the explicit one. Every figure must agree within 5%. At commit 189be53 (`make spiral-check` in `.ci/run`) `lna_spiral2` reads 58.25 fF against the model's 57.35 fF (+1.6%, the rest is Magic's lead capacitance), and the admittances agree to the printed digits.

## The whole LNA (`lna`)

`design/lna/lna.sch` holds the whole amplifier, drawn with the kit's `sg13_lv_nmos`, `rppd`, `cap_cmim` and `inductor` symbols. The spirals are simulated on the project's model in `models/inductor2.lib`. The schematic was typed out by `design/lna/lna_sch.py`, which places each device with a label on every pin, and its sizes are written by `vilmar size lna`. `design/lna/lna_first_cut.sch` is the same schematic with the sizes of the first cut, before the refinement. `make size-check` runs the sizing into `build/lna/lna_sized.sch` and `build/lna/lna_sized_first_cut.sch` and fails when either differs from the committed schematic.

| Port | Direction | Description |
|---|---|---|
| RFIN | input | 50 ohm RF input, DC-blocked by Cin1 and Cin2 |
| RFOUT | output | 50 ohm RF output, DC-blocked by Cout1 and Cout2 and led out through Lout |
| IBIAS | input | reference current, 100 uA nominal and 90 to 110 uA, sunk into Mref |
| VDD | supply | 1.2 V nominal, 1.14 to 1.26 V |
| VSS | ground | substrate and RF ground |

On the schematic, the rows are met from -40 to 85 C with VDD from 1.14 to 1.26 V and IBIAS from 90 to 110 uA. At 125 C S21 and NF fail, and below 1.14 V S11 fails. `signoff/pending` lists the rows that the extracted netlist still misses inside this range.

The rows hold with 50 ohm terminations and ideal VDD and VSS at the block's pins. Pad or ESD capacitance on RFIN or RFOUT fails S11 at slow. Inductance between VSS and the RF ground is shared by the input and the output, as the shared ground of the parasitic budget is. It fails S11 at the ss_cold crossing first, and then mu.

The signal passes Cin and Lg to the gate of M1, whose source is degenerated by Ls. Rfb with the DC block Cfb feeds the drain X back to the gate. Ld carries the stack current from X up to node Y, which Cbyp1 and Cbyp2 ground for RF. Cd1 and Cd2 couple X to the gate of M2, whose source sits at Y. The cascode M3 has its gate tied to VDD through Rg3 and decoupled by Cdec. LL in parallel with RL loads the output node, and Cout and Lout lead to RFOUT. Cin, Cout and Cd are two equal plates each, because the kit's cap_cmim holds at most 8 pF (cmim_maxC), and 10 pF keeps the reactance of Cin and Cout at 2 GHz under a sixth of 50 ohm. Cin1 and Cin2 have their top plate on node a and their bottom plate on RFIN. The bottom plate's Metal5 has the larger capacitance to the substrate, and on RFIN the 50 ohm source hides it.

IBIAS flows into the node that drives the gates of Mref and, through Rb1, of M1, so M1 mirrors Mref with the ratio of their finger counts at one finger width. Mref's drain is held down by Mrep, a replica of M2 at M2's current density whose gate is M2's, so Mref sits at about the VDS of M1 instead of at VDS = VGS. The mirror then holds its ratio better over the corners than a plain diode-connected Mref, whose VDS = VGS differs from M1's, and the supply-current row at the fast corners caps less of the current that the slow corners need. `reports/lna_sizing.md` gives the stack current at every corner and bias value. M2's gate is taken through Rb2 from the divider Rdiv1 and Rdiv2 across VDD, filtered by Cdiv. The divider tracks the supply, as M2's drain does (it sits at VDD less M3's VGS), so the split of VDD - VGS3 between M1 and M2 holds over the corners and does not move with IBIAS. A gate taken from IBIAS through a resistor, as in the first sizing, rose with IBIAS and drove M2 into triode at slow with 110 uA. There is no Rd across Ld: the model's study in `reports/lna_sizing.md` finds no Rd that raises the worst margin.

### Sizing

`vilmar size lna` reads `design/lna/targets.toml`, the gm/ID tables and the schematic's netlist, prints one line a step and writes only the numeric attributes of the schematic's instances.

1. The DC plan (`vilmar/lna/dcplan.py`) solves the stack's operating point from the tables at every corner: Mref carries IBIAS with its drain set by Mrep, M1 sits at the mirror's VGS less the drop on Ls, and M2 and M3 carry M1's current, with Ld's, Ls's and LL's DC drops at the corner's TopMetal2 sheet. M1's finger width follows from its gm/ID so that one Mref finger carries IBIAS at M1's density, and Mrep is one finger at M2's density. M1's finger count is the largest whose supply current (VDD plus IBIAS at 1.2 V with 110 uA, the divider included) stays 0.3 mA under the row's 10 mA at the worst of the three corners and four crossings. The divider's ratio is the one that keeps the least VDS - VDsat of M1 and M2 at slow and ss_cold with 110 uA greatest, among the ratios that keep every transistor inside the gm/ID tables at every point the plan uses. These points are the three corners and four crossings with 90 and 110 uA at their own VDD, and with 110 uA at 1.2 V. The divider sets Mrep's gate and so its VDS, which is least at ff_hot and must not fall below the tables' 0.1 V. A plan that fails for a reason M1's finger count cannot change, such as Mrep outside the tables or a missing table, stops the sizing with that reason. Only a failure of the stack makes the plan try fewer M1 fingers. The plan agrees with ngspice's operating point within 3% in current and 20 mV in every node (`tests/test_dcplan.py`).
2. The amplifier model (`vilmar/lna/model.py` and `vilmar/lna/predict.py`) reads the netlist that xschem writes of the schematic and solves it by nodal analysis at each frequency, with every transistor's gm, gmb, gds, capacitances and gamma from the tables at the plan's operating point, every spiral on the project's model and every rppd and cap_cmim at its value at the corner. It gives the S-parameters, the noise figure as the noise bench defines it and mu in about 10 ms a corner.
3. The first cut is the model's best worst margin of S11, S21, NF and mu over tt, slow and fast at 90, 100 and 110 uA, from a Nelder-Mead simplex over nine values (M1's gm/ID, M2's finger count, Ls, Rfb, Ld, Cd, LL, RL and Lout). Lg is tied to Qin = 0.707 at 4 GHz by the equations for each candidate. A candidate whose mirror would leave the tables at a point of the plan is given the highest divider ratio that keeps Mref and Mrep inside them, because the simplex does not move the divider and the plan chooses it again afterwards. A candidate that still puts a transistor outside the tables is refused, so the simplex steers away from it. Each margin is taken past the one the refinement stops at and normalised to the row's limit, as the refinement weighs it. The plan and the simplex run twice, the second time with the spirals that the first chose.
4. Each inductance becomes the spiral of best Q at 4 GHz inside the area budget, each resistor an rppd body of the target width and each capacitor one square cap_cmim plate or two.

### Refinement

After the first cut, `vilmar size lna` refines twelve values by space mapping: M1's gm/ID, M2's finger count, the stack current through M1's finger count, Ls, Lg, Rfb, Ld, Cd, LL, RL, Lout and the divider's ratio, each as a factor of at most 3 either way on its first-cut value. Each evaluation simulates one candidate on the schematic with the `sp` and `noise` benches at tt, slow and fast with 90 and 110 uA and the `dc` bench at fast, through spicelib with one ngspice thread a run and one folder a run. Once those rows are met, it also runs the two-tone bench at slow and ss_cold with both IBIAS values and `sp`, `noise` and `dc` at the four crossings, and once those are met, the ten fixed-seed mismatch samples at tt and 90 uA. VDS - VDsat of M1, M2 and M3 at slow and ss_cold with 110 uA is taken from the operating point of every candidate and reported, and is no bound.

The model gives every row at every corner and IBIAS value, IIP3 included (`vilmar/lna/distortion.py`, a third-order Volterra estimate from each transistor's drain current fitted to the tables' fine VGS and VDS grids). Each simulated row corrects the model: at every simulated point by its own difference, and at the points between by the difference at the row's worst point. The corrected model is then optimised inside a trust region around the current candidate, and the result is simulated. A step that gains is kept and the region grows when the model promised the gain, and a step that loses halves the region. The loop stops once every row keeps the margin that the targets leave for extraction (1 dB on S11, S21, IIP3 and the mismatch row, 0.3 dB on NF, 0.01 on mu, 0.3 mA on the supply current) at the three corners and is met at the four crossings, or at the count of evaluations in the targets, or when the region shrinks below a factor of 1.005. Every step is deterministic, so two runs write the same schematic. A refinement that stops short of those margins is an error. `vilmar size lna` then writes its best candidate only to `lna_short_of_targets.sch` in its run folder (`build/lna/refine/` by default, `lna_sized_short_of_targets.sch` under `make size-check`), leaves the schematic as it was, names the worst row in its last line and exits with status 1. `make bench-sizing` runs scipy's differential evolution on the same simulations and bounds beside it. The results are in `reports/lna_sizing.md` and `reports/lna_crossings.md`, written by `vilmar size-report`.

### Layout

`vilmar layout lna` (`make layouts`) draws the whole block from `build/lna/lna.spice` with the project's primitives, every instance of the schematic once, into `build/gds/lna.gds`. The floorplan and each lead's estimate against the plan's parasitic budget are in `reports/lna_floorplan.md`, with the picture `doc/lna_layout.png` that `vilmar render lna` (`make pictures`) draws from the built GDS.

Lg is turned so that both of its ports face the left edge. RFIN enters there between two ground pins, and Cin1 and Cin2, M1 in its substrate-tie ring and Ls stand in one column between the edge and Lg, so the input loop closes at the left edge. Ls's ground end is tied to RFIN's lower ground pin by a 14 um TopMetal2 strap under M1. M1 is mirrored, so that its gate leaves towards Lg's LB, its source bus lies straight over Ls's LA and its drain goes up into Cfb. Its source bus is 4 um wide and carries a stack up to TopMetal2 over its whole length, and its gate strap is 2 um of Metal1 with a contact on every finger. The drain leaves down a channel beside Lg to Ld in the lower row.

Ld and LL sit below the spine with their ports up, and Lout above it with its ports down next to RFOUT on the right edge. M2 and M3 have more fingers than the kit's 100 in one device (156 and 145 at this sizing), so each is drawn as two parts of near equal finger counts (78 and 78, 73 and 72) side by side, each in a ring of its own. LVS merges the parts. Every MOS sits in a closed two-row substrate-tie ring, so every long device has ties along its long sides. The mirror, the divider, Cdiv and Rb2 sit between Ld and LL above the IBIAS, VSS and VDD pins on the lower edge, and Cdec with Rg3 between Lg and Lout. The wide ground is a mesh of 20 um rails above and below the spine and 18 um strips at the sides and down to the VSS pin, each Metal1 to Metal3 with its cuts inset by 1 um from its ends, so that the arrays of two abutting pieces keep the big-array spacing. Every ring is tied to it on Metal1, by a strap that reaches only half-way into the ring's side.

RF wires run on TopMetal2, 4 um wide, and join a spiral 1 um inside the outer end of its lead, so that no metal of another cell enters a spiral's marker (`tests/test_block.py` holds that). The gate wire runs on TopMetal1, under the drain wire. Bias and supply wires run on Metal4 and TopMetal1. Spirals keep their metal at least one outer diameter of the smaller neighbour apart.

`tests/test_block.py` reads every device back from the built GDS (`vilmar/layout/readback.py`): each MOS's fingers and their width and length, each rppd's width and length, each cap_cmim plate's two sides and each spiral's w, s, d and turns must equal the schematic's, with M2 and M3 read as their parts. It also holds the ports on their edges, the spirals' spacing and a Cfb plate drawn twice as long and half as wide, which the read-back must report. `make rules` runs the guard-ring rule on M1 as the LNA draws it and the gate-contact rule on every MOS of the LNA.

Two of the kit's rules are measured again by the project's own scripts in `make rules`, because a spiral-heavy block with long transistors is where they are easiest to break. `rules/lu_b.py` runs on every cell that holds a MOS and measures the farthest point of each N+ area outside an NWell from its nearest p+ tie, which must be within 20 um (LU.b). The kit's deck passes an area when any part of it reaches a tie, so it passes a strip of fingers tied only at its ends, which the script fails. `rules/wide_spacing.py` runs on every drawn cell and measures the space beside wide lines (M1.e, M1.f, Mn.e, Mn.f and TM2.bR). It takes no TopMetal2 inside the IND marker as a wide line, as the kit's deck does, so a spiral's own turns are not violations, and its report states how much TopMetal2 it left out that way. Unlike the deck, it also measures a wide line against another wide line. Both scripts report each violation with its place, layer and measured value. The faults `lu_b_side_ties_dropped` and `wide_spacing_cut` must fail them.
