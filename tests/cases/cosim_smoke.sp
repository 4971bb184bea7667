* d_cosim smoke test of the logic wrapper

* Build the logic first, in the folder ngspice runs in:
* iverilog -g2012 -s cosim_top -Pcosim_top.LOCK_COUNT=16 -Pcosim_top.FRAC=9227469
* -Pcosim_top.BAND=12 -Pcosim_top.TRIM=5 -o cosim_smoke.vvp tb/cosim_top.sv rtl/*.sv

* bridges and logic, every delay set
.model to_digital adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 input_load=1f
+ t_rise=50p t_fall=50p)
.model loop_logic d_cosim(simulation="ivlng" sim_args=["cosim_smoke.vvp"] delay=0.5n)

* reset, clocks, a TDC word of 8 ones and no ramp bit
vrst rst 0 pwl(0 0 0.99n 0 1n 1.8 242.99n 1.8 243n 0)
vclk clk_fb 0 pulse(0 1.8 31n 30p 30p 4.97n 10n)
vref ref_clk 0 pulse(0 1.8 5n 30p 30p 4.97n 10n)
vq15 q15 0 0
vq14 q14 0 0
vq13 q13 0 0
vq12 q12 0 0
vq11 q11 0 0
vq10 q10 0 0
vq9 q9 0 0
vq8 q8 0 0
vq7 q7 0 1.8
vq6 q6 0 1.8
vq5 q5 0 1.8
vq4 q4 0 1.8
vq3 q3 0 1.8
vq2 q2 0 1.8
vq1 q1 0 1.8
vq0 q0 0 1.8
vrt5 rt5 0 0
vrt4 rt4 0 0
vrt3 rt3 0 0
vrt2 rt2 0 0
vrt1 rt1 0 0
vrt0 rt0 0 0

* to the logic
aadc [rst clk_fb ref_clk q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 rt5 rt4 rt3 rt2 rt1
+ rt0 ]
+ [d_rst d_clk_fb d_ref_clk d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3
+ d_q2 d_q1 d_q0 d_rt5 d_rt4 d_rt3 d_rt2 d_rt1 d_rt0] to_digital

* logic, one input port and two output ports in declaration order
alogic [d_rst d_clk_fb d_ref_clk d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4
+ d_q3 d_q2 d_q1 d_q0 d_rt5 d_rt4 d_rt3 d_rt2 d_rt1 d_rt0 ]
+ [d_lock d_lol d_bias_en_n d_band_n4 d_band_n3 d_band_n2 d_band_n1 d_band_n0 d_dco_fine_n8
+ d_dco_fine_n7 d_dco_fine_n6 d_dco_fine_n5 d_dco_fine_n4 d_dco_fine_n3 d_dco_fine_n2 d_dco_fine_n1
+ d_dco_fine_n0 d_fine_dtc_n8 d_fine_dtc_n7 d_fine_dtc_n6 d_fine_dtc_n5 d_fine_dtc_n4 d_fine_dtc_n3
+ d_fine_dtc_n2 d_fine_dtc_n1 d_fine_dtc_n0 d_trim_n3 d_trim_n2 d_trim_n1 d_trim_n0 d_trim_mode_n
+ d_sign_n d_coarse_n3 d_coarse_n2 d_coarse_n1 d_coarse_n0 d_modulus_n5 d_modulus_n4 d_modulus_n3
+ d_modulus_n2 d_modulus_n1 d_modulus_n0 ] loop_logic

* back to analog
adac [d_lock d_lol d_bias_en_n d_band_n4 d_band_n3 d_band_n2 d_band_n1 d_band_n0 d_dco_fine_n8
+ d_dco_fine_n7 d_dco_fine_n6 d_dco_fine_n5 d_dco_fine_n4 d_dco_fine_n3 d_dco_fine_n2 d_dco_fine_n1
+ d_dco_fine_n0 d_fine_dtc_n8 d_fine_dtc_n7 d_fine_dtc_n6 d_fine_dtc_n5 d_fine_dtc_n4 d_fine_dtc_n3
+ d_fine_dtc_n2 d_fine_dtc_n1 d_fine_dtc_n0 d_trim_n3 d_trim_n2 d_trim_n1 d_trim_n0 d_trim_mode_n
+ d_sign_n d_coarse_n3 d_coarse_n2 d_coarse_n1 d_coarse_n0 d_modulus_n5 d_modulus_n4 d_modulus_n3
+ d_modulus_n2 d_modulus_n1 d_modulus_n0 ]
+ [lock lol bias_en_n band_n4 band_n3 band_n2 band_n1 band_n0 dco_fine_n8 dco_fine_n7 dco_fine_n6
+ dco_fine_n5 dco_fine_n4 dco_fine_n3 dco_fine_n2 dco_fine_n1 dco_fine_n0 fine_dtc_n8 fine_dtc_n7
+ fine_dtc_n6 fine_dtc_n5 fine_dtc_n4 fine_dtc_n3 fine_dtc_n2 fine_dtc_n1 fine_dtc_n0 trim_n3
+ trim_n2 trim_n1 trim_n0 trim_mode_n sign_n coarse_n3 coarse_n2 coarse_n1 coarse_n0 modulus_n5
+ modulus_n4 modulus_n3 modulus_n2 modulus_n1 modulus_n0 ] to_analog

.control
set num_threads=1
tran 10p 650n

* decode the inverted words
let modulus = 32*(v(modulus_n5) lt 0.9) + 16*(v(modulus_n4) lt 0.9) + 8*(v(modulus_n3) lt 0.9) + 4*(v(modulus_n2) lt 0.9) + 2*(v(modulus_n1) lt 0.9) + 1*(v(modulus_n0) lt 0.9)
let coarse = 8*(v(coarse_n3) lt 0.9) + 4*(v(coarse_n2) lt 0.9) + 2*(v(coarse_n1) lt 0.9) + 1*(v(coarse_n0) lt 0.9)
let fine_dtc = 256*(v(fine_dtc_n8) lt 0.9) + 128*(v(fine_dtc_n7) lt 0.9) + 64*(v(fine_dtc_n6) lt 0.9) + 32*(v(fine_dtc_n5) lt 0.9) + 16*(v(fine_dtc_n4) lt 0.9) + 8*(v(fine_dtc_n3) lt 0.9) + 4*(v(fine_dtc_n2) lt 0.9) + 2*(v(fine_dtc_n1) lt 0.9) + 1*(v(fine_dtc_n0) lt 0.9)
let dco_fine = 256*(v(dco_fine_n8) lt 0.9) + 128*(v(dco_fine_n7) lt 0.9) + 64*(v(dco_fine_n6) lt 0.9) + 32*(v(dco_fine_n5) lt 0.9) + 16*(v(dco_fine_n4) lt 0.9) + 8*(v(dco_fine_n3) lt 0.9) + 4*(v(dco_fine_n2) lt 0.9) + 2*(v(dco_fine_n1) lt 0.9) + 1*(v(dco_fine_n0) lt 0.9)
let band = 16*(v(band_n4) lt 0.9) + 8*(v(band_n3) lt 0.9) + 4*(v(band_n2) lt 0.9) + 2*(v(band_n1) lt 0.9) + 1*(v(band_n0) lt 0.9)
let trim = 8*(v(trim_n3) lt 0.9) + 4*(v(trim_n2) lt 0.9) + 2*(v(trim_n1) lt 0.9) + 1*(v(trim_n0) lt 0.9)
let trim_mode = v(trim_mode_n) lt 0.9
let sign = v(sign_n) lt 0.9
let bias_en = v(bias_en_n) lt 0.9
let locked = v(lock) gt 0.9
let lost = v(lol) gt 0.9

* sample 8 ns after each clk_fb rise
let k = -1
while k lt 60
  let at_time = 49n + k * 10n
  meas tran s_modulus find modulus at=$&at_time
  meas tran s_coarse find coarse at=$&at_time
  meas tran s_sign find sign at=$&at_time
  meas tran s_fine_dtc find fine_dtc at=$&at_time
  meas tran s_dco_fine find dco_fine at=$&at_time
  meas tran s_band find band at=$&at_time
  meas tran s_trim find trim at=$&at_time
  meas tran s_trim_mode find trim_mode at=$&at_time
  meas tran s_bias_en find bias_en at=$&at_time
  meas tran s_locked find locked at=$&at_time
  meas tran s_lost find lost at=$&at_time
  echo "edge $&k modulus = $&s_modulus coarse = $&s_coarse sign = $&s_sign fine_dtc = $&s_fine_dtc dco_fine = $&s_dco_fine band = $&s_band trim = $&s_trim trim_mode = $&s_trim_mode bias_en = $&s_bias_en lock = $&s_locked lol = $&s_lost"
  let k = k + 1
end
.endc

.end
