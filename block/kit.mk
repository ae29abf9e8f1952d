# ------------------------------------------------------------------------------
# kit.mk    chain block on the stock ihp-sg13g2 cells
# ------------------------------------------------------------------------------

BLOCK_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

# The platform folder is the flow's own, so every kit view is read in place.
export DESIGN_NAME     = chain
export DESIGN_NICKNAME = chain
export PLATFORM        = ihp-sg13g2

export SYNTH_NETLIST_FILES = $(BLOCK_DIR)chain_kit.v
export SDC_FILE            = $(BLOCK_DIR)chain.sdc

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# 210 sites by 34 rows, as in the crest7 block, with the kit's 3.78 um rows.
# The core origin lies on a whole row, because the floorplan lifts it to one
# and would drop the top row. The margins hold the stock power ring (16.5 um).
export DIE_AREA      = 0 0 141.12 173.88
export CORE_AREA     = 20.16 22.68 120.96 151.20
export PLACE_DENSITY = 0.70

# ------------------------------------------------------------------------------
# Keep the netlist
# ------------------------------------------------------------------------------

export GPL_TIMING_DRIVEN   = 0
export SKIP_BUFFER_REMOVAL = 1
export DONT_BUFFER_PORTS   = 1

# ------------------------------------------------------------------------------
# Route
# ------------------------------------------------------------------------------

export DETAILED_ROUTE_END_ITERATION = 20
