tdc bench
* One comparison per clk cycle. The stop source runs 4 ps slower than the start source,
* so t_stop - t_start steps from -100 ps to +100 ps over 51 cycles.
vsup vdd 0 {vdd}

* Inverted sources through kit inverters
vck ckn 0 pulse({vdd} 0 1n 25p 25p 5n 10n)
vst stn 0 pulse({vdd} 0 5n 25p 25p 0.8n 10n)
vsp spn 0 pulse({vdd} 0 4.9n 25p 25p 0.8n 10.004n)
xbck ckn 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
xbst stn 0 0 vdd vdd start sky130_fd_sc_hd__inv_2
xbsp spn 0 0 vdd vdd stop sky130_fd_sc_hd__inv_2

xdut vdd 0 start stop clk q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 tdc

* Logic inputs on every bit
xl15 q15 0 0 vdd vdd l15 sky130_fd_sc_hd__inv_1
xl14 q14 0 0 vdd vdd l14 sky130_fd_sc_hd__inv_1
xl13 q13 0 0 vdd vdd l13 sky130_fd_sc_hd__inv_1
xl12 q12 0 0 vdd vdd l12 sky130_fd_sc_hd__inv_1
xl11 q11 0 0 vdd vdd l11 sky130_fd_sc_hd__inv_1
xl10 q10 0 0 vdd vdd l10 sky130_fd_sc_hd__inv_1
xl9 q9 0 0 vdd vdd l9 sky130_fd_sc_hd__inv_1
xl8 q8 0 0 vdd vdd l8 sky130_fd_sc_hd__inv_1
xl7 q7 0 0 vdd vdd l7 sky130_fd_sc_hd__inv_1
xl6 q6 0 0 vdd vdd l6 sky130_fd_sc_hd__inv_1
xl5 q5 0 0 vdd vdd l5 sky130_fd_sc_hd__inv_1
xl4 q4 0 0 vdd vdd l4 sky130_fd_sc_hd__inv_1
xl3 q3 0 0 vdd vdd l3 sky130_fd_sc_hd__inv_1
xl2 q2 0 0 vdd vdd l2 sky130_fd_sc_hd__inv_1
xl1 q1 0 0 vdd vdd l1 sky130_fd_sc_hd__inv_1
xl0 q0 0 0 vdd vdd l0 sky130_fd_sc_hd__inv_1

* Tighten reltol to hold the edge timing to about 1 ps. At the default 1e-3 with 20 ps steps,
* a decision near its threshold moves by 2 ps from cycle to cycle and the word goes non-monotonic.
.option reltol=1e-4

.control
set num_threads=1
* Cap the step at 20 ps. At 40 ps the chains lose a few ps a stage and the word goes non-monotonic.
tran 10p 522n 0 20p
set wr_singlescale
set wr_vecnames
wrdata tdc.txt v(start) v(stop) v(clk) v(q15) v(q14) v(q13) v(q12) v(q11) v(q10) v(q9) v(q8) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)
.endc
.end
