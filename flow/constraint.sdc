source /opt/signoff/sdc.tcl

# CLOCK
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
# Every output drives one kit buffer (sky130_fd_sc_hd__buf_2) in the analog channel.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# ASYNCHRONOUS INPUTS
# rst_n, disc and ack reach the design only through the synchronisers (rst_n also as the registers'
# asynchronous reset), so their paths are cut at the port.
set_false_path -from [get_ports {rst_n disc ack}]

# SEQUENCER AND CHANNEL
# sel leaves a register of the ADC sequencer on the same clock: 4 ns covers its clock-to-output and the
# wire. The outputs get 4 ns for the channel's buffers and wiring, and rd and boost pass sel through
# logic only, so the sel-to-output path has 12 ns of the period.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 4.0 [get_ports sel]
set_input_delay {*}$outside -min 0.5 [get_ports sel]
set_output_delay {*}$outside -max 4.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
