current_design lane_logic

# CLOCKS
# clk_word spans about 80 to 210 MHz over bands and corners, so the word
# domain is timed at its fastest.
create_clock -name clk_ref -period 8.0 [get_ports clk_ref]
create_clock -name clk_word -period 4.5 [get_ports clk_word]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT ELECTRICALS
set inputs [delete_from_list [all_inputs] [get_ports {clk_ref clk_word}]]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 [all_outputs]

# WORD
# deser18 launches the word on the rising edge of clk_word and the logic takes
# it on the falling edge. The delays are the deser bench's clock_to_output_ps
# at ss_cold, ss_hot and ff_cold, the largest (620.1 ps at ss_cold) as -max and
# the smallest (287.5 ps at ff_cold) as -min.
set_input_delay -clock clk_word -max 0.621 [get_ports word*]
set_input_delay -clock clk_word -min 0.287 [get_ports word*]

# REGISTER PORT AND RESET
set reference_inputs [get_ports {reg_address* reg_write reg_write_data* rst_n}]
set_input_delay -clock clk_ref -max 1.6 $reference_inputs
set_input_delay -clock clk_ref -min 0.0 $reference_inputs

# CODES AND FLAGS
# The fine code comes from the word domain while the loop runs, so it is also
# timed against the word clock's falling edge, which launches it.
set_output_delay -clock clk_ref -max 1.6 [all_outputs]
set_output_delay -clock clk_ref -min 0.0 [all_outputs]
set_output_delay -clock clk_word -clock_fall -add_delay -max 0.9 [get_ports fine*]
set_output_delay -clock clk_word -clock_fall -add_delay -min 0.0 [get_ports fine*]

# CROSSINGS
# Both handshakes and the Gray count take their data two or more destination
# cycles after it changes, so a path between the domains is held to one word
# period of data delay and has no hold check.
set_max_delay 4.5 -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks clk_word]
set_max_delay 4.5 -ignore_clock_latency -from [get_clocks clk_word] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks clk_word]
set_false_path -hold -from [get_clocks clk_word] -to [get_clocks clk_ref]
