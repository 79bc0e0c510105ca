# ------------------------------------------------------------------------------
# le4.sdc          constraints of the le4 block
# ------------------------------------------------------------------------------

create_clock -name CLK -period 10.0 [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks CLK]

# ==============================================================================
# Fabric inputs and outputs
# ==============================================================================

# fabric inputs come from other logic elements' TLFFs, whose clock-to-Q
# bounds the earliest change
set fabric_inputs [get_ports {I[*] B[*]}]
set_input_delay  -clock CLK -max 2.0 $fabric_inputs
set_input_delay  -clock CLK -min 0.5 $fabric_inputs
set_output_delay -clock CLK -max 2.0 [get_ports {Q QN}]
set_output_delay -clock CLK -min 0.0 [get_ports {Q QN}]

# ==============================================================================
# Configuration writes
# ==============================================================================

# Data lines and strobes change only after CLK falls and settle before it
# rises, so every write through a latch to the TLFF's T and D inputs is timed
# as a half-cycle path from the falling edge.
set configuration [get_ports {CD[*] CSN[*]}]
set_input_delay -clock CLK -clock_fall -max 1.0 $configuration
set_input_delay -clock CLK -clock_fall -min 0.2 $configuration

set_driving_cell -lib_cell egret__buf_1 -pin X [all_inputs]
set_load 0.005 [all_outputs]
