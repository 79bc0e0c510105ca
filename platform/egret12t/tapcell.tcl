# ------------------------------------------------------------------------------
# tapcell.tcl      tap checkerboard of the egret12t rows
# ------------------------------------------------------------------------------

# An inner row gets a tap every 2 x 26 um and the next row is shifted by 26
# um, so the 51.06 um TLFF fits between two taps and no diffusion lies more
# than 13.1 um along the row from a tap of its own or of the row that shares
# its well. Edge rows have one neighbour and get a tap every 26 um. The end
# caps tap both ends of every row, which the checkerboard leaves 26 um from a
# tap.
tapcell \
  -distance 26 \
  -tapcell_master "$::env(TAP_CELL_NAME)" \
  -endcap_master "$::env(TAP_CELL_NAME)"
