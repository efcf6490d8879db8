IVERILOG := iverilog -g2012 -Wall -Wno-timescale

.PHONY: logic logic-test

logic: build/logic/cal_cosim.vvp

# COSIMULATION
build/logic/cal_cosim.vvp: rtl/cal_cosim.sv rtl/cal_fsm.sv
	@mkdir -p $(@D)
	$(IVERILOG) -s cal_cosim -o $@ $^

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
