# Wake-up sequencer on sky130hd (flow/run.sh sets PROJECT_ROOT)
export DESIGN_NAME = wake
export DESIGN_NICKNAME = wake
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/wake.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/wake.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners, both repaired
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# a few dozen cells; the core still spans one met4 and one met5 strap of the grid
export DIE_AREA = 0 0 60 60
export CORE_AREA = 10 10 50 50

export NUM_CORES = 1
