# novarail_bist through the stock OpenROAD flow on ihp-sg13g2 (benches/flow.py runs it)
NOVARAIL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = novarail_bist
export DESIGN_NICKNAME = novarail_bist
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(NOVARAIL_ROOT)/rtl/novarail_bist.sv
export VERILOG_INCLUDE_DIRS = $(NOVARAIL_ROOT)/rtl
export SDC_FILE = $(NOVARAIL_ROOT)/flow/constraint.sdc

# repair at both corners that the sign-off STA judges
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1

export OR_SEED = 7

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# Liberty limits every pin to a fanout of 8, the clock tree included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill cells only: the decap cells break rule M1.b in the kit's DRC.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1

# tracks on the cell grid and a routing adjustment of 0.3
export MAKE_TRACKS = $(NOVARAIL_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(NOVARAIL_ROOT)/flow/fastroute.tcl
