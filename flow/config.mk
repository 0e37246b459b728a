# ============================================================================
# config.mk    Stock flow settings for the Cuplin logic
# ============================================================================

LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
export PLATFORM               = sky130hd
export DESIGN_NAME            = cuplin_ctrl
export DESIGN_NICKNAME        = cuplin_ctrl
export VERILOG_FILES          = $(sort $(wildcard $(CUPLIN_ROOT)/logic/*.sv))
export SYNTH_HDL_FRONTEND     = slang

# The platform's half-adder map gives the divided-clock counter a ripple carry
# that misses its period at the cold slow corner, so ABC maps the adders.
export ADDER_MAP_FILE         =

# SDC_FILE is cleared before the tree is built, so the post-tree step reads
# the same file under its own name.
export SDC_FILE               = $(CUPLIN_ROOT)/flow/cuplin_ctrl.sdc
export CUPLIN_SDC             = $(CUPLIN_ROOT)/flow/cuplin_ctrl.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# The PDK has no view at 125 C or at 1.71 V. At 1.60 V the cold slow view is
# slower than the 100 C one, so it is the slow corner.
export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES         = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
export CORE_UTILIZATION       = 40
export CORE_ASPECT_RATIO      = 1
export CORE_MARGIN            = 2
export PLACE_DENSITY          = 0.60

# ----------------------------------------------------------------------------
# Timing repair
# ----------------------------------------------------------------------------
export HOLD_SLACK_MARGIN      = 0.05
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(CUPLIN_ROOT)/flow/post_cts.tcl

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------
export POST_FINAL_REPORT_TCL  = $(CUPLIN_ROOT)/flow/final_corners.tcl

# ----------------------------------------------------------------------------
# Machine
# ----------------------------------------------------------------------------
export NUM_CORES              = 2
