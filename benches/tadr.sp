TADR bench

.param tclk=327.869p
.param tcycle={30*tclk}
.param tstart={4*tclk+60p}

* supplies, the stimulus drivers keep their own supply during the supply steps
vsup vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* DCO clock
vclk clk_src 0 pulse({vdd} 0 0 25p 25p {tclk/2-25p} {tclk})
xclk clk_src 0 0 vdrv vdrv clk sky130_fd_sc_hd__inv_4

* divider output, high for 12 clock periods
vdiv div_src 0 pulse({vdd} 0 {tstart} 25p 25p {12*tclk-25p} {tcycle})
xdiv div_src 0 0 vdrv vdrv div sky130_fd_sc_hd__inv_2

* reference, edges set cycle by cycle in the control block
vref ref_src 0 pwl(0 {vdd} 1n {vdd})
xref ref_src 0 0 vdrv vdrv ref sky130_fd_sc_hd__inv_2

* code and trim, also set in the control block
vc3 c3_src 0 pwl(0 {vdd} 1n {vdd})
vc2 c2_src 0 pwl(0 {vdd} 1n {vdd})
vc1 c1_src 0 pwl(0 {vdd} 1n {vdd})
vc0 c0_src 0 pwl(0 {vdd} 1n {vdd})
vsg sg_src 0 pwl(0 {vdd} 1n {vdd})
vt1 t1_src 0 pwl(0 {vdd} 1n {vdd})
vt0 t0_src 0 pwl(0 {vdd} 1n {vdd})
xc3 c3_src 0 0 vdrv vdrv coarse3 sky130_fd_sc_hd__inv_1
xc2 c2_src 0 0 vdrv vdrv coarse2 sky130_fd_sc_hd__inv_1
xc1 c1_src 0 0 vdrv vdrv coarse1 sky130_fd_sc_hd__inv_1
xc0 c0_src 0 0 vdrv vdrv coarse0 sky130_fd_sc_hd__inv_1
xsg sg_src 0 0 vdrv vdrv sign sky130_fd_sc_hd__inv_1
xt1 t1_src 0 0 vdrv vdrv trim1 sky130_fd_sc_hd__inv_1
xt0 t0_src 0 0 vdrv vdrv trim0 sky130_fd_sc_hd__inv_1

xtadr vdd 0 clk ref div coarse3 coarse2 coarse1 coarse0 sign trim1 trim0 out_main out_aux tadr

* TDC start and stop inputs
xlm out_main 0 0 vdd vdd tdc_start sky130_fd_sc_hd__inv_1
xla out_aux 0 0 vdd vdd tdc_stop sky130_fd_sc_hd__inv_1
cw_out_main out_main 0 5f
* wire estimate
cw_out_aux out_aux 0 5f
* wire estimate

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* trim code that serves tt, used for the supply runs
let trimcode = 1

let vnom = @vsup[dc]
let tclk = 327.869e-12
let tcycle = 30*tclk
let tstart = 4*tclk + 60e-12
let coarse_step = tclk/8
* reference source edge ahead of the div source edge for zero error
let lead = 10*tclk + 290e-12

* nominal run: idle, m = 0 with both signs, m = +9 and -9 near zero residual, then the trim codes
compose mnom values 0 0 0 0 0 0 0 0 0 0 0 0 9 9 9 (-9) (-9) (-9) 0 0 0 0
compose snom values 0 0 0 0 0 0 0 1 1 1 1 1 0 0 0 1 1 1 0 0 0 0
compose enom values 0 0 (-20) (-10) 0 10 20 (-20) (-10) 0 10 20 (-10) 0 10 (-10) 0 10 0 0 0 0
compose znom values 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 0 0 0 0
compose tnom values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 1 2 3

* supply runs: idle, full code at zero input, full code at zero residual
compose msup values 0 9 9 (-9) (-9) 9 9 (-9) (-9)
compose ssup values 0 0 0 1 1 0 0 1 1
compose esup values 0 (-5) 5 (-5) 5 (-10) 10 (-10) 10
compose zsup values 0 0 0 0 0 1 1 1 1

let run = 0
while run < 3
  if run eq 0
    let mv = mnom
    let sv = snom
    let ev = enom
    let zv = znom
    let tv = tnom
    let vrun = vnom
  else
    let mv = msup
    let sv = ssup
    let ev = esup
    let zv = zsup
    let tv = msup*0 + trimcode
    let vrun = vnom + 0.05
    if run eq 2
      let vrun = vnom - 0.05
    end
  end
  alter vsup dc = vrun

  * code bits per cycle
  let cycles = length(mv)
  let am = abs(mv)
  let b3 = floor(am/8)
  let b2 = floor(am/4) - 2*floor(am/8)
  let b1 = floor(am/2) - 2*floor(am/4)
  let b0 = am - 2*floor(am/2)
  let tb1 = floor(tv/2)
  let tb0 = tv - 2*floor(tv/2)

  * sources are inverted by the kit inverters, each bit changes 1 ns after the previous div rise
  let n = 2 + 4*(cycles - 1)
  let c3pwl = vector(n)
  let c2pwl = vector(n)
  let c1pwl = vector(n)
  let c0pwl = vector(n)
  let sgpwl = vector(n)
  let t1pwl = vector(n)
  let t0pwl = vector(n)
  let c3pwl[1] = vnom*(1 - b3[0])
  let c2pwl[1] = vnom*(1 - b2[0])
  let c1pwl[1] = vnom*(1 - b1[0])
  let c0pwl[1] = vnom*(1 - b0[0])
  let sgpwl[1] = vnom*(1 - sv[0])
  let t1pwl[1] = vnom*(1 - tb1[0])
  let t0pwl[1] = vnom*(1 - tb0[0])
  let k = 1
  while k < cycles
    let i = 4*k - 2
    let tc = tstart + (k - 1)*tcycle + 1e-9
    let c3pwl[i] = tc
    let c3pwl[i+1] = vnom*(1 - b3[k-1])
    let c3pwl[i+2] = tc + 30e-12
    let c3pwl[i+3] = vnom*(1 - b3[k])
    let c2pwl[i] = tc
    let c2pwl[i+1] = vnom*(1 - b2[k-1])
    let c2pwl[i+2] = tc + 30e-12
    let c2pwl[i+3] = vnom*(1 - b2[k])
    let c1pwl[i] = tc
    let c1pwl[i+1] = vnom*(1 - b1[k-1])
    let c1pwl[i+2] = tc + 30e-12
    let c1pwl[i+3] = vnom*(1 - b1[k])
    let c0pwl[i] = tc
    let c0pwl[i+1] = vnom*(1 - b0[k-1])
    let c0pwl[i+2] = tc + 30e-12
    let c0pwl[i+3] = vnom*(1 - b0[k])
    let sgpwl[i] = tc
    let sgpwl[i+1] = vnom*(1 - sv[k-1])
    let sgpwl[i+2] = tc + 30e-12
    let sgpwl[i+3] = vnom*(1 - sv[k])
    let t1pwl[i] = tc
    let t1pwl[i+1] = vnom*(1 - tb1[k-1])
    let t1pwl[i+2] = tc + 30e-12
    let t1pwl[i+3] = vnom*(1 - tb1[k])
    let t0pwl[i] = tc
    let t0pwl[i+1] = vnom*(1 - tb0[k-1])
    let t0pwl[i+2] = tc + 30e-12
    let t0pwl[i+3] = vnom*(1 - tb0[k])
    let k = k + 1
  end

  * reference falls at the source 4 ns after each edge, error in ps plus m*T/8 where zero residual is wanted
  let refpwl = vector(2 + 8*cycles)
  let refpwl[1] = vnom
  let k = 0
  while k < cycles
    let j = 8*k + 2
    let tr = tstart + k*tcycle + lead - ev[k]*1e-12 - zv[k]*mv[k]*coarse_step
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

  alter @vc3[pwl] = c3pwl
  alter @vc2[pwl] = c2pwl
  alter @vc1[pwl] = c1pwl
  alter @vc0[pwl] = c0pwl
  alter @vsg[pwl] = sgpwl
  alter @vt1[pwl] = t1pwl
  alter @vt0[pwl] = t0pwl
  alter @vref[pwl] = refpwl

  * simulate and keep the edges the post script needs
  let tend = tstart + cycles*tcycle
  tran 10p $&tend
  echo "tadr: run $&run of 3 at vdd = $&vrun V, $&cycles cycles"
  if run eq 0
    wrdata tadr_nom.txt v(xtadr.tdiv) v(ref) v(out_main) v(out_aux) v(xtadr.up) v(xtadr.dn) v(div)
  end
  if run eq 1
    wrdata tadr_high.txt v(xtadr.tdiv) v(ref) v(out_main) v(out_aux) v(xtadr.up) v(xtadr.dn) v(div)
  end
  if run eq 2
    wrdata tadr_low.txt v(xtadr.tdiv) v(ref) v(out_main) v(out_aux) v(xtadr.up) v(xtadr.dn) v(div)
  end
  destroy all
  let run = run + 1
end
.endc
.end
