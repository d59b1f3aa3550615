current_design wicta_ctrl

# CLOCKS
create_clock -name ref_clk -period 20.0 [get_ports ref_clk]
create_clock -name div8_clk -period 4.545 [get_ports div8_clk]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# DRIVE AND LOAD
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# TDC WORD
# The retiming stage captures the word by 17.9 ns in the slowest conversion, and no earlier than 1 ns
# after the reference edge, after the comparator's delay.
set tdc_word [get_ports {tdc_pol tdc_code[*]}]
set_input_delay -clock ref_clk -max 18.0 $tdc_word
set_input_delay -clock ref_clk -min 1.0 $tdc_word

# REGISTER PORT AND STATUS
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay -clock ref_clk -max 4.0 $register_inputs
set_input_delay -clock ref_clk -min 0.5 $register_inputs
set_output_delay -clock ref_clk -max 4.0 [get_ports {reg_rdata[*] lock}]
set_output_delay -clock ref_clk -min 0.0 [get_ports {reg_rdata[*] lock}]
set_output_delay -clock div8_clk -max 0.9 [get_ports ref_lost]
set_output_delay -clock div8_clk -min 0.0 [get_ports ref_lost]

# BANK WORDS
# The words must reach the banks within 5 ns of the edge that the bank register takes, so their budget
# counts from the clock at that register, after the clock tree.
set bank_words [get_ports {coarse[*] fine[*]}]
set bank_clock [lindex [get_pins banks/fine_q*/CLK] 0]
set_output_delay -clock ref_clk -reference_pin $bank_clock -max 15.0 $bank_words
set_output_delay -clock ref_clk -reference_pin $bank_clock -min 0.0 $bank_words

# RESET
# rst_n reaches the two reset synchronisers alone, and each releases it on its own clock.
set_input_delay -clock ref_clk 0.0 [get_ports rst_n]
set_max_delay 10.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# CLOCK CROSSINGS
# The reference toggle and the Gray count cross through two-flop synchronisers, so only their delay is
# bounded, to one div8 period, which keeps the bits of a Gray word one count apart.
set_max_delay 4.545 -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks div8_clk]
set_max_delay 4.545 -ignore_clock_latency -from [get_clocks div8_clk] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks div8_clk]
set_false_path -hold -from [get_clocks div8_clk] -to [get_clocks ref_clk]

# HOLD FROM REF_LOST
# ref_lost sets the two HOLD flops through their set pins when the reference has stopped, and they
# resynchronise its release. HOLD then has a reference period to settle in the reference domain.
set hold_outputs [get_pins -of_objects [get_cells monitor/hold*] -filter "direction == output"]
set_max_delay 20.0 -ignore_clock_latency -from [get_clocks div8_clk] -through $hold_outputs
