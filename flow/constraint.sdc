# ------------------------------------------------------------------------------
# constraint.sdc   timing constraints of the control logic
# ------------------------------------------------------------------------------

current_design mundcc_control

# ==============================================================================
# Clock
# ==============================================================================
# div_clk is the prescaler's quarter of the input clock, 2 ns at 2 GHz.

set clk_period 2.0
set slow_input 0.4
set up_input   1.2
set out_delay  0.2
set out_load   0.020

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
# The comparator is strobed on the falling edge and its answer on up must
# settle in the half cycle before the rising edge that registers it. up_input
# leaves 0.2 ns after the falling edge for the strobe and the comparator.

set_input_delay -clock div_clk -max $up_input   [get_ports up]
set_input_delay -clock div_clk -min $slow_input [get_ports up]

# code_init, analog_only and hold are set by the system and change slowly.
set static_inputs [get_ports {code_init[*] analog_only hold}]
set_input_delay -clock div_clk -max $slow_input $static_inputs
set_input_delay -clock div_clk -min $slow_input $static_inputs

# rst_n is asynchronous. Its tree is bounded to half a cycle to keep the
# registers' release close together, and removal is not checked because
# release is not timed against div_clk.
set_input_delay -clock div_clk 0.0 [get_ports rst_n]
set_max_delay [expr {$clk_period / 2}] -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# ==============================================================================
# Outputs
# ==============================================================================

set_output_delay -clock div_clk -max $out_delay [all_outputs]
set_output_delay -clock div_clk -min 0.0        [all_outputs]

# ==============================================================================
# Derate
# ==============================================================================

set_timing_derate -early 0.95
set_timing_derate -late  1.05
