# griva_ctrl on sky130hd, for the stock flow in $(FLOW_HOME) (see flow/run)

PROJECT_ROOT := $(abspath $(dir $(abspath $(DESIGN_CONFIG)))/..)

ifeq ($(strip $(PDK_ROOT)),)
  $(error PDK_ROOT is not set)
endif
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = griva_ctrl
export PLATFORM = sky130hd

# synthesis
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/griva_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# The flow takes ABC's target from the SDC's -period and reads it as ps. Our SDC is in ns,
# so the target is given here.
export ABC_CLOCK_PERIOD_IN_PS = 20000
export ABC_AREA = 1

# floorplan
export DIE_AREA = 0 0 100 100
export CORE_AREA = 10 10 90 90
export PLACE_DENSITY = 0.45

# repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Timing repair is moved from CTS into flow/post_cts.tcl, after the port budgets have been
# set against the built tree. The flow has unset SDC_FILE by then, so the SDC goes under our own name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
export GRIVA_SDC_FILE = $(SDC_FILE)
