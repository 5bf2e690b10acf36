# novarail_bist at the macro's 5 ns cycle
current_design novarail_bist

set clk_period 5.0
create_clock -name clk -period $clk_period [get_ports clk]

# request and rst_n come from flops of the system on the same clock: clock to Q and the route
set control_inputs [list [get_ports rst_n] [get_ports request]]
set_input_delay 1.0 -clock clk $control_inputs

# Clock to DOUT at ss, 1.08 V and 70 C is budgeted at 3.5 ns. This is the budget, not a
# measurement: the figure that the clocking bench measures on the self-timed control replaces it.
# The output latch holds DOUT until the next read senses, so hold at the read-data flops is met.
set clock_to_dout_budget 3.5
set_input_delay $clock_to_dout_budget -clock clk [get_ports mem_dout*]

# CS, WE, ADDR and DIN are taken by the macro's input flops at the next edge. Their setup time is
# not characterised, so we keep 1 ns for it and the route to the macro.
set macro_inputs [get_ports {mem_cs mem_we mem_addr* mem_din*}]
set_output_delay 1.0 -clock clk $macro_inputs

# TUNE changes only in standby, a cycle ahead of the access that uses it, but it is timed as a
# macro input all the same rather than given a multicycle exception.
set tune_outputs [get_ports {tune_vddl* tune_vddr* tune_gndl* tune_gndr*}]
set_output_delay 1.0 -clock clk $tune_outputs

# status and records go to flops of the system on the next edge
set status_outputs [get_ports {busy done pass zero_* one_* retest_* mixed_rows*}]
set_output_delay 1.0 -clock clk $status_outputs

# The macro's input-flop hold time against the BIST's outputs is not characterised. The output
# delays above apply to hold as well, where they ask for nothing, so hold at the macro's inputs
# is not checked by this flow.
