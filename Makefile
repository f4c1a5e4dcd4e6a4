# Plavon build, main job and tests

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
VENV := .venv
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
SIGNOFF := signoff
OSC_RUN := build/signoff/plavon.sim.osc/spec/osc/tt
SCHEMATIC := build/schematic
LEAVES := plavon_bias plavon_cmp plavon_timing plavon_lcbc plavon_ctrl
LEAF_NETLISTS := $(LEAVES:%=build/leaf/%.spice)
CELLS := $(SCHEMATIC)/plavon_bias.spice $(SCHEMATIC)/plavon_core.spice $(SCHEMATIC)/plavon_ctrl.spice
SIGNOFF_CONFIGS := plavon plavon_core crossing_rows

.PHONY: build sim test clean venv $(SIGNOFF_CONFIGS:%=signoff-%)

# review targets, one file a group
include $(wildcard mk/*.mk)

build: $(CELLS)

venv: $(VENV)/done

$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# main job: the whole circuit at typical
sim: build layout venv
	$(SIGNOFF) sim signoff/plavon.toml osc --corner tt --samples 0
	@mkdir -p build/sim
	$(PYTHON) -m plavon.plot $(OSC_RUN)/osc.txt build/sim/osc_tt.png

# every row of the whole circuit, the drawn core on its own and the crossing that failed on the
# first circuit, side by side: the last two are a few runs each and fill cores that the whole
# circuit's runs leave idle; --output-sync prints each configuration's report whole as it ends
test: build layout venv
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory -j3 --output-sync=target $(SIGNOFF_CONFIGS:%=signoff-%)
	@echo "signoff/pending:"
	@cat signoff/pending

# the whole circuit takes every core, and the two small configurations one each beside it
CORES := $(shell nproc)
signoff-plavon: SIGNOFF_JOBS = $(CORES)
signoff-plavon_core signoff-crossing_rows: SIGNOFF_JOBS = 1

$(SIGNOFF_CONFIGS:%=signoff-%): signoff-%:
	$(SIGNOFF) run -j $(SIGNOFF_JOBS) signoff/$*.toml

# plavon_ctrl takes its gates and plavon_bias its monitor from the symbols in cells/, so every leaf depends on all of them
DRAWN := $(wildcard cells/*.sch cells/*.sym)

build/leaf/%.spice: cells/%.sch $(DRAWN)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells' -o $(@D) $< > $@.log 2>&1
	@grep -q '^.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*, see $@.log"; exit 1; }
	@! grep -n 'IS MISSING' $@ || { echo "a symbol of $* was not found"; exit 1; }

$(SCHEMATIC)/plavon_bias.spice $(SCHEMATIC)/plavon_ctrl.spice: $(SCHEMATIC)/%.spice: build/leaf/%.spice
	@mkdir -p $(@D)
	cp $< $@

$(SCHEMATIC)/plavon_core.spice: spice/plavon_core.spice build/leaf/plavon_cmp.spice build/leaf/plavon_timing.spice build/leaf/plavon_lcbc.spice
	@mkdir -p $(@D)
	cat $^ > $@

clean:
	rm -rf build
