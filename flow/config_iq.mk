include $(dir $(DESIGN_CONFIG))config.mk

export DESIGN_NAME = cal_fsm_iq

export VERILOG_FILES = $(FLOW_SOURCE)/../rtl/cal_fsm.sv $(FLOW_SOURCE)/../rtl/cal_fsm_iq.sv
export SDC_FILE = $(FLOW_SOURCE)/cal_fsm_iq.sdc
export CAL_FSM_SDC = $(FLOW_SOURCE)/cal_fsm_iq.sdc

# FLOORPLAN
# Synthesis gives about 1980 um2 against 1510 um2 for cal_fsm. In cal_fsm's core that would be 59%, above the
# placement density of 0.5, so the core grows to 70 x 70 um.
export DIE_AREA = 0 0 110 110
export CORE_AREA = 20 20 90 90
