# LNA testbenches

The LNA is judged by four xschem testbenches in `benches/lna/`. `make benches` netlists each into a plain ngspice deck in `build/benches/lna/`, and signoff runs the decks on the schematic (`signoff sim signoff/lna.toml BENCH --schematic`) and on the extracted netlist (`signoff run signoff/lna.toml`). Each bench instantiates the block by its name `lna` through `design/lna/lna.sym`, feeds VDD from `{vdd}` and IBIAS from an ideal current source of `{ibias}` drawn from VDD, and leaves the models, the corner and the block's netlist to signoff. The ideal sources belong to the benches and never to the block.

| Bench | Analysis | Prints | Writes in its run folder |
|---|---|---|---|
| `sp` | `.sp` from 0.1 to 20 GHz in 50 MHz steps between 50 ohm ports | `s11_max_db`, `s21_min_db`, `s22_max_db`, `s12_max_db` over 2 to 6 GHz, `mu_min` over the whole sweep | `op.raw`, `sparams.s2p` |
| `noise` | `.noise` from 2 to 6 GHz in 100 MHz steps | `nf_max_db`, `nf_ripple_db` | `op.raw`, `noise.raw` |
| `iip3` | two-tone transient at 3.99 and 4.01 GHz, -30 dBm a tone | `iip3_dbm` | `op.raw`, `iip3.raw`, `tones.txt` |
| `dc` | operating point | `idd_ma` | `op.raw` |

The figures are computed by the post scripts in `benches/post/`, one for each bench, which read what the deck wrote and call the measurement code in `vilmar/measure/`. A post script that cannot read its input, that finds a false operating point, or that finds a tone off its FFT bin, exits with an error, which voids the run. A band figure counts every frequency point from 2 to 6 GHz, both edges included.

## Operating point

ngspice can converge to a false operating point and report no error. In review R23 it put the IBIAS node near -3 MV at slow with 100 uA, and the sp bench then read S21 as -145 dB. Every bench therefore sets the LNA's bias nodes with `.nodeset` in its code block, so that the Newton iteration starts near the true point.

| Node | Set to | True point at tt, slow and fast, 90 to 110 uA |
|---|---|---|
| `ibias` | 0.67 V | 0.592 to 0.681 V (the gates of Mref and, through Rb1, M1) |
| `xdut.g` | 0.67 V | the same as `ibias`, because Rb1 carries no DC current |
| `xdut.r` | 0.32 V | 0.277 to 0.401 V (Mref's drain, held by the replica Mrep) |
| `xdut.vdiv` | 1.09 V | 0.879 to 0.971 V (Rdiv2 over Rdiv1 and Rdiv2 of VDD) |
| `xdut.g2` | 1.09 V | the same as `xdut.vdiv`, because Rb2 carries no DC current |

The true points are the DC plan's at commit 643daef (`vilmar.lna.dcplan.solve` on the netlist of `design/lna/lna.sch`), which agrees with ngspice's operating point within 13 mV on these nodes (`tests/test_dcplan.py`). The sizing moves them, and the node set stays where the first sizing with the divider put them (a divider of 0.908 of VDD), because a node set is only the start of the Newton iteration and every bench converged from it at every corner that the sizing and signoff run. The divider tracks VDD to within 1 mV, but its node set is written in plain volts. ngspice 45 stops with a syntax error on a node set given as an expression for a node that the netlist lacks, and the test networks of `tests/cases/` lack the block's inner nodes. A node set in plain volts on a missing node is ignored with a warning. Note that a renamed net, for example in an extracted netlist, therefore loses its node set without an error, and `tests/test_noise_bench.py` checks the names against `build/lna/lna.spice`.

Each bench runs `op` before its analysis and writes every node voltage and branch current to `op.raw` in its run folder. Before any figure is taken, `check_rails` in `vilmar/measure/operating.py` refuses the run when a node lies more than 0.5 V below VSS (0 V) or more than 0.5 V above VDD, which is the voltage of the bench's `vdd` node. The message names the node furthest outside and its voltage. The post frame `vilmar/measure/post.py` runs the check for every post script, and `_measure` in `vilmar/lna/evaluate.py` runs it on the sizing's own runs. Branch currents are not checked, nor are the branch flows that OSDI models list among their nodes (names with `#flow(`), because they hold currents. A missing or garbled `op.raw` fails the run.

## Noise figure

A port source adds no noise in `.noise`, so the noise bench drives RFIN from an ideal source behind an explicit 50 ohm resistor `Rsrc` and loads RFOUT with an explicit 50 ohm resistor `Rload`. The summary argument of `.noise` lists each device's part of the output noise. With Ntot the total output noise power, Nsrc the part of `Rsrc` and Nload the part of `Rload`, the noise factor at the corner temperature T is

F = 1 + (Ntot - Nload - Nsrc) T / (290 Nsrc).

`Rsrc` sits at the corner temperature, so its part is rescaled to the 290 K of the definition. The load stands for the next stage, so its own noise is not counted against the block. The deck writes the circuit temperature beside the spectrum as the node `tsense`, a behavioural source of `temper` at 1 mV a degree, which keeps the node inside the rails. The post script refuses a run whose temperature differs from the corner's.

## Two-tone test

The tones and the third-order products (3.97 and 4.03 GHz) lie on a 10 MHz grid. The transient starts from the operating point, settles for 5 ns, then records a 100 ns window on a fixed 2.5 ps step, and saves only v(rfin) and v(rfout). The post script takes a coherent FFT of the window, refuses a tone or product that does not fall on a bin, and gives IIP3 from the output powers of the fundamentals and the IM3 products and the gain, taking the lower of the two sides.

## Supply current

`Iref` draws IBIAS from the VDD source, so the current of that source is the block's VDD current plus IBIAS, and `idd_ma` is that sum. The dc bench's post script (`benches/post/dc.py`, listed in `signoff/lna.toml`) takes the current from `op.raw` after the rail check, so a run on a false operating point prints no figure.

## Running a bench on a network of your own

`vilmar.bench.run_bench(BENCH, FOLDER, includes=[FILE], params={...}, temp=C)` runs one bench on a subcircuit `lna` of your own (ports RFIN, RFOUT, IBIAS, VDD, VSS) in its own folder, then its post script, and returns every printed figure. ngspice warns of the node sets on the block's inner nodes, which such a network lacks, and ignores them. The tests use it to hold each measurement to a hand calculation or to a second simulation:

| Figure | Compared with | Test |
|---|---|---|
| NF | F = 1 + (L - 1) T / 290 of matched attenuators at 85 C and -40 C, and node analysis of a resistive divider at 27 C | `tests/test_noise_bench.py` |
| supply current | 1.2 V over 1 kohm plus IBIAS | `tests/test_noise_bench.py` |
| S-parameters | scikit-rf's network of an ideal series RLC and an ideal parallel RLC to ground, within 0.01 dB and 0.5 degrees at every point | `tests/test_sp_bench.py` |
| mu | a hand calculation on a textbook FET two-port within 0.001, and an amplifier with capacitive feedback that reads mu below 1 | `tests/test_sp_bench.py` |
| IIP3 | the analytic intercept of a cubic amplifier y = a1 x - a3 x^3 within 0.5 dB, and the same at settling times of 5 and 20 ns within 0.2 dB | `tests/test_iip3_bench.py` |
| operating point | a diode bias with a weak negative pull (`tests/cases/op_false_bias.sp`), on which ngspice puts IBIAS at -3.03 MV without the node set. The sp and dc post scripts refuse that run. With the node set, IBIAS lies within 1 mV of Vt ln(IBIAS / Is + 1), `idd_ma` reads 1.3 mA and every S-parameter figure agrees with the network's Y-matrix within 0.01 dB | `tests/test_sp_bench.py`, `tests/test_noise_bench.py` |

## Own S11 check

signoff refuses an extracted netlist that fails LVS before it simulates, so a layout fault that LVS catches never reaches the sp bench. `vilmar check-s11 NETLIST` simulates the input match of such a netlist on its own. It reads the subcircuit `lna` of the netlist, which must have the ports RFIN, RFOUT, IBIAS, VDD and VSS in that order, and runs it in the sp bench at tt (1.2 V, 27 C, IBIAS 100 uA) with the models and `models/inductor2.lib` as `vilmar/lna/evaluate.py` assembles them. The run has one ngspice thread and the folder `build/s11` (`--folder` to change it), which is emptied first.

The netlist can be the own extraction (`build/pex/lna.spice`, from `make build/pex/lna.spice`) or the LVS form of `make netlists` (`build/lna/lna.spice`). Kit devices in the LVS form are written as subcircuit calls before the run, and resistors, capacitors and inductors given by a plain value are kept. Any other element, for example an ideal source, is refused.

The worst S11 is taken over 2 to 6 GHz by the same code as `s11_max_db`, after the rail check of the operating point.

| Exit | Last line | Meaning |
|---|---|---|
| 0 | `s11 check: pass` | the worst S11 is at most -10 dB |
| 1 | `s11 check: fail` | the worst S11 is above -10 dB |
| 2 | `s11 check: error, no verdict` | the netlist is missing, unreadable or lacks the block, ngspice failed, the operating point lies outside the rails, or the result holds no point of the band |

Note that `make pex` extracts only the lone spirals, so you must name `build/pex/lna.spice` as a make target. A renamed inner net in an extracted netlist loses its node set (see the operating point section), and only the rail check then guards against a false operating point. `tests/test_s11check.py` holds the check to resistive loads within 0.2 dB of the limit on both sides of 50 ohm, to a series RL whose worst point is 6 GHz, and to the schematic with and without a 1 milliohm Rfb.
