LC DCO band and fine sweep

* supply and bias
vsup vdd 0 {vdd}
ven enb 0 0
xen enb 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
xbias vdd 0 en iout2 iout1 iout0 bias
xl1 iout1 iout1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xl2 iout2 iout2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* band and fine controls
* Each source drives the inverse of its bit into a kit inverter, as the logic's output stage would.
* All bits start low (band 0, fine code 0) and the loop below alters the sources. A pulse source in
* series with each fine source stays at zero except in the code-step runs.
vb4 nb4 0 {vdd}
xib4 nb4 0 0 vdd vdd band4 sky130_fd_sc_hd__inv_1
vb3 nb3 0 {vdd}
xib3 nb3 0 0 vdd vdd band3 sky130_fd_sc_hd__inv_1
vb2 nb2 0 {vdd}
xib2 nb2 0 0 vdd vdd band2 sky130_fd_sc_hd__inv_1
vb1 nb1 0 {vdd}
xib1 nb1 0 0 vdd vdd band1 sky130_fd_sc_hd__inv_1
vb0 nb0 0 {vdd}
xib0 nb0 0 0 vdd vdd band0 sky130_fd_sc_hd__inv_1
vf8 nf8 sf8 {vdd}
vs8 sf8 0 dc 0 pulse(0 0 12n 40p 40p 1 2)
xif8 nf8 0 0 vdd vdd fine8 sky130_fd_sc_hd__inv_1
vf7 nf7 sf7 {vdd}
vs7 sf7 0 dc 0 pulse(0 0 12n 40p 40p 1 2)
xif7 nf7 0 0 vdd vdd fine7 sky130_fd_sc_hd__inv_1
vf6 nf6 sf6 {vdd}
vs6 sf6 0 dc 0 pulse(0 0 12n 40p 40p 1 2)
xif6 nf6 0 0 vdd vdd fine6 sky130_fd_sc_hd__inv_1
vf5 nf5 sf5 {vdd}
vs5 sf5 0 dc 0 pulse(0 0 12n 40p 40p 1 2)
xif5 nf5 0 0 vdd vdd fine5 sky130_fd_sc_hd__inv_1
vf4 nf4 sf4 {vdd}
vs4 sf4 0 dc 0 pulse(0 0 12n 40p 40p 1 2)
xif4 nf4 0 0 vdd vdd fine4 sky130_fd_sc_hd__inv_1
vf3 nf3 sf3 {vdd}
vs3 sf3 0 dc 0 pulse(0 0 12n 40p 40p 1 2)
xif3 nf3 0 0 vdd vdd fine3 sky130_fd_sc_hd__inv_1
vf2 nf2 sf2 {vdd}
vs2 sf2 0 dc 0 pulse(0 0 12n 40p 40p 1 2)
xif2 nf2 0 0 vdd vdd fine2 sky130_fd_sc_hd__inv_1
vf1 nf1 sf1 {vdd}
vs1 sf1 0 dc 0 pulse(0 0 12n 40p 40p 1 2)
xif1 nf1 0 0 vdd vdd fine1 sky130_fd_sc_hd__inv_1
vf0 nf0 sf0 {vdd}
vs0 sf0 0 dc 0 pulse(0 0 12n 40p 40p 1 2)
xif0 nf0 0 0 vdd vdd fine0 sky130_fd_sc_hd__inv_1

* oscillator
xdco vdd 0 iout0 band4 band3 band2 band1 band0 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 outp outn clk dco

* clock loads
* The divider's first stage puts 8.5 um of PMOS and 11 um of NMOS clock gate on clk, drawn here as
* gates over channels at the rails. The TADR takes clk into its own two-stage clock buffer, and the
* driver is the real block into its 0.4 pF.
xmmdp vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=8.5 l=0.15 as=2.465 ad=2.465 ps=17.58 pd=17.58
xmmdn 0 clk 0 0 sky130_fd_pr__nfet_01v8 w=11 l=0.15 as=3.19 ad=3.19 ps=22.58 pd=22.58
xkb1p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xkb1n clkb clk 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xkb2p clki clkb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=3 as=1.16 ad=1.16 ps=8.58 pd=8.58
xkb2n clki clkb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
cw_clki clki 0 30f
xdrv vdd 0 clk clk_out driver
cload clk_out 0 0.4p
* clock route to the three blocks
cw_clk clk 0 25f

* start-up kick
* A 100 mV offset stores about the final tank energy in the coil, so the period settles by 2.5 ns.
.ic v(outp)={vdd+0.05} v(outn)={vdd-0.05}

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
save vdd clk clk_out v(outp) v(outn) v(xdco.tail) v(iout0) v(xdco.vmid) v(xdco.vlow) v(xdco.fs0) v(xdco.fs1) v(xdco.fs2) v(xdco.fs3) v(xdco.fs4) v(xdco.fs5) v(xdco.fs6) v(xdco.fs7) v(xdco.fs8) v(band0) v(band1) v(band2) v(band3) v(band4) v(xdco.bandb0) v(xdco.bandb1) v(xdco.bandb2) v(xdco.bandb3) v(xdco.bandb4) v(xdco.ba0) v(xdco.ba1) v(xdco.ba2) v(xdco.ba3) v(xdco.ba4) v(xdco.bb0) v(xdco.bb1) v(xdco.bb2) v(xdco.bb3) v(xdco.bb4) v(xdco.pk0) v(xdco.pk1) v(xdco.pk2) v(xdco.pk3) v(xdco.pk4) v(fine0) v(fine1) v(fine2) v(fine3) v(fine4) v(fine5) v(fine6) v(fine7) v(fine8) v(xdco.vmref) v(xdco.vmg) v(xdco.vrep)

* declare loop vectors
* Vectors made after the first analysis live in its plot and vanish from view at the next one, so every
* vector that the loops share is made here, in the constant plot.
let fmin = vector(32)
let fmax = vector(32)
let code = vector(32)
let distance = vector(32)
let band = 0
let fine = 0
let k = 0
let level = 0
let freq = 0
let best = 0
let centre = 0
let supply = 0
let first = vector(4)
let second = vector(4)
let carry = 0
let run = 0
let delta = 0
let from = 0
let to = 0

* read the supply
op
let supply = v(vdd)

* sweep every band at both fine ends
* The sources are altered in place, so no reset reloads the models between runs.
let band = 0
while band < 32
  echo dco: band $&band
  let k = 4
  while k >= 0
    let level = supply * (1 - floor(band / 2^k) + 2 * floor(band / 2^(k + 1)))
    alter vb$&k dc = $&level
    let k = k - 1
  end
  let fine = 0
  while fine < 512
    let k = 8
    while k >= 0
      let level = supply * (1 - floor(fine / 2^k) + 2 * floor(fine / 2^(k + 1)))
      alter vf$&k dc = $&level
      let k = k - 1
    end
    tran 3p 7n 2.2n 3p
    let vd = v(outp) - v(outn)
    wrdata dco_band{$&band}_fine{$&fine}.txt vd v(clk) v(outp) v(outn) v(xdco.tail) v(iout0) v(xdco.vmid) v(xdco.vlow) v(xdco.fs0) v(xdco.fs1) v(xdco.fs2) v(xdco.fs3) v(xdco.fs4) v(xdco.fs5) v(xdco.fs6) v(xdco.fs7) v(xdco.fs8) v(band0) v(band1) v(band2) v(band3) v(band4) v(xdco.bandb0) v(xdco.bandb1) v(xdco.bandb2) v(xdco.bandb3) v(xdco.bandb4) v(xdco.ba0) v(xdco.ba1) v(xdco.ba2) v(xdco.ba3) v(xdco.ba4) v(xdco.bb0) v(xdco.bb1) v(xdco.bb2) v(xdco.bb3) v(xdco.bb4) v(xdco.pk0) v(xdco.pk1) v(xdco.pk2) v(xdco.pk3) v(xdco.pk4)
    meas tran tfirst when vd=0 rise=1 from=2.5n
    meas tran tlast when vd=0 rise=11 from=2.5n
    let freq = 10 / (tlast - tfirst)
    if fine = 0
      let fmin[band] = freq
    else
      let fmax[band] = freq
    end
    let fine = fine + 511
  end
  let band = band + 1
end

* pick the band that reaches 3.05 GHz nearest fine mid-code
let code = 511 * (3.05e9 - fmin) / (fmax - fmin)
let distance = abs(code - 255.5)
let best = 0
let band = 1
while band < 32
  if distance[band] < distance[best]
    let best = band
  end
  let band = band + 1
end
let centre = floor(code[best] + 0.5)
if centre < 16
  let centre = 16
end
if centre > 495
  let centre = 495
end
let band = best
let k = 4
while k >= 0
  let level = supply * (1 - floor(band / 2^k) + 2 * floor(band / 2^(k + 1)))
  alter vb$&k dc = $&level
  let k = k - 1
end

* step the fine code 32 LSB about the preset
let fine = centre - 16
while fine <= centre + 16
  echo dco: fine step at band $&band code $&fine
  let k = 8
  while k >= 0
    let level = supply * (1 - floor(fine / 2^k) + 2 * floor(fine / 2^(k + 1)))
    alter vf$&k dc = $&level
    let k = k - 1
  end
  tran 3p 7n 2.2n 3p
  let vd = v(outp) - v(outn)
  wrdata dco_step_band{$&band}_fine{$&fine}.txt vd v(clk)
  let fine = fine + 32
end

* step the fine code from a settled operating point
* Each run starts from the operating point at one code, with the tank kicked as above, and steps
* to the next code at 12 ns. A run and its reverse hand each other the settled frequency. The carry
* across bit 8 moves the most charge, and the carry near the preset is the loop's usual case.
let carry = floor(centre / 8 + 0.5) * 8
if carry = 256
  let carry = 248
end
let first[0] = 255
let second[0] = 256
let first[1] = 256
let second[1] = 255
let first[2] = carry - 1
let second[2] = carry
let first[3] = carry
let second[3] = carry - 1
let run = 0
while run < 4
  let from = first[run]
  let to = second[run]
  echo dco: code step at band $&band from $&from to $&to
  let k = 8
  while k >= 0
    let level = supply * (1 - floor(from / 2^k) + 2 * floor(from / 2^(k + 1)))
    alter vf$&k dc = $&level
    let delta = supply * (floor(from / 2^k) - 2 * floor(from / 2^(k + 1)) - floor(to / 2^k) + 2 * floor(to / 2^(k + 1)))
    alter @vs{$&k}[pulse] = [ 0 $&delta 12n 40p 40p 1 2 ]
    let k = k - 1
  end
  tran 3p 32n 2.2n 3p
  let vd = v(outp) - v(outn)
  wrdata dco_codestep_band{$&band}_fine{$&from}_to{$&to}.txt vd v(clk) v(fine0) v(fine1) v(fine2) v(fine3) v(fine4) v(fine5) v(fine6) v(fine7) v(fine8) v(xdco.vmid) v(xdco.vmref) v(xdco.vmg) v(xdco.vrep) v(xdco.fs0) v(xdco.fs7) v(xdco.fs8)
  let run = run + 1
end

* clear the steps
let k = 8
while k >= 0
  alter @vs{$&k}[pulse] = [ 0 0 12n 40p 40p 1 2 ]
  let k = k - 1
end

* hold band and preset, step temperature and supply
* The supply and temperature are left at the far corner afterwards, so these runs come last.
let fine = centre
let k = 8
while k >= 0
  let level = supply * (1 - floor(fine / 2^k) + 2 * floor(fine / 2^(k + 1)))
  alter vf$&k dc = $&level
  let k = k - 1
end
foreach temperature -40 125
  option temp=$temperature
  foreach rail 1.71 1.89
    echo dco: drift run at band $&band code $&fine, $temperature C, $rail V
    alter vsup dc = $rail
    let k = 4
    while k >= 0
      let level = $rail * (1 - floor(band / 2^k) + 2 * floor(band / 2^(k + 1)))
      alter vb$&k dc = $&level
      let k = k - 1
    end
    let k = 8
    while k >= 0
      let level = $rail * (1 - floor(fine / 2^k) + 2 * floor(fine / 2^(k + 1)))
      alter vf$&k dc = $&level
      let k = k - 1
    end
    tran 3p 7n 2.2n 3p
    let vd = v(outp) - v(outn)
    wrdata dco_drift_band{$&band}_fine{$&fine}_{$temperature}C_{$rail}V.txt vd v(clk) v(clk_out) v(outp) v(outn) v(xdco.tail) v(iout0) v(xdco.vmid) v(xdco.vlow) v(xdco.fs0) v(xdco.fs1) v(xdco.fs2) v(xdco.fs3) v(xdco.fs4) v(xdco.fs5) v(xdco.fs6) v(xdco.fs7) v(xdco.fs8) v(band0) v(band1) v(band2) v(band3) v(band4) v(xdco.bandb0) v(xdco.bandb1) v(xdco.bandb2) v(xdco.bandb3) v(xdco.bandb4) v(xdco.ba0) v(xdco.ba1) v(xdco.ba2) v(xdco.ba3) v(xdco.ba4) v(xdco.bb0) v(xdco.bb1) v(xdco.bb2) v(xdco.bb3) v(xdco.bb4) v(xdco.pk0) v(xdco.pk1) v(xdco.pk2) v(xdco.pk3) v(xdco.pk4)
  end
end
.endc
.end
