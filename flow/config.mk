# ============================================================================
# config.mk    ORFS design configuration of solidbridge_logic
# ============================================================================

FLOW_SOURCE  := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(FLOW_SOURCE)/..)
STDCELL_LIBS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

ifeq ($(strip $(LOGIC_SOURCES)),)
  $(error LOGIC_SOURCES is empty: run the flow through the project's make flow)
endif

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
export DESIGN_NAME        = solidbridge_logic
export DESIGN_NICKNAME    = solidbridge_logic
export PLATFORM           = ihp-sg13g2
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(addprefix $(PROJECT_ROOT)/,$(LOGIC_SOURCES))
export SDC_FILE           = $(FLOW_SOURCE)/constraint.sdc

# SDC_FILE is no longer set when POST_CTS_TCL runs.
export LOGIC_SDC          = $(SDC_FILE)

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(STDCELL_LIBS)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(STDCELL_LIBS)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES      = $(STDCELL_LIBS)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN  = 0.1

# ----------------------------------------------------------------------------
# Synthesis, floorplan and placement
# ----------------------------------------------------------------------------
# CLK has 500 ns, so ABC maps for area. With 18 % fewer cells and the looser
# placement, detailed routing takes less than half as long.
export ABC_AREA           = 1
export CORE_UTILIZATION   = 35
export PLACE_DENSITY      = 0.45

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------
# The Liberty fanout limit of 8 holds on the clock tree too, so leaves are
# clustered by 8 at most and the root is buffered along its length. Timing
# is repaired in the hook, after the SDC has been read again with the tree.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_SOURCE)/post_cts.tcl

# ----------------------------------------------------------------------------
# Routing and fill
# ----------------------------------------------------------------------------
# The platform's tracks miss the cells' grid, and with them pin access alone
# took seven times as long.
export MAKE_TRACKS        = $(FLOW_SOURCE)/tracks.tcl
export FASTROUTE_TCL      = $(FLOW_SOURCE)/fastroute.tcl
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
