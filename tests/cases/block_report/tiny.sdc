create_clock -name CLK -period 10.0
set_input_delay  -clock CLK -max 2.0 [get_ports {A P}]
set_input_delay  -clock CLK -min 0.5 [get_ports {A P}]
set_output_delay -clock CLK -max 2.0 [get_ports {Y Z}]
set_output_delay -clock CLK -min 0.0 [get_ports {Y Z}]
