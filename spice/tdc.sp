* Vernier TDC
.subckt tdc vdd vss start stop clk q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0

* Hold start until the retiming pulse
* A start tap that returned low while its stop tap is still high would let the arbiter stack
* discharge y and flip a start-first decision. The latch keeps the start line high until the next
* clk edge, long after every stop tap has fallen.
* 1.68 um series PMOS for a rising sq about as fast as an inverter
xsset start sq sqn vdd vss tdc_nor2 wn=0.42 wp=1.68
xsrst pulse sqn sq vdd vss tdc_nor2 wn=0.42 wp=1.68
cw_sq sq vss 0.5f $ wire estimate
cw_sqn sqn vss 0.5f $ wire estimate

* Copy of the start latch's two gates on the stop line
* Inputs tied so that each gate switches as its latch counterpart does, through the same series
* stack, so the two inputs load the comparators alike and both paths slow together at low supply.
xpset stop vss pn vdd vss tdc_nor2 wn=0.42 wp=1.68
xprst vss pn p0 vdd vss tdc_nor2 wn=0.42 wp=1.68
xpload p0 pload vdd vss tdc_inv wn=0.42 wp=1.68 $ stands for the latch's feedback gate
cw_pn pn vss 0.5f $ wire estimate
cw_p0 p0 vss 0.5f $ wire estimate

* Centre the range
* One stop-line stage on the start path puts zero input near mid-range. The arbiter's own offset
* does not scale with the LSB, so zero input still moves with the corner.
xsd sq s0 vdd vss tdc_stop_delay

* Vernier stages, decision 0 first
xs0 vdd vss s0 s1 p0 p1 pulse pulseb keep rst q0 tdc_stage
xs1 vdd vss s1 s2 p1 p2 pulse pulseb keep rst q1 tdc_stage
xs2 vdd vss s2 s3 p2 p3 pulse pulseb keep rst q2 tdc_stage
xs3 vdd vss s3 s4 p3 p4 pulse pulseb keep rst q3 tdc_stage
xs4 vdd vss s4 s5 p4 p5 pulse pulseb keep rst q4 tdc_stage
xs5 vdd vss s5 s6 p5 p6 pulse pulseb keep rst q5 tdc_stage
xs6 vdd vss s6 s7 p6 p7 pulse pulseb keep rst q6 tdc_stage
xs7 vdd vss s7 s8 p7 p8 pulse pulseb keep rst q7 tdc_stage
xs8 vdd vss s8 s9 p8 p9 pulse pulseb keep rst q8 tdc_stage
xs9 vdd vss s9 s10 p9 p10 pulse pulseb keep rst q9 tdc_stage
xs10 vdd vss s10 s11 p10 p11 pulse pulseb keep rst q10 tdc_stage
xs11 vdd vss s11 s12 p11 p12 pulse pulseb keep rst q11 tdc_stage
xs12 vdd vss s12 s13 p12 p13 pulse pulseb keep rst q12 tdc_stage
xs13 vdd vss s13 s14 p13 p14 pulse pulseb keep rst q13 tdc_stage
xs14 vdd vss s14 s15 p14 p15 pulse pulseb keep rst q14 tdc_stage
xs15 vdd vss s15 s16 p15 pulse pulseb keep rst q15 tdc_last
cw_s16 s16 vss 0.5f $ wire estimate

* Retiming pulse on the rising edge of clk
* 1.2 um NMOS length for a pulse of about 1.1 ns at ss_hot. Below 1 um the pulse no longer reaches full swing.
xpdly clk pdly vdd vss tdc_inv wn=0.42 wp=0.42 nlength=1.2
* 3.36 um series NMOS pulls pulseb down early enough for the wide pulse inverter
xpnand clk pdly pulseb vdd vss tdc_nand2 wn=3.36 wp=0.84
* The pulse inverter drives 16 latch gates, the hold and clear inputs and 8 fF of wire. Its 6.72 um
* PMOS opens the latches' pull-down about 0.15 ns after clk at ss_hot, which the word's read 0.3 ns
* after clk needs once the keepers load q.
xpinv pulseb pulse vdd vss tdc_inv wn=1.68 wp=6.72
cw_pdly pdly vss 0.5f $ wire estimate
cw_pulseb pulseb vss 8f $ wire estimate, spans 16 stages
cw_pulse pulse vss 8f $ wire estimate, spans 16 stages

* Keeper clock
* The keepers' PMOS gates get their own inverter, so that their load stays off pulse.
xkdrv pulseb keep vdd vss tdc_inv wn=0.84 wp=1.68 $ drives 16 minimum gates and 8 fF of wire
cw_keep keep vss 8f $ wire estimate, spans 16 stages

* Clear the decisions after the retiming pulse
* rst rises only once pulse has fallen, and pulseb has risen one gate earlier, so every latch is
* shut before its decision is cleared. The clear ends about 2.2 ns after clk rises at ss_hot, ahead
* of the earliest start 3.5 ns after clk.
xrdly pulse rdly vdd vss tdc_inv wn=0.42 wp=0.42 plength=1.4 $ long PMOS sets the clear width
* The NOR drives one small gate and two inverters drive the clear line. Driving the 16 clear gates
* itself, its series PMOS pair reached only 0.96 V at ss, 1.71 V and -40 C before rdly shut it off.
xrnor pulse rdly rnor vdd vss tdc_nor2 wn=0.42 wp=1.68
xrbuf rnor rstb vdd vss tdc_inv wn=0.42 wp=0.84
xrdrv rstb rst vdd vss tdc_inv wn=1.68 wp=3.36 $ drives 16 clear gates and 8 fF of wire
cw_rdly rdly vss 0.5f $ wire estimate
cw_rnor rnor vss 0.5f $ wire estimate
cw_rstb rstb vss 0.5f $ wire estimate
cw_rst rst vss 8f $ wire estimate, spans 16 stages
.ends tdc

* One decision: two Vernier inverter pairs, arbiter and retiming latch
.subckt tdc_stage vdd vss sin sout pin pout pulse pulseb keep rst q
* Start line, slow
* minimum inverters, about 33 ps each
xsa sin sa vdd vss tdc_inv wn=0.42 wp=0.84
xsb sa sout vdd vss tdc_inv wn=0.42 wp=0.84

* Stop line, fast
* 1.61 um sets a stage 11 ps faster than the start line's with the arbiter's clock gate on pin
xpa pin pa vdd vss tdc_inv wn=1.61 wp=3.22
xpb pa pout vdd vss tdc_inv wn=1.61 wp=3.22

* Decide between falling sa and rising pin
* The arbiter needs the stop tap about one stop stage ahead of the start tap to call a tie, so it
* takes the stop tap from the stage input.
xarb sa pin rst qb vdd vss tdc_arbiter

* Retime on the clk pulse
xlatch qb pulse pulseb keep q vdd vss tdc_latch

cw_sa sa vss 0.5f $ wire estimate
cw_sout sout vss 0.5f $ wire estimate
cw_pa pa vss 0.5f $ wire estimate
cw_pout pout vss 0.5f $ wire estimate
cw_qb qb vss 0.5f $ wire estimate
.ends tdc_stage

* Last decision, with dummy loads in place of the next stage
.subckt tdc_last vdd vss sin sout pin pulse pulseb keep rst q
* Start line
xsa sin sa vdd vss tdc_inv wn=0.42 wp=0.84
xsb sa sout vdd vss tdc_inv wn=0.42 wp=0.84 $ load on sa only

* Stop load
xpa pin pa vdd vss tdc_inv wn=1.61 wp=3.22 $ load on pin only

* Decide and retime
xarb sa pin rst qb vdd vss tdc_arbiter
xlatch qb pulse pulseb keep q vdd vss tdc_latch

cw_sa sa vss 0.5f $ wire estimate
cw_sout sout vss 0.5f $ wire estimate
cw_pa pa vss 0.5f $ wire estimate
cw_qb qb vss 0.5f $ wire estimate
.ends tdc_last

* Stop-line stage without its decision
* The gate load on its input trims zero input. Each 0.6 um moves it about 5 ps later, and 1.89 um
* puts tt at about -0.7 LSB, between ss_hot and ff_cold.
.subckt tdc_stop_delay pin pout vdd vss
xpa pin pa vdd vss tdc_inv wn=1.61 wp=3.22
xpb pa pout vdd vss tdc_inv wn=1.61 wp=3.22
xload vss pin vss vss sky130_fd_pr__nfet_01v8 w=1.89 l=0.15 as=0.5481 ad=0.5481 ps=4.36 pd=4.36
cw_pa pa vss 0.5f $ wire estimate
cw_pout pout vss 0.5f $ wire estimate
.ends tdc_stop_delay

* Static arbiter, qb high when the stop edge came first
* y and qb form a cross-coupled pair. The stack pulls y down only while the start tap is still
* high and the stop tap is high, and the pair then regenerates to a full level even from a near
* tie. rst clears qb once a cycle, after the word has been retimed.
.subckt tdc_arbiter d ck rst qb vdd vss
* Stack
xmdat y d nmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum load on the start tap
xmev nmid ck vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 $ wide for a fast stack, and the stop taps were sized with this load

* y to qb
xmop qb y vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long, so a short clear overpowers it
xmon qb y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* qb back to y
xmkeep y qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long, so the stack overpowers it
xmfb y qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long, so a partly cleared qb already lets y rise

* Clear
xmrst qb rst vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 $ wins against xmop while y is low
cw_y y vss 0.3f $ wire estimate
.ends tdc_arbiter

* Clocked-inverter latch, transparent during the pulse
* A clocked keeper holds q between pulses. At a near tie the arbiter can still be resolving when
* the pulse ends, and a decision that arrives as the latch shuts would otherwise leave q between
* the rails for the whole cycle.
.subckt tdc_latch d ck ckb kck q vdd vss
* 3x the NMOS width for a balanced series pull-up
xmpd nup d vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xmpc q ckb nup vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xmnc q ck ndn vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.1856 ad=0.1856 ps=1.86 pd=1.86
xmnd ndn d vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.1856 ad=0.1856 ps=1.86 pd=1.86

* Keeper, off while the pulse is high
* It never fights the latch, so it cannot overturn a driven bit. Once the pulse ends it pulls a
* level left between the rails to the nearer rail.
* all minimum, since every gate it adds slows q and the pulse
xkinv q qk vdd vss tdc_inv wn=0.42 wp=0.42
xkpd kup qk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xkpc q kck kup vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ clock devices next to q, so no inner node shares charge onto it
xknc q ckb kdn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xknd kdn qk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends tdc_latch

.subckt tdc_inv a y vdd vss wn=0.42 wp=0.84 nlength=0.15 plength=0.15
xmn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={nlength} as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={plength} as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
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
