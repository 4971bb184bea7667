* Forwarded-clock driver
.subckt driver vdd vss in out

* stage 1, small load on the DCO buffer
xp1 n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58 $ P/N 2.5 centres duty over corners
xn1 n1 in vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
cw_n1 n1 vss 2f $ wire estimate

* stage 2, taper 3.5
xp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.375 l=0.15 as=1.269 ad=1.269 ps=9.33 pd=9.33 m=2
xn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.15 as=0.507 ad=0.507 ps=4.08 pd=4.08 m=2
cw_n2 n2 vss 4f $ wire estimate

* stage 3, taper 3.5
xp3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 as=2.175 ad=2.175 ps=15.58 pd=15.58 m=4
xn3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 m=4
cw_n3 n3 vss 8f $ wire estimate

* stage 4, about 70 Ohm into the 0.4 pF bump and clock-tree load
xp4 out n3 vdd vdd sky130_fd_pr__pfet_01v8 w=6.25 l=0.15 as=1.812 ad=1.812 ps=13.08 pd=13.08 m=16
xn4 out n3 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58 m=16
cw_out out vss 20f $ wire estimate
.ends driver
