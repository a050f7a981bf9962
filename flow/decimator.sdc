# CLOCK
create_clock -name clk -period 31.25 [get_ports clk]

# DERATES
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# BOUNDARY
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# DIN FROM THE MODULATOR
# dout is valid at most 10 ns after clk at the modulator and held at least 1 ns after it, and the
# maximum keeps 5 ns of margin on the first. The two clk pins are fed by separate branches at the
# top, so the minimum is taken 0.3 ns early to cover their skew. That is more than the insertion
# delay of the decimator's whole clock tree at the fast corner (0.24 ns), where hold binds, and
# that tree itself is timed by the propagated clock.
set block_skew 0.3
set_input_delay -clock clk -max 15.0 [get_ports din]
set_input_delay -clock clk -min [expr {1.0 - $block_skew}] [get_ports din]

# WORDS TO THE NEXT BLOCK
set_output_delay -clock clk -max 15.0 [get_ports {word[*] valid}]
set_output_delay -clock clk -min 0.0 [get_ports {word[*] valid}]

# RESET
# rst_n reaches only the two-stage synchroniser, whose second stage holds 0 through a release
# that the first stage misses. Its release is therefore bounded to a third of the period but
# not checked against the clock edge.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay -ignore_clock_latency 10.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
