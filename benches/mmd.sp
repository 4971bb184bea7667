* Multi-modulus divider testbench

* supplies, the divider on its own so that its power can be read
vsupply vdd 0 {vdd}
vdivider vdd_mmd 0 {vdd}

* 3.2 GHz clock with real edges
* A kit inv_4 drives a copy of the DCO clock buffer's output stages (dco_clock_buffer in the
* DCO schematic), so the divider sees the DCO's edges and drive strength. Keep the sizes equal.
vclock clock_drive 0 pulse(0 {vdd} 0 25p 25p 131.25p 312.5p)
xclock clock_drive 0 0 vdd vdd clock_in sky130_fd_sc_hd__inv_4
xb2p clock_mid clock_in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xb2n clock_mid clock_in 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xb3p clock_b3 clock_mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xb3n clock_b3 clock_mid 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xb4p clock_b4 clock_b3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xb4n clock_b4 clock_b3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xb5p clk clock_b4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xb5n clk clock_b4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
cw_clock_b3 clock_b3 0 3f
cw_clock_b4 clock_b4 0 4f

* other clk loads
* The TADR clock buffer and the driver's first stage with the stage it drives, as in the blocks.
xkb1p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xkb1n clkb clk 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xkb2p clki clkb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=3 as=1.16 ad=1.16 ps=8.58 pd=8.58
xkb2n clki clkb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
cw_clki clki 0 30f
xd1p d1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
xd1n d1 clk 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xd2p d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.375 l=0.15 m=2 as=1.269 ad=1.269 ps=9.33 pd=9.33
xd2n d2 d1 0 0 sky130_fd_pr__nfet_01v8 w=1.75 l=0.15 m=2 as=0.507 ad=0.507 ps=4.08 pd=4.08
cw_d2 d2 0 30f
* clock route to the three blocks
cw_clk clk 0 25f

* modulus bits from the logic
* The sources drive the inverters, so each level is the inverse of its bit.
* Each step comes 1 ns after an expected div rising edge; the schedule holds 30,
* then walks every modulus from 28 to 32 and every transition between them.
vmodulus5 drive5 0 pwl(0.0000n {vdd} 164.8275n {vdd} 164.8575n 0 174.2025n 0 174.2325n {vdd} 184.2025n {vdd} 184.2325n 0 192.9525n 0 192.9825n {vdd} 202.9525n {vdd} 202.9825n 0 212.0150n 0 212.0450n {vdd} 231.7025n {vdd} 231.7325n 0 251.3900n 0 251.4200n {vdd})
vmodulus4 drive4 0 pwl(0.0000n 0 164.8275n 0 164.8575n {vdd} 174.2025n {vdd} 174.2325n 0 184.2025n 0 184.2325n {vdd} 192.9525n {vdd} 192.9825n 0 202.9525n 0 202.9825n {vdd} 212.0150n {vdd} 212.0450n 0 231.7025n 0 231.7325n {vdd} 251.3900n {vdd} 251.4200n 0)
vmodulus3 drive3 0 pwl(0.0000n 0 164.8275n 0 164.8575n {vdd} 174.2025n {vdd} 174.2325n 0 184.2025n 0 184.2325n {vdd} 192.9525n {vdd} 192.9825n 0 202.9525n 0 202.9825n {vdd} 212.0150n {vdd} 212.0450n 0 231.7025n 0 231.7325n {vdd} 251.3900n {vdd} 251.4200n 0)
vmodulus2 drive2 0 pwl(0.0000n 0 164.8275n 0 164.8575n {vdd} 174.2025n {vdd} 174.2325n 0 184.2025n 0 184.2325n {vdd} 192.9525n {vdd} 192.9825n 0 202.9525n 0 202.9825n {vdd} 212.0150n {vdd} 212.0450n 0 231.7025n 0 231.7325n {vdd} 251.3900n {vdd} 251.4200n 0)
vmodulus1 drive1 0 pwl(0.0000n 0 27.0150n 0 27.0450n {vdd} 62.9525n {vdd} 62.9825n 0 71.7025n 0 71.7325n {vdd} 90.1400n {vdd} 90.1700n 0 117.9525n 0 117.9825n {vdd} 127.6400n {vdd} 127.6700n 0 136.3900n 0 136.4200n {vdd} 146.0775n {vdd} 146.1075n 0 164.8275n 0 164.8575n {vdd} 212.0150n {vdd} 212.0450n 0 231.7025n 0 231.7325n {vdd} 251.3900n {vdd} 251.4200n 0)
vmodulus0 drive0 0 pwl(0.0000n {vdd} 45.1400n {vdd} 45.1700n 0 53.8900n 0 53.9200n {vdd} 71.7025n {vdd} 71.7325n 0 90.1400n 0 90.1700n {vdd} 108.5775n {vdd} 108.6075n 0 117.9525n 0 117.9825n {vdd} 127.6400n {vdd} 127.6700n 0 155.1400n 0 155.1700n {vdd} 192.9525n {vdd} 192.9825n 0 202.9525n 0 202.9825n {vdd} 212.0150n {vdd} 212.0450n 0 231.7025n 0 231.7325n {vdd})

xmodulus5 drive5 0 0 vdd vdd modulus5 sky130_fd_sc_hd__inv_1
xmodulus4 drive4 0 0 vdd vdd modulus4 sky130_fd_sc_hd__inv_1
xmodulus3 drive3 0 0 vdd vdd modulus3 sky130_fd_sc_hd__inv_1
xmodulus2 drive2 0 0 vdd vdd modulus2 sky130_fd_sc_hd__inv_1
xmodulus1 drive1 0 0 vdd vdd modulus1 sky130_fd_sc_hd__inv_1
xmodulus0 drive0 0 0 vdd vdd modulus0 sky130_fd_sc_hd__inv_1

* Start the divider in a known state, so that the schedule above lines up at
* every corner.
.ic v(xdut.a0)=0 v(xdut.a1)=0 v(xdut.a2)=0 v(xdut.a3)=0 v(xdut.a4)=0
+ v(xdut.b0)=0 v(xdut.b1)=0 v(xdut.b2b)={vdd} v(xdut.b3b)={vdd} v(xdut.b4b)={vdd}
+ v(xdut.e0b)={vdd} v(xdut.e1b)={vdd} v(xdut.e2b)={vdd} v(xdut.hold)=0 v(div)=0

xdut vdd_mmd 0 clk modulus5 modulus4 modulus3 modulus2 modulus1 modulus0 div mmd

* div loads: logic clock, TADR retimer and TDC retiming clock
xlogic div 0 0 0 vdd vdd logic_q sky130_fd_sc_hd__dfxtp_1
xretimer div 0 0 vdd vdd retimer_in sky130_fd_sc_hd__inv_4
xtdc div 0 0 vdd vdd tdc_clock sky130_fd_sc_hd__inv_2
cw_div div 0 5f

.control
set num_threads=1
option klu
tran 10p 271.8n
set wr_singlescale
set wr_vecnames
wrdata mmd.txt v(clk) v(div) v(modulus5) v(modulus4) v(modulus3) v(modulus2) v(modulus1) v(modulus0) i(vdivider)
.endc
.end
