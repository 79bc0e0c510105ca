# ------------------------------------------------------------------------------
# keep.tcl         freezes the structural netlist of the block
# ------------------------------------------------------------------------------

# The block is a structural netlist whose buffers and inverters carry the
# configuration frames, so the resizer must neither remove nor resize them.
# global_connect leaves a dont_touch instance alone, so the supplies are
# connected first.
source $::env(PLATFORM_DIR)/supplies.tcl
set_dont_touch [get_cells *]
