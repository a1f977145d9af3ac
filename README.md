# Vilmar

Vilmar sizes RF receiver blocks on the IHP SG13G2 process at 1.2 V and takes them to a signed-off layout. It builds gm/ID tables of `sg13_lv_nmos` and `sg13_lv_pmos` from its own ngspice sweeps, sizes a block from the block's design equations and those tables, writes the sizes into the block's xschem schematic, and draws the layout with klayout.db from its own device primitives. The first block is a 2 to 6 GHz resistive-feedback current-reuse LNA, followed by its bandgap bias and the LNA's hand-over views.

## What you need

| Tool | Used for |
|---|---|
| ngspice | simulation, with the kit's OSDI models |
| xschem | schematics and testbenches, netlisted with `xschem -n -s -q -x` |
| Magic | R/C extraction with the kit's tech file |
| netgen | layout-versus-schematic matching |
| KLayout | DRC with the kit's deck, and the `klayout` Python module for layouts and own rules |
| OpenVAF | compiling Verilog-A models to OSDI |
| the SG13G2 kit | installed as `ihp-sg13g2` under `$PDK_ROOT` |
| `signoff` | the project's sign-off command |
| Python 3.11 | the `vilmar` package and its tests, in `.venv` |

`signoff run` prints one verdict as its last line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every item still failing is listed on `signoff/pending`, the project's list of figures not met and of parts not built yet.

## Use

```
make         # build every netlist and layout from source, run the own rules and `signoff run` on every block
make test    # build the layouts, gm/ID tables and bench decks that the tests read, and run the tests
make tables  # the gm/ID tables alone, in build/gmid
make benches # the testbench decks alone, in build/benches/lna
make pictures # doc/lna_layout.png, drawn from the built LNA
```

Both commands create the Python environment in `.venv` when it is missing. Nothing else needs setting up. Every output goes to `build/`.

The `vilmar` command runs one step at a time, for example `.venv/bin/vilmar layout lna_m1`, and `vilmar --help` lists the steps. Magic cannot extract a spiral inductor, so a cell that holds spirals signs off on the netlist of `vilmar extract CELL` (`make pex`), which puts the spirals back as instances of the model in `models/inductor2.lib`. The gm/ID tables and their lookup are described in `doc/gmid.md`, and the LNA's testbenches and their measurements in `doc/benches.md`. `vilmar size lna` sizes the LNA from `design/lna/targets.toml` and the tables, writes the first cut into `design/lna/lna_first_cut.sch` and the refined sizes into `design/lna/lna.sch`, and `vilmar size-report` writes `reports/lna_sizing.md` and `reports/lna_crossings.md`. `vilmar layout lna` draws the whole LNA into `build/gds/lna.gds`, `vilmar render lna` draws its picture, and `vilmar floorplan-report` writes `reports/lna_floorplan.md` from the built layout and signoff's area figure. `vilmar attribute lna` runs the schematic, the extracted netlist without its wiring capacitance, the full extraction and the extraction less each net's wiring capacitance at the worst case of the S21 and NF rows, and writes which group and net cost them into `reports/lna_attribution.md`. With `--resistance` it also measures the wiring resistance on `build/pex/lna_rc.spice` (`vilmar extract lna --resistance`) against its twin with every wiring resistor shorted and against `build/pex/lna_unmerged.spice` (`vilmar extract lna --unmerged`), which takes some fifteen minutes on three cores. `make budget` (`vilmar budget lna`) splits the schematic's row margins at the three corners and the four crossings into the parasitic budget that the layout may add, confirms it with one run that holds every entry at its budget, and writes `reports/lna_budget.md` and `reports/lna_budget.csv`. The blocks and their cells are described in `design/lna/README.md`, and the design-review findings and their state in `doc/design_review.rst`.

The LNA signs off on its own extraction, `build/pex/lna.spice` from `vilmar extract lna`. It holds Magic's wiring capacitance with the kit's tech file, each MOS's fingers merged into one instance, and the five spirals put back with the geometry measured from the drawn metal and their shunt branches written out. Magic's wiring resistance is not in it: `vilmar extract lna --resistance` writes it beside, into `build/pex/lna_rc.spice`, with some 42,000 resistors and every finger its own instance, for the attribution alone. The netlist is written under `build/pex/` rather than `build/extracted/`, because `signoff extract` writes its own Magic netlist of a cell to `build/extracted/CELL.spice`. These targets run on it:

| Target | What it does |
|---|---|
| `make spiral-check` | each spiral's shunt admittance against the model, on the lone spiral cells and on the five spirals of the LNA |
| `make s11-check` | S11 at tt with 100 uA, the worse of the single-pi and ladder spirals, against -10 dB, which the shorted-Rfb fault must fail |
| `make signoff-report` | after `make signoff`, copies both of signoff's values files into `reports/` and writes `reports/lna_signoff.md`, every row before and after extraction |
| `make leads` | writes `build/extracted/lna_leads.spice` with every drawn lead in series and M1 split along its source bus, and `build/extracted/lna_returns.spice` with VSS split along the wide ground and the RF ports' ground pins as ports, runs the sp, noise and iip3 benches on both at tt, slow and fast with 90 and 110 uA, and writes `reports/lna_leads.md` |
| `make crossings` | runs the sizing's crossing rows on the extracted, leads and returns netlists: sp and noise at ss_cold, ff_hot, ss_bcs and ff_wcs with 90 and 110 uA, dc at each crossing with 110 uA, and iip3 at ss_cold with 90 and 110 uA, each run in its own folder under `build/crossings`, and writes `reports/lna_crossings_layout.md` (not part of `make`) |
| `make decap-trial` | tries a VDD to VSS capacitor with and without a damping resistor on both netlists and writes `reports/lna_decap.md` (not part of `make`) |
