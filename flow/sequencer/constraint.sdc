# Sequencer constraints

source /opt/signoff/sdc.tcl

# Define the 160 MHz clock, propagated once the tree is built
set period 6.25
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# Derate every delay by 5%
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Drive the inputs with the edges of the clock pin and the reset line
set_input_transition 0.15 [get_ports clk]
set_input_transition 0.25 [get_ports rst_n]

# Load each phase with the first gates of its switch driver and about 5 fF of wire; cmfb_1
# drives both window phases, and cmfb_2 is left unused by the drivers
set_load 0.010 [get_ports {integrate[*] share_a share_b cmfb_2}]
set_load 0.015 [get_ports {reset_a reset_b cmfb_1}]
set_load 0.007 [get_ports {adc_sample adc_clear}]

# Reset is released by a register on the same clock, so its budget counts from the mean
# clock arrival at the registers rather than from the clock port. Before the tree is
# built this is the clock port itself.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 2.0 [get_ports rst_n]
set_input_delay {*}$outside -min 0.2 [get_ports rst_n]

# Settle every phase at its port within half a period of the clock edge
set_output_delay -clock clk -max [expr {$period / 2}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
