CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = wta_decode
export PLATFORM = sky130hd

export VERILOG_FILES = $(CONFIG_DIR)/../rtl/wta_decode.sv
export SDC_FILE = $(CONFIG_DIR)/wta_decode.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# CORNERS
SKY130_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# HOOKS
export PRE_DETAIL_PLACE_TCL = $(CONFIG_DIR)/tie_padding.tcl
export PRE_CTS_TCL = $(CONFIG_DIR)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(CONFIG_DIR)/tie_padding.tcl
export POST_FINAL_REPORT_TCL = $(CONFIG_DIR)/corner_slack.tcl
