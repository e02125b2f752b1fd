# CLOCKS
# ref_clk runs at f_in/32, 150 MHz (6.67 ns) at the top of the 4.8 GHz band, so 6.5 ns keeps 3% in hand.
# div_clk from a code pulled far off its window can run 10% faster, 165 MHz (6.06 ns), so it gets 6.0 ns.
set ref_period 6.5
set div_period 6.0
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name div_clk -period $div_period [get_ports div_clk]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The converter output is unrelated to the tester reference. -allow_paths keeps the
# crossings below timed, because plain asynchronous groups also void their set_max_delay.
set_clock_groups -asynchronous -allow_paths -group ref_clk -group div_clk

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# TESTER PINS
set tester_inputs [get_ports {test win[*] code_in[*]}]
set tester_outputs [get_ports {code[*] map_out map_valid any_lock}]
set_input_delay -clock ref_clk -max [expr {0.2 * $ref_period}] $tester_inputs
set_input_delay -clock ref_clk -min 0 $tester_inputs
set_output_delay -clock ref_clk -max [expr {0.2 * $ref_period}] $tester_outputs
set_output_delay -clock ref_clk -min 0 $tester_outputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]

# CROSSINGS
# enable into its synchroniser, and clear into the div_clk registers' asynchronous resets.
# clear falls 28 reference cycles before enable rises, while the counter sits at zero.
set_max_delay -ignore_clock_latency $div_period -from [get_clocks ref_clk] -to [get_clocks div_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks div_clk]

# The count is quasi-static when read: it stops at most three div_clk edges after enable
# falls, and map and any_lock take it on the fourth ref_clk edge. With div_clk as fast as
# ref_clk or faster, that leaves at least one reference period for the compare.
set_max_delay -ignore_clock_latency $ref_period -from [get_clocks div_clk] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks div_clk] -to [get_clocks ref_clk]

# RESET
# rst_n is asserted and released at any time, and the two-stage synchroniser takes the release
set_input_delay -clock ref_clk 0 [get_ports rst_n]
set_max_delay -ignore_clock_latency $ref_period -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
