# ============================================================================
# config.mk   ORFS design configuration of seg_decoder
# ============================================================================

DECODER_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME        = seg_decoder
export DESIGN_NICKNAME    = seg_decoder
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(DECODER_FLOW)/../rtl/seg_decoder.sv
export SDC_FILE           = $(DECODER_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# the stock flow repairs one corner unless it is given both
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.05

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

# The die leaves 8 um outside the power ring. Fitted to the ring, it put a
# Metal3 output pin against the ring's via stacks, and the detailed router
# held one spacing violation there for 28 iterations. Both boxes lie on the
# 0.48 by 0.42 um track grid.
export DIE_AREA      = 0 0 149.76 151.2
export CORE_AREA     = 24.96 25.2 124.8 127.26
export PLACE_DENSITY = 0.60

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

export MAKE_TRACKS   = $(DECODER_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(DECODER_FLOW)/fastroute.tcl

# ----------------------------------------------------------------------------
# Clock tree and fill
# ----------------------------------------------------------------------------

# Liberty's fanout limit of 8 binds the tree's leaves as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fill without the decap cells of the stock list
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
