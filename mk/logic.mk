STDCELL_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
STDCELL_SPICE := $(STDCELL_DIR)/spice/sg13g2_stdcell.spice
STDCELL_TYPICAL := $(STDCELL_DIR)/lib/sg13g2_stdcell_typ_1p50V_25C.lib
PYTHON ?= python3
IVERILOG := iverilog -g2012 -Wall -Wno-timescale

.PHONY: logic logic-test

logic: build/logic/cal_cosim.vvp build/logic/cal_fsm_gates.spice build/logic/cal_logic_gates.spice

# COSIMULATION
build/logic/cal_cosim.vvp: rtl/cal_cosim.sv rtl/cal_fsm.sv
	@mkdir -p $(@D)
	$(IVERILOG) -s cal_cosim -o $@ $^

# GATE-LEVEL NETLIST
# Yosys scripts can't read the environment, so the Liberty is linked to a fixed name.
build/logic/sg13g2_stdcell_typ.lib: $(STDCELL_TYPICAL)
	@mkdir -p $(@D)
	ln -sf $< $@

build/logic/cal_fsm.json: synth/cal_fsm.ys rtl/cal_fsm.sv build/logic/sg13g2_stdcell_typ.lib
	yosys -q -l build/logic/synth.log -s synth/cal_fsm.ys

# HEADER OF THE GATED CORE
# 0.3 um is near the least leakage for a given on-resistance. At 20 MHz the core drops about 1 mV on average and
# 140 mV at its busiest clock edge, and the header leaks 36 nA when off (ff, 85 C, gate-level decks).
HEADER_SIZE := w=80u l=0.3u ng=16

build/logic/cal_fsm_gates.spice build/logic/cal_logic_gates.spice &: build/logic/cal_fsm.json spice/cal_logic.sp \
		scripts/gates_to_spice.py $(STDCELL_SPICE) mk/logic.mk
	$(PYTHON) scripts/gates_to_spice.py --netlist $< --cells $(STDCELL_SPICE) \
	  --core build/logic/cal_fsm_gates.spice --wrapper spice/cal_logic.sp --output build/logic/cal_logic_gates.spice \
	  --header '$(HEADER_SIZE)'

# TESTBENCH
build/logic/cal_fsm_tb.vvp: tb/cal_fsm_tb.sv rtl/cal_fsm.sv
	@mkdir -p $(@D)
	$(IVERILOG) -s cal_fsm_tb -o $@ $^

# The RTL's own bench must print its count, and benches/logic.sh both of its counts, every one zero.
logic-test: build/logic/cal_fsm_tb.vvp
	vvp -n $< > build/logic/cal_fsm_tb.log; status=$$?; cat build/logic/cal_fsm_tb.log; \
	failures=$$(sed -n 's/^failures = \([0-9][0-9]*\)$$/\1/p' build/logic/cal_fsm_tb.log); \
	if [ $$status -ne 0 ] || [ -z "$$failures" ]; then \
	  echo "logic-test: cal_fsm_tb did not finish with its count"; exit 1; fi; \
	[ "$$failures" -eq 0 ]
	bash benches/logic.sh build/logic/bench > build/logic/bench.log; status=$$?; cat build/logic/bench.log; \
	[ $$status -eq 0 ] && grep -qx 'failures = 0' build/logic/bench.log \
	  && grep -qx 'reset_unknown_outputs = 0' build/logic/bench.log
