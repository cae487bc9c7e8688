create_clock -name clk -period 10 [get_ports CLK]
set_input_delay -max 3 -clock clk [get_ports A]
set_input_delay -min 1 -clock clk [get_ports A]
