# Design-review findings

Each finding of the design review of the plan has a row here with the test or run that covers it and its state. A finding is closed only when that test or run passes in CI.

| Finding | In short | Covered by | State |
|---|---|---|---|
| R1 | The kit's LVS deck counts spiral turns from TopMetal2 pieces, so a spiral drawn as one path mismatches | lone spiral cells at two and three turns through `signoff run --only lvs`, with nr_r and d in the report equal to the drawn values | open, no spiral is drawn yet |
| R2 | The two-tone FFT was not coherent, so leakage set the IM3 floor | tones at 3.99 and 4.01 GHz on a 10 MHz grid, a cubic behavioural amplifier read within 0.5 dB and an off-bin tone refused | open, no IIP3 bench yet |
| R3 | NF was referred to the corner temperature instead of 290 K | a matched resistive attenuator at 85 C and -40 C against F = 1 + (L - 1) T / 290 within 0.05 dB | open, no noise bench yet |
| R4 | The spiral's shunt capacitance was counted twice after extraction | Im(Y11)/omega of the extracted spiral at 100 MHz within 5% of the model's total shunt capacitance | open, no spiral model yet |
| R5 | The leads' inductance was not extracted | the lead inductance of one straight bar against a hand calculation, and the datasheet's lead table from `make leads` | open, no lead extraction yet |
| R6 | A cut spiral could come back whole in the extracted netlist | the `ls_opened` fault failing lvs, and a unit test in which the extractor writes an open for a cut spiral | open, no own extraction yet |
| R7 | A shorted Rfb may stop signoff before S11 is simulated | the trial's report.json and a fault entry that simulates S11 on the shorted own netlist | open, no Rfb drawn yet |
| R8 | The stability row runs above the spirals' self-resonance | the five-segment ladder study against the single pi above 10 GHz | open, no spiral model yet |
| R9 | The slow-cold crossing was left out of the sizing | `reports/lna_crossings.md` from the crossings run on the extracted netlist | open, no sizing yet |
| R10 | The stack's DC margin ignored the signal swing and the spirals' drop | the sizing report's margin table at slow and slow-cold, and the IIP3 row at slow | open, no sizing yet |
| R11 | The sizing loop could not afford IIP3 and mismatch | the sizing run's evaluation count and time on 2 cores in `reports/lna_sizing.md` | open, no sizing yet |
| R12 | The IIP3 transient on the extracted netlist could not fit CI | the measured time and memory of the `iip3` bench on the extracted netlist at one corner on 2 cores | open, no IIP3 bench yet |
| R13 | One run overwrote the other's `spec/values.csv` | the datasheet generator's test, which fails when both tables are equal | open, no datasheet generator yet |
