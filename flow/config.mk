# Sequencer logic on the kit's standard cells

FILAR_FLOW := $(dir $(abspath $(DESIGN_CONFIG)))
FILAR_RTL := $(abspath $(FILAR_FLOW)../rtl)

export DESIGN_NAME = filar_logic
export DESIGN_NICKNAME = filar_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(sort $(wildcard $(FILAR_RTL)/*.sv))
export SDC_FILE = $(FILAR_FLOW)filar_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# Give abc the fb_clk period from the SDC's ring frequency, since the platform's reader
# takes the first -period it finds and cannot follow a Tcl variable
export ABC_CLOCK_PERIOD_IN_PS = $(shell awk '$$1 == "set" && $$2 == "fb_ring_mhz" { printf "%d", 9.0e6 / $$3 }' $(SDC_FILE))

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# Repair both library corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Clock tree within Liberty's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid
export MAKE_TRACKS = $(FILAR_FLOW)make_tracks.tcl
export FASTROUTE_TCL = $(FILAR_FLOW)fastroute.tcl

# Fill without decap cells, which break the routed block's rules when placed after routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
