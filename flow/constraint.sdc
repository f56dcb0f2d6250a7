# ------------------------------------------------------------------------------
# constraint.sdc   timing constraints of the control logic
# ------------------------------------------------------------------------------

current_design mundcc_control

# ==============================================================================
# Clock
# ==============================================================================
# div_clk is the prescaler's quarter of the input clock, 2 ns at 2 GHz.
# up is launched by the strobe, a register clocked by the falling edge, and
# taken at the next falling edge, a logic cycle later, so its input delay is
# counted from the falling edge: the routed strobe's arrival at the slow
# corner (0.88 ns, rounded up, at both corners) plus the comparator's
# strobe-to-up delay for a 1 mV input into the logic's input, from its
# transistor bench (1.13 ns at ss_cold and 0.41 ns at ff_hot, rounded up).
# benches/flow.py fails if the routed strobe arrives later than
# strobe_arrival.

# The comparator's delay is taken at the corner of the Liberty being timed:
# ss_cold with the slow cells and ff_hot with the fast ones. benches/flow.py
# names the corner in sta_corner; the flow itself times the slow one.
if {![info exists ::sta_corner]} {
    set ::sta_corner slow
}

set clk_period       2.0
set strobe_arrival   1.00
set comparator_slow  1.15
set comparator_fast  0.45
set comparator_delay [expr {$::sta_corner eq "fast" ? $comparator_fast : $comparator_slow}]
set up_input         [expr {$strobe_arrival + $comparator_delay}]
set slow_input       0.4
set out_delay        0.2
set out_load         0.020

create_clock -name div_clk -period $clk_period [get_ports div_clk]
set_clock_uncertainty -setup 0.10 [get_clocks div_clk]
set_clock_uncertainty -hold  0.05 [get_clocks div_clk]

# ==============================================================================
# Drivers and loads
# ==============================================================================

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load $out_load [all_outputs]

# ==============================================================================
# Inputs
# ==============================================================================
# up moves only after a strobe, so never sooner than slow_input after an edge.
set_input_delay -clock div_clk -clock_fall -max $up_input   [get_ports up]
set_input_delay -clock div_clk -clock_fall -min $slow_input [get_ports up]

# code_init, analog_only and hold are set by the system and change slowly.
set static_inputs [get_ports {code_init[*] analog_only hold}]
set_input_delay -clock div_clk -max $slow_input $static_inputs
set_input_delay -clock div_clk -min $slow_input $static_inputs

# rst_n only clears the two flip-flops of the reset synchronizer, whose
# release is taken on a clock edge, so no path from it is timed.
set_input_delay -clock div_clk 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# ==============================================================================
# Outputs
# ==============================================================================

set_output_delay -clock div_clk -max $out_delay [all_outputs]
set_output_delay -clock div_clk -min 0.0        [all_outputs]

# The strobe leaves on the falling edge. Its arrival at the comparator is
# part of up's input delay, which benches/flow.py checks against the routed
# strobe, so here it is only held to a cycle's usual output delay.
set_output_delay -clock div_clk -clock_fall -max $out_delay [get_ports strobe]
set_output_delay -clock div_clk -clock_fall -min 0.0        [get_ports strobe]

# ==============================================================================
# Derate
# ==============================================================================

set_timing_derate -early 0.95
set_timing_derate -late  1.05
