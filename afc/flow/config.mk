# ============================================================================
# config.mk    stock-flow settings of the band-select logic
# ============================================================================

# ---- design -----------------------------------------------------------------
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME        = shuvik_afc
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES     ?= $(abspath $(FLOW_DIR)/../rtl/shuvik_afc.sv)
export SDC_FILE           = $(FLOW_DIR)/shuvik_afc.sdc
export AFC_SDC            = $(SDC_FILE)

export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -noabc

# The flow would take the period of the first clock it finds. Map for clk_div.
export ABC_CLOCK_PERIOD_IN_PS = 3333

# ---- floorplan --------------------------------------------------------------
# The power ring needs the core 20 um inside the die. The cells fill about half
# of it. At a placement density of 0.45 detailed routing took 84 s on two cores,
# against 118 s at 0.60.
export DIE_AREA           = 0 0 250 250
export CORE_AREA          = 20 20 230 230
export PLACE_DENSITY      = 0.45
export MAKE_TRACKS        = $(FLOW_DIR)/tracks.tcl

# ---- timing corners and repair ----------------------------------------------
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT    = 100

# Repair after the tree is built, with port delays taken from the tree's mean arrival.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(FLOW_DIR)/post_cts.tcl

# Liberty limits fanout to 8, and the clock tree obeys it too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ---- routing and fill -------------------------------------------------------
export FASTROUTE_TCL      = $(FLOW_DIR)/fastroute.tcl

# Fill with fill cells alone, because decap cells break rule M1.b.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL           = 1

export OR_SEED            = 42
