# Calibration logic at 250 kHz, with 5% derates at every corner
current_design dowtune_cal

set period 4000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]
set_max_transition 1.5 [current_design]
set_max_fanout 10 [current_design]

# Inputs. rst_n is released with no relation to clk in the chip, so its recovery and removal
# checks here bound only its path inside the block.
set inputs [list [get_ports rst_n] [get_ports range_high]]
set_input_delay -clock clk -max [expr {0.25 * $period}] $inputs
set_input_delay -clock clk -min 0.0 $inputs

# cmp is the comparator's decision, which follows strobe from the falling edge of clk, so it
# arrives late in the period. Its minimum stays at zero, which is pessimistic for hold.
set_input_delay -clock clk -max [expr {0.6 * $period}] [get_ports cmp]
set_input_delay -clock clk -min 0.0 [get_ports cmp]

# Outputs drive the replica's switches and tune_dac, which settle within a period
set_output_delay -clock clk -max [expr {0.25 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
