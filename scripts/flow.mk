# sear_ctrl on asap7 through the stock OpenROAD flow; scripts/flow.tcl sets SEAR_ROOT
export PLATFORM    = asap7
export DESIGN_NAME = sear_ctrl
export DESIGN_NICKNAME = sear_ctrl

export VERILOG_FILES = $(sort $(wildcard $(SEAR_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SEAR_ROOT)/scripts/flow.sdc

# synthesis at the slow library, repair at both
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 20

# floorplan and placement
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 1
export PLACE_DENSITY = 0.60

# One free site on each side of every cell. Pin access then studies each cell alone rather than every run of
# abutting cells, which takes a quarter of the time in global and detailed routing.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# The flow bench times and powers the routed block itself, so the flow's own metrics reports are skipped
export SKIP_REPORT_METRICS = 1
