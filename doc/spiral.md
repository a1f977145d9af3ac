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
      +-----||-----+
      |            |
 LA --+--Ls---Rs---+-- LB
      |            |
     Cox          Cox
      |            |
  Rsub || Csub  Rsub || Csub
      |            |
     SUB          SUB
```

| Element | Between | Value | Set by |
|---|---|---|---|
| Ls | LA and LB, in series with Rs | current-sheet expression of Mohan et al. (JSSC 1999), octagonal coefficients c1 = 1.07, c2 = 2.29, c3 = 0, c4 = 0.19 | geometry |
| Rs | in series with Ls | tm2_rsheet times track length over w, raised by the skin effect of Yue and Wong at fskin for a 3.0 um thick TM2 | geometry, tm2_rsheet, fskin |
| Cp | LA to LB | crossing overlap (nr_r - 1) w^2 at 12.965 aF/um^2, plus the sidewall coupling eps_ox t_tm2 / s of the nr_r - 1 gaps weighted by 1/nr_r^2 | geometry |
| Cox | each port to its substrate node | half of metal area at 3.233 aF/um^2 plus perimeter at 31.175 aF/um | geometry |
| Rsub | substrate node to SUB | 2 rho_sub h_sub / metal area | geometry, rho_sub, h_sub |
| Csub | substrate node to SUB | metal area eps_si / (2 h_sub) | geometry, h_sub |

The capacitances per area and per length are the nominal TM2 (metal7) values of the kit's Magic tech file, the TM2 thickness is t_tm2 of the kit's EM cross-section, and eps_ox = 4.1 is the oxide around TM2 in the kit's ITF stack. The 1/nr_r^2 weight is used because about V/nr_r lies across each gap, so a gap stores the energy of its capacitance divided by nr_r^2.

## Parameters

| Parameter | Default | Unit | Meaning |
|---|---|---|---|
| w | 10e-6 | m | track width |
| s | 10e-6 | m | spacing between turns |
| d | 222e-6 | m | inner flat-to-flat diameter |
| nr_r | 2 | | turns |
| shunt | 1 | | 0 leaves Cox, Rsub and Csub out |
| fskin | 4e9 | Hz | frequency at which Rs takes the skin effect |
| rho_sub | 0.2 | ohm m | substrate resistivity (20 ohm cm), assumed |
| h_sub | 30e-6 | m | effective substrate depth, assumed |
| tm2_rsheet | none | ohm/sq | TM2 sheet resistance, a global parameter of the deck |

The pins are LA, LB and SUB, in the order of the kit's inductor symbol. The defaults of w, s, d and nr_r are those of the symbol's template. The kit's symbol and its LVS deck name the device `inductor`, so the library also defines a subcircuit `inductor` that calls `inductor2` with the same parameters. Keep the symbol's `device=inductor`, because LVS matches the schematic's device name against the deck's. In Python, `Spiral(w, s, d, turns)` takes the lengths in um, and `LumpedModel(spiral, rsheet, fskin, substrate_resistivity, substrate_depth, shunt)` takes the resistivity in ohm cm and the depth in um.

## Use

You include the library and set the TM2 sheet of the corner:

```
.include models/inductor2.lib
.param tm2_rsheet=0.011
XL1 p m sub inductor w=10e-6 s=10e-6 d=222e-6 nr_r=2
```

The corners use 0.011 (tt), 0.015 (slow) and 0.007 (fast) ohm/sq. The library holds no default for tm2_rsheet on purpose. ngspice keeps the last `.param` of a name anywhere in the deck, so a default in the library would override a corner value set above the `.include`. A deck that does not set tm2_rsheet stops with `Undefined parameter [tm2_rsheet]`. You can place the `.param` line before or after the `.include`.

With `shunt=0` the subcircuit expands to Ls, Rs and Cp only, because the shunt elements sit in an `.if (shunt)` block that ngspice evaluates for every instance. You can check the expansion with `listing expand`.

The Python model reports the following figures. L and R are Im(Z)/omega and Re(Z) of the series impedance Z = -1/Y21, so they include Cp. Q is -Im(Y11)/Re(Y11) with LB and SUB grounded, so it includes the substrate loss. The self-resonant frequency is where Im(Y11) in that connection crosses zero. The shunt capacitance is the limit of Im(Y)/omega as the frequency goes to zero with LA and LB tied against SUB, which is 2 Cox because Rsub shorts Csub there. Above the substrate's relaxation frequency it falls towards 2 Cox Csub / (Cox + Csub). `describe(spiral, rsheet)` returns these figures as text lines.

## Typical values

At the tt sheet (0.011 ohm/sq) and the default fskin and substrate:

| w, s, d (um) | nr_r | dout (um) | L at 1 GHz (nH) | L at 4 GHz (nH) | R at 4 GHz (ohm) | Q at 4 GHz | SRF (GHz) | Shunt C (fF) |
|---|---|---|---|---|---|---|---|---|
| 10, 10, 222 | 2 | 282 | 2.006 | 2.015 | 4.40 | 8.19 | 22.28 | 158.1 |
| 8, 2.1, 80 | 2 | 116.2 | 0.666 | 0.668 | 2.13 | 7.63 | 56.30 | 57.4 |
| 6, 2.1, 70 | 3 | 114.4 | 1.263 | 1.267 | 4.02 | 7.38 | 40.59 | 74.9 |

The last two rows are the lone spirals `lna_spiral2` and `lna_spiral3`. The table was made with the command below (commit 189be53). `vilmar spiral W S D TURNS [--corner C]` prints the same figures for one spiral.

```
.venv/bin/python -c "from vilmar.spiral import Spiral, describe; [print(*describe(Spiral(*g), 0.011), sep='\n') for g in [(10, 10, 222, 2), (8, 2.1, 80, 2), (6, 2.1, 70, 3)]]"
```

## Oxide capacitance against Magic

Magic extracted the bare metal of `lna_spiral2` (TopMetal2, TopMetal1 and TopVia2 alone) as 53.07 fF to the substrate (commit 189be53, `make test`), and the model gives 2 Cox = 57.35 fF, 8.1% more. The model counts the fringe on both edges of every track, while Magic shields the fringe of facing edges across the 2.1 um gaps. The test `test_model_oxide_capacitance_against_magic_on_the_bare_metal` holds the two within 10%. Note that Magic reads the fill blocks that the spiral draws over its marker (the `nofill` layers) as obstruction metal, so on the whole cell it finds only 18.54 fF for the same spiral (the R4 trial in `doc/design_review.rst`). That lower value is what signoff's pex check compares the own netlist with.

## Limits

The model holds no eddy currents, in the substrate or in the turns, and no proximity effect, so it underestimates the loss of spirals with many turns or a small inner diameter at high frequency. It holds no coupling between spirals. You must keep two spirals apart by at least one outer diameter of the smaller spiral.

A single pi section is valid only well below the self-resonance. Rs takes the skin effect at the one frequency fskin, because a lumped resistor cannot follow frequency. At the tt sheet Rs is 2.37 times the DC resistance at 4 GHz, against 1.61 at 1 GHz, so set fskin to the frequency you design for.

The whole track is counted as TM2. The TM1 underpasses and the leads to the ports add resistance that the model leaves out. Only the TM2 sheet follows the corner, and the capacitances are the nominal ones.

The substrate values rho_sub and h_sub are assumptions, because the kit publishes no substrate fit. The defaults take a lightly doped substrate of 20 ohm cm and an effective depth of 30 um, the width (dout - d)/2 of the winding of the default spiral, since the field below a conductor spreads about as deep as the conductor is wide. Rsub Csub is the dielectric relaxation time rho_sub eps_si (21 ps at 20 ohm cm) whatever the depth. The figures depend strongly on the assumption. For the default spiral at 20 ohm cm, a depth of 10 um to 100 um moves the self-resonance from 16.3 GHz to 33.1 GHz, and Q at 4 GHz stays between 8.0 and 9.6.
