Design-review findings
======================

Each finding of the design review of the plan has a row here. The failing case is what goes wrong without the fix, the severity says what the fault costs (high: a block that meets its table in the project but fails on silicon or in sign-off, medium: a margin or a figure wrong by more than its tolerance, low: a report or a view wrong), and the last two columns give the test or run that covers the finding and its state. A finding is closed only when that test or run passes in CI.

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 24 20 30

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - State
   * - R1
     - The kit's LVS deck counts spiral turns from TopMetal2 pieces, so a spiral drawn as one path mismatches
     - high
     - The spiral primitive draws the kit's symmetric octagon, whose TopMetal1 crossings leave one TopMetal2 piece a turn, with the LA and LB texts, the IND pin layer and the ``inductor2`` text, and the model takes the three pins and the parameters of the kit's symbol.
     - lone spiral cells ``lna_spiral2`` and ``lna_spiral3`` through lvs in ``signoff run signoff/lna.toml``, with nr_r and d in the deck's netlist equal to the drawn values
     - closed. At commit 189be53 (``.ci/run``) the deck's netlist reads ``inductor w=8u s=2.1u d=80u nr_r=2`` for ``lna_spiral2`` (drawn 8, 2.1, 80 um, 2 turns) and ``inductor w=6u s=2.1u d=70u nr_r=3`` for ``lna_spiral3`` (drawn 6, 2.1, 70 um, 3 turns), and both pass lvs
   * - R2
     - The two-tone FFT was not coherent, so leakage set the IM3 floor
     - medium
     - Tones at 3.99 and 4.01 GHz and products at 3.97 and 4.03 GHz on a 10 MHz grid, a window of whole 100 ns periods at a fixed step, and a post script that refuses a tone off its bin.
     - tones at 3.99 and 4.01 GHz on a 10 MHz grid, a cubic behavioural amplifier read within 0.5 dB and an off-bin tone refused (``tests/test_iip3_bench.py``)
     - closed. At commit f8be841 (``make test``) the ``iip3`` bench reads the cubic amplifier of ``tests/cases/cubic_amplifier.sp`` (a1 = 4, a3 = 50) at 0.285 dBm against the analytic 0.280 dBm, reads 0.2852 dBm after settling for 5 ns and for 20 ns, and its post script refuses a tone at 3.995 GHz as half a bin off
   * - R3
     - NF was referred to the corner temperature instead of 290 K
     - medium
     - The ``noise`` bench takes the source resistor's own part of the output noise and rescales it to 290 K. The source is an explicit 50 ohm resistor, because a port source is noiseless in ``.noise``.
     - a matched resistive attenuator at 85 C and -40 C against F = 1 + (L - 1) T / 290 within 0.05 dB (``tests/test_noise_bench.py``)
     - closed. At commit f8be841 (``make test``) the ``noise`` bench reads 3 dB and 10 dB attenuators at 85 C and -40 C within 0.0001 dB of the formula (3.4814 dB at 85 C and 2.5531 dB at -40 C for 3 dB), and a resistive divider at 27 C within 0.0001 dB of node analysis. Read without rescaling the source to 290 K, the same 6 dB runs miss the formula by 0.70 dB at 85 C and 0.69 dB at -40 C, and a bench driven from a port source fails
   * - R4
     - The spiral's shunt capacitance was counted twice after extraction
     - high
     - The capacitance is counted once. The extractor writes the shunt branches as explicit elements, which signoff counts as wiring, and sets ``shunt=0`` on the model instance.
     - ``make spiral-check``: Im(Y)/omega of each extracted lone spiral at 100 MHz within 5% of the model's total shunt capacitance, and the fault ``shunt_counted_twice``
     - closed. The trial on ``lna_spiral2`` (commit 189be53, scratch configurations with ``signoff run --only pex``): with the shunt left to the model (``shunt=1``, no explicit elements) signoff refused the netlist, which held 1.256 fF of wiring under half of the 18.54 fF that Magic finds. With explicit oxide and substrate elements and ``shunt=0`` it passed with 76.88 fF. With both at once it also passed, so signoff cannot see a double count, and the own check read 115.5 fF against 57.35 fF (+101%) and failed. The extractor therefore writes the explicit elements and ``shunt=0``, and ``lna_spiral2`` reads 58.25 fF (+1.6%). On the whole LNA, ``vilmar check-shunt lna`` carves each of the five spirals out of ``build/pex/lna.spice`` with its own shunt elements, and ``make spiral-check`` (commit 78ac369) reads them 0.8% to 2.3% under the model's total (XL1 187.12 fF against 190.24 fF, XL2 8.95 against 9.16, XL3 130.15 against 131.19, XL4 181.79 against 185.59, XL5 91.73 against 92.46), because at 100 MHz the substrate resistance no longer shorts the substrate capacitance fully
   * - R5
     - The leads' inductance was not extracted
     - high
     - Spirals are placed against the devices they feed, and ``vilmar leads`` writes a second netlist with each lead's partial self-inductance, on which the ``sp`` and ``noise`` benches also run.
     - the lead inductance of one straight bar against a hand calculation, and the datasheet's lead table from ``make leads``
     - partly closed. ``vilmar leads lna`` (``make leads``, in CI) puts every drawn lead into the own extraction as build/extracted/lna_leads.spice, with the exact partial self-inductance of each straight piece (``vilmar/leads/inductance.py``, held to hand calculations of a bar, an L-shaped return and two parallel bars in ``tests/test_inductance_leads.py``) and its DC resistance, and runs the ``sp``, ``noise`` and ``iip3`` benches on it at tt, slow and fast with 90 and 110 uA. The via stacks in series (M1's source risers and the ground pins' stacks) and the mutual inductance of Ls's ground strap with M1's source bus and of the rail pieces with each other are in it. At commit 6ffa6be (``make leads``) no row met on the extracted netlist is lost with the leads, and S21 rises by 1.0 to 1.3 dB. The coupling of the leads that run over the rails is not in it yet, because the generator does not record their path (``vilmar:lna_leads`` on ``signoff/pending``)
   * - R6
     - A cut spiral could come back whole in the extracted netlist
     - high
     - The extractor measures the spiral from the drawn metal and traces the path from LA to LB. A broken path is written as an open.
     - the ``ls_opened`` fault failing lvs, and a unit test in which the extractor writes an open for a cut spiral
     - closed. ``ls_opened`` cuts the outer turn of ``lna_spiral2`` and is caught by lvs:lna_spiral2 in ``signoff run signoff/lna.toml`` (commit 189be53, ``.ci/run``). The deck extracts no inductor from the broken core, so signoff reports the ports as unlabelled. ``test_cut_spiral_written_as_an_open`` shows the extractor writing no instance for the cut spiral. The fault now cuts the LNA's Ls and is caught by lvs:lna. ``test_cut_ls_written_as_an_open`` cuts Ls in the drawn LNA and shows ``vilmar extract lna`` writing no instance for it while the other four spirals come back
   * - R7
     - A shorted Rfb may stop signoff before S11 is simulated
     - medium
     - ``rfb_shorted_lvs`` catches the fault in LVS. The S11 side stays open with a ``tool:`` reason, and a fault entry that simulates S11 on the shorted own netlist with ngspice stands in.
     - the fault ``rfb_shorted_lvs``, and a fault entry that simulates S11 on the shorted own netlist
     - open. ``rfb_shorted_lvs`` fails lvs in ``signoff run signoff/lna.toml``, and the S11 side waits for the benches and the own extraction
   * - R8
     - The stability row runs above the spirals' self-resonance
     - high
     - The model has underpass and turn-to-turn capacitance across the series branch, ``vilmar spiral`` prints the self-resonance, and a five-segment ladder is compared with the single pi above 10 GHz.
     - the five-segment ladder study against the single pi above 10 GHz
     - open, the spiral model has no five-segment ladder yet
   * - R9
     - The slow-cold crossing was left out of the sizing
     - high
     - Every sizing evaluation also runs the crossings (R27 lists all four).
     - ``reports/lna_crossings.md`` from the crossings run on the extracted netlist
     - open on the extracted netlist, done at schematic level. The refinement evaluates every candidate at tt, slow, fast, ss_cold and ff_hot, and ``reports/lna_crossings.md`` holds all four crossings of R27 on the first cut and the refined schematic (commit bb7e137, ``vilmar size-report``)
   * - R10
     - The stack's DC margin ignored the signal swing and the spirals' drop
     - high
     - The margin takes each series spiral's DC drop at the corner's sheet resistance and the two-tone swing into account for M1, M2 and M3. Replaced by R21 in the third round, which keeps the concern.
     - the sizing report's margin table at slow and slow-cold, and the IIP3 row at slow
     - replaced by R21 in the third round. The hard bound is gone from the refinement, which reports VDS - VDsat instead
   * - R11
     - The sizing loop could not afford IIP3 and mismatch
     - medium
     - Each evaluation runs ``sp``, ``noise`` and ``dc`` only, the two-tone bench runs on candidates that meet every other row, and the mismatch samples run once on the result, repeated once with a raised margin after a miss.
     - the sizing run's evaluation count and time on 2 cores in ``reports/lna_sizing.md``
     - closed for the loop's cost. Since commit 606e598 the refinement is a space mapping whose every evaluation runs ``sp``, ``noise`` and ``dc`` at the three corners and the two-tone bench, the crossings and the ten mismatch samples only on candidates that meet the earlier rows. ``vilmar size lna`` met every row with its margin after 10 evaluations in 204 s on 6 workers (``reports/lna_sizing.md``)
   * - R12
     - The IIP3 transient on the extracted netlist could not fit CI
     - medium
     - Fingers that share their nets are merged into one instance, the bench starts from the operating point with a short settle checked at two lengths, and it saves only the input and the output.
     - the measured time and memory of the ``iip3`` bench on the extracted netlist at one corner on 2 cores
     - closed for the time. Merging is not neutral in the kit's model, which is open: the same Magic C with every finger its own instance (``vilmar extract lna --unmerged``) reads S21 4.54 dB and NF 5.48 dB at slow with 90 uA against 9.62 and 4.11 dB merged (commit f1ab3a2, ``vilmar attribute lna --resistance``), with the same operating point, and which of the two the silicon follows is not settled. On the extracted LNA (commit 79d346f, ``farm-bench -n 3 --pin 0,1 -- signoff sim signoff/lna.toml iip3 --corner slow``, both IBIAS ends) the bench took a median of 10.4 s wall, 14.7 s of CPU and a peak of 236 MiB. The whole ``signoff run signoff/lna.toml`` at commit 9a45227 took 172 s wall on 8 cores, with its groups running side by side: drc 60 s, faults (ten entries) 110 s, spec 20 s, lvs 15 s and pex 8 s. The bench starts from the operating point, settles for 5 ns and saves only v(rfin) and v(rfout). On the cubic test amplifier (commit f8be841, ngspice on the deck that ``vilmar.bench.assemble`` writes, five runs pinned to two cores and timed as whole processes) it took a median of 0.40 s wall and a peak of 14.4 MiB, and its post script about 0.4 s and 46 MB
   * - R13
     - One run overwrote the other's ``spec/values.csv``
     - low
     - The datasheet generator copies each ``spec/values.csv`` into ``reports/`` under its own name.
     - the datasheet generator's test, which fails when both tables are equal
     - open, no datasheet generator yet. ``vilmar signoff-report`` (``make signoff-report``) already copies the schematic's and the layout's values into ``reports/lna_values_schematic.csv`` and ``reports/lna_values_extracted.csv`` and refuses two files that hold the same values (``tests/test_signoff_report.py``)
   * - R14
     - The extracted spiral drops the substrate loss and noise of its shunt branches, which a check at 100 MHz cannot see
     - medium
     - The extractor writes each oxide capacitor in series with the model's substrate R and C as explicit elements.
     - the extracted spiral's admittance with its ends tied against the full model at 2, 4 and 6 GHz within 5%, beside the R4 check
     - closed. The extractor writes each shunt branch as the oxide C in series with the substrate R and C. ``make spiral-check`` (commit 189be53, ``.ci/run``) compares the admittance of both lone spirals at 0.1, 2, 4 and 6 GHz with the same netlist where the model's shunt replaces the explicit one, and they agree to the printed digits. ``test_plain_capacitor_fails_in_band_only`` shows that one capacitor per end passes at 100 MHz and fails the real part at 4 GHz. ``design/lna/shunt_branch.sp`` (commit 477d720, ``make estimate``) shows why it matters: a 3 nH tank of Q 12 reads 905 ohm at 4 GHz with a plain 40 fF branch and 651 ohm with 500 ohm in series with it. The five spirals of the LNA are compared the same way by ``vilmar check-shunt lna`` in ``make spiral-check`` (commit 78ac369), and agree to the printed digits at every frequency
   * - R15
     - The mu row trusts the single-pi spiral where the five-segment ladder gives mu below 1
     - high
     - A global switch selects the single pi or the five-segment ladder. The ``sp`` bench runs both through ``alterparam`` and prints each figure as the worse of the two.
     - one ``sp`` run at one corner whose ``mu_min`` equals the lesser of the two models' mu
     - closed. ``models/inductor2.lib`` holds the five-section ladder behind ``.param spiral_ladder=0``, and the ``sp`` bench runs again with ``alterparam spiral_ladder=1``. ``tests/test_spiral_model.py`` holds the ladder to the single pi within 0.5% in L at low frequency, and ``tests/test_sp_bench.py`` takes the worse of two unequal runs in both orders. On the extracted LNA (commit a7b68aa, ``signoff run signoff/lna.toml --only spec``) the least mu reads 1.0115 at fast with 110 uA. The sizing still refines on the single pi: taking the worse of both moves the spirals (``make size-check`` at commit 2063eb1 wrote Lg with d = 182.31 um instead of 169.71 um), which is left to the closure with the layout in the sizing's loop
   * - R16
     - The LNA was proven only at 100 uA, while the bias block may deliver 90 to 110 uA
     - high
     - The locked rows are judged at IBIAS of 90, 100 and 110 uA, the benches take IBIAS from ``{ibias}``, the sizing holds every row over that range, and one bench runs the LNA fed by the bandgap.
     - the spec table's columns at IBIAS of 90, 100 and 110 uA, and a bench of the LNA fed by the bandgap at the three corners
     - open. The locked rows are judged at the three values. ``design/lna/stage1_bias.sp`` (commit 477d720, ``make estimate``) shows the case at the sizes of the stage's schematic: M1 carries 5.51, 6.08 and 6.65 mA with gm of 59.4, 63.5 and 67.5 mS at 90, 100 and 110 uA. The sizing side: every refinement evaluation takes gain, noise and match at 90 uA and the supply current and mu at 110 uA (commit 4101bc5), and the refined schematic's spec table in ``reports/lna_sizing.md`` has all three IBIAS values; it still misses S21, S11, NF and IIP3
   * - R17
     - The bandgap can settle with current in the R2 resistors and its diodes off
     - high
     - The start-up branch stays on until current flows in a diode branch, sensed in that branch.
     - the start-up transient with a planted op-amp offset of plus and minus three sigma at -40 C and 125 C
     - open, no bandgap yet. Its start-up branch must stay on until current flows in a diode branch
   * - R18
     - The VSS and VDD returns of Ls, Cbyp, LL and the decoupling have no inductance in any netlist
     - high
     - The leads netlist splits VSS and VDD into the drawn return paths with shared segments shared, and the floorplan has a wide lower-metal ground with Ls returning next to the VSS port.
     - one return path's inductance against a hand calculation, and the ``sp`` and ``noise`` figures on the leads netlist
     - partly closed. The returns netlist (build/extracted/lna_returns.spice from ``make leads``) splits VSS at the drawn return points of Ls, the rings, Cbyp and Cdec along 13 pieces of the wide ground, 9 to 299 pH each. At commit 6ffa6be (``make leads``) mu misses there at all six points, 0.957 at fast with 110 uA, and the high rail from Cdec to RFOUT's ground pins (214 pH) costs most of it (``leads:mu`` on ``signoff/pending``). The VDD return has no split of its own yet (``vilmar:lna_return_leads``). By the partial self-inductance of a rectangular bar, a VSS track 200 um long and 20 um wide is about 0.14 nH (3.5 ohm at 4 GHz), nearly half of an Ls of 0.3 nH
   * - R19
     - The LEF leaves the metal levels under and inside a spiral open to routing
     - medium
     - The LEF writer covers the whole outline with OBS on every routing and via layer, with openings only for pin access.
     - a wire under a spiral reported as a violation against the LEF's OBS
     - open, no LEF writer yet. OBS must cover the whole outline on every routing and via layer, with openings only for pin access
   * - R20
     - M2's gate was taken from IBIAS through Rshift, so it rose with IBIAS while M2's drain stayed at VDD - VGS3. At slow with 110 uA M2 read VDS 92 mV against a VDsat of 192 mV, and S21 fell to 10.3 dB
     - high
     - M2's gate comes from a filtered divider of VDD through a large resistor, so the split of VDD - VGS3 between M1 and M2 follows the supply and not IBIAS.
     - the operating point in ``reports/lna_sizing.md`` at slow and ss_cold with 90 and 110 uA, and the S21 row at slow with 110 uA by ``signoff sim --schematic``
     - closed at schematic level. Since commit bb7e137 M2's gate comes from the divider Rdiv1 and Rdiv2 across VDD, filtered by Cdiv, and the DC plan picks its ratio. On the first cut M2 keeps 8.7 mV of VDS - VDsat at slow with 110 uA by the plan, and S21 at slow with 110 uA is 13.54 dB by ``signoff sim --schematic`` (``reports/lna_sizing.md``)
   * - R21
     - The hard headroom bound of the refinement ruled out every point that meets the rows. A point that meets them all has M1 29 mV above VDsat at slow and 32 mV below it at ss_cold with 110 uA, and the simplex bought the bound with 4.7 dB of S21 and 1.3 dB of NF
     - high
     - Headroom is judged by the rows that it protects where it is least (IIP3 at slow and ss_cold, gain and noise at ss_cold), and VDS - VDsat of M1, M2 and M3 is reported for every candidate. The cascode gate stays at VDD. This replaces the bound of R10.
     - the two-tone bench at slow and ss_cold on the result, and the operating-point table of ``reports/lna_sizing.md``
     - closed at schematic level. The refinement has no headroom bound, runs the two-tone bench at slow and ss_cold with 90 and 110 uA on every candidate that meets the corner rows, and reports VDS - VDsat of M1, M2 and M3 at slow and ss_cold for every candidate. The refined schematic keeps IIP3 at -8.61 dBm at slow with 110 uA by ``signoff sim --schematic`` and -8.95 dBm at ss_cold with 90 uA by the refinement's own run, with M1 37 mV below its VDsat at ss_cold with 110 uA (commit 643daef, ``reports/lna_sizing.md``)
   * - R22
     - Mref was one 2.57 um finger at L 0.13 um, so ten mismatch samples at tt and 90 uA spread S21 from 6.88 to 11.15 dB. The stack current at fast with 110 uA was 1.39 times that at slow with 90 uA, of which only 1.22 is the IBIAS range
     - high
     - Mref is sized for matching as well as for its ratio, and the mirror is arranged so that the stack current follows the corners less than a plain diode-connected device at VDS = VGS lets it.
     - the ten mismatch samples of the sizing and the ``s21_mismatch`` row of signoff, and the stack current at every corner and bias in ``reports/lna_sizing.md``
     - closed at schematic level. Mref's drain is held by Mrep, a replica of M2, so Mref sits near M1's VDS, and the refinement carries the mismatch row with a margin of 1 dB. The ten samples of the refined schematic give a least S21 of 13.09 dB at tt with 90 uA, and the stack current grows 1.28 times from slow with 90 uA to fast with 110 uA against the 1.22 of the IBIAS range (commit 643daef, ``reports/lna_sizing.md``)
   * - R23
     - ngspice converged to a false operating point with the IBIAS node near -3 MV in 28 of 864 runs at slow with 100 uA and reported no error, so S21 read -145 dB and NF 150 dB
     - high
     - Every bench sets the bias nodes with ``.nodeset``, and the post scripts refuse an operating point with a node more than 0.5 V outside the supply rails.
     - a test in which a planted operating point outside the rails is refused by the post script, and a deck that needs the node set reads the true figures with it
     - closed. Every bench sets IBIAS, g, r, vdiv and g2 with ``.nodeset`` and writes its operating point, and ``check_rails`` refuses a node more than 0.5 V outside the rails in every post script and in the sizing's own runs. ``tests/test_noise_bench.py`` refuses planted points at -3 MV and 0.51 V outside and passes 0.49 V, and the two-state deck ``tests/cases/op_false_bias.sp`` is refused without its node set and reads the hand figures with it (commit 606e598)
   * - R24
     - The first cut came out of no DC plan. It planned 6 mA while the stack carried 4.55 mA with M1 at VDS 0.24 V against a VDsat of 0.22 V, so the equations put S21 5 dB above the simulation and Re(Zin) 20 ohm below it
     - high
     - A DC plan at the worst corners comes before the small-signal sizing, and a nodal small-signal model of the whole amplifier at the plan's operating point gives every figure beyond Zin and Qin.
     - a test of the plan's current and node voltages against ngspice's operating point at tt, slow, fast and the crossings within 3% and 20 mV, and of the model against ngspice on the first cut within 1 dB on S11 and S21 and 0.3 dB on NF
     - closed. At commit bb7e137 ``tests/test_dcplan.py`` holds the plan's stack current within 3% and its node voltages within 20 mV of ngspice's operating point at tt, slow, fast and the four crossings with 90 and 110 uA, and ``tests/test_model_lna.py`` holds the model's S11 and S21 within 1 dB, NF within 0.3 dB and mu within 0.02 of ngspice on the first cut at tt, slow and fast
   * - R25
     - The amplifier model is linear, so the refinement's correction for IIP3 is a constant with no gradient, and the loop meets IIP3 only by chance while S21 and NF pull towards less VDS1
     - high
     - The model estimates IIP3 from the second and third derivatives of each transistor's drain current with respect to its gate and drain voltages, from the tables' fine grids, and the two-tone runs correct that estimate.
     - the estimate against the two-tone bench on a one-transistor stage within 1 dB and on the first cut, and the refinement's IIP3 at slow and ss_cold in ``reports/lna_sizing.md``
     - closed. ``vilmar/lna/distortion.py`` fits each transistor's drain current to third order in VGS and VDS from the tables and gives IIP3 by nonlinear currents. ``tests/test_distortion.py`` holds it within 0.05 dB of the two-tone bench on a one-transistor stage at two biases, and on the first cut of commit bb7e137 it read 0.26 to 0.38 dB above the bench at slow and tt from ngspice's operating point. The space mapping corrects it by the two-tone runs (commit 606e598)
   * - R26
     - With M2's gate on a VDD divider VDS1 falls as IBIAS rises, and M1 loses about 30 mV at slow with 110 uA, while the plan judged gain, noise and IIP3 at 90 uA only
     - high
     - Every evaluation takes S11, S21, NF and IIP3 at 90 and at 110 uA, and the DC plan splits the headroom at 110 uA.
     - the table of every row at both ends of the range in ``reports/lna_sizing.md``, and the two-tone bench at slow and ss_cold with 110 uA
     - closed at schematic level. The first cut takes every row at 90, 100 and 110 uA, the refinement S11, S21 and NF at 90 and 110 uA and the two-tone bench at slow and ss_cold with both, and the DC plan splits the headroom at 110 uA (commit 606e598, ``reports/lna_sizing.md``)
   * - R27
     - The crossings ran ff at 85 C at the high supply and had no crossing of the passives against the transistors. With ss devices and bcs resistors the first-stage load and RL drop and S21 can lose its whole margin, and ff with wcs gains about 1 dB where mu is least
     - high
     - The crossings are ss_cold (ss, wcs, 1.14 V, -40 C), ff_hot (ff, bcs, 1.14 V, 85 C), ss_bcs (ss, bcs, 1.14 V, 85 C) and ff_wcs (ff, wcs, 1.26 V, -40 C). The refinement runs them on every candidate that meets the three corners.
     - ``reports/lna_crossings.md`` with the four crossings on the first cut and the refined schematic, and later on the extracted netlist
     - closed at schematic level, open on the extracted netlist. ``vilmar/kit.py`` holds ss_cold, ff_hot (at 1.14 V), ss_bcs and ff_wcs since commit bb7e137, the DC plan's agreement test runs at all four, and ``reports/lna_crossings.md`` holds them on the first cut and the refined schematic
   * - R28
     - The spiral model is more lossy than the kit's own EM simulation of its 2 nH octagon. The model reads Q of 6.7, 11.4 and 13.3 at 2, 4 and 6 GHz against 11.1, 16.4 and 19.4, and L of 1.82 to 1.92 nH against 1.68 to 1.76 nH
     - high
     - The series resistance keeps the TopMetal2 sheet, takes the skin effect of a strip that carries its current on both broad faces and follows frequency through a small ladder. The substrate branch is set from the EM stack and never reads kinder than the field solution, and the inductance stays the current-sheet formula with its difference stated.
     - the model against the EM Touchstone file from 1 to 10 GHz in ``make test``, with its tolerances stated in the spiral document
     - closed for Q, open for L. At commit b9761b7 (``make test``, ``tests/test_spiral_em.py``) the model with the EM case's leads reads Q 1.1% to 9.2% below the EM result from 1 to 10 GHz (9.2% at most from 2 to 6 GHz, aim 15%) and never above it on either mesh, and R 5.8% to 16.7% above it. L reads 0.1% to 7.4% above it, 5.8% at 2 GHz against the aim of 5%, because the current-sheet expression reads 7.7% above the EM result at low frequency. ``test_inductance_aim_from_2_to_6_ghz`` is a listed miss on ``signoff/pending``
   * - R29
     - The own wide-line check on TopMetal2 flags the spirals' own turns (Lg's 12 um turns at 2 um over about 88 um), which the kit's TM2.bR exempts inside the IND marker
     - high
     - The script measures the rule with the kit's scope, which takes no TopMetal2 inside the IND marker as a wide line, and says so in its report. Its tests add a two-turn spiral of 12 um turns at 2 um with and without its marker.
     - ``tests/test_wide_spacing.py`` (the two-turn spiral of 12 um turns at 2 um fails without its marker and passes with it, beside the kit's deck), ``rules/wide_spacing.py`` on every drawn cell in ``make rules``, and the fault ``wide_spacing_cut``
     - closed. ``rules/wide_spacing.py`` leaves TopMetal2 inside the IND marker out of the wide lines as the kit's TM2.bR does and says so in its report (54608 um2 in the LNA's five markers, ``make rules`` at commit 0b93ac9). It is stricter than the kit's deck in one way: the deck does not measure a wide line against another wide line, so it passes two 0.305 um Metal1 lines 0.215 um apart, and the script fails them. The LNA passes every rule, with M1.e at exactly 0.220 um inside the MOS rings
   * - R30
     - The kit's LU.b passes an N+ area when any part of it reaches the grown tie, so a 75 um strip of M2's fingers with ties at its ends only passes the deck and breaks the rule
     - medium
     - The script measures every part of each area. Long devices get ties along their long sides.
     - ``tests/test_lu_b.py`` (the 60 um strip with a tie at one end reads 60.000 um and fails, and the kit's deck passes it), ``rules/lu_b.py`` on ``lna``, ``lna_m1`` and ``lna_stage1`` in ``make rules``, and the fault ``lu_b_side_ties_dropped``
     - closed. ``rules/lu_b.py`` measures the farthest point of each N+ area from its nearest tie to 0.005 um. In the drawn LNA every MOS sits in a closed two-row substrate-tie ring, M2 and M3 are drawn as two parts each in rings of their own, and the worst part is 5.459 um from a tie (in M1, ``make rules`` at commit 778260e). With M2's ties on its short sides only (the fault's patch), its parts read 21.380 um and fail, while the kit's deck passes them
   * - R31
     - The budget started from the slow corner's margins, which the crossings do not have, and entries sized one at a time may together break a row
     - high
     - The budget is computed at the three corners and the four crossings at 90 and 110 uA, each row's margin is split across the entries by sensitivity, one run with every entry at its budget confirms the sum, and a row with no margin is re-centred by the sizing.
     - ``vilmar budget lna`` and the combined run in ``reports/lna_floorplan.md``, and the crossings on the extracted netlist with the leads
     - open on the drawn block. ``vilmar budget lna`` (``make budget`` at commit 3a09f13, ``reports/lna_budget.md``) splits each row's margin at the three corners and the four crossings with 90 and 110 uA over 20 quantities, and the run with all of them at their budgets meets every row (0.12 dB of S21 left at ff_hot, 0.11 dB of NF at ss_bcs). The crossings, not the slow corner, bind it: 5.4 pH for the shared ground (S11 at ss_cold), 0.056 ohm for M1's source path and 0.65 ohm for its gate (S21 at ff_hot), 11 to 14 fF on the stage nodes. The floorplan report (commit 5b42597) sets the drawn block beside it, and every entry but the capacitance on RFOUT is over: the wiring C on x, g2, o and o2 is 126 to 252 fF, which is what costs the extracted S21 and NF rows. Re-centring and the closure belong to the next step. ``make crossings`` (commit 2c603a6, ``reports/lna_crossings_layout.md``) runs the crossing rows on the extracted, leads and returns netlists: S21 misses at every crossing (8.95 dB at ff_hot with 90 uA, extracted), NF at ff_hot and ss_bcs with 90 uA, and mu on the returns netlist, while S11, IIP3 and the supply current hold
   * - R32
     - The benches return the 50 ohm source and load to the block's VSS pin on the lower edge, so the input's return through the block is in no netlist
     - high
     - Each RF port sits between two ground pins tied to the wide ground, the benches return the source and the load at those pins, and ``vilmar leads`` splits VSS at each of them.
     - the leads netlist with VSS split at the RF ports' ground pins, run through the ``sp`` and ``noise`` benches at the three corners
     - partly closed. The returns netlist has the ports VSS_IN and VSS_OUT at the ground pins beside RFIN and RFOUT, and its benches return the 50 ohm source and load there, at tt, slow and fast with 90 and 110 uA (commit 0c29561, ``make leads``). RFIN and RFOUT are drawn on TopMetal2 at opposite edges, each between two TopMetal2 ground pins stacked down to the wide ground and labelled VSS, which ``test_ports_on_their_edges`` in ``tests/test_block.py`` holds
   * - R33
     - The leads step left out short pieces at M1's source, where 20 to 30 pH of strap and via stacks is 30 to 45% of Ls
     - medium
     - A lead is left out only below 2% of the inductance of the spiral on its node, M1's source strap is written in segments by finger group, and the via stacks count.
     - ``reports/lna_leads.md`` listing the source node's leads, and one bar's inductance against a hand calculation
     - partly closed. The 2% rule leaves out a lead's inductance only, and its resistance stays in series. M1 is split into eight finger groups along its source bus, fed where Ls's lead meets it, 26.6 um from its left end, so the bus shows 2.6 pH from its feed (``tests/test_leads.py`` holds the split to the uniformly fed strap as the groups grow). At commit 0c29561 the source node carries 35.6 pH of leads against Ls's 65.9 pH. Ls's own ends are on TopMetal2 with no stack in series. Since commit 6ffa6be the Metal2 to TopMetal2 riser of each finger group onto the source bus counts (3.1 to 3.2 pH and 0.60 to 0.64 ohm a group), and so do the stacks under the ground pins (1.2 to 1.3 pH). M1's source bus is drawn 4 um wide with a stack up to TopMetal2 over its whole length, straight over Ls's LA, and the floorplan report gives the hand estimates of the source path's pieces. The bar formula of the report is held to a hand calculation in ``tests/test_floorplan.py``
   * - R34
     - A ground shared by the input loop and the output stage breaks S11 at about 22 pH and mu near 52 pH
     - high
     - The input loop closes at RFIN's ground pins within a few tens of um, the output stage returns at RFOUT's ground pins, and the shared segment is written by ``vilmar leads`` and held to 10 pH.
     - the leads netlist with VSS split at the ports' ground pins and the shared segment, every binding row on it at the three corners and the crossings
     - open. The returns netlist misses mu at all six points (``leads:mu``), with the Cdec to RFOUT part of the high rail costing most, so the output stage's return still runs through a ground that the input loop shares. Drawn: Lg is turned so that both ports face RFIN, Cin, M1 and Ls stand in one column at the left edge, and Ls's ground end runs to RFIN's lower ground pin on a 14 um TopMetal2 strap under M1. The output stage returns on the rails to RFOUT's ground pins
   * - R35
     - A VDD to VSS capacitor added without damping resonates with the ground inductance near 10 GHz and takes mu below 1
     - medium
     - A VDD to VSS capacitor is added only with a series damping resistor and only where the leads netlist shows that it helps.
     - the leads netlist's ``sp`` bench to 20 GHz with and without the capacitor, in ``reports/lna_leads.md``
     - closed, no capacitor kept. ``vilmar decap-trial lna`` (``make decap-trial`` at commit ef76a88, ``reports/lna_decap.md``) puts 2, 5 and 10 pF of cap_cmim behind 0, 1, 3 and 10 ohm from VDD to the wide ground nearest the VDD pin in the returns netlist, and runs sp to 20 GHz and noise at tt, slow and fast with 90 and 110 uA and iip3 at slow with 110 uA. Every variant lowers the least mu, which sits near 12 GHz on the returns netlist (2 pF undamped takes it from 0.960 to 0.907, 10 ohm still leaves 0.954), so none helps every row and none is drawn. Across the block's pins the capacitor changes nothing, because the benches hold VDD and VSS ideal

Random fault draw
-----------------

At the review, six one-place bugs were drawn at random and each was run through the build, ``make rules``, ``make spiral-check``, ``make test``, ``make size-check`` and ``signoff run``. Five were caught. The draw showed the weaknesses below, which are not findings of the plan and so stand outside the table.

D1. Met rows did not gate
   *Case:* the pending rows ``lna:spec:s11*`` to ``lna:spec:mu*`` also covered the items ``s11/schematic`` to ``s21_mismatch/schematic``, which pass. With S21 read as 10 log10 of its magnitude signoff printed ``fail s21/schematic: 6.534893 dB (at least 12)``, and the verdict stayed OPEN. *Severity:* high. *Fix:* each row names only the extracted item that is still open (``lna:spec:s11``, ``lna:spec:s21``, ``lna:spec:s21_mismatch`` and so on), so a schematic item that fails makes ``signoff run`` fail. *Covered by:* ``signoff run signoff/lna.toml`` in ``.ci/run``. With S21 halved again in ``vilmar/measure/sparams.py`` on a copy of the working tree, ``signoff run signoff/lna.toml --only spec`` printed ``fail s21/schematic: 6.534893 dB (at least 12)`` and ended with ``SIGNOFF FAIL``. Once the LNA has a layout, signoff runs the spec benches on the extracted netlist only and the schematic items leave the run, so the schematic level then gates through ``make size-check``, whose sizing stops with an error when it ends short of its targets (D2). *State:* closed.

D2. A short sizing wrote its schematic
   *Case:* with gm read from the wrong column, and with a crossing row's sense swapped, ``vilmar size lna`` ended its refinement 1.671 and 0.0166 short of its targets, wrote the schematic and exited with status 0, so ``make size-check`` failed only on the diff. *Severity:* medium. *Fix:* a refinement that ends short raises an error whose message is the last line printed, the best candidate goes only to a file named ``*_short_of_targets.sch`` in the run folder, and the command exits with status 1. *Covered by:* ``test_shortfall_just_past_the_targets``, ``test_shortfall_names_the_worst_row_in_both_orders``, ``test_short_refinement_is_an_error_with_its_best_candidate`` and ``test_short_sizing_exits_with_an_error_on_its_last_line`` in ``tests/test_refine.py``. *State:* closed.

D3. A row's sense was held by nothing
   *Case:* the sense of ``mu_x`` swapped in the refinement's rows passed all 732 tests. *Severity:* high. *Fix:* each row of the refinement names its bench and figure in ``BENCHED`` of ``vilmar/lna/mapping.py``, which files every simulated figure under its row, and the sizing report takes each row's sense from the refinement's rows. *Covered by:* ``tests/test_rows.py``, which holds every row and crossing row of the refinement, the evaluation and the first cut to the figure, sense and limit of ``signoff/lna.limits.toml``. With ``mu_x`` given the sense ``max`` four of its tests fail. *State:* closed.

D4. The guard ring's width was not checked
   *Case:* the ring of ``lna_m1`` drawn 0.30 um wide with one row of contacts instead of 0.64 um with two passed ``make rules``, drc, lvs and pex. *Severity:* medium. *Fix:* ``rules/guard_ring.py`` measures the narrowest side of the ring and counts the contact rows across each side, against ``RING_LEAST_WIDTH`` (0.64 um) and ``RING_LEAST_ROWS`` (2) in ``vilmar/layout/lna.py``. *Covered by:* the planted rings one grid step narrower and wider than the least width, a three-row ring with one and with two rows left on a side, unequal sides in both orders and a ring that is no rectangular frame (``tests/test_guard_ring.py``), and the fault entry ``guard_ring_narrowed``, which draws the one-row ring and must fail the rule. *State:* closed.

D5. A plate's sides were not read back
   *Case:* Cfb drawn as a 73 by 18.25 um plate for a 36.5 um square passed drc, lvs, the own rules, the tests and ``make size-check``. Both plates have the same area, so only the perimeter tells them apart. *Severity:* medium. *Fix:* ``vilmar/layout/readback.py`` reads every device's sizes back from the drawn shapes, each cap_cmim plate's two sides among them, and matches them to the schematic. *Covered by:* ``test_every_instance_drawn_once_with_its_sizes`` and ``test_a_plate_drawn_long_is_caught`` in ``tests/test_block.py``, which draws the LNA with Cfb's plate twice as long and half as wide and must see the read-back report it, and the planted plates of ``tests/test_readback.py``. *State:* closed.
