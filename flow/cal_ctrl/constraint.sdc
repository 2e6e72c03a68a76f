# Calibration logic constraints

current_design cal_ctrl

# Clock at the 50 MS/s rate
create_clock -name clk -period 20.0 [get_ports clk]

# Port drive and load
# An inv_2 stands for the clock generator's and the latches' output stages, and 50 fF for a kit buffer
# at each trim slice with the route to it.
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.05 $outputs

# Comparator latches
# The latches decide after the strobe that follows a rising clock edge and have settled 5 ns after it,
# where the calibration bench reads them. They hold through the comparator reset, so the earliest
# change is at the next strobe. The logic samples them on the falling edge.
set_input_delay -clock clk -max 5.0 [get_ports {fine_a16 fine_b16}]
set_input_delay -clock clk -min 0.0 [get_ports {fine_a16 fine_b16}]

# Reset
# rst_n is asynchronous and drives the flip-flops' reset pins directly. Its release is safe on any edge,
# because only wait_count[0] changes in the first period after reset, so the reset tree is only bounded
# by a maximum delay and the removal check is dropped. The input delay gives the port a clock for
# check_setup, and the maximum delay replaces the recovery check against the period.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Trim switches
# The outputs set analog switches whose effect is first read four periods later, so half a period
# bounds them plainly. They need no hold time.
set_output_delay -clock clk -max 10.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs

# Derate of 5 %
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay
