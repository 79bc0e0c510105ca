# ------------------------------------------------------------------------------
# setRC.tcl        layer parasitics of the kit's metal stack
# ------------------------------------------------------------------------------

# the cells route on the kit's own layers, so the flow's sky130hd values hold
source $::env(FLOW_HOME)/platforms/sky130hd/setRC.tcl
