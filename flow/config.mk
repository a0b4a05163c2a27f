# ------------------------------------------------------------------------------
# config.mk    ORFS configuration of manor_logic
# ------------------------------------------------------------------------------

export MANOR_FLOW := $(realpath $(dir $(DESIGN_CONFIG)))
export MANOR_ROOT := $(realpath $(MANOR_FLOW)/..)

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME     = manor_logic
export DESIGN_NICKNAME = manor_logic
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(MANOR_ROOT)/rtl/manor_logic.sv $(MANOR_ROOT)/rtl/manor_cal.sv \
                       $(MANOR_ROOT)/rtl/manor_amp.sv
export SDC_FILE      = $(MANOR_FLOW)/constraint.sdc

# SDC_FILE is unset by the time POST_CTS_TCL runs, so the path goes under a name of its own
export MANOR_SDC = $(MANOR_FLOW)/constraint.sdc

# div64 is the faster clock
export ABC_CLOCK_PERIOD_IN_PS = 4706

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# The platform's tracks miss the cell grid (0.48 um sites, 3.78 um rows)
export MAKE_TRACKS   = $(MANOR_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(MANOR_FLOW)/fastroute.tcl

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------

# Liberty's fanout limit of 8 binds the tree leaves too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port budgets follow the built tree, so timing is repaired after the SDC is read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(MANOR_FLOW)/post_cts.tcl

# ------------------------------------------------------------------------------
# Finish
# ------------------------------------------------------------------------------

# Decap cells placed before detailed routing are not clean on this kit
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL   = 1

export POST_FINAL_REPORT_TCL = $(MANOR_FLOW)/corner_reports.tcl
