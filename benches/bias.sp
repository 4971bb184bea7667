bias start-up bench

* fast and slow supply ramps
* The slow ramp passes through every supply level slowly enough for the core to settle into any
* low state that the start-up fails to leave, so both ramps must reach the design current.
vfast vdd_fast 0 pwl(0 0 200n {vdd})
vslow vdd_slow 0 pwl(0 0 20u {vdd})

* enables from logic, dropped at 25 us
vctl ctl 0 pwl(0 0 25u 0 25.02u {vdd})
xinv_fast ctl 0 0 vdd_fast vdd_fast en_fast sky130_fd_sc_hd__inv_1
xinv_slow ctl 0 0 vdd_slow vdd_slow en_slow sky130_fd_sc_hd__inv_1

xfast vdd_fast 0 en_fast iout2_fast iout1_fast iout0_fast bias
xslow vdd_slow 0 en_slow iout2_slow iout1_slow iout0_slow bias

* next stages on the fast copy
* iout0 feeds the DCO tail mirror and its 1 pF filter, iout1 the fine DTC's diode and decap, and
* iout2 the spare diode of the top level.
vf0 iout0_fast load0_fast 0
vf1 iout1_fast load1_fast 0
vf2 iout2_fast load2_fast 0
xdco_fast load0_fast load0_fast 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcap_fast load0_fast 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdtc_fast load1_fast load1_fast 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdecap_fast load1_fast 0 0 0 sky130_fd_pr__nfet_01v8 w=20 l=10 m=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
xspare_fast load2_fast load2_fast 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
cw_load0_fast load0_fast 0 15f
cw_load1_fast load1_fast 0 15f
cw_load2_fast load2_fast 0 10f

* next stages on the slow copy
vs0 iout0_slow load0_slow 0
vs1 iout1_slow load1_slow 0
vs2 iout2_slow load2_slow 0
xdco_slow load0_slow load0_slow 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcap_slow load0_slow 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdtc_slow load1_slow load1_slow 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdecap_slow load1_slow 0 0 0 sky130_fd_pr__nfet_01v8 w=20 l=10 m=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
xspare_slow load2_slow load2_slow 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
cw_load0_slow load0_slow 0 15f
cw_load1_slow load1_slow 0 15f
cw_load2_slow load2_slow 0 10f

.control
set num_threads=1
option klu
tran 2n 26u 0 5n
set wr_singlescale
set wr_vecnames
wrdata bias.txt v(vdd_fast) v(en_fast) i(vf0) i(vf1) i(vf2) v(vdd_slow) v(en_slow) i(vs0) i(vs1) i(vs2)
.endc
.end
