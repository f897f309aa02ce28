# wlvm_ctrl constraints

current_design wlvm_ctrl

# Clock
set clk_period 10.0
create_clock -name clk -period $clk_period -waveform [list 0 [expr {$clk_period / 2}]] [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Port drivers and loads
# The macro's own transistor buffers sit on every port: a small buffer drives each input and
# each output sees one buffer input with its wire.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# Input budgets from the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set control [get_ports {rst_n ext_wl scope_lo[*] scope_hi[*]}]
set read_data [get_ports {rdata[*]}]

set_input_delay {*}$outside -max 2.0 $control
set_input_delay {*}$outside -min 0.0 $control

# rdata is valid 3.5 ns after the rising edge of CLK that starts the read, the read access limit,
# and changes no earlier than that edge. Counting both from the mean clock arrival only adds margin.
set_input_delay {*}$outside -max 3.5 $read_data
set_input_delay {*}$outside -min 0.0 $read_data

# Output budgets from the CLK pin
# The periphery latches every output in a latch that closes on the rising edge of CLK itself, so
# these delays take no credit for the clock tree. An output must reach the latch within 8.0 ns,
# which leaves room for the io buffer, the mux and the latch setup, and must not change within
# 0.3 ns, while the latch is closing.
set_output_delay -clock clk -max [expr {$clk_period - 8.0}] [all_outputs]
set_output_delay -clock clk -min -0.3 [all_outputs]

# Reset release
# rst_n is asynchronous and enters through its own two-stage synchroniser, so its release is
# bounded to one period and has no hold check.
set_max_delay $clk_period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
