create_clock -name clk -period 10 [get_ports CLK]
set_input_delay -max 3 -clock clk [get_ports A]
set_input_delay -min 1 -clock clk [get_ports A]
set_output_delay -max 2 -clock clk [get_ports Y]
set_output_delay -min 0.5 -clock clk [get_ports Y]

# exact cell delays of 1.0 and 0.5 ns, which the derate then scales
read_sdf [file join [file dirname [info script]] known.sdf]
