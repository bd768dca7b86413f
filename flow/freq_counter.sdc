# Counter constraints

# Clocks
# div8 at 2.2 ns is 3.64 GHz at the divider input, above the highest code 0 frequency at any corner.
create_clock -name div8 -period 2.2 [get_ports div8]
create_clock -name ref_clk -period 10.0 [get_ports ref_clk]

# The domains meet only through two-flop synchronisers and the done handshake, which holds the count
# steady while it is read, so no path between them is timed.
set_clock_groups -asynchronous -group div8 -group ref_clk

# Tester ports on ref_clk
set tester_inputs [get_ports {rst_n test_start limit_lo[*] limit_hi[*]}]
set tester_outputs [get_ports {count[*] test_done test_pass}]
set_input_delay 2.0 -clock ref_clk $tester_inputs
set_output_delay 2.0 -clock ref_clk $tester_outputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $tester_inputs
set_load 0.01 $tester_outputs

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
