# ==============================================================================
# config.mk   Stock flow settings of the vitora sequencer
# ==============================================================================

VITORA_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
VITORA_ROOT := $(patsubst %/,%,$(dir $(VITORA_FLOW)))

export DESIGN_NAME = vitora_seq
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(VITORA_ROOT)/rtl/vitora_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(VITORA_FLOW)/vitora_seq.sdc

# The flow unsets SDC_FILE before the clock tree stage, which reads the SDC
# again.
export VITORA_SDC := $(SDC_FILE)

# The platform looks for a literal -period in the SDC, and this one has none.
export ABC_CLOCK_PERIOD_IN_PS = 15625000

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION = 48
export PLACE_DENSITY    = 0.70
export MAKE_TRACKS      = $(VITORA_FLOW)/make_tracks.tcl

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------

# Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port budgets follow the built tree, so timing is repaired after the SDC is
# read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(VITORA_FLOW)/post_cts.tcl

# ------------------------------------------------------------------------------
# Routing and fill
# ------------------------------------------------------------------------------

export FASTROUTE_TCL = $(VITORA_FLOW)/fastroute.tcl

# Fill goes in after detailed routing and is never checked against the wires,
# so it holds no decap cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
