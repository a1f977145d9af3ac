# Design-review findings

Each finding of the design review of the plan has a row here with the test or run that covers it and its state. A finding is closed only when that test or run passes in CI.

| Finding | In short | Covered by | State |
|---|---|---|---|
| R1 | The kit's LVS deck counts spiral turns from TopMetal2 pieces, so a spiral drawn as one path mismatches | lone spiral cells `lna_spiral2` and `lna_spiral3` through lvs in `signoff run signoff/lna.toml`, with nr_r and d in the deck's netlist equal to the drawn values | closed. At commit 189be53 (`.ci/run`) the deck's netlist reads `inductor w=8u s=2.1u d=80u nr_r=2` for `lna_spiral2` (drawn 8, 2.1, 80 um, 2 turns) and `inductor w=6u s=2.1u d=70u nr_r=3` for `lna_spiral3` (drawn 6, 2.1, 70 um, 3 turns), and both pass lvs |
| R2 | The two-tone FFT was not coherent, so leakage set the IM3 floor | tones at 3.99 and 4.01 GHz on a 10 MHz grid, a cubic behavioural amplifier read within 0.5 dB and an off-bin tone refused (`tests/test_iip3_bench.py`) | closed. At commit f8be841 (`make test`) the `iip3` bench reads the cubic amplifier of `tests/cases/cubic_amplifier.sp` (a1 = 4, a3 = 50) at 0.285 dBm against the analytic 0.280 dBm, reads 0.2852 dBm after settling for 5 ns and for 20 ns, and its post script refuses a tone at 3.995 GHz as half a bin off |
| R3 | NF was referred to the corner temperature instead of 290 K | a matched resistive attenuator at 85 C and -40 C against F = 1 + (L - 1) T / 290 within 0.05 dB (`tests/test_noise_bench.py`) | closed. At commit f8be841 (`make test`) the `noise` bench reads 3 dB and 10 dB attenuators at 85 C and -40 C within 0.0001 dB of the formula (3.4814 dB at 85 C and 2.5531 dB at -40 C for 3 dB), and a resistive divider at 27 C within 0.0001 dB of node analysis. Read without rescaling the source to 290 K, the same 6 dB runs miss the formula by 0.70 dB at 85 C and 0.69 dB at -40 C, and a bench driven from a port source fails |
| R4 | The spiral's shunt capacitance was counted twice after extraction | `make spiral-check`: Im(Y)/omega of each extracted lone spiral at 100 MHz within 5% of the model's total shunt capacitance, and the fault `shunt_counted_twice` | closed. The trial on `lna_spiral2` (commit 189be53, scratch configurations with `signoff run --only pex`): with the shunt left to the model (`shunt=1`, no explicit elements) signoff refused the netlist, which held 1.256 fF of wiring under half of the 18.54 fF that Magic finds. With explicit oxide and substrate elements and `shunt=0` it passed with 76.88 fF. With both at once it also passed, so signoff cannot see a double count, and the own check read 115.5 fF against 57.35 fF (+101%) and failed. The extractor therefore writes the explicit elements and `shunt=0`, and `lna_spiral2` reads 58.25 fF (+1.6%) |
| R5 | The leads' inductance was not extracted | the lead inductance of one straight bar against a hand calculation, and the datasheet's lead table from `make leads` | open, no lead extraction yet |
| R6 | A cut spiral could come back whole in the extracted netlist | the `ls_opened` fault failing lvs, and a unit test in which the extractor writes an open for a cut spiral | closed for the lone spiral. `ls_opened` cuts the outer turn of `lna_spiral2` and is caught by lvs:lna_spiral2 in `signoff run signoff/lna.toml` (commit 189be53, `.ci/run`). The deck extracts no inductor from the broken core, so signoff reports the ports as unlabelled. `test_cut_spiral_written_as_an_open` shows the extractor writing no instance for the cut spiral. The fault moves to the LNA's Ls when the LNA is drawn |
| R7 | A shorted Rfb may stop signoff before S11 is simulated | the fault `rfb_shorted_lvs`, and a fault entry that simulates S11 on the shorted own netlist | open. `rfb_shorted_lvs` fails lvs in `signoff run signoff/lna.toml`, and the S11 side waits for the benches and the own extraction |
| R8 | The stability row runs above the spirals' self-resonance | the five-segment ladder study against the single pi above 10 GHz | open, no spiral model yet |
| R9 | The slow-cold crossing was left out of the sizing | `reports/lna_crossings.md` from the crossings run on the extracted netlist | open on the extracted netlist, done at schematic level. `vilmar size lna` evaluates every candidate at tt, slow, fast, ss_cold and ff_hot (commit 4101bc5), and `reports/lna_crossings.md` holds the crossings of the refined schematic from the same runs. ss_cold misses S21 (9.18 dB at 90 uA) and S11 (-7.42 dB), ff_hot misses S21 (6.64 dB), S11 (-7.21 dB) and NF (5.92 dB) |
| R10 | The stack's DC margin ignored the signal swing and the spirals' drop | the sizing report's margin table at slow and slow-cold, and the IIP3 row at slow | open. The refinement holds VDS - VDsat - 50 mV - the peak two-tone swing across each of M1, M2 and M3 at slow and ss_cold, on operating points that include the DC drop of Ld and the series spirals at each corner's TM2 sheet, and `test_headroom_against_a_hand_calculation` checks it against node voltages. The refined schematic still violates it (M1 -43 mV and M2 -29 mV at slow, M1 -37 mV and M2 -47 mV at ss_cold; `reports/lna_sizing.md`, commit 4101bc5), and IIP3 at slow is -11.04 dBm |
| R11 | The sizing loop could not afford IIP3 and mismatch | the sizing run's evaluation count and time on 2 cores in `reports/lna_sizing.md` | closed for the loop's cost. Each evaluation runs only sp, noise and dc at the five corners (22 ngspice runs), the two-tone bench runs only on candidates that meet every other row, and the ten mismatch samples run once after the loop. `vilmar size lna` with its 150 evaluations and both mismatch sets took 317 s pinned to 2 cores (`taskset -c 6,7 vilmar size lna --jobs 2`, commit 4101bc5's code), and wrote the same schematic as an 8-core run. The rows themselves are still missed, see R10 and the pending list |
| R12 | The IIP3 transient on the extracted netlist could not fit CI | the measured time and memory of the `iip3` bench on the extracted netlist at one corner on 2 cores | open, the LNA is not built yet. The bench starts from the operating point, settles for 5 ns and saves only v(rfin) and v(rfout). On the cubic test amplifier (commit f8be841, ngspice on the deck that `vilmar.bench.assemble` writes, five runs pinned to two cores and timed as whole processes) it took a median of 0.40 s wall and a peak of 14.4 MiB, and its post script about 0.4 s and 46 MB |
| R13 | One run overwrote the other's `spec/values.csv` | the datasheet generator's test, which fails when both tables are equal | open, no datasheet generator yet |
| R14 | The extracted spiral drops the substrate loss and noise of its shunt branches, which a check at 100 MHz cannot see | the extracted spiral's admittance with its ends tied against the full model at 2, 4 and 6 GHz within 5%, beside the R4 check | closed for the lone spirals. The extractor writes each shunt branch as the oxide C in series with the substrate R and C. `make spiral-check` (commit 189be53, `.ci/run`) compares the admittance of both lone spirals at 0.1, 2, 4 and 6 GHz with the same netlist where the model's shunt replaces the explicit one, and they agree to the printed digits. `test_plain_capacitor_fails_in_band_only` shows that one capacitor per end passes at 100 MHz and fails the real part at 4 GHz. `design/lna/shunt_branch.sp` (commit 477d720, `make estimate`) shows why it matters: a 3 nH tank of Q 12 reads 905 ohm at 4 GHz with a plain 40 fF branch and 651 ohm with 500 ohm in series with it |
| R15 | The mu row trusts the single-pi spiral where the five-segment ladder gives mu below 1 | one `sp` run at one corner whose `mu_min` equals the lesser of the two models' mu | open, no `sp` bench or spiral model yet |
| R16 | The LNA was proven only at 100 uA, while the bias block may deliver 90 to 110 uA | the spec table's columns at IBIAS of 90, 100 and 110 uA, and a bench of the LNA fed by the bandgap at the three corners | open. The locked rows are judged at the three values. `design/lna/stage1_bias.sp` (commit 477d720, `make estimate`) shows the case at the sizes of the stage's schematic: M1 carries 5.51, 6.08 and 6.65 mA with gm of 59.4, 63.5 and 67.5 mS at 90, 100 and 110 uA The sizing side: every refinement evaluation takes gain, noise and match at 90 uA and the supply current and mu at 110 uA (commit 4101bc5), and the refined schematic's spec table in `reports/lna_sizing.md` has all three IBIAS values; it still misses S21, S11, NF and IIP3 |
| R17 | The bandgap can settle with current in the R2 resistors and its diodes off | the start-up transient with a planted op-amp offset of plus and minus three sigma at -40 C and 125 C | open, no bandgap yet. Its start-up branch must stay on until current flows in a diode branch |
| R18 | The VSS and VDD returns of Ls, Cbyp, LL and the decoupling have no inductance in any netlist | one return path's inductance against a hand calculation, and the `sp` and `noise` figures on the leads netlist | open, no leads netlist yet. By the partial self-inductance of a rectangular bar, a VSS track 200 um long and 20 um wide is about 0.14 nH (3.5 ohm at 4 GHz), nearly half of an Ls of 0.3 nH |
| R19 | The LEF leaves the metal levels under and inside a spiral open to routing | a wire under a spiral reported as a violation against the LEF's OBS | open, no LEF writer yet. OBS must cover the whole outline on every routing and via layer, with openings only for pin access |
