IVERILOG := iverilog -g2012 -Wall -Wno-timescale
STDCELL_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v
STDCELL_UDP := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v

.PHONY: logic logic-test

logic: build/logic/cal_cosim.vvp build/logic/cal_cosim_iq.vvp

# COSIMULATION
build/logic/cal_cosim.vvp: rtl/cal_cosim.sv rtl/cal_fsm.sv
	@mkdir -p $(@D)
	$(IVERILOG) -s cal_cosim -o $@ $^

build/logic/cal_cosim_iq.vvp: rtl/cal_cosim_iq.sv rtl/cal_fsm_iq.sv rtl/cal_fsm.sv
	@mkdir -p $(@D)
	$(IVERILOG) -s cal_cosim_iq -o $@ $^

# TESTBENCH
build/logic/cal_fsm_tb.vvp: tb/cal_fsm_tb.sv rtl/cal_fsm.sv
	@mkdir -p $(@D)
	$(IVERILOG) -s cal_fsm_tb -o $@ $^

build/logic/cal_fsm_iq_tb.vvp: tb/cal_fsm_iq_tb.sv rtl/cal_fsm_iq.sv rtl/cal_fsm.sv
	@mkdir -p $(@D)
	$(IVERILOG) -s cal_fsm_iq_tb -o $@ $^

# GATE-LEVEL TESTBENCH
# cal_fsm_tb against the routed netlist of make flow and the kit's cell models. Icarus leaves out the models'
# specify blocks, so the run checks function and not timing; its complaints about them go to a log.
build/logic/cal_fsm_gl_tb.vvp: tb/cal_fsm_tb.sv build/flow/results/ihp-sg13g2/cal_fsm/base/6_final_cells.v
	@mkdir -p $(@D)
	$(IVERILOG) -s cal_fsm_tb -o $@ tb/cal_fsm_tb.sv build/flow/results/ihp-sg13g2/cal_fsm/base/6_final.v \
	  $(STDCELL_VERILOG) $(STDCELL_UDP) 2> build/logic/cal_fsm_gl_tb.iverilog.log || \
	  { cat build/logic/cal_fsm_gl_tb.iverilog.log; rm -f $@; exit 1; }

# cal_fsm_iq_tb against the routed netlist of make flow-iq
build/logic/cal_fsm_iq_gl_tb.vvp: tb/cal_fsm_iq_tb.sv build/flow_iq/results/ihp-sg13g2/cal_fsm_iq/base/6_final_cells.v
	@mkdir -p $(@D)
	$(IVERILOG) -s cal_fsm_iq_tb -o $@ tb/cal_fsm_iq_tb.sv build/flow_iq/results/ihp-sg13g2/cal_fsm_iq/base/6_final.v \
	  $(STDCELL_VERILOG) $(STDCELL_UDP) 2> build/logic/cal_fsm_iq_gl_tb.iverilog.log || \
	  { cat build/logic/cal_fsm_iq_gl_tb.iverilog.log; rm -f $@; exit 1; }

# The RTL's benches and their gate-level runs must each print their count, and benches/logic.sh and
# benches/logic_iq.sh both of their counts, every one zero.
LOGIC_BENCHES := cal_fsm_tb cal_fsm_gl_tb cal_fsm_iq_tb cal_fsm_iq_gl_tb

logic-test: $(LOGIC_BENCHES:%=build/logic/%.vvp)
	for bench in $(LOGIC_BENCHES); do \
	  vvp -n build/logic/$$bench.vvp > build/logic/$$bench.log; status=$$?; cat build/logic/$$bench.log; \
	  failures=$$(sed -n 's/^failures = \([0-9][0-9]*\)$$/\1/p' build/logic/$$bench.log); \
	  if [ $$status -ne 0 ] || [ "$$(printf '%s\n' "$$failures" | grep -c .)" -ne 1 ]; then \
	    echo "logic-test: $$bench did not finish with one count"; exit 1; fi; \
	  [ "$$failures" -eq 0 ] || { echo "logic-test: $$bench counted $$failures failures"; exit 1; }; \
	done
	bash benches/logic.sh build/logic/bench > build/logic/bench.log; status=$$?; cat build/logic/bench.log; \
	[ $$status -eq 0 ] && grep -qx 'failures = 0' build/logic/bench.log \
	  && grep -qx 'reset_unknown_outputs = 0' build/logic/bench.log
	bash benches/logic_iq.sh build/logic/bench_iq > build/logic/bench_iq.log; status=$$?; cat build/logic/bench_iq.log; \
	[ $$status -eq 0 ] && grep -qx 'failures = 0' build/logic/bench_iq.log \
	  && grep -qx 'reset_unknown_outputs = 0' build/logic/bench_iq.log
