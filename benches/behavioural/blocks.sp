* Behavioural DCO and divider

* Verilog-A DCO, fitted at the corner
.subckt dco vdd vss ibias band4 band3 band2 band1 band0 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 outp outn clk
+ f_preset=3.05e9 band_preset=16 fine_preset=256 band_step=15e6 fine_step=110e3
ndco vdd vss band4 band3 band2 band1 band0 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 clk dco_va
.model dco_va dco_model f_preset={f_preset} band_preset={band_preset} fine_preset={fine_preset}
+ band_step={band_step} fine_step={fine_step}
xtail ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ stands for the tail mirror input
rp outp vdd 1k
rn outn vdd 1k
.ends dco
