#------------------------------------------------------------------------------
# buffer.sdc
# Port budgets of the one-buffer case
#------------------------------------------------------------------------------

create_clock -name clk -period 100
set_input_delay  -max 30 -clock clk [get_ports a]
set_input_delay  -min 3  -clock clk [get_ports a]
set_output_delay -max 20 -clock clk [get_ports y]
set_output_delay -min 2  -clock clk [get_ports y]
