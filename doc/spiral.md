# Spiral inductor model

The spiral inductor is a symmetric octagonal spiral on TopMetal2 (TM2), with a TopMetal1 (TM1) underpass at every crossing. Its model is a lumped pi network in the form of Yue and Wong. The ngspice subcircuit `inductor2` in `models/inductor2.lib` and the Python class `vilmar.spiral.LumpedModel` compute the same elements from the same formulas, and the tests in `tests/test_spiral_model.py` hold the two together.

## Geometry

You give the spiral by the parameters of the kit's inductor symbol: the track width w, the spacing s between turns, the inner diameter d and the number of turns nr_r, a whole number of at least 1. The inner diameter is the flat-to-flat width inside the innermost turn, which is what the kit's LVS deck extracts. Every other dimension follows from it:

| Quantity | Value |
|---|---|
| outer diameter dout | d + 2 nr_r w + 2 (nr_r - 1) s |
| mean diameter davg | (d + dout) / 2 |
| fill ratio rho | (dout - d) / (dout + d) |
| centreline of turn i (0 innermost) | flat-to-flat d + w + 2 i (w + s) |
| track length | 8 tan(22.5 deg) times the sum of the centreline diameters |
| metal area, perimeter | track length times w, twice the track length |
| crossings | nr_r - 1, each a TM1 strip of width w under a TM2 strip of width w |

## Equivalent circuit

```
                       Cp
      +----------------||----------------+
      |                                  |
 LA --+--L0--Rdc--(R1||L1)--(R2||L2)--(R3||L3)--+-- LB
      |                                  |
     Cox                                Cox
      |                                  |
  Rsub || Csub                      Rsub || Csub
      |                                  |
     SUB                                SUB
```

| Element | Between | Value | Set by |
|---|---|---|---|
| L0 | LA, in series with Rdc | Ls less L1 + L2 + L3, where Ls is the current-sheet expression of Mohan et al. (JSSC 1999) with the octagonal coefficients c1 = 1.07, c2 = 2.29, c3 = 0, c4 = 0.19 | geometry |
| Rdc | in series with L0 | tm2_rsheet times track length over w | geometry, tm2_rsheet |
| Rk, Lk | three rungs in series, each Rk parallel with Lk | Rk = ak Rdc and Lk = bk Rdc / (2 pi f0), with the ak and bk of the skin-effect ladder below | geometry, tm2_rsheet |
| Cp | LA to LB | crossing overlap (nr_r - 1) w^2 at 12.965 aF/um^2, plus the sidewall coupling eps_ox t_tm2 / s of the nr_r - 1 gaps weighted by 1/nr_r^2 | geometry |
| Cox | each port to its substrate node | half of metal area at 3.233 aF/um^2 plus perimeter at 31.175 aF/um | geometry |
| Rsub | substrate node to SUB | 2 (rho_sub h_sub + rho_epi h_epi) / metal area | geometry, silicon |
| Csub | substrate node to SUB | metal area eps_si / (2 (h_sub + h_epi)) | geometry, silicon |

The capacitances per area and per length are the nominal TM2 (metal7) values of the kit's Magic tech file, the TM2 thickness is t_tm2 of the kit's EM cross-section, and eps_ox = 4.1 is the oxide around TM2 in the kit's ITF stack. The area capacitance is also what the EM stack gives, because 4.1 eps0 over the 11.23 um from the silicon to the bottom of TopMetal2 is 3.2325 aF/um^2. The 1/nr_r^2 weight is used because about V/nr_r lies across each gap, so a gap stores the energy of its capacitance divided by nr_r^2.

At DC the series branch reads Ls and Rdc, so an operating point sees the track's DC resistance and nothing more. With the rungs the resistance rises with frequency, and the inductance falls by up to L1 + L2 + L3 as the current leaves the inside of the strip.

## Skin-effect ladder

A strip of TM2 carries its current on both broad faces. With the conducting depth delta (1 - exp(-t / (2 delta))) on each face, the form of Yue and Wong with t/2 in place of t, the resistance is

R(f) / Rdc = u / (1 - exp(-u)), with u = t / (2 delta) and u^2 = f / f0, f0 = 4 tm2_rsheet / (pi mu0 t_tm2).

The ratio depends on f / f0 alone, so one ladder in units of Rdc and Rdc / (2 pi f0) serves every spiral at every corner. f0 is 2.36, 3.72 and 5.07 GHz at the fast, tt and slow sheets. `vilmar.spiral.fit_skin_ladder()` fits three rungs to the formula from 0.1 to 20 GHz at all three sheets at once, by least squares on the relative error of R. A passive ladder cannot follow the formula's rise near DC without a large inductance, so the rungs together may hold at most 2 Rdc / (2 pi f0), three times a slab's internal inductance at DC. The fit uses all of it.

| Rung | ak | bk |
|---|---|---|
| 1 | 0.4672 | 1.505 |
| 2 | 1.643 | 0.33 |
| 3 | 0.2508 | 0.1647 |

Against the formula, the ladder's R is within 1.5% from 2 to 6 GHz at the fast and tt sheets and within 2.3% at the slow sheet, and from 10.4% below to 0.8% above it from 0.1 to 20 GHz, where the largest errors lie below 1 GHz. The inductance of the branch falls from Ls at DC by 3.9% at 4 GHz on the EM spiral below, and by 8.5% on the small `lna_spiral2`, whose Rdc is large against its Ls. The tests `test_stored_ladder_is_the_fit` and `test_ladder_follows_the_skin_formula` hold these figures.

## Silicon

The kit publishes no substrate fit. The silicon below the spiral is that of the kit's own EM case: an EPI layer of 3.75 um at 20 ohm cm (rho_epi, h_epi) over the bulk at 50 ohm cm (rho_sub). The two are one section in series, so Rsub takes their resistance and Csub the permittivity over their whole depth. A lumped branch is not the physical stack. The current between the spiral's two halves runs sideways through the silicon, so the depth of bulk that the branch counts (h_sub) is not the 280 um of the wafer but a fitted figure. It is the deepest bulk, on a 1 um grid, at which the model's Q stays at least 1% below the EM result at every frequency from 1 to 10 GHz on both meshes, which is 27 um. `test_substrate_depth_is_the_calibrated_one` repeats that search. With the whole 280 um the model reads Q 20% above the field solution at 6 GHz and 44% above it at 10 GHz, and a model kinder than the field solution would sign off an LNA that misses on silicon.

## Parameters

| Parameter | Default | Unit | Meaning |
|---|---|---|---|
| w | 10e-6 | m | track width |
| s | 10e-6 | m | spacing between turns |
| d | 222e-6 | m | inner flat-to-flat diameter |
| nr_r | 2 | | turns |
| shunt | 1 | | 0 leaves Cox, Rsub and Csub out |
| rho_sub | 0.5 | ohm m | bulk resistivity (50 ohm cm) |
| h_sub | 27e-6 | m | depth of bulk that the substrate branch counts, fitted to the EM case |
| rho_epi | 0.2 | ohm m | EPI resistivity (20 ohm cm) |
| h_epi | 3.75e-6 | m | EPI thickness |
| tm2_rsheet | none | ohm/sq | TM2 sheet resistance, a global parameter of the deck |

The pins are LA, LB and SUB, in the order of the kit's inductor symbol. The defaults of w, s, d and nr_r are those of the symbol's template. The kit's symbol and its LVS deck name the device `inductor`, so the library also defines a subcircuit `inductor` that calls `inductor2` with the same parameters. Keep the symbol's `device=inductor`, because LVS matches the schematic's device name against the deck's. In Python, `Spiral(w, s, d, turns)` takes the lengths in um, and `LumpedModel(spiral, rsheet, substrate_resistivity, substrate_depth, epi_resistivity, epi_depth, shunt)` takes the resistivities in ohm cm and the depths in um.

## Use

You include the library and set the TM2 sheet of the corner:

```
.include models/inductor2.lib
.param tm2_rsheet=0.011
XL1 p m sub inductor w=10e-6 s=10e-6 d=222e-6 nr_r=2
```

The corners use 0.011 (tt), 0.015 (slow) and 0.007 (fast) ohm/sq. The library holds no default for tm2_rsheet on purpose. ngspice keeps the last `.param` of a name anywhere in the deck, so a default in the library would override a corner value set above the `.include`. A deck that does not set tm2_rsheet stops with `Undefined parameter [tm2_rsheet]`. You can place the `.param` line before or after the `.include`.

With `shunt=0` the subcircuit expands to the series branch and Cp only, because the shunt elements sit in an `.if (shunt)` block that ngspice evaluates for every instance. You can check the expansion with `listing expand`.

The Python model reports the following figures. L and R are Im(Z)/omega and Re(Z) of the series impedance Z = -1/Y21, so they include Cp. Q is -Im(Y11)/Re(Y11) with LB and SUB grounded, so it includes the substrate loss. The self-resonant frequency is where Im(Y11) in that connection crosses zero. The shunt capacitance is the limit of Im(Y)/omega as the frequency goes to zero with LA and LB tied against SUB, which is 2 Cox because Rsub shorts Csub there. `floating_impedance(f)` is the impedance from LA to LB with SUB left open, as a port across the spiral sees it. `describe(spiral, rsheet)` returns the figures as text lines.

## Typical values

At the tt sheet (0.011 ohm/sq):

| w, s, d (um) | nr_r | dout (um) | Ls (nH) | L at 1 GHz (nH) | L at 4 GHz (nH) | Rdc (ohm) | R at 4 GHz (ohm) | Q at 4 GHz | SRF (GHz) | Shunt C (fF) |
|---|---|---|---|---|---|---|---|---|---|---|
| 10, 10, 222 | 2 | 282 | 2.006 | 1.955 | 1.899 | 1.837 | 2.943 | 12.76 | 23.50 | 158.1 |
| 8, 2.1, 80 | 2 | 116.2 | 0.666 | 0.641 | 0.611 | 0.894 | 1.425 | 10.57 | 60.16 | 57.4 |
| 6, 2.1, 70 | 3 | 114.4 | 1.263 | 1.216 | 1.161 | 1.680 | 2.686 | 10.40 | 43.37 | 74.9 |
| 12, 3, 200 | 2 | 254 | 1.807 | 1.770 | 1.737 | 1.379 | 2.232 | 15.10 | 22.01 | 152.2 |

The second and third rows are the lone spirals `lna_spiral2` and `lna_spiral3`, the last the spiral of the EM case. The table was made at commit b9761b7 with `describe`, as in the command below. `vilmar spiral W S D TURNS [--corner C]` prints the same figures for one spiral.

```
.venv/bin/python -c "from vilmar.spiral import Spiral, describe; [print(*describe(Spiral(*g), 0.011), sep='\n') for g in [(10, 10, 222, 2), (8, 2.1, 80, 2), (6, 2.1, 70, 3), (12, 3, 200, 2)]]"
```

## Against the kit's EM simulation

IHP published an openEMS simulation of its 2 nH octagon (w 12 um, s 3 um, d 200 um, 2 turns), which `tests/fixtures/openems_octagon/` holds with a note on its origin, geometry and stack. The port sits across the spiral's two ends with no ground, so the comparison takes the model's impedance from LA to LB with SUB open. The EM case also holds two TopMetal1 leads 12 um wide and 57 um long, which the test adds in series: their resistance from the TopMetal1 sheet (18.0 mohm/sq) with the same two-sided skin effect on 2 um, and the loop inductance of two parallel bars at the 15 um pitch of the spiral's ports, 31.4 pH by the partial inductances of a bar. `tests/test_spiral_em.py` compares L, R and Q at every point of the fixture from 1 to 10 GHz.

| f (GHz) | L EM (nH) | L model (nH) | R EM (ohm) | R model (ohm) | Q EM | Q model |
|---|---|---|---|---|---|---|
| 1 | 1.679 | 1.803 | 1.694 | 1.896 | 6.3 | 6.0 |
| 2 | 1.683 | 1.781 | 1.916 | 2.232 | 11.1 | 10.1 |
| 3 | 1.692 | 1.781 | 2.240 | 2.514 | 14.2 | 13.4 |
| 4 | 1.706 | 1.791 | 2.616 | 2.822 | 16.4 | 15.9 |
| 5 | 1.728 | 1.809 | 3.015 | 3.192 | 18.0 | 17.8 |
| 6 | 1.760 | 1.833 | 3.418 | 3.626 | 19.4 | 19.1 |
| 7 | 1.801 | 1.864 | 3.867 | 4.144 | 20.5 | 19.8 |
| 8 | 1.855 | 1.902 | 4.423 | 4.777 | 21.1 | 20.0 |
| 9 | 1.920 | 1.947 | 5.112 | 5.524 | 21.2 | 19.9 |
| 10 | 1.999 | 2.000 | 5.976 | 6.422 | 21.0 | 19.6 |

The table is the 0.5 um mesh, printed by `test_model_against_em` at commit b9761b7 (`make test`). From 1 to 10 GHz the model's Q lies 1.1% to 9.2% below the EM result (2.1% to 9.4% on the 1 um mesh), its L 0.1% to 7.4% above and its R 5.8% to 16.7% above. These are the test's tolerances: Q at or below the EM result and no more than 10% under it, L and R above it by at most 8% and 18%.

The aim was L within 5% and Q within 15% from 2 to 6 GHz. Q meets it (9.2% at most). L misses it by 0.8 points at 2 GHz (5.8%), and `test_inductance_aim_from_2_to_6_ghz` stays in as a listed miss on `signoff/pending`. The miss is the current-sheet expression's. At low frequency, where neither skin effect nor resonance acts, the EM result reads 1.678 nH with its leads and the expression 1.807 nH without them, 7.7% more, and the modified Wheeler expression gives the same 1.805 nH. The leads and the TopMetal1 underpass do not explain it, because the leads add 31 pH of their own and the underpass changes the path by a few micrometres. The inductance therefore stays the current-sheet expression, and the spirals of the LNA may come out up to about 7% lower in inductance on silicon than the model says.

The EM result has 1.614 ohm at DC, and the model with the leads 1.550 ohm. The difference, 0.064 ohm, is the TopMetal1 underpass and the TopVia2 cuts, which the model leaves out.

## Oxide capacitance against Magic

Magic extracted the bare metal of `lna_spiral2` (TopMetal2, TopMetal1 and TopVia2 alone) as 53.07 fF to the substrate (commit 189be53, `make test`), and the model gives 2 Cox = 57.35 fF, 8.1% more. The model counts the fringe on both edges of every track, while Magic shields the fringe of facing edges across the 2.1 um gaps. The test `test_model_oxide_capacitance_against_magic_on_the_bare_metal` holds the two within 10%. Note that Magic reads the fill blocks that the spiral draws over its marker (the `nofill` layers) as obstruction metal, so on the whole cell it finds only 18.54 fF for the same spiral (the R4 trial in `doc/design_review.rst`). That lower value is what signoff's pex check compares the own netlist with.

## Shunt check on the own extraction

`make spiral-check` runs `vilmar check-shunt` on the lone spiral cells and on the LNA. For a lone cell, it compares Im(Y)/omega at 100 MHz, with LA and LB tied against SUB, with the model's 2 Cox, and the tied admittance at 0.1, 2, 4 and 6 GHz with the same netlist after the explicit shunt elements are taken out and `shunt=1` is set. Each figure must lie within 5%.

In the LNA, transistors, MIM caps and wiring sit on the spirals' nets, and L2 ends on VSS, which is also its substrate. So `vilmar check-shunt lna` carves out each spiral of `build/pex/lna.spice` with only its own oxide C, substrate R and substrate C (the names of `vilmar.extract.shunt_names`), puts its ends on LA and LB and its substrate on SUB, and compares that carving the same way. It prints one verdict for each spiral, for example `shunt check lna XL1: pass`, and then `shunt check lna: pass` or `fail`. A spiral fails when one of its six elements is missing, joins a net other than its end or the substrate, or has a node that reaches another element. You find the carvings and the ngspice runs under `build/shunt/lna/XL1` and so on.

## Limits

The model holds no eddy currents in the substrate or in the turns, and no proximity effect, so it can underestimate the loss of spirals with many turns or a small inner diameter at high frequency. It was held against one field solution only, the 2-turn octagon above, so its tolerances are proven for that geometry. It holds no coupling between spirals. You must keep two spirals apart by at least one outer diameter of the smaller spiral.

A single pi section is valid only well below the self-resonance. The ladder follows the skin effect from 0.1 to 20 GHz, but below 1 GHz its R reads up to 10% under the formula, which itself overstates the rise of R near DC.

The inductance is the current-sheet expression, 7.7% above the EM result at low frequency for the EM case. The rungs lower it in the band by up to 2 Rdc / (2 pi f0), which is a few percent on wide tracks and more on narrow ones.

The whole track is counted as TM2. The TM1 underpasses and the leads to the ports add resistance that the model leaves out. Only the TM2 sheet follows the corner, and the capacitances and the silicon are nominal.
