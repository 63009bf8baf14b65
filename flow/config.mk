# HEARS controller on ihp-sg13g2

FLOW_DESIGN_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DESIGN_DIR)))

export DESIGN_NAME = hears_control
export DESIGN_NICKNAME = hears_control
export PLATFORM = ihp-sg13g2

# read the SystemVerilog through slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/hears_control.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DESIGN_DIR)/hears_control.sdc

# Give the flow both corners, because the stock flow repairs only one otherwise. Hold is
# repaired with a margin at the fast corner.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# The power ring needs a core of 100 um or more, 20 um inside the die. The core's corners lie
# on the site and row grid, so that the rows fill it.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20.16 18.9 120 120.96
export PLACE_DENSITY = 0.5

# Liberty's fanout limit of 8 binds the clock tree too, so both its leaves and its root are held to it.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# Lay the tracks again on the site and row pitch, because the platform's miss the cells' grid.
export MAKE_TRACKS = $(FLOW_DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DESIGN_DIR)/fastroute.tcl

# leave the decap cells out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
