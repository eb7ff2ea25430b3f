current_design txpll_ctrl

# clocks
create_clock -name clk_logic -period 8.0 [get_ports clk_logic]
create_clock -name cnt_clk -period 8.0 [get_ports cnt_clk]
create_clock -name fb -period 4.0 [get_ports fb]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# ports
set register_inputs [get_ports {reg_address[*] reg_write_data[*] reg_write}]
set loose_inputs [get_ports {wide trim_high gap}]
set fb_outputs [get_ports ref_lost]
set logic_outputs [get_ports {reg_read_data[*] t[*] b1 b0 trim[*] clear trim_check clear_gap bias_en out_en pfd_en park lock}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay -clock clk_logic -max 2.0 $register_inputs
set_input_delay -clock clk_logic -min 0.1 $register_inputs
set_input_delay -clock clk_logic -max 2.0 $loose_inputs
set_input_delay -clock clk_logic -min 0.1 $loose_inputs
set_output_delay -clock clk_logic -max 2.0 $logic_outputs
set_output_delay -clock clk_logic -min 0.0 $logic_outputs
set_output_delay -clock fb -max 1.0 $fb_outputs
set_output_delay -clock fb -min 0.0 $fb_outputs

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# rstb asserts at once and each domain's reset synchroniser retimes its release
set_input_delay -clock clk_logic 0.0 [get_ports rstb]
set_false_path -from [get_ports rstb]

# wide, trim_high and gap are asynchronous and enter through synchronisers, so only
# the setup check bounds the wire to the first stage
set_false_path -hold -from $loose_inputs

# window and request reach the count clock's synchronisers, the window's
# falling-edge synchroniser within half a count period
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks clk_logic] -to [get_clocks cnt_clk]
set_false_path -hold -from [get_clocks clk_logic] -to [get_clocks cnt_clk]

# acknowledge and counting enter synchronisers, and the count and whole beside them
# are held from before acknowledge rises until request falls; they are taken two
# clk_logic edges after acknowledge at the earliest, so one period bounds the skew of the bus
set_max_delay 8.0 -ignore_clock_latency -from [get_clocks cnt_clk] -to [get_clocks clk_logic]
set_false_path -hold -from [get_clocks cnt_clk] -to [get_clocks clk_logic]

# the reference toggle and loss_clear reach fb's synchronisers
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks clk_logic] -to [get_clocks fb]
set_false_path -hold -from [get_clocks clk_logic] -to [get_clocks fb]

# loss_seen and the loss state reach clk_logic's synchronisers, and the loss
# state gates park, pfd_en and lock on their way to the pins
set_max_delay 8.0 -ignore_clock_latency -from [get_clocks fb] -to [get_clocks clk_logic]
set_false_path -hold -from [get_clocks fb] -to [get_clocks clk_logic]
