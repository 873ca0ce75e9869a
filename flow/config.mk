# Test-mode sequencer on sky130hd, through the stock OpenROAD flow
SEQUENCER_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = mdac_seq
export PLATFORM = sky130hd
export VERILOG_FILES = $(SEQUENCER_FLOW_DIR)/../rtl/mdac_seq.sv
export SDC_FILE = $(SEQUENCER_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The SDC gives its period in ns, and the flow's own guess would hand 100 to ABC as picoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 100000

# repair at both corners
CELL_LIBRARY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBRARY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBRARY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.4
