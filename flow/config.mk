export DESIGN_NAME = arosc_sequencer
export DESIGN_NICKNAME = arosc_sequencer
export PLATFORM = sky130hd

FLOW_SOURCE := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(FLOW_SOURCE)/../rtl/sequencer.sv
export SDC_FILE = $(FLOW_SOURCE)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast libraries at the extremes of the 1.8 V rail
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export DIE_AREA = 0 0 70 70
export CORE_AREA = 7.36 8.16 62.56 62.56
export PLACE_DENSITY = 0.5

export HOLD_SLACK_MARGIN = 0.1
export NUM_CORES = 2
