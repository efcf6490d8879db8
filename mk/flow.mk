FLOW_RESULTS := build/flow/results/ihp-sg13g2/cal_fsm/base
FLOW_SOURCES := flow/run.sh flow/config.mk flow/cal_fsm.sdc flow/make_tracks.tcl flow/fastroute.tcl \
	flow/post_cts.tcl flow/final_report.tcl rtl/cal_fsm.sv

# Pin order of the routed core's subcircuit, as the wrapper instantiates it
ROUTED_PORTS := cal_en clk_n comp comp_en fast_settle half pd ready rst_n strobe VDD VSS trim.0 trim.1 trim.2 trim.3 trim.4

.PHONY: flow

flow: build/flow/cal_fsm_routed.spice

# PLACE AND ROUTE
$(FLOW_RESULTS)/6_final_cells.v: $(FLOW_SOURCES)
	flow/run.sh build/flow

# TRANSISTOR-LEVEL NETLIST
# Yosys can't parse the kit's specify blocks and primitives, so a run-time copy keeps only the ports, and the
# supply pins are appended to match the SPICE subcircuits.
build/flow/sg13g2_stdcell_ports.v: $(STDCELL_VERILOG)
	@mkdir -p $(@D)
	grep -E '^[[:space:]]*(module|input|output|inout|endmodule)\b' $< | sed -E \
	  -e 's/^module ([A-Za-z0-9_]+) *\( *\);/module \1 (VDD, VSS);\n\tinout VDD, VSS;/;t' \
	  -e 's/^module ([A-Za-z0-9_]+) *\((.*[^ ]) *\);/module \1 (\2, VDD, VSS);\n\tinout VDD, VSS;/' > $@

build/flow/cal_fsm_routed.spice: flow/routed_spice.ys build/flow/sg13g2_stdcell_ports.v $(FLOW_RESULTS)/6_final_cells.v
	yosys -q -l build/flow/routed_spice.log -s flow/routed_spice.ys
	@grep -qx '.SUBCKT cal_fsm $(ROUTED_PORTS)' $@ || \
	  { echo "flow: cal_fsm's pins are not those that spice/cal_logic_routed.sp expects"; rm -f $@; exit 1; }
	@! grep -qE ' sg13g2_(dl[hl]|s?lgcp)' $@ || \
	  { echo "flow: the routed core holds a latch or a clock gate"; rm -f $@; exit 1; }

# I/Q LOGIC
FLOW_IQ_RESULTS := build/flow_iq/results/ihp-sg13g2/cal_fsm_iq/base
FLOW_IQ_SOURCES := $(FLOW_SOURCES) flow/config_iq.mk flow/cal_fsm_iq.sdc rtl/cal_fsm_iq.sv
ROUTED_IQ_PORTS := cal_en clk_n comp_en comp_i comp_q fast_settle half pd ready rst_n strobe VDD VSS \
	trim_i.0 trim_i.1 trim_i.2 trim_i.3 trim_i.4 trim_q.0 trim_q.1 trim_q.2 trim_q.3 trim_q.4

.PHONY: flow-iq

flow-iq: build/flow_iq/cal_fsm_iq_routed.spice

$(FLOW_IQ_RESULTS)/6_final_cells.v: $(FLOW_IQ_SOURCES)
	flow/run.sh build/flow_iq flow/config_iq.mk

build/flow_iq/cal_fsm_iq_routed.spice: flow/routed_spice_iq.ys build/flow/sg13g2_stdcell_ports.v \
		$(FLOW_IQ_RESULTS)/6_final_cells.v
	yosys -q -l build/flow_iq/routed_spice.log -s flow/routed_spice_iq.ys
	@grep -qx '.SUBCKT cal_fsm_iq $(strip $(ROUTED_IQ_PORTS))' $@ || \
	  { echo "flow-iq: cal_fsm_iq's pins are not those that spice/cal_logic_iq_routed.sp expects"; rm -f $@; exit 1; }
	@! grep -qE ' sg13g2_(dl[hl]|s?lgcp)' $@ || \
	  { echo "flow-iq: the routed core holds a latch or a clock gate"; rm -f $@; exit 1; }
