# hw_logic timing constraints

current_design hw_logic

# Bench clock
set period 30517.578
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# Port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Asynchronous and static inputs
# DIN and RDY come from the analog macro with no relation to CLK and pass
# through two-flop synchronisers, RST_N is asserted and released by the host
# at any time, and ID is held on pins. Each keeps a 10 ns bound to its first
# flops instead of a clocked budget, and has no hold or removal check.
set inputs [get_ports {RST_N RDY DIN ID[*]}]
set_input_delay 0 -clock clk $inputs
set_max_delay 10 -ignore_clock_latency -from $inputs
set_false_path -hold -from $inputs

# RST_N has no reset synchroniser. Its release is still safe, because at the
# first edge after it every flop but the synchronisers' first stages loads its
# reset value again, so a flop that leaves reset one edge late ends the same.

# Outputs to a consumer on CLK
set_output_delay -max [expr {0.2 * $period}] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
