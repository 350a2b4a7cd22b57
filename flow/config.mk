XO26_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
XO26_ROOT := $(abspath $(XO26_FLOW)/..)
SKY130_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = xo26_selftest
export PLATFORM = sky130hd

export VERILOG_FILES = $(XO26_ROOT)/logic/xo26_selftest.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(XO26_FLOW)/constraint.sdc

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# the flow repairs hold without the 5 % derate of the final STA, so it overfixes by
# 100 ps to leave the derated fast corner clear
export HOLD_SLACK_MARGIN = 0.1
