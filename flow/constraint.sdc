# AMADCO logic timing (ps, fF)
current_design amadco_logic

# clocks
create_clock -name clk_ref -period 4000 [get_ports clk_ref]
create_clock -name pclk -period 1000 [get_ports pclk]
create_clock -name strobe -period 4000 [get_ports strobe]
set_clock_uncertainty 20 [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# register port, synchronous to clk_ref
set_input_delay -clock clk_ref -max 800 [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay -clock clk_ref -min 100 [get_ports {reg_addr[*] reg_wdata[*] reg_we}]

# bb leaves the retiming flop on the falling reference edge
set_input_delay -clock clk_ref -clock_fall -max 500 [get_ports bb]
set_input_delay -clock clk_ref -clock_fall -min 50 [get_ports bb]

# phase is captured on strobe, one to three DCO cycles after the reference
# edge, and is read on the next one
set_input_delay -clock clk_ref -max 2800 [get_ports {phase[*]}]
set_input_delay -clock clk_ref -min 150 [get_ports {phase[*]}]

# halt, n, gate_ack and the dco sample enter through two-flop synchronizers.
# reset is asynchronous, and its release is synchronized inside, except in the
# pclk and strobe domains, whose clocks are stopped whenever reset is released.
set_false_path -from [get_ports {halt n[*] gate_ack dco reset}]

# The Gray count is sampled on strobe and only the copy that cannot be moving
# is used, so the crossing needs a bounded skew, not a common clock.
set_max_delay 300 -ignore_clock_latency -from [get_clocks pclk] -to [get_clocks strobe]
set_false_path -hold -from [get_clocks pclk] -to [get_clocks strobe]

# strobe samples are read on the reference edge after the one that made them
set_max_delay 1000 -ignore_clock_latency -from [get_clocks strobe] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks strobe] -to [get_clocks clk_ref]

# outputs go to level shifters and vdco inverters in the same cycle
set_output_delay -clock clk_ref -max 800 [all_outputs]
set_output_delay -clock clk_ref -min 0 [all_outputs]
set_load 2 [all_outputs]
