# Calibration logic on sky130hd

CAL_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
CAL_ROOT := $(abspath $(CAL_FLOW_DIR)/../..)
CAL_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = cal_ctrl
export DESIGN_NICKNAME = cal_ctrl
export PLATFORM = sky130hd

# Read the SystemVerilog source through yosys-slang
export VERILOG_FILES = $(CAL_ROOT)/rtl/cal_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CAL_FLOW_DIR)/constraint.sdc

# Repair at the slow and the fast corner
# At 1.6 V the cold slow corner is slower than the hot one, so it is the flow's slow corner.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CAL_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CAL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 55
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
