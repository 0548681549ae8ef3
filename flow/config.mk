export PLATFORM    = asap7
export DESIGN_NAME = girta_logic

export GIRTA_FLOW ?= $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
export GIRTA_RTL  ?= $(GIRTA_FLOW)/../rtl
export GIRTA_SDC   = $(GIRTA_FLOW)/constraint.sdc

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(GIRTA_RTL)/*.sv))
export SDC_FILE           = $(GIRTA_SDC)

# SYNTHESIS
# The kit's full and half adder cells are slow, and the CDR's adders miss the slow corner
# through them, so ABC maps the adders to plain gates.
export ADDER_MAP_FILE =
export ASAP7_USE_VT   = LVT

# CORNERS
export CORNER            = WC
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES    = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 10

# FLOORPLAN AND PLACEMENT
# A sparse core lets detailed routing converge in a few passes. Timing-driven global placement
# stays off, because it aborts in OpenSTA (an assertion in its required-time update while it
# rebuffers) on some netlists and settings, and a stopped make fails the bench.
export CORE_UTILIZATION  = 35
export PLACE_DENSITY     = 0.45
export GPL_TIMING_DRIVEN = 0

# CLOCK TREE
# Timing repair after the tree runs in post_cts.tcl, once the port budgets are measured from it.
export SKIP_CTS_REPAIR_TIMING = 1
export PRE_CTS_TCL            = $(GIRTA_FLOW)/pre_cts.tcl
export POST_CTS_TCL           = $(GIRTA_FLOW)/post_cts.tcl

export OR_SEED = 7
