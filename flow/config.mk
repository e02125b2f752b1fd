# Sources sit beside this file in the run folder
RUN_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = halver_test
export DESIGN_NICKNAME = halver_test
export PLATFORM = sky130hd

export VERILOG_FILES = $(RUN_DIR)/halver_test.sv
export SDC_FILE = $(RUN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Without -noabc the counters and compares map to ripple chains, 9.6 ns at the slow corner
export SYNTH_ARGS = -noabc

# CORNERS
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

export NUM_CORES ?= 2
