FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)
SKY130_LIB_DIR ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = np_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/np_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/np_ctrl.sdc

# The flow passes this number to abc in ps, while sky130hd's SDC is in ns.
export ABC_CLOCK_PERIOD_IN_PS = 100000

# CORNERS
# At 1.60 V the cold library is the slower one (temperature inversion):
# flop clock-to-Q and nand2 delays are 8 to 25 % above ss_100C_1v60.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# The kit has no 85 C library; 100 C is the nearest above, so its leakage is an
# upper estimate.
export POWER_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__tt_100C_1v80.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

# REPAIR
# The flow unsets SDC_FILE before its post-CTS hook, which reads the SDC again
# so that port delays follow the built tree.
export NP_CTRL_SDC = $(SDC_FILE)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
