TADR bench

* supplies, the stimulus drivers keep their own supply during the supply steps
vsup vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* DCO clock, period set in the control block
vclk clk_src 0 pulse({vdd} 0 0 25p 25p 139p 328p)
xclk clk_src 0 0 vdrv vdrv clk sky130_fd_sc_hd__inv_4

* divider output, high for 12 clock periods
vdiv div_src 0 pulse({vdd} 0 1n 25p 25p 3.9n 9.8n)
xdiv div_src 0 0 vdrv vdrv div sky130_fd_sc_hd__inv_2

* reference, edges set cycle by cycle in the control block
vref ref_src 0 pwl(0 {vdd} 1n {vdd})
xref ref_src 0 0 vdrv vdrv ref sky130_fd_sc_hd__inv_2

* code, trim and trim mode, also set in the control block
vc3 c3_src 0 pwl(0 {vdd} 1n {vdd})
vc2 c2_src 0 pwl(0 {vdd} 1n {vdd})
vc1 c1_src 0 pwl(0 {vdd} 1n {vdd})
vc0 c0_src 0 pwl(0 {vdd} 1n {vdd})
vsg sg_src 0 pwl(0 {vdd} 1n {vdd})
vt3 t3_src 0 pwl(0 {vdd} 1n {vdd})
vt2 t2_src 0 pwl(0 {vdd} 1n {vdd})
vt1 t1_src 0 pwl(0 {vdd} 1n {vdd})
vt0 t0_src 0 pwl(0 {vdd} 1n {vdd})
vtm tm_src 0 pwl(0 {vdd} 1n {vdd})
xc3 c3_src 0 0 vdrv vdrv coarse3 sky130_fd_sc_hd__inv_1
xc2 c2_src 0 0 vdrv vdrv coarse2 sky130_fd_sc_hd__inv_1
xc1 c1_src 0 0 vdrv vdrv coarse1 sky130_fd_sc_hd__inv_1
xc0 c0_src 0 0 vdrv vdrv coarse0 sky130_fd_sc_hd__inv_1
xsg sg_src 0 0 vdrv vdrv sign sky130_fd_sc_hd__inv_1
xt3 t3_src 0 0 vdrv vdrv trim3 sky130_fd_sc_hd__inv_1
xt2 t2_src 0 0 vdrv vdrv trim2 sky130_fd_sc_hd__inv_1
xt1 t1_src 0 0 vdrv vdrv trim1 sky130_fd_sc_hd__inv_1
xt0 t0_src 0 0 vdrv vdrv trim0 sky130_fd_sc_hd__inv_1
xtm tm_src 0 0 vdrv vdrv trim_mode sky130_fd_sc_hd__inv_1

xtadr vdd 0 clk ref div coarse3 coarse2 coarse1 coarse0 sign trim3 trim2 trim1 trim0 trim_mode
+ out_main out_aux ramp_time5 ramp_time4 ramp_time3 ramp_time2 ramp_time1 ramp_time0 tadr

* TDC start and stop inputs
xlm out_main 0 0 vdd vdd tdc_start sky130_fd_sc_hd__inv_1
xla out_aux 0 0 vdd vdd tdc_stop sky130_fd_sc_hd__inv_1
cw_out_main out_main 0 5f $ wire estimate
cw_out_aux out_aux 0 5f $ wire estimate

* mismatch flag, 1 in signoff's mismatch samples
vsampled sampled 0 {MC_MM_SWITCH}
rsampled sampled 0 1k

* logic inputs for the ramp time
xb5 ramp_time5 0 0 vdd vdd rt5_in sky130_fd_sc_hd__inv_1
xb4 ramp_time4 0 0 vdd vdd rt4_in sky130_fd_sc_hd__inv_1
xb3 ramp_time3 0 0 vdd vdd rt3_in sky130_fd_sc_hd__inv_1
xb2 ramp_time2 0 0 vdd vdd rt2_in sky130_fd_sc_hd__inv_1
xb1 ramp_time1 0 0 vdd vdd rt1_in sky130_fd_sc_hd__inv_1
xb0 ramp_time0 0 0 vdd vdd rt0_in sky130_fd_sc_hd__inv_1

.control
set num_threads=1
option klu
option method=trap
set wr_singlescale
set wr_vecnames

let vnom = @vsup[dc]
let tstart = 1e-9
let tnom = 1/3.05e9

* steps: trim sweep, null at m = 0 twice, all codes, each supply step twice, shortest cycle
* kind 0 trim, 5 null at m = 0, 1 nominal, 2 high supply, 3 low supply, 4 shortest cycle
compose kinds values 0 5 5 1 2 2 3 3 4

* nominal codes in pairs of cycles: m and sign
compose mcode values 0 0 9 (-9) 4 (-4) 1 (-1)
compose scode values 0 1 0 1 0 1 0 1
compose runcodes values 0 1 2 3 4 5 6 7

* Mismatch samples judge only the supply row, so they run the codes at m = +9 and -9 that its
* search starts from, and leave out the other nominal codes and the shortest cycle.
let sampled = @vsampled[dc]
if sampled > 0.5
  compose kinds values 0 5 5 1 2 2 3 3
  compose runcodes values 2 3
  echo "tadr: mismatch sample, supply steps only"
  echo "supply steps only" > tadr_sample.txt
end
compose msupply values 9 (-9)
compose ssupply values 0 1

* search state, input t_div - t_ref in s
let nullnom = mcode*tnom/8
let nullzero = 0
let zerohalf = 20e-12
let supplynull = vector(4)*0
let supplyhalf = vector(2)*0 + 24e-12
let leadzero = 10*tnom + 290e-12
let trimsel = 8
let failed = 0

let step = 0
while step < length(kinds)
  let kind = kinds[step]
  let tclk = tnom
  let modulus = 30
  let vrun = vnom
  if kind eq 2
    let vrun = vnom + 0.05
  end
  if kind eq 3
    let vrun = vnom - 0.05
  end
  if kind eq 4
    let tclk = 1/3.096e9
    let modulus = 28
  end
  let tcycle = modulus*tclk

  * schedule per cycle: code, sign, trim, trim mode and target input, one idle cycle first
  if kind eq 0
    * trim codes 0 to 15 in trim mode after one idle cycle
    let cycles = 17
    let mv = vector(cycles)*0
    let sv = vector(cycles)*0
    let tv = vector(cycles) - 1
    let tv[0] = 0
    let tmv = vector(cycles)*0 + 1
    let tmv[0] = 0
    let target = vector(cycles)*0
  end
  if kind eq 5
    * two points about the null at m = 0 at the selected code, first 40 ps apart, then 16 ps apart
    * The transfer bends near the null, so a wide pair about the design guess places it up to
    * 36 ps off, and the second pass finds it as the nominal codes will.
    let cycles = 3
    let mv = vector(cycles)*0
    let sv = vector(cycles)*0
    let tv = vector(cycles)*0 + trimsel
    let tmv = vector(cycles)*0
    let target = vector(cycles)*0 + nullzero
    let target[1] = nullzero - zerohalf
    let target[2] = nullzero + zerohalf
  end
  if kind eq 1
    * two points 16 ps apart about each expected null
    let cycles = 1 + 2*length(runcodes)
    let mv = vector(cycles)*0
    let sv = vector(cycles)*0
    let target = vector(cycles)*0 + nullzero
    let k = 0
    while k < cycles - 1
      let code = runcodes[floor(k/2)]
      let mv[k+1] = mcode[code]
      let sv[k+1] = scode[code]
      let target[k+1] = nullzero + mcode[code]*tnom/8 + 8e-12*(2*(k - 2*floor(k/2)) - 1)
      let k = k + 1
    end
    let tv = vector(cycles)*0 + trimsel
    let tmv = vector(cycles)*0
  end
  if kind eq 2 or kind eq 3
    * two points about the nulls at m = +9 and -9, first 48 ps apart about the nominal nulls, then
    * 16 ps apart about the first result
    * t_div moves with the supply by up to 35 ps, which the first lead ignores, so the wide pair can
    * leave the null outside it, and a chord across the bend of the transfer misplaces it by up to 2 ps.
    let side = kind - 2
    let cycles = 5
    let mv = vector(cycles)*0
    let sv = vector(cycles)*0
    let target = vector(cycles)*0 + nullzero
    let k = 0
    while k < 4
      let code = floor(k/2)
      let mv[k+1] = msupply[code]
      let sv[k+1] = ssupply[code]
      let target[k+1] = supplynull[2*side + code] + supplyhalf[side]*(2*(k - 2*code) - 1)
      let k = k + 1
    end
    let tv = vector(cycles)*0 + trimsel
    let tmv = vector(cycles)*0
  end
  if kind eq 4
    * m = 0, +9 and -9 at their nulls, scaled to the faster clock
    compose mv values 0 0 9 (-9)
    compose sv values 0 0 0 1
    let cycles = length(mv)
    let target = vector(cycles)*0 + nullzero
    let target[2] = nullzero + 9*tclk/8
    let target[3] = nullzero - 9*tclk/8
    let tv = vector(cycles)*0 + trimsel
    let tmv = vector(cycles)*0
  end

  * reference lead after the div source edge for each target, t_div moving with the clock period
  * t_div is the tenth clock edge from the first one after the div edge
  let lead = leadzero + (floor(tstart/tclk) + 10)*tclk - (floor(tstart/tnom) + 10)*tnom + nullzero - target

  * clock and divider
  let clkhigh = tclk/2 - 25e-12
  let divhigh = 12*tclk - 25e-12
  alter vsup dc = $&vrun
  alter @vclk[pulse] = [ $&vnom 0 0 25p 25p $&clkhigh $&tclk ]
  alter @vdiv[pulse] = [ $&vnom 0 $&tstart 25p 25p $&divhigh $&tcycle ]

  * code bits per cycle, each source changes 1 ns after the previous div rise
  * Trim mode is not latched, so it changes 1 ns after the div rise of its own cycle instead.
  let am = abs(mv)
  let bits = vector(10*cycles)
  let k = 0
  while k < cycles
    let bits[10*k] = floor(am[k]/8) - 2*floor(am[k]/16)
    let bits[10*k+1] = floor(am[k]/4) - 2*floor(am[k]/8)
    let bits[10*k+2] = floor(am[k]/2) - 2*floor(am[k]/4)
    let bits[10*k+3] = am[k] - 2*floor(am[k]/2)
    let bits[10*k+4] = sv[k]
    let bits[10*k+5] = floor(tv[k]/8) - 2*floor(tv[k]/16)
    let bits[10*k+6] = floor(tv[k]/4) - 2*floor(tv[k]/8)
    let bits[10*k+7] = floor(tv[k]/2) - 2*floor(tv[k]/4)
    let bits[10*k+8] = tv[k] - 2*floor(tv[k]/2)
    let bits[10*k+9] = tmv[k]
    let k = k + 1
  end
  let n = 2 + 4*(cycles - 1)
  let pwl0 = vector(n)
  let pwl1 = vector(n)
  let pwl2 = vector(n)
  let pwl3 = vector(n)
  let pwl4 = vector(n)
  let pwl5 = vector(n)
  let pwl6 = vector(n)
  let pwl7 = vector(n)
  let pwl8 = vector(n)
  let pwl9 = vector(n)
  let pwl0[1] = vnom*(1 - bits[0])
  let pwl1[1] = vnom*(1 - bits[1])
  let pwl2[1] = vnom*(1 - bits[2])
  let pwl3[1] = vnom*(1 - bits[3])
  let pwl4[1] = vnom*(1 - bits[4])
  let pwl5[1] = vnom*(1 - bits[5])
  let pwl6[1] = vnom*(1 - bits[6])
  let pwl7[1] = vnom*(1 - bits[7])
  let pwl8[1] = vnom*(1 - bits[8])
  let pwl9[1] = vnom*(1 - bits[9])
  let k = 1
  while k < cycles
    let i = 4*k - 2
    let tc = tstart + (k - 1)*tcycle + 1e-9
    let was = 10*(k - 1)
    let now = 10*k
    let pwl0[i] = tc
    let pwl0[i+1] = vnom*(1 - bits[was])
    let pwl0[i+2] = tc + 30e-12
    let pwl0[i+3] = vnom*(1 - bits[now])
    let pwl1[i] = tc
    let pwl1[i+1] = vnom*(1 - bits[was+1])
    let pwl1[i+2] = tc + 30e-12
    let pwl1[i+3] = vnom*(1 - bits[now+1])
    let pwl2[i] = tc
    let pwl2[i+1] = vnom*(1 - bits[was+2])
    let pwl2[i+2] = tc + 30e-12
    let pwl2[i+3] = vnom*(1 - bits[now+2])
    let pwl3[i] = tc
    let pwl3[i+1] = vnom*(1 - bits[was+3])
    let pwl3[i+2] = tc + 30e-12
    let pwl3[i+3] = vnom*(1 - bits[now+3])
    let pwl4[i] = tc
    let pwl4[i+1] = vnom*(1 - bits[was+4])
    let pwl4[i+2] = tc + 30e-12
    let pwl4[i+3] = vnom*(1 - bits[now+4])
    let pwl5[i] = tc
    let pwl5[i+1] = vnom*(1 - bits[was+5])
    let pwl5[i+2] = tc + 30e-12
    let pwl5[i+3] = vnom*(1 - bits[now+5])
    let pwl6[i] = tc
    let pwl6[i+1] = vnom*(1 - bits[was+6])
    let pwl6[i+2] = tc + 30e-12
    let pwl6[i+3] = vnom*(1 - bits[now+6])
    let pwl7[i] = tc
    let pwl7[i+1] = vnom*(1 - bits[was+7])
    let pwl7[i+2] = tc + 30e-12
    let pwl7[i+3] = vnom*(1 - bits[now+7])
    let pwl8[i] = tc
    let pwl8[i+1] = vnom*(1 - bits[was+8])
    let pwl8[i+2] = tc + 30e-12
    let pwl8[i+3] = vnom*(1 - bits[now+8])
    let pwl9[i] = tc + tcycle
    let pwl9[i+1] = vnom*(1 - bits[was+9])
    let pwl9[i+2] = tc + tcycle + 30e-12
    let pwl9[i+3] = vnom*(1 - bits[now+9])
    let k = k + 1
  end

  * reference rises lead seconds after each div source edge and falls 4 ns later
  let refpwl = vector(2 + 8*cycles)
  let refpwl[1] = vnom
  let k = 0
  while k < cycles
    let j = 8*k + 2
    let tr = tstart + k*tcycle + lead[k]
    let refpwl[j] = tr - 25e-12
    let refpwl[j+1] = vnom
    let refpwl[j+2] = tr
    let refpwl[j+3] = 0
    let refpwl[j+4] = tr + 4e-9
    let refpwl[j+5] = 0
    let refpwl[j+6] = tr + 4e-9 + 25e-12
    let refpwl[j+7] = vnom
    let k = k + 1
  end

  alter @vc3[pwl] = pwl0
  alter @vc2[pwl] = pwl1
  alter @vc1[pwl] = pwl2
  alter @vc0[pwl] = pwl3
  alter @vsg[pwl] = pwl4
  alter @vt3[pwl] = pwl5
  alter @vt2[pwl] = pwl6
  alter @vt1[pwl] = pwl7
  alter @vt0[pwl] = pwl8
  alter @vtm[pwl] = pwl9
  alter @vref[pwl] = refpwl

  * simulate
  let tend = tstart + cycles*tcycle + 0.3e-9
  let steps = length(kinds)
  echo "tadr: step $&step of $&steps, vdd $&vrun V, trim code $&trimsel, $&cycles cycles"
  tran 10p $&tend

  * measure the searched cycles
  let vh = vrun/2
  let vhref = vnom/2
  let einput = vector(cycles)*0
  let diff = vector(cycles)*0
  let rt1 = vector(cycles)*0
  let rt4 = vector(cycles)*0
  let k = 1
  while k < cycles
    let t1 = tstart + k*tcycle
    let t2 = t1 + tcycle
    if kind > 0
      meas tran tdv when v(xtadr.tdiv)=$&vh rise=1 from=$&t1 to=$&t2
      meas tran trf when v(ref)=$&vhref rise=1 from=$&t1 to=$&t2
      meas tran tmn when v(out_main)=$&vh rise=1 from=$&t1 to=$&t2
      meas tran tax when v(out_aux)=$&vh rise=1 from=$&t1 to=$&t2
      let good = (tdv gt t1) and (tdv lt t2) and (trf gt t1) and (trf lt t2) and (tmn gt tdv) and (tmn lt t2) and (tax gt tdv) and (tax lt t2)
      if good
        let einput[k] = tdv - trf
        let diff[k] = tax - tmn
      else
        echo "tadr: cycle $&k lacks an edge"
        let failed = failed + 1
      end
    else
      * ramp_time holds from the crossing until the next div rise restarts the chain, so read it before
      let ts = t2 - 0.1e-9
      meas tran rtone find v(ramp_time1) at=$&ts
      meas tran rtfour find v(ramp_time4) at=$&ts
      let rt1[k] = rtone
      let rt4[k] = rtfour
    end
    let k = k + 1
  end

  * pick the trim code by the sequencer's rule
  if kind eq 0
    let trimsel = -1
    let k = 1
    while k < cycles
      if trimsel < 0 and rt1[k] < vh and rt4[k] > vh
        let trimsel = k - 1
      end
      let k = k + 1
    end
    if trimsel < 0
      echo "tadr: no trim code reads inside the window, code 8 used"
      let trimsel = 8
      let failed = failed + 1
    end
    echo "tadr: trim code $&trimsel selected"
  end

  * place the null at m = 0
  if kind eq 5
    let slope = (diff[2] - diff[1])/(einput[2] - einput[1] + 1e-18)
    if slope < -3 and slope > -20
      let nullzero = einput[1] - diff[1]/slope
      let leadzero = lead[1] + einput[1] - nullzero
    else
      echo "tadr: no null found at m = 0, slope $&slope"
      let failed = failed + 1
    end
    echo "tadr: null at m = 0 near $&nullzero s at trim code $&trimsel"
    let zerohalf = 8e-12
  end

  * nominal nulls for the supply steps
  if kind eq 1
    let k = 0
    while k < length(runcodes)
      let a = 1 + 2*k
      let code = runcodes[k]
      let slope = (diff[a+1] - diff[a])/(einput[a+1] - einput[a] + 1e-18)
      if slope < -3 and slope > -20
        let nullnom[code] = einput[a] - diff[a]/slope
      else
        echo "tadr: no null found for code pair $&code, slope $&slope"
        let failed = failed + 1
      end
      let k = k + 1
    end
    let supplynull[0] = nullnom[2]
    let supplynull[1] = nullnom[3]
    let supplynull[2] = nullnom[2]
    let supplynull[3] = nullnom[3]
  end

  * place the nulls at each supply for the narrow pass
  * The targets are corrected by the input error of this pass, which is how far t_div moved.
  if kind eq 2 or kind eq 3
    let offset = 0
    let k = 1
    while k < cycles
      let offset = offset + (einput[k] - target[k])/(cycles - 1)
      let k = k + 1
    end
    let k = 0
    while k < 2
      let a = 1 + 2*k
      let slope = (diff[a+1] - diff[a])/(einput[a+1] - einput[a] + 1e-18)
      if slope < -3 and slope > -20
        let supplynull[2*side + k] = einput[a] - diff[a]/slope - offset
      else
        echo "tadr: no null found at $&vrun V for code pair $&k, slope $&slope"
        let failed = failed + 1
        * move a failed wide pair's centre by how far t_div moved, so the narrow pair still lands on the null
        * At ss_hot t_div moves about 77 ps with the supply, and a wide pair that far beyond the null at
        * m = -9 puts the main crossing inside the DN pulse, where the chord is too flat to use.
        if supplyhalf[side] > 10e-12
          let supplynull[2*side + k] = supplynull[2*side + k] - offset
        end
      end
      let k = k + 1
    end
    let supplyhalf[side] = 8e-12
  end

  * keep the waveforms for the post script
  if kind eq 0
    wrdata tadr_trim.txt v(xtadr.tdiv) v(div) v(ref) v(out_main) v(out_aux) v(xtadr.up) v(xtadr.dn) v(xtadr.ramp_main) v(ramp_time0) v(ramp_time1) v(ramp_time2) v(ramp_time3) v(ramp_time4) v(ramp_time5) v(xtadr.t3) v(xtadr.t2) v(xtadr.t1) v(xtadr.t0)
  end
  if kind eq 1
    wrdata tadr_nom.txt v(xtadr.tdiv) v(div) v(ref) v(out_main) v(out_aux) v(xtadr.up) v(xtadr.dn) v(xtadr.c3) v(xtadr.c2) v(xtadr.c1) v(xtadr.c0) v(xtadr.sgn) v(xtadr.t3) v(xtadr.t2) v(xtadr.t1) v(xtadr.t0)
  end
  if kind eq 2
    wrdata tadr_high.txt v(xtadr.tdiv) v(div) v(ref) v(out_main) v(out_aux) v(xtadr.up) v(xtadr.dn) v(xtadr.c3) v(xtadr.c2) v(xtadr.c1) v(xtadr.c0) v(xtadr.sgn)
  end
  if kind eq 3
    wrdata tadr_low.txt v(xtadr.tdiv) v(div) v(ref) v(out_main) v(out_aux) v(xtadr.up) v(xtadr.dn) v(xtadr.c3) v(xtadr.c2) v(xtadr.c1) v(xtadr.c0) v(xtadr.sgn)
  end
  if kind eq 4
    wrdata tadr_short.txt v(xtadr.tdiv) v(div) v(ref) v(out_main) v(out_aux) v(xtadr.up) v(xtadr.dn) v(xtadr.ramp_main) v(xtadr.ramp_aux)
  end
  destroy all
  let step = step + 1
end
echo "tadr: $&failed search failures"
rusage time
.endc
.end
