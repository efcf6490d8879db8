SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON ?= python3

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := build/typical

.PHONY: all build netlists typical pytest signoff test clean

# Each stage is its own make, so that its message comes before its output.
all:
	@echo "== netlists: xschem writes build/netlist/*.spice from cells/*.sch, its output below"
	@$(MAKE) --no-print-directory netlists
	@echo "== logic: Icarus compiles the state machines for d_cosim into build/logic/cal_cosim.vvp and"
	@echo "   build/logic/cal_cosim_iq.vvp"
	@$(MAKE) --no-print-directory logic
	@echo "== flow: OpenROAD places and routes cal_fsm, log build/flow/flow.log, then Yosys writes"
	@echo "   build/flow/cal_fsm_routed.spice, log build/flow/routed_spice.log (about 1 minute)"
	@$(MAKE) --no-print-directory flow
	@echo "== flow-iq: the same for cal_fsm_iq into build/flow_iq/, netlist build/flow_iq/cal_fsm_iq_routed.spice"
	@echo "   (about 1 minute)"
	@$(MAKE) --no-print-directory flow-iq
	@echo "== layout: Magic draws the mixer core into build/layout/mixer_core.gds, log build/layout/mixer_core.log"
	@$(MAKE) --no-print-directory layout
	@$(MAKE) --no-print-directory typical

build: netlists logic flow flow-iq build/layout/mixer_core.gds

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
# The noise bench runs beside the wake bench because make plots draws from both.
typical: build
	@echo "== typical: signoff sim runs the wake and noise benches at tt into $(TYPICAL), logs"
	@echo "   $(TYPICAL)/spec/wake/tt/run.log and $(TYPICAL)/spec/noise/tt/command.log (about 10 minutes)"
	signoff sim signoff/mixer.toml wake noise --corner tt -j 2 --out $(TYPICAL)
	@cat mk/typical_figures.txt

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
