# ---------------------------------------------------------------------------------------------------
# constraint.sdc : wake_seq timing, 32 MHz
# ---------------------------------------------------------------------------------------------------

current_design wake_seq

# clock
set period 31.25
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition  0.15 [get_clocks clk]

# derate, both corners
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# wake and rst_n
# Launched by the node's logic on the same 32 MHz clock: half the period is its register and logic,
# at least a fast clock-to-output for hold. rst_n is released synchronously by that logic too.
set_input_delay  -max [expr {0.5 * $period}] -clock clk [get_ports {wake rst_n}]
set_input_delay  -min 0.2                    -clock clk [get_ports {wake rst_n}]

# amp_ok
# The detector's flag is asynchronous to clk and meets only the synchroniser's first stage, so it
# has no timed path. Its delay is given so that no input is left unconstrained.
set_input_delay  0.0 -clock clk [get_ports amp_ok]
set_false_path   -from [get_ports amp_ok]

# outputs
# en_core and en_buf go through buffer cells to the analog pins, ready and timeout to registers of
# the node's logic: half the period for that logic and its setup, its hold time at least.
set_output_delay -max [expr {0.5 * $period}] -clock clk [all_outputs]
set_output_delay -min -0.2                   -clock clk [all_outputs]

# load and drive
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {wake rst_n amp_ok}]
set_load         0.01                          [all_outputs]
set_max_fanout   8                             [current_design]
