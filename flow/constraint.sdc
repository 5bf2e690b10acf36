# novarail_bist at the macro's 10 ns bench clock
current_design novarail_bist

set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]

set control_inputs [list [get_ports rst_n] [get_ports request]]
set_input_delay 2.0 -clock clk $control_inputs

# Read data comes from the macro's output latches after the same edge. The clocking bench
# measured 3.55 to 3.74 ns from CLK to DOUT at ss and 0 C, and 4.14 to 4.38 ns at ss and
# 70 C, in tuning state 15 (doc/results/clocking.csv), so we allow 5 ns.
set_input_delay 5.0 -clock clk [get_ports mem_dout*]

# The macro's input-flop hold time against the BIST's outputs is not characterised. The output
# delay below applies to hold as well, where it asks for nothing, so hold at the macro's inputs
# is not checked by this flow.

set_output_delay 2.0 -clock clk [all_outputs]
