# ------------------------------------------------------------------------------
# config.mk    chain block on the crest7 platform
# ------------------------------------------------------------------------------

BLOCK_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = chain
export DESIGN_NICKNAME = chain
export PLATFORM        = crest7
export PLATFORM_DIR    = $(abspath $(BLOCK_DIR)../platform/crest7)

# The flow starts from the committed netlist, so synthesis keeps every stage.
export SYNTH_NETLIST_FILES = $(BLOCK_DIR)chain.v
export SDC_FILE            = $(BLOCK_DIR)chain.sdc

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# The core origin lies on the 0.48 um column pitch in x and on the row
# height, a multiple of the 0.42 um track pitch, in y.
export DIE_AREA  = 0 0 141.12 141.12
export CORE_AREA = 20.16 20.58 120.96 120.54
export PLACE_DENSITY = 0.70

# ------------------------------------------------------------------------------
# Keep the netlist
# ------------------------------------------------------------------------------

# Timing-driven placement and timing repair remove buffers, and the block is
# there to place every BUF_X2 of the netlist.
export GPL_TIMING_DRIVEN   = 0
export SKIP_BUFFER_REMOVAL = 1
export DONT_BUFFER_PORTS   = 1

# ------------------------------------------------------------------------------
# Route
# ------------------------------------------------------------------------------

export DETAILED_ROUTE_END_ITERATION = 20
