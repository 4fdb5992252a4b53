current_design trim_ctrl

# CLOCK
# clk rises as P1 falls, once per 160 kHz conversion cycle.
set clk_period 6250.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# PHASES AFTER THE CLOCK EDGE
set p2_rise 100.0
set p2_fall 3096.0

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# INPUTS
# The comparator decides a few nanoseconds after P2 falls and holds its decision until the next one.
# The 100 ns allowance covers the slowest decision with a wide margin.
set_input_delay -clock clk -min $p2_fall [get_ports cmp]
set_input_delay -clock clk -max [expr {$p2_fall + 100.0}] [get_ports cmp]

# start and rst_n come from the chip's control logic on the same clock.
set_input_delay -clock clk -min 0.0 [get_ports {start rst_n}]
set_input_delay -clock clk -max [expr {$clk_period / 2}] [get_ports {start rst_n}]

# OUTPUTS
# The trim array and the comparator's swap switches take the new code before P2 rises.
# Half of that gap is left to the switches.
set_output_delay -clock clk -min 0.0 [all_outputs]
set_output_delay -clock clk -max [expr {$clk_period - $p2_rise / 2}] [all_outputs]
