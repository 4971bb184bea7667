* TADR
.subckt tadr vdd vss clk ref div coarse3 coarse2 coarse1 coarse0 sign trim1 trim0 out_main out_aux

* clock buffer for the eleven TSPC stages
xkb1p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xkb1n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xkb2p clki clkb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=3
xkb2n clki clkb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=3
cw_clki clki vss 8f
* wire estimate


* retimer chain, every TSPC stage inverts, so odd taps are complements
xf1 div clki tap1b vdd vss tadr_tspc
xf2 tap1b clki tap2 vdd vss tadr_tspc
xf3 tap2 clki tap3b vdd vss tadr_tspc
xf4 tap3b clki tap4 vdd vss tadr_tspc
xf5 tap4 clki tap5b vdd vss tadr_tspc
xf6 tap5b clki tap6 vdd vss tadr_tspc
xf7 tap6 clki tap7b vdd vss tadr_tspc
xf8 tap7b clki tap8 vdd vss tadr_tspc
xf9 tap8 clki tap9b vdd vss tadr_tspc
xf10 tap9b clki tdiv vdd vss tadr_tspc
cw_tdiv tdiv vss 4f
* wire estimate
cw_taps tap9b vss 2f
* wire estimate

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

* buffer the mux inputs, the tree has less than a period to settle
* Even-m leaves get two stages and odd-m leaves one, so every leaf reaches the tree as a complement.
xlb1p lt1a tap1b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlb1n lt1a tap1b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xlb1q lt1 lt1a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlb1m lt1 lt1a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlb3p lt3a tap3b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlb3n lt3a tap3b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xlb3q lt3 lt3a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlb3m lt3 lt3a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlb5p lt5a tap5b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlb5n lt5a tap5b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xlb5q lt5 lt5a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlb5m lt5 lt5a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlb7p lt7a tap7b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlb7n lt7a tap7b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xlb7q lt7 lt7a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlb7m lt7 lt7a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlb9p lt9a tap9b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlb9n lt9a tap9b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xlb9q lt9 lt9a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlb9m lt9 lt9a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlb2p lt2 tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlb2n lt2 tap2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlb4p lt4 tap4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlb4n lt4 tap4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlb6p lt6 tap6 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlb6n lt6 tap6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlb8p lt8 tap8 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlb8n lt8 tap8 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* pick tap[9-m], complement polarity
xme1 lt9 lt7 c1 c1b even01 vdd vss tadr_mux
xme2 lt5 lt3 c1 c1b even23 vdd vss tadr_mux
xme3 even01 even23 c2 c2b even03 vdd vss tadr_mux
xme4 even03 lt1 c3 c3b even vdd vss tadr_mux
xmo1 lt8 lt6 c1 c1b odd01 vdd vss tadr_mux
xmo2 lt4 lt2 c1 c1b odd23 vdd vss tadr_mux
xmo3 odd01 odd23 c2 c2b odd03 vdd vss tadr_mux
xmo4 odd03 divb c3 c3b odd vdd vss tadr_mux
xmf even odd c0 c0b pick vdd vss tadr_mux

* retime the pick, so INP is exactly m periods
* The start flop copies the last chain stage and its load (the dummy stands for the PFD clock pin).
xfs pick clki startsel vdd vss tadr_tspc
xdummy startsel vss vss vdd vdd dummy sky130_fd_sc_hd__inv_1
cw_startsel startsel vss 4f
* wire estimate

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
xrd1p rst1 rst0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xrd1n rst1 rst0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrd2p rstb rst1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrd2n rstb rst1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
cw_up up vss 2f
* wire estimate
cw_dn dn vss 2f
* wire estimate

* branch drivers, UP to aux and DN to main
xud1p upb up vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xud1n upb up vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xud2p fast_aux upb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xud2n fast_aux upb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdd1p dnb dn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdd1n dnb dn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xdd2p fast_main dnb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xdd2n fast_main dnb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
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
xr0 ramp mid0 vss sky130_fd_pr__res_high_po_0p35 l=7.1
xs0 mid0 run vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* R_o/8 branch, eight copies of the R_o branch
xr1 ramp mid1 vss sky130_fd_pr__res_high_po_0p35 l=7.1 m=8 mult=8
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
