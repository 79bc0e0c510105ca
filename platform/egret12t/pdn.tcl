# ------------------------------------------------------------------------------
# pdn.tcl          power grid on the egret12t rails
# ------------------------------------------------------------------------------

source $::env(PLATFORM_DIR)/supplies.tcl

set_voltage_domain -name {CORE} -power {VPWR} -ground {VGND}

# ==============================================================================
# Core grid
# ==============================================================================

# met1 rails over the cells' own rails, one row (4.08 um) apart
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met4}
add_pdn_stripe -grid {grid} -layer {met1} -width {0.48} -pitch {8.16} -offset {0} -followpins
add_pdn_stripe -grid {grid} -layer {met4} -width {1.600} -pitch {27.140} -offset {13.570}
add_pdn_connect -grid {grid} -layers {met1 met4}
