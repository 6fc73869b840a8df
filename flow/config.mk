# Tracker on sky130hd
FLOW_SOURCE_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = tracker
export DESIGN_NICKNAME = tracker
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_SOURCE_DIR)/../rtl/tracker.sv
export SDC_FILE = $(FLOW_SOURCE_DIR)/tracker.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair setup and hold at the slow and fast corners of the channel
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.2

# Floorplan
export DIE_AREA = 0 0 70 70
export CORE_AREA = 8 8 62 62
export PLACE_DENSITY = 0.5

export MAX_REPAIR_ANTENNAS_ITER_DRT = 3
