# arkspread logic timing constraints

# clocks
create_clock -name clk_fb -period 9.0 [get_ports clk_fb]
create_clock -name ref_clk -period 10.0 [get_ports ref_clk]
set_clock_uncertainty 0.2 [all_clocks]
set_clock_transition 0.15 [all_clocks]

# The two clocks meet only through the listed synchronizers and held words.
set_clock_groups -asynchronous -group {clk_fb} -group {ref_clk}

# Reset is asserted asynchronously and released while both clocks are quiet.
set_false_path -from [get_ports rst]

# TDC word, retimed by the TDC on div rise j + 1 and captured on edge j + 2,
# settles within 3.0 ns of the retiming edge. The next word starts to move
# 0.15 ns after a div rise at ss_hot, so the hold side allows only 0.1 ns.
set_input_delay -clock clk_fb -max 3.0 [get_ports {q[*]}]
set_input_delay -clock clk_fb -min 0.1 [get_ports {q[*]}]

# ramp_time is sampled by the TADR's retimer before the next div rise.
set_input_delay -clock clk_fb -max 6.0 [get_ports {ramp_time[*]}]
set_input_delay -clock clk_fb -min 0.3 [get_ports {ramp_time[*]}]

# The modulus, coarse code, sign and trim are latched by their blocks at the
# next div rise, so each must settle 1.0 ns ahead of it.
set_output_delay -clock clk_fb -max 1.0 [get_ports {modulus[*] coarse[*] sign trim[*] trim_mode}]
set_output_delay -clock clk_fb -min -0.3 [get_ports {modulus[*] coarse[*] sign trim[*] trim_mode}]

# The fine DTC code must be stable from 1.5 ns after its edge until the
# reference edge, 3.3 to 4.1 ns after div rise, has passed.
set_output_delay -clock clk_fb -max 7.5 [get_ports {fine_dtc[*]}]
set_output_delay -clock clk_fb -min -0.3 [get_ports {fine_dtc[*]}]

# The DCO fine word has no latch, so a whole cycle is allowed.
set_output_delay -clock clk_fb -max 1.0 [get_ports {dco_fine[*]}]
set_output_delay -clock clk_fb -min -0.3 [get_ports {dco_fine[*]}]

# APB on ref_clk
set_input_delay -clock ref_clk -max 3.0 [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay -clock ref_clk -min 0.3 [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set_output_delay -clock ref_clk -max 3.0 [get_ports {prdata[*] pready pslverr}]
set_output_delay -clock ref_clk -min -0.3 [get_ports {prdata[*] pready pslverr}]

# static controls and status pins on ref_clk
set_output_delay -clock ref_clk -max 2.0 [get_ports {bias_en band[*] lock lol}]
set_output_delay -clock ref_clk -min -0.3 [get_ports {bias_en band[*] lock lol}]

# loads and drives
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
