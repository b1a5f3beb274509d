# cal_sar on sg13g2_stdcell

export DESIGN_NAME = cal_sar
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/cal_sar.sv
export SDC_FILE = $(PROJECT_ROOT)/rtl/flow/cal_sar.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 100000

# Logic supply corners
# The logic runs from VDD (1.35 to 1.65 V), so both corners replace the platform's 1.08 and 1.32 V views.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p35V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p65V_m40C.lib
export TYP_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_typ_1p50V_25C.lib
export LIB_FILES = $(SLOW_LIB_FILES)

# Floorplan
# The platform's power grid needs a core at least 54 um wide for its TopMetal1 straps (PDN-0185 at
# 70 %), so 55 % is about as small as the block can be drawn with the stock grid.
export CORE_UTILIZATION = 55
export PLACE_DENSITY = 0.70
export MAKE_TRACKS = $(PROJECT_ROOT)/rtl/flow/tracks.tcl

# Pins on the top and bottom edges only
# The rails meet the side rings through via stacks on Metal2 to Metal5, which a side pin on Metal3
# can touch (a stubborn spacing error between VDD and clk).
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# Timing repair
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Clock tree
# Liberty allows a fanout of 8, which binds the tree's leaves and root as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
export FASTROUTE_TCL = $(PROJECT_ROOT)/rtl/flow/fastroute.tcl

# Fill
# Place the fill before detailed routing, where it routes clean, and leave out the decap cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(PROJECT_ROOT)/rtl/flow/fill.tcl
