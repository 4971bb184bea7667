* TADR retimer
.subckt retimer vdd vss clk div c3 c2 c1 c0 c3b c2b c1b c0b sgn sgnb tm seenb
+ tdiv start_main start_aux tap11b tap11c ramp_time5 ramp_time4 ramp_time3 ramp_time2 ramp_time1 ramp_time0

* clock buffer for the retimer
xkb1p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=2 $ clki and gckn must reach both rails at ss_hot
xkb1n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=2
xkb2p clki clkb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=3
xkb2n clki clkb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=3
cw_clki clki vss 8f $ wire estimate

* gated clocks for the ramp-time chain, both phases
* They run in trim mode only and stop low once out_main has fired, so the chain keeps the
* instant of the crossing. Stopping low never makes a rising edge, which would shift the chain.
* The half-period stages are latches open while clk is low, because a TSPC flop on the inverted
* clock could not precharge in the short clk-high phase and took falling data a period late.
xgk1 gckb clk tm seenb vdd vss tadr_nand3
xgk2p gck gckb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=2 $ five TSPC clocks
xgk2n gck gckb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=2
xgn1 gcknb clkb tm seenb vdd vss tadr_nand3
xgn2p gckn gcknb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgn2n gckn gcknb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
cw_gck gck vss 6f $ wire estimate
cw_gckn gckn vss 4f $ wire estimate

* retimer chain, ten matched stages
xf1 div clki tap1 vdd vss tadr_flop
xf2 tap1 clki tap2 vdd vss tadr_flop
xf3 tap2 clki tap3 vdd vss tadr_flop
xf4 tap3 clki tap4 vdd vss tadr_flop
xf5 tap4 clki tap5 vdd vss tadr_flop
xf6 tap5 clki tap6 vdd vss tadr_flop
xf7 tap6 clki tap7 vdd vss tadr_flop
xf8 tap7 clki tap8 vdd vss tadr_flop
xf9 tap8 clki tap9 vdd vss tadr_flop
xf10 tap9 clki tap10 vdd vss tadr_flop

* tap 11, the latch and clear timing
xf11 tap10 clki tap11 vdd vss tadr_flop

* ramp-time chain
* div is high for twelve periods at every modulus, so tap 11 falls 13 periods after t_div. A
* latch open while clk is low carries that edge to the gated clock, half a period from either
* clock edge, because a flop on the later gated clock took tap 11 in the same edge.
* Instant k is the gated edge 16 + k/2 periods after t_div. ramp_time[k] is still high when
* the clocks stop before instant k, so the word is a thermometer code with more ones for an
* earlier crossing. The ramp window lies between instants 1 and 4, and the sequencer keeps the
* first trim code, counted up from 0, that reads ramp_time[1] = 0 and ramp_time[4] = 1.
xlk tap11 clkb clki lock lockb vdd vss retimer_latch
xc2 lock gck lock2b vdd vss tadr_tspc
xc3 lock2b gck lock3 vdd vss tadr_tspc
xc4 lock3 gck ramp_time0 vdd vss tadr_flop
xc5 ramp_time0 gck ramp_time2 vdd vss tadr_flop
xc6 ramp_time2 gck ramp_time4 vdd vss tadr_flop
xh4 ramp_time0 gckn gcknb ramp_time1 half4b vdd vss retimer_latch
xh5 ramp_time2 gckn gcknb ramp_time3 half5b vdd vss retimer_latch
xh6 ramp_time4 gckn gcknb ramp_time5 half6b vdd vss retimer_latch

* tap 11 copies for the latch and clear timing, kept off the retimer taps
xt11ap tap11b tap11 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xt11an tap11b tap11 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xt11bp tap11c tap11b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xt11bn tap11c tap11b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* leaf inverters, one on every tap
xlf1p lf1 tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlf1n lf1 tap1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xlf2p lf2 tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlf2n lf2 tap2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xlf3p lf3 tap3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlf3n lf3 tap3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xlf4p lf4 tap4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlf4n lf4 tap4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xlf5p lf5 tap5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlf5n lf5 tap5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xlf6p lf6 tap6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlf6n lf6 tap6 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xlf7p lf7 tap7 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlf7n lf7 tap7 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xlf8p lf8 tap8 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlf8n lf8 tap8 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xlf9p lf9 tap9 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlf9n lf9 tap9 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xlf10p lf10 tap10 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlf10n lf10 tap10 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* replica leaf on tap 10
* The replica has a leaf of its own, because sharing leaf 10 with the pick tree made t_div depend
* on the code (41 ps early at m = 4, 83 ps at m = 1 and 9). Taps 1 to 9 carry a matching gate load.
xlf10rp lf10r tap10 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlf10rn lf10r tap10 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xdl1p vdd tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdl1n vss tap1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xdl2p vdd tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdl2n vss tap2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xdl3p vdd tap3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdl3n vss tap3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xdl4p vdd tap4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdl4n vss tap4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xdl5p vdd tap5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdl5n vss tap5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xdl6p vdd tap6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdl6n vss tap6 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xdl7p vdd tap7 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdl7n vss tap7 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xdl8p vdd tap8 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdl8n vss tap8 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xdl9p vdd tap9 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdl9n vss tap9 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* pick tap[10-m] through a balanced tree
* Every leaf passes four gates, and the divider edge passes a replica of them, so INP is exactly
* m periods without retiming the pick.
xt01 lf10 lf9 c0 c0b n01 vdd vss tadr_mux
xt23 lf8 lf7 c0 c0b n23 vdd vss tadr_mux
xt45 lf6 lf5 c0 c0b n45 vdd vss tadr_mux
xt67 lf4 lf3 c0 c0b n67 vdd vss tadr_mux
xt89 lf2 lf1 c0 c0b n89 vdd vss tadr_mux
xt03 n01 n23 c1 c1b n03 vdd vss tadr_mux
xt47 n45 n67 c1 c1b n47 vdd vss tadr_mux
xt8b n89 vdd c1 c1b n8b vdd vss tadr_mux
xt07 n03 n47 c2 c2b n07 vdd vss tadr_mux
xt8c n8b vdd c2 c2b n8c vdd vss tadr_mux
xtop n07 n8c c3 c3b pick vdd vss tadr_mux

* replica path for the divider edge
xr1 lf10r vdd vss vdd r1 vdd vss tadr_mux
xr2 r1 vdd vss vdd r2 vdd vss tadr_mux
xr3 r2 vdd vss vdd r3 vdd vss tadr_mux
xr4 r3 vdd vss vdd r4 vdd vss tadr_mux

* matched output inverters, each loaded by two steering gates and one PFD clock input
xsbp startsel pick vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xsbn startsel pick vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xrbp tdiv r4 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xrbn tdiv r4 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
cw_startsel startsel vss 4f $ wire estimate
cw_tdiv tdiv vss 4f $ wire estimate
xdsp vdd startsel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ the PFD clock input's gates, to match tdiv
xdsn vss startsel vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* steer INP by sign
xsm startsel tdiv sgn sgnb start_main vdd vss tadr_mux
xsa tdiv startsel sgn sgnb start_aux vdd vss tadr_mux
.ends retimer

* TSPC flop, output inverted
.subckt tadr_tspc d clk qb vdd vss
xp1 n1 d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xp2 x clk n1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn1 x d vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xp3 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xn2 y x n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xn3 n2 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp4 qb y vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xn4 qb clk n3 vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
xn5 n3 y vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
.ends tadr_tspc

* TSPC flop
* Its dynamic output stage drives one inverter only, because each stage must settle inside one period.
.subckt tadr_flop d clk q vdd vss
xff d clk qb vdd vss tadr_tspc
xqp q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xqn q qb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 as=0.2175 ad=0.2175 ps=2.08 pd=2.08
.ends tadr_flop

* transmission-gate mux, y follows b when sel is high
.subckt tadr_mux a b sel sel_b y vdd vss
xan a sel_b y vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xap a sel y vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 as=0.2175 ad=0.2175 ps=2.08 pd=2.08
xbn b sel y vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xbp b sel_b y vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 as=0.2175 ad=0.2175 ps=2.08 pd=2.08
.ends tadr_mux

* three-input NAND
.subckt tadr_nand3 y a b c vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ drives the 12 um clock inverter at full swing at ss_hot
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xna y a n1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ clock input nearest the output
xnb n1 b n2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnc n2 c vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
cw_y y vss 2f $ wire estimate
.ends tadr_nand3

* static latch, transparent while en is high
* The feedback inverter is clocked off while the latch is open, so the input gate never fights it.
.subckt retimer_latch d en en_b q qb vdd vss
xtn d en s vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xtp d en_b s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xip qb s vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xin qb s vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xkp1 k1 qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xkp2 s en k1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xkn2 s en_b k2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xkn1 k2 qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xop q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xon q qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
.ends retimer_latch
