* Vernier TDC
.subckt tdc vdd vss start stop clk q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0

* Hold start until the retiming pulse
* The sampler has no input stage, so a start tap that returned low while its stop tap is still high
* would discharge the sampler and flip the decision. The latch keeps the start line high until
* the next clk edge, long after every stop tap has fallen.
xsset start sq sqn vdd vss tdc_nor2 wn=0.42 wp=1.68
xsrst pulse sqn sq vdd vss tdc_nor2 wn=0.42 wp=1.68
cw_sq sq vss 0.5f $ wire estimate
cw_sqn sqn vss 0.5f $ wire estimate

* Offset on the stop line
* First gate matches the latch input, so the two comparator outputs see equal loads.
xoffa stop offa vdd vss tdc_inv wn=0.42 wp=1.68 l=0.15
xoffb offa p0 vdd vss tdc_inv wn=0.84 wp=1.68 l=0.35
cw_offa offa vss 0.5f $ wire estimate
cw_p0 p0 vss 0.5f $ wire estimate

* Vernier stages, decision 0 first
xs0 vdd vss sq s1 p0 p1 pulse pulseb q0 tdc_stage
xs1 vdd vss s1 s2 p1 p2 pulse pulseb q1 tdc_stage
xs2 vdd vss s2 s3 p2 p3 pulse pulseb q2 tdc_stage
xs3 vdd vss s3 s4 p3 p4 pulse pulseb q3 tdc_stage
xs4 vdd vss s4 s5 p4 p5 pulse pulseb q4 tdc_stage
xs5 vdd vss s5 s6 p5 p6 pulse pulseb q5 tdc_stage
xs6 vdd vss s6 s7 p6 p7 pulse pulseb q6 tdc_stage
xs7 vdd vss s7 s8 p7 p8 pulse pulseb q7 tdc_stage
xs8 vdd vss s8 s9 p8 p9 pulse pulseb q8 tdc_stage
xs9 vdd vss s9 s10 p9 p10 pulse pulseb q9 tdc_stage
xs10 vdd vss s10 s11 p10 p11 pulse pulseb q10 tdc_stage
xs11 vdd vss s11 s12 p11 p12 pulse pulseb q11 tdc_stage
xs12 vdd vss s12 s13 p12 p13 pulse pulseb q12 tdc_stage
xs13 vdd vss s13 s14 p13 p14 pulse pulseb q13 tdc_stage
xs14 vdd vss s14 s15 p14 p15 pulse pulseb q14 tdc_stage
xs15 vdd vss s15 s16 p15 p16 pulse pulseb q15 tdc_stage

* End loads
* The last stop tap gets the gate load of a next stage, so decision 15 sees the same stop delay as the rest.
xendp p16 pend vdd vss tdc_inv wn=1.5 wp=3.0 l=0.15
cw_s16 s16 vss 0.5f $ wire estimate
cw_pend pend vss 0.5f $ wire estimate

* Retiming pulse on the rising edge of clk
xpdly clk pdly vdd vss tdc_inv wn=0.42 wp=0.42 l=2
xpnand clk pdly pulseb vdd vss tdc_nand2 wn=1.68 wp=0.84
xpinv pulseb pulse vdd vss tdc_inv wn=1.26 wp=2.52 l=0.15
cw_pdly pdly vss 0.5f $ wire estimate
cw_pulseb pulseb vss 8f $ wire estimate, spans 16 stages
cw_pulse pulse vss 8f $ wire estimate, spans 16 stages
.ends tdc

* One decision: two Vernier inverter pairs, sampler and retiming latch
.subckt tdc_stage vdd vss sin sout pin pout pulse pulseb q
* Start line, slow
xsa sin sa vdd vss tdc_inv wn=0.42 wp=0.84 l=0.15
xsb sa sout vdd vss tdc_inv wn=0.42 wp=0.84 l=0.15

* Stop line, fast
xpa pin pa vdd vss tdc_inv wn=1.5 wp=3.0 l=0.15
xpb pa pout vdd vss tdc_inv wn=1.5 wp=3.0 l=0.15

* Sample falling sa on rising pout
xsamp sa pout qb vdd vss tdc_sampler

* Retime on the clk pulse
xlatch qb pulse pulseb q vdd vss tdc_latch

cw_sa sa vss 0.5f $ wire estimate
cw_sout sout vss 0.5f $ wire estimate
cw_pa pa vss 0.5f $ wire estimate
cw_pout pout vss 0.5f $ wire estimate
cw_qb qb vss 0.5f $ wire estimate
.ends tdc_stage

* Dynamic sampler, low when the start edge came first
* Y is precharged while the stop tap is low and can only fall, so a late start edge cannot change it.
.subckt tdc_sampler d ck qb vdd vss
xmpre y ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmdat y d nmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmev nmid ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmop qb y vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmock qb ck nout vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmon nout y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* Weak keeper closes a loop with the output stage while the stop tap is high, so a near tie
* resolves to a full level instead of leaving y and qb halfway.
xmkeep y qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
cw_y y vss 0.3f $ wire estimate
.ends tdc_sampler

* Clocked-inverter latch, transparent during the pulse
.subckt tdc_latch d ck ckb q vdd vss
xmpd nup d vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xmpc q ckb nup vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xmnc q ck ndn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmnd ndn d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends tdc_latch

.subckt tdc_inv a y vdd vss wn=0.42 wp=0.84 l=0.15
xmn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
.ends tdc_inv

.subckt tdc_nand2 a b y vdd vss wn=0.84 wp=0.84
xmna y a nmid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xmnb nmid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
.ends tdc_nand2

.subckt tdc_nor2 a b y vdd vss wn=0.42 wp=1.68
xmna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xmnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xmpa nmid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
xmpb y b nmid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
.ends tdc_nor2
