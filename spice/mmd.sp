* Multi-modulus divider

.subckt mmd vdd vss clk modulus5 modulus4 modulus3 modulus2 modulus1 modulus0 div

* modulus register
* The word is taken on e0 rising, which is also the div rising edge, so the
* word present at div rising edge k sets the length of cycle k.
xinv_e0 vdd vss e0b e0 mmd_inv wn=0.84 wp=1.68  $ six register clocks and the complement inverter
xinv_e0c vdd vss e0 e0c mmd_inv wn=0.65 wp=1.26  $ six register clocks
xreg0 vdd vss e0 e0c modulus0 p0 mmd_register  $ minimum, loaded once a cycle
xreg1 vdd vss e0 e0c modulus1 p1 mmd_register  $ minimum, loaded once a cycle
xreg2 vdd vss e0 e0c modulus2 p2 mmd_register  $ minimum, loaded once a cycle
xreg3 vdd vss e0 e0c modulus3 p3 mmd_register  $ minimum, loaded once a cycle
xreg4 vdd vss e0 e0c modulus4 p4 mmd_register  $ minimum, loaded once a cycle
xreg5 vdd vss e0 e0c modulus5 p5 mmd_register  $ minimum, loaded once a cycle

* stage 0, true single-phase at the clk rate
xa0 vdd vss clk b0 p0 e1 a0 xa0 xb0 mmd_prescaler wna=1 wpa=2 wnb=1.5 wpb=2 wn=2 wp=1.5 wo=3  $ a0 rises within one 156 ps clk low phase
xbuf_a0 vdd vss a0 a0n mmd_inv wn=1 wp=1.5  $ drives the clock buffer and the b0 flop
xbuf_a0n vdd vss a0n a0d mmd_inv wn=1.5 wp=3  $ clocks the three stage 1 flops
xb0 vdd vss clk a0n b0 mmd_flop wn=1 wp=1.5 wo=1.5  $ drives the b0 pair of the prescaler
xe0 vdd vss clk xb0 xa0 e1 e0b mmd_flop_and3 wn=1.5 wp=1 wo=2  $ xb0 settles last and sits next to the output node

* stage 1
xa1 vdd vss a0d b1 p1 e2 a1 xa1 mmd_toggle wn=1 wp=1.5 wo=2  $ xa1 rises through three PMOS in one 312 ps a0d low phase
xbuf_a1 vdd vss a1 a1n mmd_inv wn=0.42 wp=0.65  $ light load on a1
xbuf_a1n vdd vss a1n a1d mmd_inv wn=0.84 wp=1.68  $ clocks the three stage 2 flops
xb1 vdd vss a0d a1n b1 mmd_flop wn=0.42 wp=0.65 wo=0.84  $ drives the a1 gate and the clear request gate
xe1 vdd vss a0d e2 xa1 e1b mmd_flop_and2 wn=0.65 wp=1 wo=0.84  $ e1 must settle within two clk periods
xinv_e1 vdd vss e1b e1 mmd_inv wn=0.65 wp=1  $ e1 is on the stage 0 decision path

* stage 2
xa2 vdd vss a1d b2 p2 a3 a4 a2 xa2 mmd_toggle4 wn=0.65 wp=1 wo=0.84  $ four-high stack at 800 MHz
xb2 vdd vss a1d a2 b2b mmd_flop wn=0.42 wp=0.65 wo=0.65  $ minimum
xinv_b2 vdd vss b2b b2 mmd_inv wn=0.42 wp=0.65  $ minimum
xe2 vdd vss a1d a3 a4 xa2 e2b mmd_flop_and3 wn=0.65 wp=0.65 wo=0.65  $ three-high stack
xinv_e2 vdd vss e2b e2 mmd_inv wn=0.42 wp=0.65  $ minimum

* stage 3
xa3 vdd vss a2 b3 p3 a4 a3 xa3 mmd_toggle wn=0.42 wp=0.65 wo=0.65  $ 400 MHz, minimum
xb3 vdd vss a2 a3 b3b mmd_flop wn=0.42 wp=0.65 wo=0.65  $ minimum
xinv_b3 vdd vss b3b b3 mmd_inv wn=0.42 wp=0.65  $ minimum

* stage 4, held with a4 high while modulus5 is low
xa4 vdd vss a3 b4 p4 p5 a4 xa4 mmd_toggle_hold wn=0.42 wp=0.65 wo=0.65  $ 200 MHz, minimum
xb4 vdd vss a3 a4 b4b mmd_flop wn=0.42 wp=0.65 wo=0.65  $ minimum
xinv_b4 vdd vss b4b b4 mmd_inv wn=0.42 wp=0.65  $ minimum

* output pulse
* div is set by e0 and cleared by a clk flop, so that each edge leaves a clk flop through one
* gate and div is high for 14 clk periods at every corner, the width that the TADR's ramp-time
* instants are timed for. The request, b1 rising with a2 high for the second time, comes 12.9
* to 13.7 clk periods after the edge that sets div over the corners, because b1 runs on the
* divided clock a0d, and a clear taken straight from it fell 13.4 to 14.5 periods after that
* edge, across a retimer edge. The flop takes the request at the 14th clk edge, where a0 is low.
* a0 is high at the 13th, and the request is still low at the 12th. None of stages 0 to 2
* swallows in that span at the moduli in use, 28 to 32.
xnand_request vdd vss b1 a2 hold request_b mmd_nand3 wn=1 wp=0.65  $ b1, the last to arrive, nearest the output
xinv_request vdd vss request_b request mmd_inv wn=0.65 wp=1
xclear vdd vss clk a0 request clear mmd_flop_en wd=0.42 wn=1.5 wp=0.65 wo=2  $ a minimum gate on a0, because a0d falls half a period after its clk edge at ss, 1.71 V, -40 C
xinv_clear vdd vss clear clear_b mmd_inv wn=0.65 wp=1.3
xoai_div vdd vss z clear e0b div mmd_oai21 wn=2 wp=2 wh=1.3  $ drives about 25 fF of div load, and clear pulls it down directly
xnand_z vdd vss div clear_b z mmd_nand2 wn=0.65 wp=1  $ holds div low once clear has ended
xhold vdd vss b2 z hold mmd_flop wn=0.42 wp=0.65 wo=0.65  $ minimum

* wire estimates
cw_clk clk vss 3f  $ wire estimate
cw_a0 a0 vss 2f  $ wire estimate
cw_a0n a0n vss 1f  $ wire estimate
cw_a0d a0d vss 4f  $ wire estimate
cw_e0b e0b vss 2f  $ wire estimate
cw_e0c e0c vss 3f  $ wire estimate
cw_b0 b0 vss 1.5f  $ wire estimate
cw_xa0 xa0 vss 1f  $ wire estimate
cw_xb0 xb0 vss 1f  $ wire estimate
cw_e0 e0 vss 6f  $ wire estimate
cw_e1 e1 vss 2f  $ wire estimate
cw_e1b e1b vss 1f  $ wire estimate
cw_a1 a1 vss 2f  $ wire estimate
cw_a1n a1n vss 1f  $ wire estimate
cw_a1d a1d vss 3f  $ wire estimate
cw_b1 b1 vss 2f  $ wire estimate
cw_xa1 xa1 vss 1f  $ wire estimate
cw_e2 e2 vss 1.5f  $ wire estimate
cw_e2b e2b vss 1f  $ wire estimate
cw_a2 a2 vss 3f  $ wire estimate
cw_b2 b2 vss 2f  $ wire estimate
cw_b2b b2b vss 1f  $ wire estimate
cw_xa2 xa2 vss 1f  $ wire estimate
cw_a3 a3 vss 3f  $ wire estimate
cw_b3 b3 vss 1f  $ wire estimate
cw_b3b b3b vss 1f  $ wire estimate
cw_a4 a4 vss 3f  $ wire estimate
cw_b4 b4 vss 1f  $ wire estimate
cw_b4b b4b vss 1f  $ wire estimate
cw_z z vss 1.5f  $ wire estimate
cw_request_b request_b vss 1f  $ wire estimate
cw_request request vss 1f  $ wire estimate
cw_clear clear vss 2f  $ wire estimate
cw_clear_b clear_b vss 1f  $ wire estimate
cw_hold hold vss 1f  $ wire estimate
cw_div div vss 2f  $ wire estimate
cw_p0 p0 vss 2f  $ wire estimate
cw_p1 p1 vss 2f  $ wire estimate
cw_p2 p2 vss 2f  $ wire estimate
cw_p3 p3 vss 2f  $ wire estimate
cw_p4 p4 vss 2f  $ wire estimate
cw_p5 p5 vss 2f  $ wire estimate
.ends

* true single-phase flop, q = not d
.subckt mmd_flop vdd vss clk d q wn=0.42 wp=0.65 wo=0.65
xp1 t1 d vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
xp1c x clk t1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
xn1 x d vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
* precharged stage
xp2 y clk vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
xn2 y x s2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xn2c s2 clk vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
* output latch
xp3 q y vdd vdd sky130_fd_pr__pfet_01v8 w={wo} l=0.15 as={0.29*wo} ad={0.29*wo} ps={2*(wo+0.29)} pd={2*(wo+0.29)}
xn3 q y s3 vss sky130_fd_pr__nfet_01v8 w={wo} l=0.15 as={0.29*wo} ad={0.29*wo} ps={2*(wo+0.29)} pd={2*(wo+0.29)}
xn3c s3 clk vss vss sky130_fd_pr__nfet_01v8 w={wo} l=0.15 as={0.29*wo} ad={0.29*wo} ps={2*(wo+0.29)} pd={2*(wo+0.29)}
cw_y y vss 0.5f  $ wire estimate
.ends

* true single-phase flop with an enable, q = (not d) and e
* e acts in the precharged stage, so it need only be high at the clock edge, and q stays low
* without a glitch while it is not set.
.subckt mmd_flop_en vdd vss clk d e q wd=0.42 wn=0.42 wp=0.65 wo=0.65
xp1 t1 d vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
xp1c x clk t1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
xn1 x d vss vss sky130_fd_pr__nfet_01v8 w={wd} l=0.15 as={0.29*wd} ad={0.29*wd} ps={2*(wd+0.29)} pd={2*(wd+0.29)}
* precharged stage
xp2 y clk vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
xn2 y x s1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xn2e s1 e s2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xn2c s2 clk vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
* output latch
xp3 q y vdd vdd sky130_fd_pr__pfet_01v8 w={wo} l=0.15 as={0.29*wo} ad={0.29*wo} ps={2*(wo+0.29)} pd={2*(wo+0.29)}
xn3 q y s3 vss sky130_fd_pr__nfet_01v8 w={wo} l=0.15 as={0.29*wo} ad={0.29*wo} ps={2*(wo+0.29)} pd={2*(wo+0.29)}
xn3c s3 clk vss vss sky130_fd_pr__nfet_01v8 w={wo} l=0.15 as={0.29*wo} ad={0.29*wo} ps={2*(wo+0.29)} pd={2*(wo+0.29)}
cw_y y vss 0.5f  $ wire estimate
.ends

* first-stage state flop, a' = not (a or b and p and m)
* The input gate is split into two halves with two-high pull-ups, and the
* precharged stage takes their AND. A single gate would put the late b behind
* a in a three-high PMOS stack, which misses the clk low phase at ss_hot.
.subckt mmd_prescaler vdd vss clk b p m a xa xb wna=1 wpa=2 wnb=1.5 wpb=2 wn=2 wp=1.5 wo=3
* input half on a
xpa ta a vdd vdd sky130_fd_pr__pfet_01v8 w={wpa} l=0.15 as={0.29*wpa} ad={0.29*wpa} ps={2*(wpa+0.29)} pd={2*(wpa+0.29)}
xpac xa clk ta vdd sky130_fd_pr__pfet_01v8 w={wpa} l=0.15 as={0.29*wpa} ad={0.29*wpa} ps={2*(wpa+0.29)} pd={2*(wpa+0.29)}
xna xa a vss vss sky130_fd_pr__nfet_01v8 w={wna} l=0.15 as={0.29*wna} ad={0.29*wna} ps={2*(wna+0.29)} pd={2*(wna+0.29)}
* input half on b, p and m
xpb tb b vdd vdd sky130_fd_pr__pfet_01v8 w={wpb} l=0.15 as={0.29*wpb} ad={0.29*wpb} ps={2*(wpb+0.29)} pd={2*(wpb+0.29)}
xpp tb p vdd vdd sky130_fd_pr__pfet_01v8 w={wpb} l=0.15 as={0.29*wpb} ad={0.29*wpb} ps={2*(wpb+0.29)} pd={2*(wpb+0.29)}
xpm tb m vdd vdd sky130_fd_pr__pfet_01v8 w={wpb} l=0.15 as={0.29*wpb} ad={0.29*wpb} ps={2*(wpb+0.29)} pd={2*(wpb+0.29)}
xpbc xb clk tb vdd sky130_fd_pr__pfet_01v8 w={wpb} l=0.15 as={0.29*wpb} ad={0.29*wpb} ps={2*(wpb+0.29)} pd={2*(wpb+0.29)}
xnb xb b m1 vss sky130_fd_pr__nfet_01v8 w={wnb} l=0.15 as={0.29*wnb} ad={0.29*wnb} ps={2*(wnb+0.29)} pd={2*(wnb+0.29)}
xnp m1 p m2 vss sky130_fd_pr__nfet_01v8 w={wnb} l=0.15 as={0.29*wnb} ad={0.29*wnb} ps={2*(wnb+0.29)} pd={2*(wnb+0.29)}
xnm m2 m vss vss sky130_fd_pr__nfet_01v8 w={wnb} l=0.15 as={0.29*wnb} ad={0.29*wnb} ps={2*(wnb+0.29)} pd={2*(wnb+0.29)}
* precharged stage
xp2 y clk vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
xn2a y xa s1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xn2b s1 xb s2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xn2c s2 clk vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
* output latch
xp3 a y vdd vdd sky130_fd_pr__pfet_01v8 w={wo} l=0.15 as={0.29*wo} ad={0.29*wo} ps={2*(wo+0.29)} pd={2*(wo+0.29)}
xn3 a y s3 vss sky130_fd_pr__nfet_01v8 w={wo} l=0.15 as={0.29*wo} ad={0.29*wo} ps={2*(wo+0.29)} pd={2*(wo+0.29)}
xn3c s3 clk vss vss sky130_fd_pr__nfet_01v8 w={wo} l=0.15 as={0.29*wo} ad={0.29*wo} ps={2*(wo+0.29)} pd={2*(wo+0.29)}
cw_y y vss 0.5f  $ wire estimate
.ends

* true single-phase flop, q = not (d1 and d2)
.subckt mmd_flop_and2 vdd vss clk d1 d2 q wn=0.42 wp=0.65 wo=0.65
xp1a t1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
xp1b t1 d2 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
xp1c x clk t1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
xn1a x d1 m1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xn1b m1 d2 vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
* precharged stage
xp2 y clk vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
xn2 y x s2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xn2c s2 clk vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
* output latch
xp3 q y vdd vdd sky130_fd_pr__pfet_01v8 w={wo} l=0.15 as={0.29*wo} ad={0.29*wo} ps={2*(wo+0.29)} pd={2*(wo+0.29)}
xn3 q y s3 vss sky130_fd_pr__nfet_01v8 w={wo} l=0.15 as={0.29*wo} ad={0.29*wo} ps={2*(wo+0.29)} pd={2*(wo+0.29)}
xn3c s3 clk vss vss sky130_fd_pr__nfet_01v8 w={wo} l=0.15 as={0.29*wo} ad={0.29*wo} ps={2*(wo+0.29)} pd={2*(wo+0.29)}
cw_y y vss 0.5f  $ wire estimate
.ends

* true single-phase flop, q = not (d1 and d2 and d3)
.subckt mmd_flop_and3 vdd vss clk d1 d2 d3 q wn=0.42 wp=0.65 wo=0.65
xp1a t1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
xp1b t1 d2 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
xp1d t1 d3 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
xp1c x clk t1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
xn1a x d1 m1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xn1b m1 d2 m2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xn1d m2 d3 vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
* precharged stage
xp2 y clk vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
xn2 y x s2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xn2c s2 clk vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
* output latch
xp3 q y vdd vdd sky130_fd_pr__pfet_01v8 w={wo} l=0.15 as={0.29*wo} ad={0.29*wo} ps={2*(wo+0.29)} pd={2*(wo+0.29)}
xn3 q y s3 vss sky130_fd_pr__nfet_01v8 w={wo} l=0.15 as={0.29*wo} ad={0.29*wo} ps={2*(wo+0.29)} pd={2*(wo+0.29)}
xn3c s3 clk vss vss sky130_fd_pr__nfet_01v8 w={wo} l=0.15 as={0.29*wo} ad={0.29*wo} ps={2*(wo+0.29)} pd={2*(wo+0.29)}
cw_y y vss 0.5f  $ wire estimate
.ends

* divide-by-2/3 state flop, a' = not (a or b and p and m)
* The first-stage node xa holds a' before the edge and feeds the end-of-cycle flop.
.subckt mmd_toggle vdd vss clk b p m a xa wn=0.42 wp=0.65 wo=0.65
xp1a t1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
xp1b t2 b t1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
xp1p t2 p t1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
xp1m t2 m t1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
xp1c xa clk t2 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
xn1a xa a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xn1b xa b m1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xn1p m1 p m2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xn1m m2 m vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
* precharged stage
xp2 y clk vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
xn2 y xa s2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xn2c s2 clk vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
* output latch
xp3 a y vdd vdd sky130_fd_pr__pfet_01v8 w={wo} l=0.15 as={0.29*wo} ad={0.29*wo} ps={2*(wo+0.29)} pd={2*(wo+0.29)}
xn3 a y s3 vss sky130_fd_pr__nfet_01v8 w={wo} l=0.15 as={0.29*wo} ad={0.29*wo} ps={2*(wo+0.29)} pd={2*(wo+0.29)}
xn3c s3 clk vss vss sky130_fd_pr__nfet_01v8 w={wo} l=0.15 as={0.29*wo} ad={0.29*wo} ps={2*(wo+0.29)} pd={2*(wo+0.29)}
cw_y y vss 0.5f  $ wire estimate
.ends

* state flop of stage 2, a' = not (a or b and p and m1 and m2)
.subckt mmd_toggle4 vdd vss clk b p m1 m2 a xa wn=0.42 wp=0.65 wo=0.65
xp1a t1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
xp1b t2 b t1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
xp1p t2 p t1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
xp1m t2 m1 t1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
xp1n t2 m2 t1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
xp1c xa clk t2 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
xn1a xa a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xn1b xa b m1n vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xn1p m1n p m2n vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xn1m m2n m1 m3n vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xn1n m3n m2 vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
* precharged stage
xp2 y clk vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
xn2 y xa s2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xn2c s2 clk vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
* output latch
xp3 a y vdd vdd sky130_fd_pr__pfet_01v8 w={wo} l=0.15 as={0.29*wo} ad={0.29*wo} ps={2*(wo+0.29)} pd={2*(wo+0.29)}
xn3 a y s3 vss sky130_fd_pr__nfet_01v8 w={wo} l=0.15 as={0.29*wo} ad={0.29*wo} ps={2*(wo+0.29)} pd={2*(wo+0.29)}
xn3c s3 clk vss vss sky130_fd_pr__nfet_01v8 w={wo} l=0.15 as={0.29*wo} ad={0.29*wo} ps={2*(wo+0.29)} pd={2*(wo+0.29)}
cw_y y vss 0.5f  $ wire estimate
.ends

* state flop of stage 4, a' = not (e and (a or b and p))
* With e low the flop parks at a = 1, so stage 3 sees a steady mod input and
* stage 4 restarts in step when e rises.
.subckt mmd_toggle_hold vdd vss clk b p e a xa wn=0.42 wp=0.65 wo=0.65
xp1e t2 e vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
xp1a t1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
xp1b t2 b t1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
xp1p t2 p t1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
xp1c xa clk t2 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
xn1e xa e m1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xn1a m1 a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xn1b m1 b m2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xn1p m2 p vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
* precharged stage
xp2 y clk vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
xn2 y xa s2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xn2c s2 clk vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
* output latch
xp3 a y vdd vdd sky130_fd_pr__pfet_01v8 w={wo} l=0.15 as={0.29*wo} ad={0.29*wo} ps={2*(wo+0.29)} pd={2*(wo+0.29)}
xn3 a y s3 vss sky130_fd_pr__nfet_01v8 w={wo} l=0.15 as={0.29*wo} ad={0.29*wo} ps={2*(wo+0.29)} pd={2*(wo+0.29)}
xn3c s3 clk vss vss sky130_fd_pr__nfet_01v8 w={wo} l=0.15 as={0.29*wo} ad={0.29*wo} ps={2*(wo+0.29)} pd={2*(wo+0.29)}
cw_y y vss 0.5f  $ wire estimate
.ends

* dynamic master-slave register, q = d after the rising edge of ck
.subckt mmd_register vdd vss ck ckb d q wn=0.42 wp=0.42
* master, open while ck is low
xpm tm d vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
xpmc mid ck tm vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
xnmc mid ckb bm vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xnm bm d vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
* slave, open while ck is high
xps ts mid vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
xpsc q ckb ts vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
xnsc q ck bs vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xns bs mid vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
cw_mid mid vss 0.5f  $ wire estimate
.ends

.subckt mmd_inv vdd vss a y wn=0.42 wp=0.65
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
.ends

.subckt mmd_nand2 vdd vss a b y wn=0.42 wp=0.65
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
xna y a m vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xnb m b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
.ends

* y = not ((a or b) and c); c sets y high, b pulls it low, a holds it low
.subckt mmd_oai21 vdd vss a b c y wn=0.42 wp=0.65 wh=0.42
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
xpa h a vdd vdd sky130_fd_pr__pfet_01v8 w={wh} l=0.15 as={0.29*wh} ad={0.29*wh} ps={2*(wh+0.29)} pd={2*(wh+0.29)}
xpb y b h vdd sky130_fd_pr__pfet_01v8 w={wh} l=0.15 as={0.29*wh} ad={0.29*wh} ps={2*(wh+0.29)} pd={2*(wh+0.29)}
xnc y c m vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xna m a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xnb m b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
.ends

.subckt mmd_nand3 vdd vss a b c y wn=0.42 wp=0.65
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
xna y a m1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xnb m1 b m2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xnc m2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
.ends
