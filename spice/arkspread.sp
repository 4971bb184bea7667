* arkspread top level

* logic bridges
* The clock bridge's 0.5 ns stands for the logic's clock insertion delay. The TDC word of
* comparison j changes 0.13 to 0.5 ns after div rise j + 1, inside that delay, so the word bridge's
* 1 ns stands for the hold delay that the logic's flow adds on q[15:0]: the logic then captures
* the word on clk_fb edge j + 2, as the plan's clocking rules set, with 8 ns of setup to spare.
.model arkspread_to_logic adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model arkspread_word_to_logic adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1n fall_delay=1n)
.model arkspread_clock_to_logic adc_bridge(in_low=0.9 in_high=0.9 rise_delay=0.5n fall_delay=0.5n)
.model arkspread_from_logic dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=40p t_fall=40p)
.model arkspread_logic d_cosim(simulation="ivlng" sim_args=["arkspread_logic.vvp"] delay=0.1n)

.subckt arkspread vdd vss ref_clk rst clk_out lock lol

* bias, spare output into a diode load
xbias vdd vss bias_en iout2 iout1 iout0 bias
xspare iout2 iout2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ stands for the TDC's future bias input

* oscillator and forwarded clock
xdco vdd vss iout0 band4 band3 band2 band1 band0 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1
+ fine0 outp outn clk dco
xdriver vdd vss clk clk_out driver

* divider and phase detection
xmmd vdd vss clk modulus5 modulus4 modulus3 modulus2 modulus1 modulus0 div mmd
xfine_dtc vdd vss iout1 ref_clk code8 code7 code6 code5 code4 code3 code2 code1 code0 ref_d
+ fine_dtc
xtadr vdd vss clk ref_d div coarse3 coarse2 coarse1 coarse0 sign trim3 trim2 trim1 trim0 trim_mode
+ out_main out_aux ramp_time5 ramp_time4 ramp_time3 ramp_time2 ramp_time1 ramp_time0 tadr
xtdc vdd vss out_main out_aux div q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 tdc

* co-simulated logic
aclock [ div ref_clk ] [ d_div d_ref_clk ] arkspread_clock_to_logic
aadc [ rst ramp_time5 ramp_time4 ramp_time3 ramp_time2 ramp_time1 ramp_time0 ] [ d_rst
+ d_ramp_time5 d_ramp_time4 d_ramp_time3 d_ramp_time2 d_ramp_time1 d_ramp_time0 ] arkspread_to_logic
aword [ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 ] [ d_q15 d_q14 d_q13 d_q12 d_q11
+ d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0 ] arkspread_word_to_logic
alogic [ d_rst d_div d_ref_clk d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4
+ d_q3 d_q2 d_q1 d_q0 d_ramp_time5 d_ramp_time4 d_ramp_time3 d_ramp_time2 d_ramp_time1
+ d_ramp_time0 ]
+ [ d_lock d_lol d_bias_en_n d_band_n4 d_band_n3 d_band_n2 d_band_n1 d_band_n0 d_dco_fine_n8
+ d_dco_fine_n7 d_dco_fine_n6 d_dco_fine_n5 d_dco_fine_n4 d_dco_fine_n3 d_dco_fine_n2
+ d_dco_fine_n1 d_dco_fine_n0 d_fine_dtc_n8 d_fine_dtc_n7 d_fine_dtc_n6 d_fine_dtc_n5
+ d_fine_dtc_n4 d_fine_dtc_n3 d_fine_dtc_n2 d_fine_dtc_n1 d_fine_dtc_n0 d_trim_n3 d_trim_n2
+ d_trim_n1 d_trim_n0 d_trim_mode_n d_sign_n d_coarse_n3 d_coarse_n2 d_coarse_n1 d_coarse_n0
+ d_modulus_n5 d_modulus_n4 d_modulus_n3 d_modulus_n2 d_modulus_n1 d_modulus_n0 ] arkspread_logic
adac [ d_lock d_lol d_bias_en_n d_band_n4 d_band_n3 d_band_n2 d_band_n1 d_band_n0 d_dco_fine_n8
+ d_dco_fine_n7 d_dco_fine_n6 d_dco_fine_n5 d_dco_fine_n4 d_dco_fine_n3 d_dco_fine_n2
+ d_dco_fine_n1 d_dco_fine_n0 d_fine_dtc_n8 d_fine_dtc_n7 d_fine_dtc_n6 d_fine_dtc_n5
+ d_fine_dtc_n4 d_fine_dtc_n3 d_fine_dtc_n2 d_fine_dtc_n1 d_fine_dtc_n0 d_trim_n3 d_trim_n2
+ d_trim_n1 d_trim_n0 d_trim_mode_n d_sign_n d_coarse_n3 d_coarse_n2 d_coarse_n1 d_coarse_n0
+ d_modulus_n5 d_modulus_n4 d_modulus_n3 d_modulus_n2 d_modulus_n1 d_modulus_n0 ]
+ [ lock lol bias_en_n band_n4 band_n3 band_n2 band_n1 band_n0 dco_fine_n8 dco_fine_n7 dco_fine_n6
+ dco_fine_n5 dco_fine_n4 dco_fine_n3 dco_fine_n2 dco_fine_n1 dco_fine_n0 fine_dtc_n8 fine_dtc_n7
+ fine_dtc_n6 fine_dtc_n5 fine_dtc_n4 fine_dtc_n3 fine_dtc_n2 fine_dtc_n1 fine_dtc_n0 trim_n3
+ trim_n2 trim_n1 trim_n0 trim_mode_n sign_n coarse_n3 coarse_n2 coarse_n1 coarse_n0 modulus_n5
+ modulus_n4 modulus_n3 modulus_n2 modulus_n1 modulus_n0 ] arkspread_from_logic

* every control reaches its block through a kit inverter
xinv_bias_en bias_en_n vss vss vdd vdd bias_en sky130_fd_sc_hd__inv_1
xinv_band4 band_n4 vss vss vdd vdd band4 sky130_fd_sc_hd__inv_1
xinv_band3 band_n3 vss vss vdd vdd band3 sky130_fd_sc_hd__inv_1
xinv_band2 band_n2 vss vss vdd vdd band2 sky130_fd_sc_hd__inv_1
xinv_band1 band_n1 vss vss vdd vdd band1 sky130_fd_sc_hd__inv_1
xinv_band0 band_n0 vss vss vdd vdd band0 sky130_fd_sc_hd__inv_1
xinv_fine8 dco_fine_n8 vss vss vdd vdd fine8 sky130_fd_sc_hd__inv_1
xinv_fine7 dco_fine_n7 vss vss vdd vdd fine7 sky130_fd_sc_hd__inv_1
xinv_fine6 dco_fine_n6 vss vss vdd vdd fine6 sky130_fd_sc_hd__inv_1
xinv_fine5 dco_fine_n5 vss vss vdd vdd fine5 sky130_fd_sc_hd__inv_1
xinv_fine4 dco_fine_n4 vss vss vdd vdd fine4 sky130_fd_sc_hd__inv_1
xinv_fine3 dco_fine_n3 vss vss vdd vdd fine3 sky130_fd_sc_hd__inv_1
xinv_fine2 dco_fine_n2 vss vss vdd vdd fine2 sky130_fd_sc_hd__inv_1
xinv_fine1 dco_fine_n1 vss vss vdd vdd fine1 sky130_fd_sc_hd__inv_1
xinv_fine0 dco_fine_n0 vss vss vdd vdd fine0 sky130_fd_sc_hd__inv_1
xinv_code8 fine_dtc_n8 vss vss vdd vdd code8 sky130_fd_sc_hd__inv_1
xinv_code7 fine_dtc_n7 vss vss vdd vdd code7 sky130_fd_sc_hd__inv_1
xinv_code6 fine_dtc_n6 vss vss vdd vdd code6 sky130_fd_sc_hd__inv_1
xinv_code5 fine_dtc_n5 vss vss vdd vdd code5 sky130_fd_sc_hd__inv_1
xinv_code4 fine_dtc_n4 vss vss vdd vdd code4 sky130_fd_sc_hd__inv_1
xinv_code3 fine_dtc_n3 vss vss vdd vdd code3 sky130_fd_sc_hd__inv_1
xinv_code2 fine_dtc_n2 vss vss vdd vdd code2 sky130_fd_sc_hd__inv_1
xinv_code1 fine_dtc_n1 vss vss vdd vdd code1 sky130_fd_sc_hd__inv_1
xinv_code0 fine_dtc_n0 vss vss vdd vdd code0 sky130_fd_sc_hd__inv_1
xinv_trim3 trim_n3 vss vss vdd vdd trim3 sky130_fd_sc_hd__inv_1
xinv_trim2 trim_n2 vss vss vdd vdd trim2 sky130_fd_sc_hd__inv_1
xinv_trim1 trim_n1 vss vss vdd vdd trim1 sky130_fd_sc_hd__inv_1
xinv_trim0 trim_n0 vss vss vdd vdd trim0 sky130_fd_sc_hd__inv_1
xinv_trim_mode trim_mode_n vss vss vdd vdd trim_mode sky130_fd_sc_hd__inv_1
xinv_sign sign_n vss vss vdd vdd sign sky130_fd_sc_hd__inv_1
xinv_coarse3 coarse_n3 vss vss vdd vdd coarse3 sky130_fd_sc_hd__inv_1
xinv_coarse2 coarse_n2 vss vss vdd vdd coarse2 sky130_fd_sc_hd__inv_1
xinv_coarse1 coarse_n1 vss vss vdd vdd coarse1 sky130_fd_sc_hd__inv_1
xinv_coarse0 coarse_n0 vss vss vdd vdd coarse0 sky130_fd_sc_hd__inv_1
xinv_modulus5 modulus_n5 vss vss vdd vdd modulus5 sky130_fd_sc_hd__inv_1
xinv_modulus4 modulus_n4 vss vss vdd vdd modulus4 sky130_fd_sc_hd__inv_1
xinv_modulus3 modulus_n3 vss vss vdd vdd modulus3 sky130_fd_sc_hd__inv_1
xinv_modulus2 modulus_n2 vss vss vdd vdd modulus2 sky130_fd_sc_hd__inv_1
xinv_modulus1 modulus_n1 vss vss vdd vdd modulus1 sky130_fd_sc_hd__inv_1
xinv_modulus0 modulus_n0 vss vss vdd vdd modulus0 sky130_fd_sc_hd__inv_1

* wire estimates
cw_clk clk vss 25f
cw_div div vss 15f
cw_ref_d ref_d vss 5f
cw_out_main out_main vss 5f
cw_out_aux out_aux vss 5f
cw_iout0 iout0 vss 10f
cw_iout1 iout1 vss 10f
.ends arkspread
