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

# six rows of 240 sites; a core wider than two tap pitches leaves every inner
# row a gap for the TLFF
export DIE_AREA  ?= 0 0 119.6 32.64
export CORE_AREA ?= 4.6 4.08 115.0 28.56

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

# CTS builds a tree for CLK only; the frame strobes are clocks for timing,
# and their inverters stay as written.
export CTS_ARGS = -clk_nets CLK -buf_list egret__buf_1 -sink_clustering_enable -repair_clock_nets

# ==============================================================================
# Netlist kept as written
# ==============================================================================

export PRE_FLOORPLAN_TCL       = $(EGRET_ROOT)/block/keep.tcl
export REMOVE_ABC_BUFFERS      = 1
export DONT_BUFFER_PORTS       = 1
export SKIP_INCREMENTAL_REPAIR = 1
