create_clock -name clk_sys -period 20.0 [get_ports CLK_SYS]
set_clock_uncertainty -setup 0.25 [get_clocks clk_sys]
set_clock_uncertainty -hold 0.1 [get_clocks clk_sys]

# derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# settling code, from the CLK_SYS domain
set settle [get_ports {SETTLE[*]}]
set_input_delay -clock clk_sys -max 6.0 $settle
set_input_delay -clock clk_sys -min 1.0 $settle

# asynchronous inputs
set asynchronous [get_ports {RST_N EN CKIN}]
set_input_delay -clock clk_sys 0.0 $asynchronous

# RST_N and EN clear at once and their release passes the two-flop wake synchroniser,
# and CKIN has its own synchroniser, so these paths are bounded to half a period and
# carry no hold check.
set_max_delay 10.0 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# outputs
set_output_delay -clock clk_sys -max 6.0 [all_outputs]
set_output_delay -clock clk_sys -min 0.0 [all_outputs]
