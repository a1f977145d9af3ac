# Vilmar build

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
VILMAR := $(PY) -m vilmar
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(CURDIR)/build/home

LNA_CELLS := lna_m1
NETLISTS := $(LNA_CELLS:%=build/lna/%.spice)
LAYOUTS := $(LNA_CELLS:%=build/gds/%.gds)

.PHONY: all env netlists layouts rules signoff test estimate clean

# drop a half-written netlist or layout so the next run remakes it
.DELETE_ON_ERROR:

all: netlists layouts rules signoff

env: $(PY)

$(PY): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $(PY)

# xschem writes under HOME, so give it a folder of its own
netlists: $(NETLISTS)

build/lna/%.spice: design/lna/%.sch
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	cd $(<D) && HOME=$(XSCHEM_HOME) PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
		--tcl 'set lvs_netlist 1; set undo_type memory' -o $(CURDIR)/$(@D) $(<F)
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

layouts: $(LAYOUTS)

build/gds/%.gds: build/lna/%.spice $(wildcard vilmar/*.py vilmar/layout/*.py) | $(PY)
	$(VILMAR) layout $*

rules: build/gds/lna_m1.gds | $(PY)
	@mkdir -p build/rules
	$(PY) rules/guard_ring.py build/gds/lna_m1.gds --cell lna_m1 --json build/rules/lna_m1.json

signoff: netlists layouts
	signoff run signoff/lna.toml

# first estimate of M1, one ngspice thread
estimate:
	@mkdir -p build/estimate
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/estimate/
	cd build/estimate && PDK=ihp-sg13g2 ngspice -b $(CURDIR)/design/lna/m1_estimate.sp | grep -E '^(vgs|[0-9])'

# the guard-ring tests also read the built lna_m1
test: layouts | $(PY)
	$(PY) -m pytest

clean:
	rm -rf build
