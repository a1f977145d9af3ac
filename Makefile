# Vilmar build

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
VILMAR := $(PY) -m vilmar
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(CURDIR)/build/home

LNA_CELLS := lna_m1 lna_stage1 lna_spiral2 lna_spiral3
SPIRAL_CELLS := lna_spiral2 lna_spiral3
MOS_CELLS := lna lna_m1 lna_stage1
NETLISTS := $(LNA_CELLS:%=build/lna/%.spice) build/lna/lna.spice
BENCHES := sp noise iip3 dc
BENCH_DECKS := $(BENCHES:%=build/benches/lna/%.spice)
LAYOUTS := $(LNA_CELLS:%=build/gds/%.gds) build/gds/lna.gds
PICTURES := doc/lna_layout.png
EXTRACTED := $(SPIRAL_CELLS:%=build/pex/%.spice) build/pex/lna.spice
TABLE_CORNERS := tt slow fast ss_cold ff_hot
TABLES := $(foreach device,sg13_lv_nmos sg13_lv_pmos,$(TABLE_CORNERS:%=build/gmid/$(device)_%.npz))

.PHONY: all env pictures tables bench-tables bench-sizing benches size-check netlists layouts pex rules spiral-check s11-check leads crossings decap-trial budget signoff signoff-report test estimate clean

# drop a half-written netlist or layout so the next run remakes it
.DELETE_ON_ERROR:

all: tables benches size-check netlists layouts pex rules spiral-check s11-check leads signoff

env: $(PY)

$(PY): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $(PY)

# gm/ID tables, one ngspice run for each device, corner and length
tables: $(TABLES)

$(TABLES) &: vilmar/gmid.py vilmar/raw.py vilmar/spice.py vilmar/kit.py | $(PY)
	$(VILMAR) tables

# the tables' cost: a fresh build in a folder of its own
bench-tables: | $(PY)
	rm -rf build/bench/gmid
	$(VILMAR) tables --folder build/bench/gmid

# xschem writes under HOME, so give it a folder of its own
netlists: $(NETLISTS)

build/lna/%.spice: design/lna/%.sch
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	cd $(<D) && HOME=$(XSCHEM_HOME) PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
		--tcl 'set lvs_netlist 1; set undo_type memory' -o $(CURDIR)/$(@D) $(<F)
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# the input stage holds M1's cell
build/lna/lna_stage1.spice: design/lna/lna_m1.sch design/lna/lna_m1.sym

# the committed sizes must be what the sizing writes from the targets and tables
size-check: $(TABLES) $(BENCH_DECKS) | $(PY)
	@mkdir -p build/lna
	$(VILMAR) size lna --output build/lna/lna_sized.sch
	@for made in "" _first_cut; do \
		cmp -s build/lna/lna_sized$$made.sch design/lna/lna$$made.sch || \
		{ echo "design/lna/lna$$made.sch differs from what vilmar size lna writes:"; \
		  diff design/lna/lna$$made.sch build/lna/lna_sized$$made.sch; exit 1; }; done
	@echo "size-check: design/lna/lna.sch and lna_first_cut.sch hold the sizes of vilmar size lna"

# the refinement and a blind optimizer on the same evaluations, side by side
bench-sizing: $(TABLES) $(BENCH_DECKS) | $(PY)
	$(VILMAR) bench-sizing

# testbenches are netlisted flat from the project's root, where they find the block's symbol
benches: $(BENCH_DECKS)

build/benches/lna/%.spice: benches/lna/%.sch design/lna/lna.sym design/lna/lna.sch
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) -o $(CURDIR)/$(@D) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

layouts: $(LAYOUTS)

build/gds/%.gds: build/lna/%.spice $(wildcard vilmar/*.py vilmar/layout/*.py) | $(PY)
	$(VILMAR) layout $*

# the guard ring around M1, as drawn in the LNA and alone, a gate contact on every finger of every cell that holds a MOS,
# LU.b on every cell that holds a MOS, and the spacing beside wide lines on every drawn cell
rules: $(LAYOUTS) | $(PY)
	@mkdir -p build/rules
	$(PY) rules/guard_ring.py build/gds/lna.gds --cell lna_m1 --json build/rules/lna_ring.json
	$(PY) rules/guard_ring.py build/gds/lna_m1.gds --cell lna_m1 --json build/rules/lna_m1.json
	$(PY) rules/guard_ring.py build/gds/lna_stage1.gds --cell lna_stage1 --nets X,S --json build/rules/lna_stage1.json
	$(foreach cell,$(MOS_CELLS),$(PY) rules/gate_contacts.py build/gds/$(cell).gds --cell $(cell) \
		--json build/rules/$(cell)_gate_contacts.json &&) true
	$(foreach cell,$(MOS_CELLS),$(PY) rules/lu_b.py build/gds/$(cell).gds --cell $(cell) \
		--json build/rules/$(cell)_lu_b.json &&) true
	$(foreach cell,$(LNA_CELLS) lna,$(PY) rules/wide_spacing.py build/gds/$(cell).gds --cell $(cell) \
		--json build/rules/$(cell)_wide_spacing.json &&) true

# the committed picture of the LNA, redrawn from its built layout
pictures: $(PICTURES)

doc/%_layout.png: build/gds/%.gds vilmar/layout/render.py | $(PY)
	$(VILMAR) render $*

# own extraction of the cells that hold spirals, which Magic cannot extract
pex: $(EXTRACTED)

build/pex/%.spice: build/gds/%.gds build/lna/%.spice vilmar/extract.py vilmar/spiral.py | $(PY)
	$(VILMAR) extract $*

# the LNA with Magic's wiring R, and with its fingers unmerged, for the attribution alone
build/pex/lna_rc.spice: build/gds/lna.gds build/lna/lna.spice vilmar/extract.py vilmar/spiral.py | $(PY)
	$(VILMAR) extract lna --resistance

build/pex/lna_unmerged.spice: build/gds/lna.gds build/lna/lna.spice vilmar/extract.py vilmar/spiral.py | $(PY)
	$(VILMAR) extract lna --unmerged

# each lone spiral's shunt against its model with the ends tied, then each spiral of the LNA carved out alone
spiral-check: $(EXTRACTED) | $(PY)
	$(foreach cell,$(SPIRAL_CELLS) lna,$(VILMAR) check-shunt $(cell) &&) true

# S11 at tt on the own extraction, which signoff refuses to simulate when it differs from the schematic
s11-check: build/pex/lna.spice $(BENCH_DECKS) | $(PY)
	$(VILMAR) check-s11 build/pex/lna.spice

# the layout's parasitic budget, split from the schematic's margins at every corner and crossing
budget: build/lna/lna.spice $(BENCH_DECKS) | $(PY)
	$(VILMAR) budget lna --command "make budget"

# the own extraction with the drawn leads in series, a second one with VSS split at the drawn returns,
# and the sp, noise and iip3 benches on them and on the extraction
leads: build/extracted/lna_leads.spice

build/extracted/lna_leads.spice: build/pex/lna.spice build/gds/lna.gds build/lna/lna.spice $(BENCH_DECKS) \
		reports/lna_values_extracted.csv signoff/lna.limits.toml vilmar/lna/leads.py vilmar/lna/leads_report.py \
		vilmar/leads/inductance.py vilmar/s11check.py | $(PY)
	$(VILMAR) leads lna --jobs 2

# the crossing rows at the four crossings on the extraction and the leads and returns netlists
crossings: build/extracted/lna_leads.spice | $(PY)
	$(VILMAR) crossings lna --jobs 4

# a VDD to VSS capacitor, with and without a damping resistor, on the leads and returns netlists
decap-trial: build/extracted/lna_leads.spice | $(PY)
	$(VILMAR) decap-trial lna --jobs 3

# copy signoff's values of the schematic and of the last signoff run into reports, side by side
signoff-report: netlists $(BENCH_DECKS) | $(PY)
	@test -f build/signoff/lna/spec/values.csv || { echo "no build/signoff/lna/spec/values.csv; run make signoff first"; exit 1; }
	for bench in $(BENCHES); do signoff sim signoff/lna.toml $$bench --schematic > build/signoff/sim_$$bench.log || exit 1; done
	awk 'FNR > 1 || NR == 1' $(BENCHES:%=build/signoff/lna.sim.%/spec/values.csv) > reports/lna_values_schematic.csv
	cp build/signoff/lna/spec/values.csv reports/lna_values_extracted.csv
	$(VILMAR) signoff-report --made-by "commit $$(git rev-parse --short HEAD), the spec group of signoff run signoff/lna.toml, then make signoff-report"

signoff: netlists layouts pex
	signoff run signoff/lna.toml

# first estimates of the LNA's input stage, one ngspice thread and one folder a deck
ESTIMATES := m1_estimate stage1_bias shunt_branch

estimate: $(ESTIMATES:%=estimate-%)

estimate-%: design/lna/%.sp
	@mkdir -p build/estimate/$*
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/estimate/$*/
	cd build/estimate/$* && PDK=ihp-sg13g2 ngspice -b $(CURDIR)/$< > run.log 2>&1 || { cat run.log; exit 1; }
	@grep -E '^([a-z_]+ [a-z_]|[0-9])' build/estimate/$*/run.log

# the guard-ring tests read the built lna_m1, the table tests the built tables, and the bench tests the decks
test: layouts tables benches build/lna/lna.spice build/pex/lna.spice | $(PY)
	$(PY) -m pytest

clean:
	rm -rf build
