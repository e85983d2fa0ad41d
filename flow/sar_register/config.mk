# =============================================================================
# config.mk    ORFS design configuration of the SAR register
# =============================================================================

SAR_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SAR_PROJECT  := $(abspath $(SAR_FLOW_DIR)/../..)

# -----------------------------------------------------------------------------
# Design
# -----------------------------------------------------------------------------
export DESIGN_NAME        = sar_register
export DESIGN_NICKNAME    = sar_register
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(SAR_PROJECT)/rtl/sar_register.sv
export SDC_FILE           = $(SAR_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Area mapping. Away from comp and the outputs every path has over 6 ns of
# slack at the slow corner, and speed mapping gave 10 buffers instead of 2
# and 6% more cell area, which only cost power.
export ABC_AREA           = 1

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1

# Repair aims past zero, because the outputs to the drivers have only 1 ns.
export SETUP_SLACK_MARGIN = 0.2

# -----------------------------------------------------------------------------
# Floorplan and placement
# -----------------------------------------------------------------------------
export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.65

# -----------------------------------------------------------------------------
# Clock tree
# -----------------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the clock buffers too. sg13g2_buf_8
# takes about 0.1 ns off the tree's latency at the slow corner against the
# default sg13g2_buf_4, which the outputs' 1 ns budget needs.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100
export CTS_BUF_LIST       = sg13g2_buf_8

# -----------------------------------------------------------------------------
# Routing
# -----------------------------------------------------------------------------
# The platform's tracks miss the cell grid (sites of 0.48 um, rows of
# 3.78 um), so every layer up to Metal5 gets the site width and a ninth of
# the row as its pitches.
export MAKE_TRACKS        = $(SAR_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL      = $(SAR_FLOW_DIR)/fastroute.tcl

# Decap cells break rule M1.b, so only plain fill is used.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------
export OR_SEED            = 42
export NUM_CORES          = 1
