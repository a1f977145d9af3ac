# LNA testbenches

The LNA is judged by four xschem testbenches in `benches/lna/`. `make benches` netlists each into a plain ngspice deck in `build/benches/lna/`, and signoff runs the decks on the schematic (`signoff sim signoff/lna.toml BENCH --schematic`) and on the extracted netlist (`signoff run signoff/lna.toml`). Each bench instantiates the block by its name `lna` through `design/lna/lna.sym`, feeds VDD from `{vdd}` and IBIAS from an ideal current source of `{ibias}` drawn from VDD, and leaves the models, the corner and the block's netlist to signoff. The ideal sources belong to the benches and never to the block.

| Bench | Analysis | Prints | Writes in its run folder |
|---|---|---|---|
| `sp` | `.sp` from 0.1 to 20 GHz in 50 MHz steps between 50 ohm ports | `s11_max_db`, `s21_min_db`, `s22_max_db`, `s12_max_db` over 2 to 6 GHz, `mu_min` over the whole sweep | `sparams.s2p` |
| `noise` | `.noise` from 2 to 6 GHz in 100 MHz steps | `nf_max_db`, `nf_ripple_db` | `noise.raw` |
| `iip3` | two-tone transient at 3.99 and 4.01 GHz, -30 dBm a tone | `iip3_dbm` | `iip3.raw`, `tones.txt` |
| `dc` | operating point | `idd_ma` | |

The figures of `sp`, `noise` and `iip3` are computed by the post scripts in `benches/post/`, which read what the deck wrote and call the measurement code in `vilmar/measure/`. A post script that cannot read its input, or that finds a tone off its FFT bin, exits with an error, which voids the run. A band figure counts every frequency point from 2 to 6 GHz, both edges included.

## Noise figure

A port source adds no noise in `.noise`, so the noise bench drives RFIN from an ideal source behind an explicit 50 ohm resistor `Rsrc` and loads RFOUT with an explicit 50 ohm resistor `Rload`. The summary argument of `.noise` lists each device's part of the output noise. With Ntot the total output noise power, Nsrc the part of `Rsrc` and Nload the part of `Rload`, the noise factor at the corner temperature T is

F = 1 + (Ntot - Nload - Nsrc) T / (290 Nsrc).

`Rsrc` sits at the corner temperature, so its part is rescaled to the 290 K of the definition. The load stands for the next stage, so its own noise is not counted against the block. The deck writes the circuit temperature (a behavioural source of `temper`) beside the spectrum, and the post script refuses a run whose temperature differs from the corner's.

## Two-tone test

The tones and the third-order products (3.97 and 4.03 GHz) lie on a 10 MHz grid. The transient starts from the operating point, settles for 5 ns, then records a 100 ns window on a fixed 2.5 ps step, and saves only v(rfin) and v(rfout). The post script takes a coherent FFT of the window, refuses a tone or product that does not fall on a bin, and gives IIP3 from the output powers of the fundamentals and the IM3 products and the gain, taking the lower of the two sides.

## Supply current

`Iref` draws IBIAS from the VDD source, so the current of that source is the block's VDD current plus IBIAS, and `idd_ma` is that sum.

## Running a bench on a network of your own

`vilmar.bench.run_bench(BENCH, FOLDER, includes=[FILE], params={...}, temp=C)` runs one bench on a subcircuit `lna` of your own (ports RFIN, RFOUT, IBIAS, VDD, VSS) in its own folder, then its post script, and returns every printed figure. The tests use it to hold each measurement to a hand calculation or to a second simulation:

| Figure | Compared with | Test |
|---|---|---|
| NF | F = 1 + (L - 1) T / 290 of matched attenuators at 85 C and -40 C, and node analysis of a resistive divider at 27 C | `tests/test_noise_bench.py` |
| supply current | 1.2 V over 1 kohm plus IBIAS | `tests/test_noise_bench.py` |
| S-parameters | scikit-rf's network of an ideal series RLC and an ideal parallel RLC to ground, within 0.01 dB and 0.5 degrees at every point | `tests/test_sp_bench.py` |
| mu | a hand calculation on a textbook FET two-port within 0.001, and an amplifier with capacitive feedback that reads mu below 1 | `tests/test_sp_bench.py` |
| IIP3 | the analytic intercept of a cubic amplifier y = a1 x - a3 x^3 within 0.5 dB, and the same at settling times of 5 and 20 ns within 0.2 dB | `tests/test_iip3_bench.py` |
