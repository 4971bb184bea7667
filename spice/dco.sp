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
* places 3.05 GHz near the middle band at fine mid-code at tt
xcfix outp outn sky130_fd_pr__cap_mim_m3_1 w=20.4 l=20.4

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
* that connects after time zero discharges its plates through its switch in picoseconds, while
* the other polarity would leave them settling through the 55 kOhm resistors for tens of
* nanoseconds after start.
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
* which keeps the unit's Q near 40 and the step near 15 MHz. The 55 kOhm resistors return the
* bottom plates to a per-bit node that sits at vmid while the bit is off and at vlow while it is on.
* Off plates then swing about vmid, so the switch oxide stays under 1.98 V and the junctions stay
* reverse biased. On plates ripple by about 70 mV through the switch, and vlow keeps that ripple
* above ground, so the switch gate at 1.89 V never sees more than 1.98 V to its drain. Neither
* level carries DC current.
xbap4 outp ba4 sky130_fd_pr__cap_mim_m3_1 w=3.65 l=3.65 m=16
xban4 outn bb4 sky130_fd_pr__cap_mim_m3_1 w=3.65 l=3.65 m=16
xbs4 ba4 bandb4 bb4 vss sky130_fd_pr__nfet_01v8 w=7.3 l=0.15 m=16 as=2.117 ad=2.117 ps=15.18 pd=15.18
xbda4 ba4 bandb4 vlow vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 as=0.122 ad=0.122 ps=1.42 pd=1.42
xbdb4 bb4 bandb4 vlow vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 as=0.122 ad=0.122 ps=1.42 pd=1.42
xbra4 pk4 ba4 vss sky130_fd_pr__res_high_po_0p35 l=50
xbrb4 pk4 bb4 vss sky130_fd_pr__res_high_po_0p35 l=50
xbm4 pk4 band4 vmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xbz4 pk4 bandb4 vlow vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xbap3 outp ba3 sky130_fd_pr__cap_mim_m3_1 w=3.65 l=3.65 m=8
xban3 outn bb3 sky130_fd_pr__cap_mim_m3_1 w=3.65 l=3.65 m=8
xbs3 ba3 bandb3 bb3 vss sky130_fd_pr__nfet_01v8 w=7.3 l=0.15 m=8 as=2.117 ad=2.117 ps=15.18 pd=15.18
xbda3 ba3 bandb3 vlow vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 as=0.122 ad=0.122 ps=1.42 pd=1.42
xbdb3 bb3 bandb3 vlow vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 as=0.122 ad=0.122 ps=1.42 pd=1.42
xbra3 pk3 ba3 vss sky130_fd_pr__res_high_po_0p35 l=50
xbrb3 pk3 bb3 vss sky130_fd_pr__res_high_po_0p35 l=50
xbm3 pk3 band3 vmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xbz3 pk3 bandb3 vlow vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xbap2 outp ba2 sky130_fd_pr__cap_mim_m3_1 w=3.65 l=3.65 m=4
xban2 outn bb2 sky130_fd_pr__cap_mim_m3_1 w=3.65 l=3.65 m=4
xbs2 ba2 bandb2 bb2 vss sky130_fd_pr__nfet_01v8 w=7.3 l=0.15 m=4 as=2.117 ad=2.117 ps=15.18 pd=15.18
xbda2 ba2 bandb2 vlow vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 as=0.122 ad=0.122 ps=1.42 pd=1.42
xbdb2 bb2 bandb2 vlow vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 as=0.122 ad=0.122 ps=1.42 pd=1.42
xbra2 pk2 ba2 vss sky130_fd_pr__res_high_po_0p35 l=50
xbrb2 pk2 bb2 vss sky130_fd_pr__res_high_po_0p35 l=50
xbm2 pk2 band2 vmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xbz2 pk2 bandb2 vlow vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xbap1 outp ba1 sky130_fd_pr__cap_mim_m3_1 w=3.65 l=3.65 m=2
xban1 outn bb1 sky130_fd_pr__cap_mim_m3_1 w=3.65 l=3.65 m=2
xbs1 ba1 bandb1 bb1 vss sky130_fd_pr__nfet_01v8 w=7.3 l=0.15 m=2 as=2.117 ad=2.117 ps=15.18 pd=15.18
xbda1 ba1 bandb1 vlow vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 as=0.122 ad=0.122 ps=1.42 pd=1.42
xbdb1 bb1 bandb1 vlow vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 as=0.122 ad=0.122 ps=1.42 pd=1.42
xbra1 pk1 ba1 vss sky130_fd_pr__res_high_po_0p35 l=50
xbrb1 pk1 bb1 vss sky130_fd_pr__res_high_po_0p35 l=50
xbm1 pk1 band1 vmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xbz1 pk1 bandb1 vlow vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xbap0 outp ba0 sky130_fd_pr__cap_mim_m3_1 w=3.65 l=3.65 m=1
xban0 outn bb0 sky130_fd_pr__cap_mim_m3_1 w=3.65 l=3.65 m=1
xbs0 ba0 bandb0 bb0 vss sky130_fd_pr__nfet_01v8 w=7.3 l=0.15 m=1 as=2.117 ad=2.117 ps=15.18 pd=15.18
xbda0 ba0 bandb0 vlow vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
xbdb0 bb0 bandb0 vlow vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
xbra0 pk0 ba0 vss sky130_fd_pr__res_high_po_0p35 l=50
xbrb0 pk0 bb0 vss sky130_fd_pr__res_high_po_0p35 l=50
xbm0 pk0 band0 vmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xbz0 pk0 bandb0 vlow vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* fine array
* A 0.84 um unit gives about 110 MHz of range at tt, enough for the drift counted twice, with an
* LSB near 260 kHz that the logic's sigma-delta on the two low bits brings under 100 kHz. The
* shared source and drain node of each bit is driven to vdd for a high bit, which leaves the
* channel depleted, and to vmid for a low bit, which inverts it. Returning a low bit to vmid
* rather than vss keeps the gate oxide under 1.98 V at the 2.5 V tank peak of ff_cold.
xfp8 fs8 outp fs8 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=256 as=0.244 ad=0.244 ps=2.26 pd=2.26
xfn8 fs8 outn fs8 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=256 as=0.244 ad=0.244 ps=2.26 pd=2.26
xfp7 fs7 outp fs7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=128 as=0.244 ad=0.244 ps=2.26 pd=2.26
xfn7 fs7 outn fs7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=128 as=0.244 ad=0.244 ps=2.26 pd=2.26
xfp6 fs6 outp fs6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=64 as=0.244 ad=0.244 ps=2.26 pd=2.26
xfn6 fs6 outn fs6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=64 as=0.244 ad=0.244 ps=2.26 pd=2.26
xfp5 fs5 outp fs5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=32 as=0.244 ad=0.244 ps=2.26 pd=2.26
xfn5 fs5 outn fs5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=32 as=0.244 ad=0.244 ps=2.26 pd=2.26
xfp4 fs4 outp fs4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=16 as=0.244 ad=0.244 ps=2.26 pd=2.26
xfn4 fs4 outn fs4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=16 as=0.244 ad=0.244 ps=2.26 pd=2.26
xfp3 fs3 outp fs3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=8 as=0.244 ad=0.244 ps=2.26 pd=2.26
xfn3 fs3 outn fs3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=8 as=0.244 ad=0.244 ps=2.26 pd=2.26
xfp2 fs2 outp fs2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 as=0.244 ad=0.244 ps=2.26 pd=2.26
xfn2 fs2 outn fs2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 as=0.244 ad=0.244 ps=2.26 pd=2.26
xfp1 fs1 outp fs1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=2 as=0.244 ad=0.244 ps=2.26 pd=2.26
xfn1 fs1 outn fs1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=2 as=0.244 ad=0.244 ps=2.26 pd=2.26
xfp0 fs0 outp fs0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1 as=0.244 ad=0.244 ps=2.26 pd=2.26
xfn0 fs0 outn fs0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1 as=0.244 ad=0.244 ps=2.26 pd=2.26

* fine bit drivers
* The pull-downs sit in an isolated p-well tied to vmid, in a deep n-well at vdd. With their body
* at vss they would keep 0.9 V of source bias and pass a few microamps near vmid, and a low bit
* would then take 15 ns to reach its level. Pull-downs scale with the bit, so that every node
* settles about 1 ns after the logic edge. Pull-ups are half as wide, since the depleted array
* is small.
xfa8p fb8 fine8 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xfa8n fb8 fine8 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xfd8p fs8 fb8 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58
xfd8n fs8 fb8 vmid vmid sky130_fd_pr__nfet_01v8 w=24 l=0.15 as=6.96 ad=6.96 ps=48.58 pd=48.58
xfa7p fb7 fine7 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xfa7n fb7 fine7 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xfd7p fs7 fb7 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
xfd7n fs7 fb7 vmid vmid sky130_fd_pr__nfet_01v8 w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58
xfa6p fb6 fine6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xfa6n fb6 fine6 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xfd6p fs6 fb6 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xfd6n fs6 fb6 vmid vmid sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
xfa5p fb5 fine5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 as=0.189 ad=0.189 ps=1.88 pd=1.88
xfa5n fb5 fine5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xfd5p fs5 fb5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xfd5n fs5 fb5 vmid vmid sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xfa4p fb4 fine4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 as=0.189 ad=0.189 ps=1.88 pd=1.88
xfa4n fb4 fine4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xfd4p fs4 fb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 as=0.217 ad=0.217 ps=2.08 pd=2.08
xfd4n fs4 fb4 vmid vmid sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xfa3p fb3 fine3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 as=0.189 ad=0.189 ps=1.88 pd=1.88
xfa3n fb3 fine3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xfd3p fs3 fb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xfd3n fs3 fb3 vmid vmid sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 as=0.217 ad=0.217 ps=2.08 pd=2.08
xfa2p fb2 fine2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 as=0.189 ad=0.189 ps=1.88 pd=1.88
xfa2n fb2 fine2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xfd2p fs2 fb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xfd2n fs2 fb2 vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xfa1p fb1 fine1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 as=0.189 ad=0.189 ps=1.88 pd=1.88
xfa1n fb1 fine1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xfd1p fs1 fb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xfd1n fs1 fb1 vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xfa0p fb0 fine0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 as=0.189 ad=0.189 ps=1.88 pd=1.88
xfa0n fb0 fine0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xfd0p fs0 fb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xfd0n fs0 fb0 vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* mid rail reference
* Eleven equal resistors put vmref at 5/11 of vdd, so it has no temperature coefficient of its own
* and moves with the tank's centre.
xmr1 vdd vm10 vss sky130_fd_pr__res_high_po_0p35 l=5
xmr2 vm10 vm9 vss sky130_fd_pr__res_high_po_0p35 l=5
xmr3 vm9 vm8 vss sky130_fd_pr__res_high_po_0p35 l=5
xmr4 vm8 vm7 vss sky130_fd_pr__res_high_po_0p35 l=5
xmr5 vm7 vm6 vss sky130_fd_pr__res_high_po_0p35 l=5
xmr6 vm6 vmref vss sky130_fd_pr__res_high_po_0p35 l=5
xmr7 vmref vm4 vss sky130_fd_pr__res_high_po_0p35 l=5
xmr8 vm4 vm3 vss sky130_fd_pr__res_high_po_0p35 l=5
xmr9 vm3 vm2 vss sky130_fd_pr__res_high_po_0p35 l=5
xmr10 vm2 vm1 vss sky130_fd_pr__res_high_po_0p35 l=5
xmr11 vm1 vss vss sky130_fd_pr__res_high_po_0p35 l=5

* low rail
* vlow, near 1/11 of vdd, holds the plates of a band bit that is on. It has a ladder of its own,
* because a band change kicks it by 0.24 V, and on the shared ladder that kick moved vmref and, through
* the slow replica loop, left vmid 20 mV high and the DCO 2 MHz fast for over 100 ns.
xlr10 vdd vl9 vss sky130_fd_pr__res_high_po_0p35 l=5
xlr9 vl9 vl8 vss sky130_fd_pr__res_high_po_0p35 l=5
xlr8 vl8 vl7 vss sky130_fd_pr__res_high_po_0p35 l=5
xlr7 vl7 vl6 vss sky130_fd_pr__res_high_po_0p35 l=5
xlr6 vl6 vl5 vss sky130_fd_pr__res_high_po_0p35 l=5
xlr5 vl5 vl4 vss sky130_fd_pr__res_high_po_0p35 l=5
xlr4 vl4 vl3 vss sky130_fd_pr__res_high_po_0p35 l=5
xlr3 vl3 vl2 vss sky130_fd_pr__res_high_po_0p35 l=5
xlr2 vl2 vlow vss sky130_fd_pr__res_high_po_0p35 l=5
xlr1 vlow vss vss sky130_fd_pr__res_high_po_0p35 l=5
xcl vlow vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* mid rail sink
* A low bit's channel inverts as its node falls from vdd, and that charge arrives at vmid, about
* 0.4 pC for a carry into bit 8. A PMOS source follower sinks it, so vmid is back within 3 mV, or
* 260 kHz, about 3.5 ns after the step. A replica of one follower unit, fed by one unit of the
* pull-up, sits at vrep with its drain at vss like the follower. A slow amplifier holds vrep on
* vmref by setting the shared gate vmg, so the follower units see the replica's currents and
* voltages and vmid lands on vmref over process, temperature and supply. Low-threshold followers
* leave vmg about 0.3 V above vss for the amplifier's output.
xmm1 pmb ibias vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=1 as=0.464 ad=0.464 ps=3.78 pd=3.78
xmm2 pmb pmb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
* replica unit at 10 uA
xmrp vrep pmb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmrf vss vmg vrep vrep sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
* gate amplifier
* 10 uA tail and 5 uA a side. Its pole on the 4 pF gate capacitor sets a loop near 2 MHz, slow
* enough that a code step's kick on vmg never reaches the replica's loop. Long low-threshold devices
* give it a gain near 35, which leaves vmid a few millivolts above vmref, up to 13 mV at ss and
* -40 C, as vmg moves.
xmat atail pmb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmaa amir vmref atail atail sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmab vmg vrep atail atail sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmac amir amir vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmad vmg amir vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
* 1.2 mA pull-up and its follower, 120 units, for about 5 mS
xmup vmid pmb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=120 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmsf vss vmg vmid vmid sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=120 as=0.58 ad=0.58 ps=4.58 pd=4.58
* 2 pF on vmid makes a carry's step about 80 mV, which the follower's extra current clears at
* large signal. 4 pF on the gate keeps it within 8 mV of its level while vmid moves.
xcm vmid vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcg vmg vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* clock buffer
* Three AC-coupled inverters, each held at its own trip point by a 55 kOhm feedback resistor, give
* enough gain at ss, -40 C and 1.71 V with high passives, where the lowest bands swing only 0.6 V
* peak to peak. With two such stages the plain stages after them amplified their trip-point offset
* and clk stuck low there. Three plain stages with the same P/N ratio then drive the divider, the
* TADR clock buffer and the forwarded-clock driver.
xcc outp bi sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xrf bi b1 vss sky130_fd_pr__res_high_po_0p35 l=50
xp1 b1 bi vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xn1 b1 bi vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcca b1 bi1b sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xrfa bi1b b1b vss sky130_fd_pr__res_high_po_0p35 l=50
xpa b1b bi1b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xna b1b bi1b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcc2 b1b bi2 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xrf2 bi2 b2 vss sky130_fd_pr__res_high_po_0p35 l=50
xbuf vdd vss bi2 b2 clk dco_clock_buffer

* dummy buffer input
* matches the load on outn to that on outp
xccd outn bid sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xrfd bid b1d vss sky130_fd_pr__res_high_po_0p35 l=50
xp1d b1d bid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xn1d b1d bid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xccd2 b1d bid2 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xrfd2 bid2 b2d vss sky130_fd_pr__res_high_po_0p35 l=50
xp2d b2d bid2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xn2d b2d bid2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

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
cw_bi2 bi2 vss 2f
cw_bi1b bi1b vss 2f
cw_b1b b1b vss 3f
cw_bid2 bid2 vss 2f
cw_b2d b2d vss 3f
cw_vmid vmid vss 10f
cw_vmref vmref vss 5f
cw_vmg vmg vss 5f
cw_vrep vrep vss 3f
cw_atail atail vss 2f
cw_amir amir vss 2f
cw_vlow vlow vss 10f
.ends

* clock buffer output stages
* The second self-biased stage and the three stages that drive clk. The divider deck clocks its
* block through a copy of these stages, so keep the two equal.
.subckt dco_clock_buffer vdd vss in mid out
xp2 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xn2 mid in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
* fan-out of two per stage, so each stage still has gain at ss and -40 C before the swing saturates
xp3 b3 mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xn3 b3 mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xp4 b4 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xn4 b4 b3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
* drives 28 um of clock gates and about 25 fF of wire at 3.1 GHz
xp5 out b4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xn5 out b4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
cw_b3 b3 vss 3f
cw_b4 b4 vss 4f
.ends
