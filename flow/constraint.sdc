# sequencer at 10 MHz
source /opt/signoff/sdc.tcl

create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]
set_clock_transition 0.2 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set inputs [get_ports {start checks5 rst_n}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]

# The control lines run the height of the column into the pixels' gates.
set_load 0.05 [all_outputs]

# A start from logic on the same clock may arrive late in the cycle. Every control line
# must settle within 5 ns of the clock, so that the column's edges stay in the order of
# the timing table.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 50 $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max 95 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
