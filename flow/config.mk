# Rodlin trim controller on sky130hd

export DESIGN_NAME = rodlin_ctrl
export DESIGN_NICKNAME = rodlin_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(RODLIN_ROOT)/rtl/rodlin_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(RODLIN_ROOT)/flow/rodlin_ctrl.sdc

# Size the core
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.6

# Repair at both corners
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# Repair timing after the tree is built
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(RODLIN_ROOT)/flow/post_cts.tcl
