# SQUEF sequencer flow settings

project := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export PLATFORM = ihp-sg13g2
export DESIGN_NAME = squef_seq
export DESIGN_NICKNAME = squef_seq

# Sources and constraints
export VERILOG_FILES = $(project)/rtl/squef_seq.sv
export SYNTH_HDL_FRONTEND = slang
export VERILOG_TOP_PARAMS = PGM_CYCLES 1000 SETTLE_CYCLES 8
export SDC_FILE = $(project)/flow/constraint.sdc

# Repair at both corners
# The stock flow times one corner unless it is given both Liberty lists.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# Clock tree
# The Liberty fanout limit of 8 holds on the clock net too. At 100 um between buffers the root
# drove all 16 leaf buffers of this small die, so the distance is halved to add a level.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# Routing grid
# The platform's tracks miss the cell grid, which slows detailed routing several times over.
export MAKE_TRACKS = $(project)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(project)/flow/fastroute.tcl

# Filler without decaps
# Decap cells placed after routing can short to finished wires, so only plain filler is used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

export NUM_CORES = 3
