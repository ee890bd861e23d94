# decimator on ihp-sg13g2

export DESIGN_NAME = decimator
export PLATFORM = ihp-sg13g2

export DESIGN_DIR = $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(abspath $(DESIGN_DIR)/../rtl/decimator.sv)
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA = 1

# floorplan
export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.65
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl

# timing at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.15
export TNS_END_PERCENT = 100

# clock tree
# Liberty's fanout limit of 8 binds the tree, so leaves are clustered by 8 at most
# and the root gets buffers along its way.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# Decap cells break rule M1.b in the kit's DRC deck, so fill with fillers alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
