# ------------------------------------------------------------------------------
# constraint.sdc   Timing constraints of the unlock decoder
# ------------------------------------------------------------------------------

current_design majvref_unlock

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
create_clock -name test_clk -period 1000.0 [get_ports test_clk]
set_clock_uncertainty -setup 0.20 [get_clocks test_clk]
set_clock_uncertainty -hold  0.05 [get_clocks test_clk]

# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------
# Pins are driven through 1 kohm with 5 ns edges. The resistor adds about
# 10 ps into a pin, far below the edge, and OpenSTA takes either a drive
# resistance or a slew, so only the slew is given.
set_input_transition 5.0 [all_inputs]

# test_data moves 1 ns after the falling test_clk edge
set_input_delay 1.0 -clock test_clk -clock_fall [get_ports test_data]

# rst_n comes from the always-on power-on reset and is released while test_clk
# is idle, milliseconds before the key, so it is not timed against the clock.
# Its path to the flip-flops is bounded instead, and it has no hold check.
set_max_delay 20.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# test_en and test_sel drive the analog mux, which no clock samples. A zero
# output delay keeps their paths timed within one test_clk period.
set_load 0.020 [get_ports {test_en test_sel}]
set_output_delay 0.0 -clock test_clk [get_ports {test_en test_sel}]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
