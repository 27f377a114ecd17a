# ==============================================================================
# config.mk   OpenROAD flow settings of the calibration engine
# ==============================================================================

export DESIGN_NAME     = hq_cal
export DESIGN_NICKNAME = hq_cal
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/hq_cal.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export DIE_AREA      = 0 0 120 120
export CORE_AREA     = 22.5 22.5 97.5 97.5
export PLACE_DENSITY = 0.60

# ------------------------------------------------------------------------------
# Timing corners
# ------------------------------------------------------------------------------

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.05

# ------------------------------------------------------------------------------
# Clock tree and fill
# ------------------------------------------------------------------------------

# Liberty allows a fanout of 8, which binds the clock tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Decap cells break rule M1.b on this kit, so only plain fill is placed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
