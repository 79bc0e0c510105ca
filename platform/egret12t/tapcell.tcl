# ------------------------------------------------------------------------------
# tapcell.tcl      tap checkerboard of the egret12t rows
# ------------------------------------------------------------------------------

# tapcell puts a tap every 2 x distance along an inner row and shifts the
# next row by distance. A distance of 26 um leaves the 51.06 um TLFF room
# between two taps, and no diffusion lies more than 13 um along the row from
# a tap in its own row or in the row that shares its well. Rows at the core's
# edge have one neighbour only and get a tap every 26 um, where the TLFF does
# not fit. The end caps tap the start and end of every row, which the
# checkerboard alone leaves up to 26 um from a tap.
tapcell \
  -distance 26 \
  -tapcell_master "$::env(TAP_CELL_NAME)" \
  -endcap_master "$::env(TAP_CELL_NAME)"
