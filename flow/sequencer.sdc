# Sequencer constraints (ns, pF)
current_design sequencer

set period 2272.7
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Every input is given half a period. The comparator's latch resolves early in S4, whose closing
# edge registers the decision, and start and reset come from the supervisor's logic.
set inputs [all_inputs -no_clocks]
set_input_delay -clock clk -max [expr {0.5 * $period}] $inputs
set_input_delay -clock clk -min 0 $inputs
set_input_transition 0.5 [all_inputs]

# The phases must settle within 5 ns of the rising edge, a quarter of the phase drivers' 20 ns dead
# time, so that their break-before-make order holds. A driver's input is a small inverter, about 10 fF.
set settle 5
set_output_delay -clock clk -max [expr {$period - $settle}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_load 0.010 [all_outputs]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
