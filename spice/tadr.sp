* TADR
.subckt tadr vdd vss clk ref div coarse3 coarse2 coarse1 coarse0 sign trim1 trim0 out_main out_aux

* clock buffer for the ten TSPC stages
xkb1p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xkb1n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xkb2p clki clkb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=3
xkb2n clki clkb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=3
cw_clki clki vss 8f
* wire estimate


* retimer chain, ten matched stages
xf1 div clki tap1 tap1b vdd vss tadr_flop
xf2 tap1 clki tap2 tap2b vdd vss tadr_flop
xf3 tap2 clki tap3 tap3b vdd vss tadr_flop
xf4 tap3 clki tap4 tap4b vdd vss tadr_flop
xf5 tap4 clki tap5 tap5b vdd vss tadr_flop
xf6 tap5 clki tap6 tap6b vdd vss tadr_flop
xf7 tap6 clki tap7 tap7b vdd vss tadr_flop
xf8 tap7 clki tap8 tap8b vdd vss tadr_flop
xf9 tap8 clki tap9 tap9b vdd vss tadr_flop
xf10 tap9 clki tap10 tap10b vdd vss tadr_flop
cw_tap10 tap10 vss 4f $ wire estimate

* code sampled at div rise
* The latches stay shut until tap 9 falls, so a 10-period div cannot let a new code race the last INP.
xidp divb div vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xidn divb div vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xhp1 hold divb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xhp2 hold tap9b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xhn1 hold divb hm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xhn2 hm tap9b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xep open hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xen open hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xl3 coarse3 open hold c3 c3b vdd vss tadr_latch
xl2 coarse2 open hold c2 c2b vdd vss tadr_latch
xl1 coarse1 open hold c1 c1b vdd vss tadr_latch
xl0 coarse0 open hold c0 c0b vdd vss tadr_latch
xls sign open hold sgn sgnb vdd vss tadr_latch
cw_code c1 vss 3f
* wire estimate

* leaf inverters
* Every tap sees one fixed load. Without them the tree loaded tap10 by code, and t_div moved
* 32 ps between m = 0 and m = 4.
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
xlfrp lfr tap10 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlfrn lfr tap10 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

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
xr1 lfr vdd vss vdd r1 vdd vss tadr_mux
xr2 r1 vdd vss vdd r2 vdd vss tadr_mux
xr3 r2 vdd vss vdd r3 vdd vss tadr_mux
xr4 r3 vdd vss vdd r4 vdd vss tadr_mux

* matched output inverters
xsbp startsel pick vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xsbn startsel pick vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xrbp tdiv r4 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ also drives the PFD clock
xrbn tdiv r4 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
cw_startsel startsel vss 4f $ wire estimate
cw_tdiv tdiv vss 4f $ wire estimate
xdummy startsel vss vss vdd vdd dummy sky130_fd_sc_hd__inv_1 $ matches the PFD clock pin on tdiv

* steer INP by sign
xsm startsel tdiv sgn sgnb start_main vdd vss tadr_mux
xsa tdiv startsel sgn sgnb start_aux vdd vss tadr_mux

* PFD
xpu ref vdd rstb vss vss vdd vdd up sky130_fd_sc_hd__dfrtp_1
xpd tdiv vdd rstb vss vss vdd vdd dn sky130_fd_sc_hd__dfrtp_1
xrnp1 rst0 up vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrnp2 rst0 dn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrnn1 rst0 up rnm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrnn2 rnm dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* reset delay, two stages
* The kit flop must see a reset this long, or its master copies the 1 back after release.
xrd1p rst1 rst0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xrd1n rst1 rst0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrd2p rstb rst1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrd2n rstb rst1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
cw_up up vss 2f
* wire estimate
cw_dn dn vss 2f
* wire estimate

* branch drivers, UP to aux and DN to main
xud1p upb up vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xud1n upb up vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xud2p fast_aux upb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=3 $ gate at full swing well inside the shortest pulse
xud2n fast_aux upb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=3
xdd1p dnb dn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdd1n dnb dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdd2p fast_main dnb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=3 $ gate at full swing well inside the shortest pulse
xdd2n fast_main dnb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=3
cw_fast_aux fast_aux vss 6f
* wire estimate
cw_fast_main fast_main vss 6f
* wire estimate

* fired latch, set when both outputs are high, cleared at div rise
xfa1 firedb out_main fam vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xfa2 fam out_aux vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xfa3 firedb fired vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xfa4 fap out_main vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
xfa5 fap out_aux vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
xfa6 firedb fired fap vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
xfb1 fired div fbm vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xfb2 fbm tap9b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xfb3 fired firedb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xfb4 fbp div vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
xfb5 fbp tap9b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
xfb6 fired firedb fbp vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18

* precharge driver
xpdp prech_b fired vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
xpdn prech_b fired vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
cw_prech_b prech_b vss 8f
* wire estimate

* output discharge latches, set by the ramp start, reset when fired
xrm start_main fired run_main vdd vss tadr_run
xra start_aux fired run_aux vdd vss tadr_run

* ramps
xramp_main run_main fast_main prech_b trim1 trim0 ramp_main out_main vdd vss tadr_ramp
xramp_aux run_aux fast_aux prech_b trim1 trim0 ramp_aux out_aux vdd vss tadr_ramp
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

* TSPC flop with both outputs
.subckt tadr_flop d clk q qb vdd vss
xff d clk qb vdd vss tadr_tspc
xqp q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xqn q qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
.ends tadr_flop

* static latch, transparent while en is high
.subckt tadr_latch d en en_b q qb vdd vss
xtn d en s vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xtp d en_b s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xip qb s vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xin qb s vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
* weak feedback so the input gate can overwrite it
xkp s qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xkn s qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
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
xdp run setb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdn run setb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
cw_run run vss 3f
* wire estimate
.ends tadr_run

* one ramp with its comparator
.subckt tadr_ramp run fast prech_b trim1 trim0 ramp out vdd vss
* ramp capacitor and trim segments
xc0 ramp vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc1 ramp bot0 sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
xc2 ramp bot1 sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xt0 bot0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xt1 bot1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* R_o branch for INP and the output discharge
xr0 ramp mid0 vss sky130_fd_pr__res_high_po_0p35 l=4.0 $ tau_o ln(VDD/Vth) about 4 ns with trim 1
xs0 mid0 run vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* R_o/8 branch, eight copies of the R_o branch
* eight unit resistors, because m does not multiply the kit resistor
xr1a ramp mid1 vss sky130_fd_pr__res_high_po_0p35 l=4.0
xr1b ramp mid1 vss sky130_fd_pr__res_high_po_0p35 l=4.0
xr1c ramp mid1 vss sky130_fd_pr__res_high_po_0p35 l=4.0
xr1d ramp mid1 vss sky130_fd_pr__res_high_po_0p35 l=4.0
xr1e ramp mid1 vss sky130_fd_pr__res_high_po_0p35 l=4.0
xr1f ramp mid1 vss sky130_fd_pr__res_high_po_0p35 l=4.0
xr1g ramp mid1 vss sky130_fd_pr__res_high_po_0p35 l=4.0
xr1h ramp mid1 vss sky130_fd_pr__res_high_po_0p35 l=4.0
xs1 mid1 fast vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=8

* precharge
xpc ramp prech_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58 m=6

* inverter comparator
xc1p c1 ramp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xc1n c1 ramp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xc2p c2 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xc2n c2 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xc3p out c2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xc3n out c2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
cw_ramp ramp vss 10f
* wire estimate
cw_c1 c1 vss 1f
* wire estimate
.ends tadr_ramp
