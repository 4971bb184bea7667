* Behavioural DCO and divider

* Verilog-A DCO, fitted at the corner
.subckt dco vdd vss ibias band4 band3 band2 band1 band0 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 outp outn clk
+ f_preset=3.05e9 band_preset=16 fine_preset=256 band_step=-15e6 fine_step=110e3
ndco vdd vss band4 band3 band2 band1 band0 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 clk dco_va
+ f_preset={f_preset} band_preset={band_preset} fine_preset={fine_preset} band_step={band_step} fine_step={fine_step}
xtail ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ stands for the tail mirror input
rp outp vdd 1k
rn outn vdd 1k
.ends dco
.model dco_va dco_model

* XSPICE divider through Icarus
.subckt mmd vdd vss clk modulus5 modulus4 modulus3 modulus2 modulus1 modulus0 div
aclk [ clk modulus5 modulus4 modulus3 modulus2 modulus1 modulus0 ]
+ [ d_clk d_m5 d_m4 d_m3 d_m2 d_m1 d_m0 ] mmd_to_logic
adiv [ d_clk d_m5 d_m4 d_m3 d_m2 d_m1 d_m0 ] [ d_div ] mmd_logic
adac [ d_div ] [ div_ideal ] mmd_from_logic
xbuf div_ideal vss vss vdd vdd divb sky130_fd_sc_hd__inv_2
xbuf2 divb vss vss vdd vdd div sky130_fd_sc_hd__inv_4
.ends mmd
.model mmd_to_logic adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model mmd_from_logic dac_bridge(out_low=0 out_high=1.8 out_undef=0 input_load=1f t_rise=30p t_fall=30p)
.model mmd_logic d_cosim(simulation="ivlng" sim_args=["divider_model.vvp"] delay=60p)
