# cal_ctrl on sky130hd, for OpenROAD-flow-scripts

FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = cal_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/cal_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/cal_ctrl.sdc

# synthesis
# The period would otherwise be read from the SDC as 250 ps.
export ABC_AREA = 1
export ABC_CLOCK_PERIOD_IN_PS = 250000

# corners
# At 1.60 V the cold file is slower than the 100 C one, and the kit has no file above 100 C,
# so the cold one bounds setup. Of the two 1.95 V files the cold one leaves less hold slack.
# Synthesis keeps the platform's typical Liberty.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export DIE_AREA = 0 0 80 80
export CORE_AREA = 5.52 5.44 74.52 74.8
export PLACE_DENSITY = 0.55

# timing repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export CAL_CTRL_SDC = $(SDC_FILE)
export CAL_CTRL_PADDING = $(FLOW_DIR)/padding.tcl
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# tie cell padding before every legalisation
export PRE_DETAIL_PLACE_TCL = $(CAL_CTRL_PADDING)
export PRE_CTS_TCL = $(CAL_CTRL_PADDING)
export PRE_GLOBAL_ROUTE_TCL = $(CAL_CTRL_PADDING)
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(CAL_CTRL_PADDING)
