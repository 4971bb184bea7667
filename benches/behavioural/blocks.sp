* Event-exact DCO

* The fitted tuning law sets the control of an XSPICE oscillator, whose edges fall at computed
* times. The event clock goes to the divider in the logic image, and a bridge with the buffer's
* edge rate gives the analog clock for the TADR and the driver.
.subckt dco vdd vss ibias band4 band3 band2 band1 band0 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 outp outn clk clk_event
+ f_preset=3.05e9 band_preset=16 fine_preset=256 band_step=15e6 fine_step=110e3
ntune vdd vss band4 band3 band2 band1 band0 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 tune dco_tune_va
.model dco_tune_va dco_tune f_preset={f_preset} band_preset={band_preset} fine_preset={fine_preset}
+ band_step={band_step} fine_step={fine_step}
aoscillator tune clk_event event_oscillator
abuffer [ clk_event ] [ clk ] clock_bridge
xtail ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ stands for the tail mirror input
rp outp vdd 1k
rn outn vdd 1k
.ends dco

* control in GHz, one edge each way a period, no added delay
.model event_oscillator d_osc(cntl_array=[1 10] freq_array=[1e9 10e9] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-15 fall_delay=1e-15)
.model clock_bridge dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=40p t_fall=40p)
.model divider_bridge dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=40p t_fall=40p)
