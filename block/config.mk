# ------------------------------------------------------------------------------
# config.mk        OpenROAD-flow-scripts design of the le4 block
# ------------------------------------------------------------------------------

export DESIGN_NAME  ?= le4
export PLATFORM      = egret12t
export PLATFORM_DIR  = $(EGRET_ROOT)/platform/egret12t

# the structural netlist is read as it is, so yosys maps nothing
export SYNTH_NETLIST_FILES ?= $(EGRET_ROOT)/block/$(DESIGN_NAME).v
export SDC_FILE            ?= $(EGRET_ROOT)/block/$(DESIGN_NAME).sdc

# ==============================================================================
# Floorplan
# ==============================================================================

# 12 rows; the core is wider than two tap pitches so that each inner row has
# a gap for the TLFF
export DIE_AREA  ?= 0 0 120.06 59.0
export CORE_AREA ?= 4.6 4.58 115.46 53.54

# ==============================================================================
# Run time
# ==============================================================================

export NUM_CORES              = 1
export PLACE_DENSITY          = 0.55
export GPL_TIMING_DRIVEN      = 0
export GPL_ROUTABILITY_DRIVEN = 0
export SKIP_LAST_GASP         = 1
export SKIP_CTS_REPAIR_TIMING = 1
export TNS_END_PERCENT        = 100

# ==============================================================================
# Netlist kept as written
# ==============================================================================

export PRE_FLOORPLAN_TCL  = $(EGRET_ROOT)/block/keep.tcl
export REMOVE_ABC_BUFFERS = 1
export DONT_BUFFER_PORTS  = 1
