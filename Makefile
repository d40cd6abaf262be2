# ullsi: schematics to netlists, the main run, tests and sign-off

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := integrator1 integrator2 qfront comparator dac bias clockgen
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEM_HOME := build/xschem/home

.PHONY: all setup netlists layout test pytest signoff crossed clean

all: setup netlists layout
	signoff sim signoff/ullsi.toml modulator_dc --corner typ

setup: build/.setup

build/.setup: pyproject.toml
	$(PYTHON) -m pip install --quiet --no-cache-dir -e '.[test]'
	mkdir -p build && touch $@

netlists: $(NETLISTS)

# xschem needs a .xschem folder under HOME, also under an empty one
build/xschem/%.spice: xschem/%.sch
	mkdir -p $(XSCHEM_HOME)/.xschem build/xschem
	HOME=$(abspath $(XSCHEM_HOME)) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory' -o build/xschem $< > build/xschem/$*.log 2>&1
	test -s $@

# KLayout finds IHP's PCells through KLAYOUT_PATH
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LAYOUTS := build/layout/integrator1.gds

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.py build/xschem/%.spice
	mkdir -p build/layout
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r $<
	test -s $@

test: pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: setup netlists layout
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# crossed corners beside the sign-off's four, one short bench a block; outside CI
CROSSED_BENCHES := int1_leak quantizer_dc comparator_timing dac_settling clock_phases
CROSSED_JOBS ?= 4

crossed: setup netlists layout
	signoff sim benches/crossed/crossed.toml $(CROSSED_BENCHES) --out build/crossed -j $(CROSSED_JOBS) \
	    --corner ss_high_supply_cold,ff_low_supply_hot,tt_passives_wcs,tt_passives_bcs

clean:
	rm -rf build
