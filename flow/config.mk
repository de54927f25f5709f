export DESIGN_NAME = frivga_ctrl
export PLATFORM = ihp-sg13g2

FLOW_FILES := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(FLOW_FILES)/../rtl/frivga_ctrl.sv
export SDC_FILE = $(FLOW_FILES)/frivga_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan, the power ring needs a core of 100 um
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120

# routing
export MAKE_TRACKS = $(FLOW_FILES)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_FILES)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
