# ------------------------------------------------------------------------------
# keep.tcl         freezes the structural netlist of the block
# ------------------------------------------------------------------------------

# The block is a structural netlist whose buffers and inverters carry the
# configuration frames, so the resizer must neither remove, resize nor buffer
# them. The signal nets are frozen before the supply nets exist, and the
# instances after global_connect, which leaves a frozen instance alone.
set_dont_touch [get_nets *]
source $::env(PLATFORM_DIR)/supplies.tcl
set_dont_touch [get_cells *]
