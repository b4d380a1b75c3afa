current_design sequencer

# CLOCK
# clk is the 5 MHz pixel clock.
set period 200.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
# The timing generator that makes the pixel clock also switches pd, within a fifth of the period
# after the rising edge and with no minimum, so pd's path to the clears is timed as recovery and
# removal. A pd edge at any other time is met by the two-flop release synchroniser.
set port_budget [expr {0.2 * $period}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_input_delay -clock clk -max $port_budget [get_ports pd]
set_input_delay -clock clk -min 0.0 [get_ports pd]

# ready may run a millimetre of wire to the logic that reads it.
set_load 0.05 [get_ports ready]
set_output_delay -clock clk -max $port_budget [get_ports ready]
set_output_delay -clock clk -min 0.0 [get_ports ready]
