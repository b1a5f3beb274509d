# cal_sar constraints

current_design cal_sar

# Clock
set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate cells and wires by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set data_inputs [get_ports {rst_n manual cmp en mode code_in[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $data_inputs
set_load 0.01 [all_outputs]

# Asynchronous inputs
# RST_N, MANUAL, CMP, EN and MODE change at any time and each meets a two-flop synchroniser (RST_N
# and EN at its clear pins). A quarter of the period is left to bound their wiring, and their hold
# and removal checks are cut because the synchroniser, not the timing, takes care of a late or
# early edge.
set asynchronous [get_ports {rst_n manual cmp en mode}]
set_input_delay -clock clk -max [expr {0.75 * $clk_period}] $asynchronous
set_input_delay -clock clk -min 0.0 $asynchronous
set_false_path -hold -from $asynchronous

# Test code
# CODE_IN is set before MANUAL rises and held while it is high, so it is timed as a static input
# with half of the period left for the pins.
set_input_delay -clock clk -max [expr {0.5 * $clk_period}] [get_ports {code_in[*]}]
set_input_delay -clock clk -min 0.0 [get_ports {code_in[*]}]

# Outputs to the DAC and the pins
# Nothing downstream is clocked, and the DAC is given three cycles to settle before CMP is read, so
# half of the period bounds each output with room to spare.
set_output_delay -clock clk -max [expr {0.5 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
