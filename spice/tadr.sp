* TADR
.subckt tadr vdd vss clk ref div coarse3 coarse2 coarse1 coarse0 sign trim3 trim2 trim1 trim0 trim_mode
+ out_main out_aux ramp_time5 ramp_time4 ramp_time3 ramp_time2 ramp_time1 ramp_time0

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
xgk2p gck gckb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=2 $ three TSPC clocks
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
* The mmd block holds div high for 14 periods at every corner, so tap 11 falls 15 periods after
* t_div. A latch open while clk is low carries that edge to the gated clock, half a period from
* either clock edge, because a flop on the later gated clock took tap 11 in the same edge.
* Instant k is the gated edge 16 + k/2 periods after t_div. ramp_time[k] is still high when
* the clocks stop before instant k, so the word is a thermometer code with more ones for an
* earlier crossing. The ramp window lies between instants 1 and 4, and the sequencer keeps the
* first trim code, counted up from 0, that reads ramp_time[1] = 0 and ramp_time[4] = 1.
xlk tap11 clkb clki lock lockb vdd vss tadr_latch
xc4 lock gck ramp_time0 vdd vss tadr_flop
xc5 ramp_time0 gck ramp_time2 vdd vss tadr_flop
xc6 ramp_time2 gck ramp_time4 vdd vss tadr_flop
xh4 ramp_time0 gckn gcknb ramp_time1 half4b vdd vss tadr_latch
xh5 ramp_time2 gckn gcknb ramp_time3 half5b vdd vss tadr_latch
xh6 ramp_time4 gckn gcknb ramp_time5 half6b vdd vss tadr_latch

* tap 11 copies for the latch and clear timing, kept off the retimer taps
xt11ap tap11b tap11 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xt11an tap11b tap11 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xt11bp tap11c tap11b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xt11bn tap11c tap11b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* code and trim sampled at div rise
* The latches open only once div and tap 11 are low, so a new code cannot race the last INP, and
* only after both ramps have fired, because a trim code written during the ramp moves its crossing.
xhp1 openm div vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xhp2 openn tap11c openm vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xhp3 open firedb openn vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ three in series, widened to keep the opening edge
xhn1 open div vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xhn2 open tap11c vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xhn3 open firedb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
cw_open open vss 3f $ wire estimate
xep hold open vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xen hold open vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xl3 coarse3 open hold c3 c3b vdd vss tadr_latch
xl2 coarse2 open hold c2 c2b vdd vss tadr_latch
xl1 coarse1 open hold c1 c1b vdd vss tadr_latch
xl0 coarse0 open hold c0 c0b vdd vss tadr_latch
xls sign open hold sgn sgnb vdd vss tadr_latch
xlt3 trim3 open hold t3 t3b vdd vss tadr_latch
xlt2 trim2 open hold t2 t2b vdd vss tadr_latch
xlt1 trim1 open hold t1 t1b vdd vss tadr_latch
xlt0 trim0 open hold t0 t0b vdd vss tadr_latch
cw_code c1 vss 3f $ wire estimate
cw_trim t1 vss 6f $ wire estimate, both ramps

* trim mode buffer
xtm1p tmb trim_mode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtm1n tmb trim_mode vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xtm2p tm tmb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtm2n tm tmb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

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

* PFD, custom flops reset by both outputs
* Each flop's node a is pulled low by UP and DN in series, so no NOR stage sits in the reset loop.
xpu ref up dn tm up upb vdd vss tadr_pfd_flop
xpd tdiv up dn tm dn dnb vdd vss tadr_pfd_flop
cw_up up vss 2f $ wire estimate
cw_dn dn vss 2f $ wire estimate

* branch drivers, one stage from each flop's qb, UP to aux and DN to main
* Each switch gate is one inverter from qb. A two-stage driver on UP and DN left the shortest pulse
* short of full conductance, so its gate width moved 1.3 to 1.4 ps for each picosecond of input,
* which was most of the INL.
xud2p fast_aux upb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58 m=2 $ rises inside the shortest pulse
xud2n fast_aux upb vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58 m=4 $ twice the pull-up, so the gates overlap no longer than UP and DN
xdd2p fast_main dnb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58 m=2
xdd2n fast_main dnb vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58 m=4
cw_fast_aux fast_aux vss 6f $ wire estimate
cw_fast_main fast_main vss 6f $ wire estimate

* fired latch, set when both outputs are high, cleared at div rise
* Sized to start the precharge within about 0.1 ns of the later comparator.
xfa1 firedb out_main fam vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
xfa2 fam out_aux vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
xfa3 firedb fired vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
xfa4 fap out_main vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 as=0.754 ad=0.754 ps=5.78 pd=5.78
xfa5 fap out_aux vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 as=0.754 ad=0.754 ps=5.78 pd=5.78
xfa6 firedb fired fap vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 as=0.754 ad=0.754 ps=5.78 pd=5.78
xfb1 fired div fbm vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
xfb2 fbm tap11b vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
xfb3 fired firedb vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
xfb4 fbp div vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 as=0.754 ad=0.754 ps=5.78 pd=5.78
xfb5 fbp tap11b vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 as=0.754 ad=0.754 ps=5.78 pd=5.78
xfb6 fired firedb fbp vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 as=0.754 ad=0.754 ps=5.78 pd=5.78

* seen latch for the ramp time, set by out_main, cleared with fired
xsa1 seenb out_main vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xsa3 seenb seen vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xsa4 sap out_main vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
xsa6 seenb seen sap vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
xsb1 seen div sbm vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xsb2 sbm tap11b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xsb3 seen seenb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xsb4 sbp div vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
xsb5 sbp tap11b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
xsb6 seen seenb sbp vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18

* precharge driver
xpd1p prech fired vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpd1n prech fired vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpd2p prech_b prech vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58 m=4
xpd2n prech_b prech vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58 m=2
xpd3p prech_c prech_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58 m=8
xpd3n prech_c prech_b vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58 m=8 $ pulls the precharge gates low fast
cw_prech_c prech_c vss 15f $ wire estimate, both ramps

* output discharge latches, set by the ramp start, reset when fired
xrm start_main fired run_main vdd vss tadr_run
xra start_aux fired run_aux vdd vss tadr_run

* ramps
xramp_main run_main fast_main prech_c t3 t2 t1 t0 t3b t2b t1b t0b ramp_main out_main vdd vss tadr_ramp
xramp_aux run_aux fast_aux prech_c t3 t2 t1 t0 t3b t2b t1b t0b ramp_aux out_aux vdd vss tadr_ramp
.ends tadr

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

* static latch, transparent while en is high
* The feedback inverter is clocked off while the latch is open, so the input gate never fights it.
.subckt tadr_latch d en en_b q qb vdd vss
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
.ends tadr_latch

* transmission-gate mux, y follows b when sel is high
.subckt tadr_mux a b sel sel_b y vdd vss
xan a sel_b y vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xap a sel y vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 as=0.2175 ad=0.2175 ps=2.08 pd=2.08
xbn b sel y vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xbp b sel_b y vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 as=0.2175 ad=0.2175 ps=2.08 pd=2.08
.ends tadr_mux

* PFD flop, rising edge, reset while reset_a and reset_b are high, blocked while block is high
* Node a falls with the reset and only recharges while ck is low, so an input still high at the
* end of the reset cannot set the flop again.
.subckt tadr_pfd_flop ck reset_a reset_b block q qb vdd vss
xa1 a1 ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xa2 a2 reset_a a1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xa2b a2 reset_b a1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xa3 a block a2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xa4 a reset_a a4 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=3 $ low threshold, so the reset starts early in the rise of UP and DN
xa4b a4 reset_b vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=3
xa5 a block vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ empties node a within the trim-mode set-up
xb1 qb a vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 as=1.305 ad=1.305 ps=9.58 pd=9.58 m=8 $ the reset loop's slowest edge, into the branch driver
xb2 qb ck b1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ the clock input keeps the load that t_div was timed with
xb3 b1 a vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=2
xq1 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 m=2
xq2 q qb vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 as=1.015 ad=1.015 ps=7.58 pd=7.58 m=2 $ strong fall ends the overlap early
.ends tadr_pfd_flop

* set-reset latch, reset wins
.subckt tadr_run start fired run vdd vss
xs1 sm start vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs2 setb q sm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs3 setb start vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xs4 setb q vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xr1 rm fired vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xr2 q setb rm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xr3 q fired vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xr4 q setb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
* run follows q alone, so fired ends the discharge even while start is still high
xd1p qd q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xd1n qd q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xdp run qd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdn run qd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
cw_run run vss 3f $ wire estimate
.ends tadr_run

* one ramp with its comparator
.subckt tadr_ramp run fast prech_b t3 t2 t1 t0 t3b t2b t1b t0b ramp out vdd vss
* fixed ramp capacitor
xc0 ramp vss sky130_fd_pr__cap_mim_m3_1 w=19.1 l=19.1 $ the wide segment gates add about two units of their own

* trim segments of 1, 2, 4 and 8 unit capacitors, each step under 5% of the ramp
* Drawn as copies of one unit, because scaled squares carry the fixed edge term of each instance
* and gave steps of 0.33, 0.32 and 0.6 ns for the three low bits at tt.
* Each segment's top plate joins the ramp through a gate, one gate unit a capacitor unit, and
* is held at VDD while off. Its bottom plate stays at ground, so no plate ever floats.
* The gates are three times the first cut's. A segment behind a narrow gate lags the ramp during
* an R_o/8 pulse and hands its charge back just before the comparators trip, which moved the
* span with the supply (33 ps/V at tt). The unit is 3.9 um, so that a unit with its gate's own
* capacitance still steps under 0.25 ns at ss_hot.
xg0n ramp t0 top0 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ low resistance, so a segment keeps up with an R_o/8 pulse
xg0p ramp t0b top0 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
xg0h top0 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ holds the plate at VDD while off
xg1n ramp t1 top1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 m=2
xg1p ramp t1b top1 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 m=2
xg1h top1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=2
xg2n ramp t2 top2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 m=4
xg2p ramp t2b top2 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 m=4
xg2h top2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=4
xg3n ramp t3 top3 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 m=8
xg3p ramp t3b top3 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 m=8
xg3h top3 t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=8
xu0 top0 vss sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xu1a top1 vss sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xu1b top1 vss sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xu2a top2 vss sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xu2b top2 vss sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xu2c top2 vss sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xu2d top2 vss sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xu3a top3 vss sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xu3b top3 vss sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xu3c top3 vss sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xu3d top3 vss sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xu3e top3 vss sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xu3f top3 vss sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xu3g top3 vss sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xu3h top3 vss sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9

* R_o branch for INP and the output discharge
xr0 ramp mid0 vss sky130_fd_pr__res_high_po_0p35 l=4.0 $ crossing about 4.9 ns after t_div at trim code 8 and tt
xs0 mid0 run vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* R_o/8 branch, eight unit resistors, because m does not multiply the kit resistor
* The units are 4% longer than R_o. They were lengthened while the shortest branch pulse still
* fell short of full swing, and with the single-stage drivers they keep the span inside its limits
* at every corner.
xr1a ramp mid1 vss sky130_fd_pr__res_high_po_0p35 l=4.15
xr1b ramp mid1 vss sky130_fd_pr__res_high_po_0p35 l=4.15
xr1c ramp mid1 vss sky130_fd_pr__res_high_po_0p35 l=4.15
xr1d ramp mid1 vss sky130_fd_pr__res_high_po_0p35 l=4.15
xr1e ramp mid1 vss sky130_fd_pr__res_high_po_0p35 l=4.15
xr1f ramp mid1 vss sky130_fd_pr__res_high_po_0p35 l=4.15
xr1g ramp mid1 vss sky130_fd_pr__res_high_po_0p35 l=4.15
xr1h ramp mid1 vss sky130_fd_pr__res_high_po_0p35 l=4.15
xs1 mid1 fast vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=8 $ eight times the R_o switch, small enough to follow the shortest pulse

* precharge, within 1 mV of VDD in about 0.5 ns
xpc ramp prech_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58 m=24

* inverter comparator
xc1p c1 ramp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ trips near 1 V, where the ramp is still steep
xc1n c1 ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xc2p c2 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xc2n c2 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xc3p out c2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xc3n out c2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
cw_ramp ramp vss 10f $ wire estimate
cw_c1 c1 vss 1f $ wire estimate
.ends tadr_ramp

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
