# CLOCKS
# vco_div is the divide-by-32 VCO clock, timed at 90 MHz to leave margin over
# the 88 MHz top of the band.
create_clock -name clk_ref -period 31.25 [get_ports clk_ref]
create_clock -name vco_div -period 11.0 [get_ports vco_div]
set_clock_uncertainty -setup 0.25 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CROSSINGS
# The two clocks are asynchronous. Every crossing lands on a two-flop
# synchroniser except the count, which the handshake holds for at least two
# reference cycles before it is read, so each is bounded rather than timed.
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks vco_div]
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks vco_div] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks vco_div]
set_false_path -hold -from [get_clocks vco_div] -to [get_clocks clk_ref]

# PORTS
set reference_inputs [get_ports {start target[*]}]
set outputs [get_ports {band[*] busy done fail}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [concat $reference_inputs [get_ports rst_n]]
set_load 0.005 $outputs
set_input_delay -clock clk_ref -max 10.0 $reference_inputs
set_input_delay -clock clk_ref -min 0.0 $reference_inputs
set_output_delay -clock clk_ref -max 10.0 $outputs
set_output_delay -clock clk_ref -min 0.0 $outputs

# Reset is asserted asynchronously and released through a synchroniser in
# each domain, so its port is bounded and has no hold check.
set_max_delay 5.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
