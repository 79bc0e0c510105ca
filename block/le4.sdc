# ------------------------------------------------------------------------------
# le4.sdc          constraints of the le4 block
# ------------------------------------------------------------------------------

create_clock -name CLK -period 10.0 [get_ports CLK]

# Configuration writes happen while CLK is low: CD settles within 1 ns of the
# falling edge, and each frame strobe opens its latches from 7 to 9 ns of the
# cycle. The strobe is a clock at the inverter outputs, so that a write is
# timed into the latches and on through them to the TLFF's rising edge.
create_clock -name strobe -period 10.0 -waveform {7.0 9.0} [get_pins {strobe_inverter_*/Y}]
set_clock_uncertainty 0.1 [all_clocks]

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
# Configuration data
# ==============================================================================

set_input_delay -clock CLK -clock_fall -max 1.0 [get_ports {CD[*]}]
set_input_delay -clock CLK -clock_fall -min 0.2 [get_ports {CD[*]}]

set_driving_cell -lib_cell egret__buf_1 -pin X [all_inputs]
set_load 0.005 [all_outputs]
