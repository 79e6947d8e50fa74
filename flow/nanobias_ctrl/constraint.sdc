#------------------------------------------------------------------------------
# constraint.sdc
# Converter clock, port delays and derates of nanobias_ctrl
#------------------------------------------------------------------------------

current_design nanobias_ctrl

# The converter's clock is far slower than 10 MHz, so 100 ns leaves margin
set period     100.0
set port_share 0.20

# clock
create_clock -name clk -period $period [get_ports clk]

# ports synchronous to clk
# The reset is released by a clk register of the converter, so its release is
# timed for recovery and removal like any other input. The source registers'
# clock-to-output is taken as zero, and the flow adds hold delay on the inputs.
set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]

set_input_delay  -max [expr {$period * $port_share}] -clock clk $inputs
set_input_delay  -min 0.0                            -clock clk $inputs
set_output_delay -max [expr {$period * $port_share}] -clock clk $outputs
set_output_delay -min 0.0                            -clock clk $outputs

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 $outputs
set_max_fanout 10 [current_design]

# derates on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late  1.05
