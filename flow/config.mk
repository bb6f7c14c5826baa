# Hodtherm control flow configuration
export DESIGN_NAME = hod_ctrl
export DESIGN_NICKNAME = hod_ctrl
export PLATFORM = sky130hd

export FLOW_SOURCE_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
export PROJECT_DIR := $(abspath $(FLOW_SOURCE_DIR)/..)

export VERILOG_FILES = $(PROJECT_DIR)/rtl/hod_clock_gate.sv \
                       $(PROJECT_DIR)/rtl/hod_ripple_counter.sv \
                       $(PROJECT_DIR)/rtl/hod_ctrl.sv
export SDC_FILE = $(FLOW_SOURCE_DIR)/hod_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Time and repair both kit corners
# The kit has no views at 1.62 and 1.98 V: ss at 1.60 V and 100 degC and ff at
# 1.95 V and -40 degC bound the specification's supply and temperature ranges.
export KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Size the die
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Build trees on the ring clocks only
# A ripple stage's output clocks one register, the next stage, so a tree
# there would only add buffers and latency to the chain.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets {clk_fast clk_slow}
