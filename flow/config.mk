# AMADCO logic on the stock ASAP7 flow
export PLATFORM        = asap7
export DESIGN_NAME     = amadco_logic
export DESIGN_NICKNAME = amadco_logic

export VERILOG_FILES      = $(addprefix $(AMADCO_ROOT)/,$(shell cat $(AMADCO_ROOT)/rtl/files.f))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(AMADCO_ROOT)/flow/constraint.sdc

# synthesis at the slow corner, repair and reports at both
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 20

export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.55

# Every cell keeps a free site on each side, because pin access between
# abutting cells took minutes in both routing steps.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# The clock trunks get no non-default rule, because the default one doubled
# the detailed routing time.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -apply_ndr none
