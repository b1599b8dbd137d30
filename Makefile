# dash-thermo build and checks

SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON ?= python3
CONFIG := signoff/dash_thermo.toml
SLICE_CONFIG := signoff/dash_thermo_slice.toml

# CORNERS
CORNER ?= tt_1v20_27
CORNER_tt := tt_1v20_27
CORNER_ss := ss_1v08_m40
CORNER_ff := ff_1v32_85
corner = $(or $(CORNER_$(CORNER)),$(CORNER))

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
LVS_NETLISTS := $(LEAVES:%=build/netlist/lvs/%.spice)

.PHONY: all netlists sim testmode test pytest signoff pending python-deps comparator-structure

all: netlists cosim

-include mk/*.mk

# XSCHEM NETLISTS
# Runs started together can exit with no netlist unless xschem finds its
# own folder and keeps undo in memory.
netlists: $(NETLISTS) $(LVS_NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) -N $(@F) $(notdir $<)
	@grep -q '^\.subckt $*\b' $@ || { echo "no subckt $* in $@"; rm -f $@; exit 1; }

build/netlist/lvs/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1; set lvs_ignore 1' \
	  -o $(abspath $(@D)) -N $(@F) $(notdir $<)
	@grep -q '^\.subckt $*\b' $@ || { echo "no subckt $* in $@"; rm -f $@; exit 1; }

spice/adc_core.spice: spice/make_adc_core.py
	$(PYTHON) $< > $@

# DESIGN RUNS
sim: netlists python-deps
	signoff sim $(CONFIG) adc_ramp --corner $(corner)
	@for run in build/signoff/dash_thermo.sim.adc_ramp/spec/adc_ramp/$(corner)*; do \
	  echo "$$(basename $$run) $$(grep '^codes:' $$run/post.log)"; done

testmode: netlists cosim python-deps
	signoff sim $(CONFIG) testmode --corner $(corner)

# CHECKS
python-deps:
	@$(PYTHON) -c 'import numpy, scipy, pytest' 2>/dev/null || $(PYTHON) -m pip install --quiet numpy scipy pytest

pytest: python-deps
	$(PYTHON) -m pytest -q tests

# One ngspice run a core. The slice's configuration runs first and the
# converter's after it, both on every core, because two side by side would
# start more runs than there are cores and stretch each run towards its
# time-out on a two-core machine. signoff splits its cores evenly among the
# planted faults, which it runs last.
SIGNOFF_JOBS ?= $(shell nproc)
SLICE_LOG := build/signoff_slice.log

signoff: netlists cosim
	@mkdir -p build
	status=0; signoff run $(SLICE_CONFIG) -j $(SIGNOFF_JOBS) > $(SLICE_LOG) 2>&1 || status=$$?; \
	  signoff run $(CONFIG) -j $(SIGNOFF_JOBS) || status=$$?; \
	  cat $(SLICE_LOG); exit $$status

# The comparator keeps a clocked tail under each stage, as a double-tail
# comparator must (slice notes, Operation).
comparator-structure: build/netlist/comparator.spice
	$(PYTHON) -m dash_thermo.comparator_structure $<

pending:
	@echo "Open items (signoff/pending):"
	@sed 's/^/  /' signoff/pending

test: pytest comparator-structure signoff pending
