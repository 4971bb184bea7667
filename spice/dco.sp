* LC DCO
.subckt dco vdd vss ibias band4 band3 band2 band1 band0 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 outp outn clk

* coil
* Differential 2 nH with Q 10 at 3.05 GHz, split in two halves about the centre tap at vdd.
lcoilp outp coilp 1n
rcoilp coilp vdd 1.915
lcoiln outn coiln 1n
rcoiln coiln vdd 1.915
* coil capacitance to substrate
ccoilp outp vss 25f
ccoiln outn vss 25f

* fixed tank capacitance
* 0.95 pF places 3.05 GHz near band 12 at fine mid-code at tt
xcfix outp outn sky130_fd_pr__cap_mim_m3_1 w=21.6 l=21.6

* cross-coupled pair
* 48 um gives about 20 mS at 2.2 mA a side, three times the start-up gm on the loaded tank
xm1 outp outn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=12 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2 outn outp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=12 as=1.16 ad=1.16 ps=8.58 pd=8.58

* tail mirror
* W/L 16 holds ibias near 0.8 V, inside the bias block's output range
xmb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
* 44x the 100 uA reference gives 4.4 mA, at 1 um length for output resistance
xmt tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=176 as=1.16 ad=1.16 ps=8.58 pd=8.58
* bias filter
* 1 pF on the mirror gate filters bias noise, with a corner near 100 MHz
xcb ibias vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* band bit inverters
* A band bit high disconnects its capacitors, so the frequency rises with the band code. A bit
* that is high at the operating point then leaves its plates at vdd, and a bit that connects
* after time zero discharges them through its switch in picoseconds. The other polarity left
* the plates charging through the 55 kOhm pull-ups for tens of nanoseconds after start.
xbi4p bandb4 band4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbi4n bandb4 band4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xbi3p bandb3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbi3n bandb3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xbi2p bandb2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbi2n bandb2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xbi1p bandb1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbi1n bandb1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xbi0p bandb0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbi0n bandb0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* band bank
* Each bit is 2^k unit cells: a 3.65 um square MIM on each side and a 7.3 um series switch,
* which keeps the unit's Q near 40 and the step near 15 MHz. The 55 kOhm pull-ups hold the off
* bottom plates at vdd, so the switch and the junctions stay reverse biased under the tank swing.
xbap4 outp ba4 sky130_fd_pr__cap_mim_m3_1 w=3.65 l=3.65 m=16
xban4 outn bb4 sky130_fd_pr__cap_mim_m3_1 w=3.65 l=3.65 m=16
xbs4 ba4 bandb4 bb4 vss sky130_fd_pr__nfet_01v8 w=7.3 l=0.15 m=16 as=2.117 ad=2.117 ps=15.18 pd=15.18
xbda4 ba4 bandb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 as=0.122 ad=0.122 ps=1.42 pd=1.42
xbdb4 bb4 bandb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 as=0.122 ad=0.122 ps=1.42 pd=1.42
xbra4 vdd ba4 vss sky130_fd_pr__res_high_po_0p35 l=50
xbrb4 vdd bb4 vss sky130_fd_pr__res_high_po_0p35 l=50
xbap3 outp ba3 sky130_fd_pr__cap_mim_m3_1 w=3.65 l=3.65 m=8
xban3 outn bb3 sky130_fd_pr__cap_mim_m3_1 w=3.65 l=3.65 m=8
xbs3 ba3 bandb3 bb3 vss sky130_fd_pr__nfet_01v8 w=7.3 l=0.15 m=8 as=2.117 ad=2.117 ps=15.18 pd=15.18
xbda3 ba3 bandb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 as=0.122 ad=0.122 ps=1.42 pd=1.42
xbdb3 bb3 bandb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 as=0.122 ad=0.122 ps=1.42 pd=1.42
xbra3 vdd ba3 vss sky130_fd_pr__res_high_po_0p35 l=50
xbrb3 vdd bb3 vss sky130_fd_pr__res_high_po_0p35 l=50
xbap2 outp ba2 sky130_fd_pr__cap_mim_m3_1 w=3.65 l=3.65 m=4
xban2 outn bb2 sky130_fd_pr__cap_mim_m3_1 w=3.65 l=3.65 m=4
xbs2 ba2 bandb2 bb2 vss sky130_fd_pr__nfet_01v8 w=7.3 l=0.15 m=4 as=2.117 ad=2.117 ps=15.18 pd=15.18
xbda2 ba2 bandb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 as=0.122 ad=0.122 ps=1.42 pd=1.42
xbdb2 bb2 bandb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 as=0.122 ad=0.122 ps=1.42 pd=1.42
xbra2 vdd ba2 vss sky130_fd_pr__res_high_po_0p35 l=50
xbrb2 vdd bb2 vss sky130_fd_pr__res_high_po_0p35 l=50
xbap1 outp ba1 sky130_fd_pr__cap_mim_m3_1 w=3.65 l=3.65 m=2
xban1 outn bb1 sky130_fd_pr__cap_mim_m3_1 w=3.65 l=3.65 m=2
xbs1 ba1 bandb1 bb1 vss sky130_fd_pr__nfet_01v8 w=7.3 l=0.15 m=2 as=2.117 ad=2.117 ps=15.18 pd=15.18
xbda1 ba1 bandb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 as=0.122 ad=0.122 ps=1.42 pd=1.42
xbdb1 bb1 bandb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 as=0.122 ad=0.122 ps=1.42 pd=1.42
xbra1 vdd ba1 vss sky130_fd_pr__res_high_po_0p35 l=50
xbrb1 vdd bb1 vss sky130_fd_pr__res_high_po_0p35 l=50
xbap0 outp ba0 sky130_fd_pr__cap_mim_m3_1 w=3.65 l=3.65 m=1
xban0 outn bb0 sky130_fd_pr__cap_mim_m3_1 w=3.65 l=3.65 m=1
xbs0 ba0 bandb0 bb0 vss sky130_fd_pr__nfet_01v8 w=7.3 l=0.15 m=1 as=2.117 ad=2.117 ps=15.18 pd=15.18
xbda0 ba0 bandb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
xbdb0 bb0 bandb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
xbra0 vdd ba0 vss sky130_fd_pr__res_high_po_0p35 l=50
xbrb0 vdd bb0 vss sky130_fd_pr__res_high_po_0p35 l=50

* fine array
* Minimum-size unit so the LSB is as small as the kit allows. The source and drain take the
* bit itself: high leaves the channel depleted, low inverts it under the tank's mean at vdd.
xfp8 fine8 outp fine8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=256 as=0.122 ad=0.122 ps=1.42 pd=1.42
xfn8 fine8 outn fine8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=256 as=0.122 ad=0.122 ps=1.42 pd=1.42
xfp7 fine7 outp fine7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=128 as=0.122 ad=0.122 ps=1.42 pd=1.42
xfn7 fine7 outn fine7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=128 as=0.122 ad=0.122 ps=1.42 pd=1.42
xfp6 fine6 outp fine6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=64 as=0.122 ad=0.122 ps=1.42 pd=1.42
xfn6 fine6 outn fine6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=64 as=0.122 ad=0.122 ps=1.42 pd=1.42
xfp5 fine5 outp fine5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 as=0.122 ad=0.122 ps=1.42 pd=1.42
xfn5 fine5 outn fine5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 as=0.122 ad=0.122 ps=1.42 pd=1.42
xfp4 fine4 outp fine4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 as=0.122 ad=0.122 ps=1.42 pd=1.42
xfn4 fine4 outn fine4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 as=0.122 ad=0.122 ps=1.42 pd=1.42
xfp3 fine3 outp fine3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 as=0.122 ad=0.122 ps=1.42 pd=1.42
xfn3 fine3 outn fine3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 as=0.122 ad=0.122 ps=1.42 pd=1.42
xfp2 fine2 outp fine2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 as=0.122 ad=0.122 ps=1.42 pd=1.42
xfn2 fine2 outn fine2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 as=0.122 ad=0.122 ps=1.42 pd=1.42
xfp1 fine1 outp fine1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 as=0.122 ad=0.122 ps=1.42 pd=1.42
xfn1 fine1 outn fine1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 as=0.122 ad=0.122 ps=1.42 pd=1.42
xfp0 fine0 outp fine0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
xfn0 fine0 outn fine0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 as=0.122 ad=0.122 ps=1.42 pd=1.42

* clock buffer
* The MIM couples outp into an inverter held at its trip point by a 55 kOhm feedback resistor.
xcc outp bi sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xrf bi b1 vss sky130_fd_pr__res_high_po_0p35 l=50
xp1 b1 bi vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xn1 b1 bi vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
* fan-out of two per stage
xp2 b2 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xn2 b2 b1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
* last stage drives up to 60 fF at 3.1 GHz with edges near 30 ps
xp3 clk b2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xn3 clk b2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4 as=0.58 ad=0.58 ps=4.58 pd=4.58

* dummy buffer input
* matches the load on outn to that on outp
xccd outn bid sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xrfd bid b1d vss sky130_fd_pr__res_high_po_0p35 l=50
xp1d b1d bid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xn1d b1d bid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcld b1d vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* wire estimate
cw_outp outp vss 20f
cw_outn outn vss 20f
cw_tail tail vss 10f
cw_ibias ibias vss 5f
cw_bi bi vss 2f
cw_bid bid vss 2f
cw_b1 b1 vss 3f
cw_b1d b1d vss 3f
cw_b2 b2 vss 3f
.ends
