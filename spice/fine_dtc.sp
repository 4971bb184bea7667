* fine DTC
.subckt fine_dtc vdd vss ibias in code8 code7 code6 code5 code4 code3 code2 code1 code0 out

* input buffer
xbuf1p inb in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbuf1n inb in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* sized for the 24 um of switch and precharge gates
xbuf2p start inb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xbuf2n start inb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* slope current
* 20 uA from the bias into the diode, mirrored 50 times
xdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsource tail ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=50 as=0.58 ad=0.58 ps=4.58 pd=4.58
* 3.4 pF on the mirror gate. The tail steps up from ground at each start and lifts the gate by about 0.1 V, so a ramp draws about 2 mA, and the decap holds that lift nearly constant over one ramp.
xdecap ibias vss vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 m=2 as=5.8 ad=5.8 ps=40.58 pd=40.58

* ramp
* precharge settles the full bank well inside the 5 ns low phase
xprecharge ramp start vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
* switch doubles as the tail's cascode
xswitch ramp start tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58

* code inverters
* Scaled to a quarter of the bit, at least one unit. The bank gates from bit 2 up then share one time constant, so the weights stay binary, and code8 loads the logic with only about 90 fF.
xinv8p select8 code8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=64 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinv8n select8 code8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=64 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinv7p select7 code7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=32 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinv7n select7 code7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinv6p select6 code6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=16 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinv6n select6 code6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinv5p select5 code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinv5n select5 code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinv4p select4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinv4n select4 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinv3p select3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinv3n select3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinv2p select2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinv2n select2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinv1p select1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinv1n select1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinv0p select0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinv0n select0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* capacitor bank
* Minimum PMOS units with the channel on the ramp. A unit only holds charge while the ramp is above about 1.1 V, so the slope at the sense threshold does not depend on the code.
xbank8 ramp select8 ramp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=256 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xbank7 ramp select7 ramp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=128 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xbank6 ramp select6 ramp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=64 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xbank5 ramp select5 ramp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=32 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xbank4 ramp select4 ramp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=16 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xbank3 ramp select3 ramp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xbank2 ramp select2 ramp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xbank1 ramp select1 ramp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xbank0 ramp select0 ramp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* sense and sharpen
xsensep sense ramp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsensen sense ramp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdrivep drive sense vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdriven drive sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xoutp out drive vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xoutn out drive vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* wire estimate
cw_inb inb vss 1f
cw_start start vss 4f
cw_ibias ibias vss 5f
cw_tail tail vss 3f
cw_ramp ramp vss 12f
cw_sense sense vss 1f
cw_drive drive vss 1f
cw_select8 select8 vss 9f
cw_select7 select7 vss 5f
cw_select6 select6 vss 3f
cw_select5 select5 vss 2f
cw_select4 select4 vss 1f
cw_select3 select3 vss 1f
cw_select2 select2 vss 1f
cw_select1 select1 vss 1f
cw_select0 select0 vss 1f
.ends
