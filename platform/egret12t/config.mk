# ------------------------------------------------------------------------------
# config.mk        OpenROAD-flow-scripts platform of the egret library
# ------------------------------------------------------------------------------

# EGRET_ROOT and EGRET_CELLS come from the project's Makefile
EGRET_ROOT   ?= $(abspath $(PLATFORM_DIR)/../..)
EGRET_CORNER ?= tt_025C_1v80
EGRET_LIB    ?= $(EGRET_ROOT)/lib/egret__$(EGRET_CORNER).lib
EGRET_GDS    ?= $(EGRET_ROOT)/build/gds
KIT_PLATFORM := $(FLOW_HOME)/platforms/sky130hd

export PROCESS = 130

# ==============================================================================
# Views
# ==============================================================================

export TECH_LEF  = $(EGRET_ROOT)/build/platform/egret12t.tlef
export SC_LEF    = $(EGRET_ROOT)/build/platform/egret12t_cells.lef
export LIB_FILES = $(EGRET_LIB) $(ADDITIONAL_LIBS)
export GDS_FILES = $(foreach cell,$(EGRET_CELLS),$(EGRET_GDS)/$(cell).gds) $(ADDITIONAL_GDS)

# ==============================================================================
# Cells the flow inserts
# ==============================================================================

export DONT_USE_CELLS         += egret__tap_1 $(filter egret__fill_%,$(EGRET_CELLS))
export FILL_CELLS             ?= $(filter egret__fill_%,$(EGRET_CELLS))
export TAP_CELL_NAME           = egret__tap_1
export TIEHI_CELL_AND_PORT     = egret__tie_1 HI
export TIELO_CELL_AND_PORT     = egret__tie_1 LO
export MIN_BUF_CELL_AND_PORTS  = egret__buf_1 A X
export ABC_DRIVER_CELL         = egret__buf_1
export ABC_LOAD_IN_FF          = 5
export CTS_BUF_LIST           ?= egret__buf_1

# yosys maps latches onto the CFGLAT; the library has no clock gate or adder
export LATCH_MAP_FILE   = $(PLATFORM_DIR)/cells_latch.v
export CLKGATE_MAP_FILE = $(PLATFORM_DIR)/cells_clkgate.v
export ADDER_MAP_FILE  ?=

# ==============================================================================
# Floorplan
# ==============================================================================

export PLACE_SITE    = egret12t
export IO_PLACER_H  ?= met3
export IO_PLACER_V  ?= met2
export PDN_TCL      ?= $(PLATFORM_DIR)/pdn.tcl
export TAPCELL_TCL  ?= $(PLATFORM_DIR)/tapcell.tcl
export MAKE_TRACKS   = $(PLATFORM_DIR)/make_tracks.tcl

# ==============================================================================
# Place and route
# ==============================================================================

export PLACE_DENSITY          ?= 0.60
export MIN_ROUTING_LAYER      ?= met1
export MIN_CLK_ROUTING_LAYER  ?= met3
export MAX_ROUTING_LAYER      ?= met4
export FASTROUTE_TCL          ?= $(KIT_PLATFORM)/fastroute.tcl
export RCX_RULES               = $(KIT_PLATFORM)/rcx_patterns.rules
export KLAYOUT_TECH_FILE       = $(KIT_PLATFORM)/sky130hd.lyt

# The TLFF's CLK pin lies under the cell's own met2, so the router may reach
# it only by a via inside the pin; without one, detailed routing of le4 ends
# with a short or a spacing error in the cell's met1.
export VIA_IN_PIN_MIN_LAYER   ?= met1
export VIA_IN_PIN_MAX_LAYER   ?= met2

# ==============================================================================
# Power
# ==============================================================================

export PWR_NETS_VOLTAGES ?= VPWR 1.8
export GND_NETS_VOLTAGES ?= VGND 0.0
export IR_DROP_LAYER     ?= met1
