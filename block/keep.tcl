# ------------------------------------------------------------------------------
# keep.tcl         freezes the structural netlist of the block
# ------------------------------------------------------------------------------

# The block is a structural netlist whose buffers and inverters carry the
# configuration frames, so the resizer must neither remove nor resize them.
set_dont_touch [get_cells *]
