# ==============================================================================
# config.mk : OpenROAD flow settings for the SAR sequencer
# ==============================================================================

PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME     = sar_sequencer
export DESIGN_NICKNAME = sar_sequencer
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/sar_sequencer.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The platform reads the period from a literal -period, which this SDC does not give.
export ABC_CLOCK_PERIOD_IN_PS = 14286

# Two threads, because the flow shares the machine with simulations.
export NUM_CORES = 2

# ------------------------------------------------------------------ corners
# The stock flow repairs one corner unless it is given both.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1

# ------------------------------------------------------------------ floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

# ------------------------------------------------------------------ clock tree
# The kit's Liberty limits every net to a fanout of 8, clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ------------------------------------------------------------------ routing
# The platform's own tracks miss the cell grid, so the flow gets its own
# pitches and a lighter layer adjustment, which cut routing time.
export MAKE_TRACKS   = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
