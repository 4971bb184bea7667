* constant-gm bias
.subckt bias vdd vss en iout2 iout1 iout0

* enable inverter
xpi enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xni enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* beta multiplier
* 20 uA a branch. W/L 16 puts the diode near 1.2 V, close to the outputs' drain voltage, and l=1 keeps pb light for a 0.1 us start.
xp1 nd pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xp2 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
* W/L 4 at l=1 for 0.2 V overdrive, K=4 on the source-degenerated side
xn1 nd nd vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xn2 pb nd ns vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
* 4.5 kOhm sets 20 uA at K=4
xr1 ns vss vss sky130_fd_pr__res_high_po_0p35 l=3.5

* start-up
* The kick stays on while a copy of the core current is below a fixed sink of 2 to 6 uA.
* Sensing the current rather than the nd voltage matters: at ss and -40 C the core also rests in
* a weak-inversion state near 1 uA, where nd is high enough to shut a voltage-sensed start-up.
xpm sense pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ a copy of the core branch
xnm sense en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ long, so the sink tracks mobility against overdrive
xpx sense en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ holds the kick off while disabled
xpi2 st sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xni2 st sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
* Kick current from the supply into nd. Drawn from pb instead, the kick ties pb to nd and holds the
* core below the sink, so the start-up never lets go.
xnk vdd st nd vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42

* disable
* Minimum switches, because they carry no current while enabled.
xpd pb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnd nd enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* output mirrors
* 100 uA at 5x the core branch
xo0 iout0 pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
* 20 uA at 1x
xo1 iout1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xo2 iout2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

* wire estimate
cw_pb pb vss 20f
cw_nd nd vss 5f
cw_ns ns vss 2f
cw_st st vss 1f
cw_sense sense vss 1f
cw_enb enb vss 1f
.ends
