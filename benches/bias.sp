bias start-up bench

* supply ramp
vsup vdd 0 pwl(0 0 200n {vdd})

* enable from logic, dropped at 3 us
vctl ctl 0 pwl(0 0 3u 0 3.02u {vdd})
xinv ctl 0 0 vdd vdd en sky130_fd_sc_hd__inv_1

xdut vdd 0 en iout2 iout1 iout0 bias

* diode loads
vm0 iout0 load0 0
vm1 iout1 load1 0
vm2 iout2 load2 0
xl0 load0 load0 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
xl1 load1 load1 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58
xl2 load2 load2 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58
cw_load0 load0 0 30f
cw_load1 load1 0 30f
cw_load2 load2 0 30f

.control
set num_threads=1
tran 1n 4u
set wr_singlescale
set wr_vecnames
wrdata bias.txt v(vdd) v(en) i(vm0) i(vm1) i(vm2)
.endc
.end
