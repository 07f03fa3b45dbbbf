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

# The padded cells fill two thirds of the core, so the density sits just above
# that. The smaller core still routes without a violation, and sooner.
export CORE_UTILIZATION = 50
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.70

# Every cell keeps a free site on each side, because pin access between
# abutting cells took minutes in both routing steps.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# The clock trunks get no non-default rule, because the default one doubled
# the detailed routing time.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -apply_ndr none

# Signals stop at M5. Nothing but a few microns was ever routed higher, and
# the detailed router's grid is smaller without M6 and M7.
export MAX_ROUTING_LAYER = M5
