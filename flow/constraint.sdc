# novarail_bist at the macro's 10 ns bench clock
current_design novarail_bist

set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]

set control_inputs [list [get_ports rst_n] [get_ports request]]
set_input_delay 2.0 -clock clk $control_inputs

# Read data comes from the macro's output latches some time after the same edge. We allow 4 ns,
# several times the read access measured at ss, so that the compare is judged with room.
set_input_delay 4.0 -clock clk [get_ports mem_dout*]

set_output_delay 2.0 -clock clk [all_outputs]
