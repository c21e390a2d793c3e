export DESIGN_NAME = lgw_trim
export DESIGN_NICKNAME = lgw_trim
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/lgw_trim.sv
export SDC_FILE = $(DESIGN_DIR)/lgw_trim.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v40.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6

export OR_SEED = 42
export NUM_CORES = 2
