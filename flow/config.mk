export DESIGN_NAME     = hostrim_tmc
export DESIGN_NICKNAME = hostrim_tmc
export PLATFORM        = sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/hostrim_tmc.sv
export SDC_FILE           = $(FLOW_DIR)/hostrim_tmc.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# These are the slowest and the fastest of the kit's libraries for small loads, both at -40 C.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export DIE_AREA  = 0 0 80 80
export CORE_AREA = 10 10 70 70

# TIMING REPAIR
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100
