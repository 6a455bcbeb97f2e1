source /opt/signoff/sdc.tcl

# clock
create_clock -name clk -period 31.25 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X \
    -input_transition_rise 0.2 -input_transition_fall 0.2 [all_inputs]
set_load 0.02 [all_outputs]

# port budgets
set outside [at_mean_arrival clk]
set_output_delay {*}$outside -max 5.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# The reset asserts at any time, but a reset synchroniser in the clk domain outside the block releases it. Its release
# keeps a clocked budget, so that recovery and removal checks time it.
set_input_delay {*}$outside -max 5.0 [get_ports rst_n]
set_input_delay {*}$outside -min 0.0 [get_ports rst_n]

# mode_req, auto_en, tx_on and det change at any time, and each meets only the first stage of its own synchroniser.
# Bound the wire from the pin to that stage instead of timing it against the clock, and drop the hold check, which has
# no meaning there.
set asynchronous [get_ports {mode_req auto_en tx_on det}]
set_input_delay {*}$outside 0.0 $asynchronous
set_max_delay 5.0 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous
