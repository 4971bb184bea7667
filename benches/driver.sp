driver into the far-die load

* supply and bias
* The driver has its own supply source so that its power can be read.
vsup vdd 0 {vdd}
vdriver vdd_driver 0 {vdd}
ven enb 0 0
xen enb 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
xbias vdd 0 en iout2 iout1 iout0 bias
xl1 iout1 iout1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xl2 iout2 iout2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* band and fine controls
* Each source drives the inverse of its bit into a kit inverter. The fine word stays at mid-code.
vb4 nb4 0 {vdd}
xib4 nb4 0 0 vdd vdd band4 sky130_fd_sc_hd__inv_1
vb3 nb3 0 {vdd}
xib3 nb3 0 0 vdd vdd band3 sky130_fd_sc_hd__inv_1
vb2 nb2 0 {vdd}
xib2 nb2 0 0 vdd vdd band2 sky130_fd_sc_hd__inv_1
vb1 nb1 0 {vdd}
xib1 nb1 0 0 vdd vdd band1 sky130_fd_sc_hd__inv_1
vb0 nb0 0 {vdd}
xib0 nb0 0 0 vdd vdd band0 sky130_fd_sc_hd__inv_1
vf8 nf8 0 0
xif8 nf8 0 0 vdd vdd fine8 sky130_fd_sc_hd__inv_1
vf7 nf7 0 {vdd}
xif7 nf7 0 0 vdd vdd fine7 sky130_fd_sc_hd__inv_1
vf6 nf6 0 {vdd}
xif6 nf6 0 0 vdd vdd fine6 sky130_fd_sc_hd__inv_1
vf5 nf5 0 {vdd}
xif5 nf5 0 0 vdd vdd fine5 sky130_fd_sc_hd__inv_1
vf4 nf4 0 {vdd}
xif4 nf4 0 0 vdd vdd fine4 sky130_fd_sc_hd__inv_1
vf3 nf3 0 {vdd}
xif3 nf3 0 0 vdd vdd fine3 sky130_fd_sc_hd__inv_1
vf2 nf2 0 {vdd}
xif2 nf2 0 0 vdd vdd fine2 sky130_fd_sc_hd__inv_1
vf1 nf1 0 {vdd}
xif1 nf1 0 0 vdd vdd fine1 sky130_fd_sc_hd__inv_1
vf0 nf0 0 {vdd}
xif0 nf0 0 0 vdd vdd fine0 sky130_fd_sc_hd__inv_1

* oscillator and its clock buffer
xdco vdd 0 iout0 band4 band3 band2 band1 band0 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 outp outn clk dco

* other clk loads
* The divider's first-stage clock gates, drawn as gates over channels at the rails, and the TADR
* clock buffer.
xmmdp vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=8.5 l=0.15 as=2.465 ad=2.465 ps=17.58 pd=17.58
xmmdn 0 clk 0 0 sky130_fd_pr__nfet_01v8 w=11 l=0.15 as=3.19 ad=3.19 ps=22.58 pd=22.58
xkb1p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xkb1n clkb clk 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xkb2p clki clkb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=3 as=1.16 ad=1.16 ps=8.58 pd=8.58
xkb2n clki clkb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
cw_clki clki 0 30f
cw_clk clk 0 25f

* driver and the far die
x1 vdd_driver 0 clk out driver
cload out 0 0.4p

.ic v(outp)={vdd+0.05} v(outn)={vdd-0.05}

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
save vdd clk out i(vdriver)
let band = 0
let k = 0
let level = 0
let supply = 0
op
let supply = v(vdd)

* step the band across the range
* The post script takes the run nearest 3.05 GHz, so the duty is read where the loop runs.
foreach band 0 4 8 12 16 20 24 28 31
  echo driver: band $band
  let k = 4
  while k >= 0
    let level = supply * (1 - floor($band / 2^k) + 2 * floor($band / 2^(k + 1)))
    alter vb$&k dc = $&level
    let k = k - 1
  end
  tran 2p 8n 2.5n 2p
  wrdata driver_band{$band}.txt v(clk) v(out) i(vdriver)
end
.endc
.end
