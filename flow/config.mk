export DESIGN_NAME = cal_fsm
export PLATFORM = ihp-sg13g2

FLOW_SOURCE := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export VERILOG_FILES = $(FLOW_SOURCE)/../rtl/cal_fsm.sv
export SDC_FILE = $(FLOW_SOURCE)/cal_fsm.sdc

# The POST_CTS_TCL step reads the SDC again after SDC_FILE has been unset.
export CAL_FSM_SDC = $(SDC_FILE)

# LIBERTY
# Slow and fast bracket the supply of 1.425 to 1.575 V; synthesis maps at typical.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p35V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p65V_m40C.lib
export TYP_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_typ_1p50V_25C.lib

# FLOORPLAN
export DIE_AREA = 0 0 100 100
export CORE_AREA = 20 20 80 80
export PLACE_DENSITY = 0.5
export PWR_NETS_VOLTAGES = VDD 1.5

# ROUTING GRID
export MAKE_TRACKS = $(FLOW_SOURCE)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCE)/fastroute.tcl

# CLOCK TREE
# The Liberty's fanout limit of 8 holds for the tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing is repaired after the tree with the SDC read again, so that the clock is propagated.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_SOURCE)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# FILL
# Decap cells leak in power-down.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# FINAL REPORTS
export POST_FINAL_REPORT_TCL = $(FLOW_SOURCE)/final_report.tcl
