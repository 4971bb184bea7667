fine DTC code sweep bench

vsup vdd 0 {vdd}

* bias
vctl enable_n 0 0
xenable enable_n 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
xbias vdd 0 en iout2 iout1 iout0 bias
xload0 iout0 iout0 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
xload2 iout2 iout2 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58

* 100 MHz reference rising at 1 ns and every 10 ns after
vclk clock_n 0 pwl(0 {vdd} 1.000n {vdd} 1.025n 0 6.000n 0 6.025n {vdd} 11.000n {vdd} 11.025n 0 16.000n 0 16.025n {vdd} 21.000n {vdd} 21.025n 0 26.000n 0 26.025n {vdd} 31.000n {vdd} 31.025n 0 36.000n 0 36.025n {vdd} 41.000n {vdd} 41.025n 0 46.000n 0 46.025n {vdd} 51.000n {vdd} 51.025n 0 56.000n 0 56.025n {vdd} 61.000n {vdd} 61.025n 0 66.000n 0 66.025n {vdd} 71.000n {vdd} 71.025n 0 76.000n 0 76.025n {vdd} 81.000n {vdd} 81.025n 0 86.000n 0 86.025n {vdd} 91.000n {vdd} 91.025n 0 96.000n 0 96.025n {vdd} 101.000n {vdd} 101.025n 0 106.000n 0 106.025n {vdd} 111.000n {vdd} 111.025n 0 116.000n 0 116.025n {vdd} 121.000n {vdd} 121.025n 0 126.000n 0 126.025n {vdd} 131.000n {vdd} 131.025n 0 136.000n 0 136.025n {vdd} 141.000n {vdd} 141.025n 0 146.000n 0 146.025n {vdd} 151.000n {vdd} 151.025n 0 156.000n 0 156.025n {vdd} 161.000n {vdd} 161.025n 0 166.000n 0 166.025n {vdd} 171.000n {vdd} 171.025n 0 176.000n 0 176.025n {vdd} 181.000n {vdd} 181.025n 0 186.000n 0 186.025n {vdd} 191.000n {vdd} 191.025n 0 196.000n 0 196.025n {vdd} 201.000n {vdd} 201.025n 0 206.000n 0 206.025n {vdd} 211.000n {vdd} 211.025n 0 216.000n 0 216.025n {vdd} 221.000n {vdd} 221.025n 0 226.000n 0 226.025n {vdd} 231.000n {vdd} 231.025n 0 236.000n 0 236.025n {vdd} 241.000n {vdd} 241.025n 0 246.000n 0 246.025n {vdd} 251.000n {vdd} 251.025n 0 256.000n 0 256.025n {vdd} 261.000n {vdd} 261.025n 0 266.000n 0 266.025n {vdd} 271.000n {vdd} 271.025n 0 276.000n 0 276.025n {vdd})
xclock clock_n 0 0 vdd vdd in sky130_fd_sc_hd__inv_2

* codes set 3 ns before each edge
* Order: 0 twice (the first edge is a warm-up), each single bit, 511, then 0 to 510 in steps of 34.
vcode8 drive8 0 pwl(0 {vdd} 98.00n {vdd} 98.05n 0 118.00n 0 118.05n {vdd} 198.00n {vdd} 198.05n 0)
xcode8 drive8 0 0 vdd vdd code8 sky130_fd_sc_hd__inv_1
vcode7 drive7 0 pwl(0 {vdd} 88.00n {vdd} 88.05n 0 98.00n 0 98.05n {vdd} 108.00n {vdd} 108.05n 0 118.00n 0 118.05n {vdd} 158.00n {vdd} 158.05n 0 198.00n 0 198.05n {vdd} 238.00n {vdd} 238.05n 0)
xcode7 drive7 0 0 vdd vdd code7 sky130_fd_sc_hd__inv_1
vcode6 drive6 0 pwl(0 {vdd} 78.00n {vdd} 78.05n 0 88.00n 0 88.05n {vdd} 108.00n {vdd} 108.05n 0 118.00n 0 118.05n {vdd} 138.00n {vdd} 138.05n 0 158.00n 0 158.05n {vdd} 178.00n {vdd} 178.05n 0 198.00n 0 198.05n {vdd} 218.00n {vdd} 218.05n 0 238.00n 0 238.05n {vdd} 258.00n {vdd} 258.05n 0)
xcode6 drive6 0 0 vdd vdd code6 sky130_fd_sc_hd__inv_1
vcode5 drive5 0 pwl(0 {vdd} 68.00n {vdd} 68.05n 0 78.00n 0 78.05n {vdd} 108.00n {vdd} 108.05n 0 118.00n 0 118.05n {vdd} 128.00n {vdd} 128.05n 0 138.00n 0 138.05n {vdd} 148.00n {vdd} 148.05n 0 158.00n 0 158.05n {vdd} 168.00n {vdd} 168.05n 0 178.00n 0 178.05n {vdd} 188.00n {vdd} 188.05n 0 198.00n 0 198.05n {vdd} 208.00n {vdd} 208.05n 0 218.00n 0 218.05n {vdd} 228.00n {vdd} 228.05n 0 238.00n 0 238.05n {vdd} 248.00n {vdd} 248.05n 0 258.00n 0 258.05n {vdd} 268.00n {vdd} 268.05n 0)
xcode5 drive5 0 0 vdd vdd code5 sky130_fd_sc_hd__inv_1
vcode4 drive4 0 pwl(0 {vdd} 58.00n {vdd} 58.05n 0 68.00n 0 68.05n {vdd} 108.00n {vdd} 108.05n 0 118.00n 0 118.05n {vdd} 198.00n {vdd} 198.05n 0)
xcode4 drive4 0 0 vdd vdd code4 sky130_fd_sc_hd__inv_1
vcode3 drive3 0 pwl(0 {vdd} 48.00n {vdd} 48.05n 0 58.00n 0 58.05n {vdd} 108.00n {vdd} 108.05n 0 118.00n 0 118.05n {vdd} 158.00n {vdd} 158.05n 0 198.00n 0 198.05n {vdd} 238.00n {vdd} 238.05n 0)
xcode3 drive3 0 0 vdd vdd code3 sky130_fd_sc_hd__inv_1
vcode2 drive2 0 pwl(0 {vdd} 38.00n {vdd} 38.05n 0 48.00n 0 48.05n {vdd} 108.00n {vdd} 108.05n 0 118.00n 0 118.05n {vdd} 138.00n {vdd} 138.05n 0 158.00n 0 158.05n {vdd} 178.00n {vdd} 178.05n 0 198.00n 0 198.05n {vdd} 218.00n {vdd} 218.05n 0 238.00n 0 238.05n {vdd} 258.00n {vdd} 258.05n 0)
xcode2 drive2 0 0 vdd vdd code2 sky130_fd_sc_hd__inv_1
vcode1 drive1 0 pwl(0 {vdd} 28.00n {vdd} 28.05n 0 38.00n 0 38.05n {vdd} 108.00n {vdd} 108.05n 0 118.00n 0 118.05n {vdd} 128.00n {vdd} 128.05n 0 138.00n 0 138.05n {vdd} 148.00n {vdd} 148.05n 0 158.00n 0 158.05n {vdd} 168.00n {vdd} 168.05n 0 178.00n 0 178.05n {vdd} 188.00n {vdd} 188.05n 0 198.00n 0 198.05n {vdd} 208.00n {vdd} 208.05n 0 218.00n 0 218.05n {vdd} 228.00n {vdd} 228.05n 0 238.00n 0 238.05n {vdd} 248.00n {vdd} 248.05n 0 258.00n 0 258.05n {vdd} 268.00n {vdd} 268.05n 0)
xcode1 drive1 0 0 vdd vdd code1 sky130_fd_sc_hd__inv_1
vcode0 drive0 0 pwl(0 {vdd} 18.00n {vdd} 18.05n 0 28.00n 0 28.05n {vdd} 108.00n {vdd} 108.05n 0 118.00n 0 118.05n {vdd})
xcode0 drive0 0 0 vdd vdd code0 sky130_fd_sc_hd__inv_1

xdut vdd 0 iout1 in code8 code7 code6 code5 code4 code3 code2 code1 code0 out fine_dtc

* TADR reference input
xflop out 0 vdd 0 0 vdd vdd q sky130_fd_sc_hd__dfrtp_1
cw_out out 0 10f

.control
set num_threads=1
* Max step 1.9 ps. Static-code runs at 2 ps agree with 0.25 ps within 0.02 ps, but exactly 2 ps stops ngspice with "timestep too small" at a clock edge.
tran 2p 273n 0 1.9p
set wr_singlescale
set wr_vecnames
wrdata fine_dtc.txt v(in) v(out) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
