driver into the far-die load
* supply and a 50% clock through 100 Ohm
vsup vdd 0 {vdd}
vclk src 0 pulse(0 {vdd} 0 25p 25p 139p 328p)
rsrc src in 100
cw_in in 0 10f

x1 vdd 0 in out driver
cload out 0 0.4p

.control
set num_threads=1
tran 1p 6n
set wr_singlescale
set wr_vecnames
wrdata driver.txt v(in) v(out) i(vsup)
.endc
.end
