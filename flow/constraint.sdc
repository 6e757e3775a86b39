# clk, the bench clock; the two ring clocks at their fastest (tring 250 MHz, zring 120 MHz)
create_clock -name clk   -period 1000.0 [get_ports clk]
create_clock -name t_clk -period 4.0    [get_ports t_clk]
create_clock -name z_clk -period 8.33   [get_ports z_clk]
set_clock_uncertainty 0.1 [all_clocks]

# the three domains meet only through synchronisers and handshakes (gadring_ctrl's header)
set_clock_groups -asynchronous -group {clk} -group {t_clk} -group {z_clk}

# pins other than the clocks belong to clk's domain; rst_n asserts asynchronously
set_input_delay  200.0 -clock clk [get_ports {en start trim_*}]
set_input_delay  200.0 -clock clk [get_ports rst_n]
set_output_delay 200.0 -clock clk [get_ports {en_t en_z code_n* code_s* temp* valid ovf sovf timeout}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# 5 % derate on every delay
set_timing_derate -early 0.95
set_timing_derate -late  1.05
