SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON ?= python3

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build netlists typical pytest signoff test clean

all: build typical

build: netlists logic flow build/layout/mixer_core.gds

# SCHEMATICS
netlists: $(NETLISTS)

# xschem takes each cell's port order from its symbol, so the symbols are checked against the schematics first.
build/symbol_pins.ok: $(wildcard cells/*.sch cells/*.sym) scripts/symbol_pins.py
	@mkdir -p $(@D)
	$(PYTHON) scripts/symbol_pins.py cells
	touch $@

# xschem comments out the top cell's .subckt lines; they are restored so that decks can include the file.
build/netlist/%.spice: cells/%.sch cells/%.sym build/symbol_pins.ok
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o $(abspath $(@D)) --netlist_filename $*.raw.spice $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	  $(@D)/$*.raw.spice > $@
	rm -f $(@D)/$*.raw.spice

include mk/logic.mk
include mk/flow.mk
include mk/layout.mk
include mk/records.mk
include mk/plots.mk

# WHOLE MACRO AT TYPICAL
typical: build
	signoff sim signoff/mixer.toml wake --corner tt

# CHECKS
pytest:
	$(PYTHON) -m pytest -q

# The configurations run side by side, and each log is printed whole once all have ended.
signoff: build
	@mkdir -p build/logs; pids=(); \
	for config in $(CONFIGS); do \
	  signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids+=($$!); \
	done; \
	status=0; for pid in "$${pids[@]}"; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do echo "== signoff run $$config"; cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

# The build's parts, and then the tests and the sign-off, run side by side, each printing its output whole.
test:
	$(MAKE) -j4 --output-sync=target build
	$(MAKE) -j3 --output-sync=target pytest logic-test signoff
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf build
