TADR bench

* supplies, the stimulus drivers keep their own supply during the supply steps
vsup vdd 0 pwl(0 {vdd} 1 {vdd})
vdrv vdrv 0 {vdd}

* DCO clock, period set in the control block
vclk clk_src 0 pulse({vdd} 0 0 25p 25p 139p 328p)
xclk clk_src 0 0 vdrv vdrv clk sky130_fd_sc_hd__inv_4

* divider output, high for 14 clock periods, as the mmd block holds it at every modulus
vdiv div_src 0 pulse({vdd} 0 1n 25p 25p 3.9n 9.8n)
xdiv div_src 0 0 vdrv vdrv div sky130_fd_sc_hd__inv_2

* reference, edges set cycle by cycle in the control block
vref ref_src 0 pwl(0 {vdd} 1 {vdd})
xref ref_src 0 0 vdrv vdrv ref sky130_fd_sc_hd__inv_2

* code, trim and trim mode, also set in the control block
vc3 c3_src 0 pwl(0 {vdd} 1 {vdd})
vc2 c2_src 0 pwl(0 {vdd} 1 {vdd})
vc1 c1_src 0 pwl(0 {vdd} 1 {vdd})
vc0 c0_src 0 pwl(0 {vdd} 1 {vdd})
vsg sg_src 0 pwl(0 {vdd} 1 {vdd})
vt3 t3_src 0 pwl(0 {vdd} 1 {vdd})
vt2 t2_src 0 pwl(0 {vdd} 1 {vdd})
vt1 t1_src 0 pwl(0 {vdd} 1 {vdd})
vt0 t0_src 0 pwl(0 {vdd} 1 {vdd})
vtm tm_src 0 pwl(0 {vdd} 1 {vdd})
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

* Three transients run every point: the trim sweep, the null searches at nominal supply, and
* the supply steps with the shortest cycles. The nominal searches take a 5 ps step limit,
* because between 10 and 5 ps the gain at m = -9 moved 0.37 and the INL 0.58 ps, more than a
* tenth of their margins, while the figures of the other two moved less and they keep 10 ps.
* Each transient pauses 80 ps before every div source edge, measures the cycle that has just
* ended and rewrites the sources for the cycles ahead, so a search point costs one reference
* cycle. The TADR latches code and trim at div rise, so the codes of cycle k + 2 are written
* 1 ns into cycle k + 1, while the reference edge, the trim mode and the supply of cycle k + 1
* follow the measurement of cycle k.

* timing and levels
let vnom = @vdrv[dc]
let vh = vnom/2
let tnom = 1/3.05e9
let tfast = 1/3.096e9
let tcycle = 30*tnom
let tfirst = 1e-9
let clockphase = tfirst - floor(tfirst/tnom)*tnom
let tpause = 80e-12
let tread = 100e-12
let tlatch = 1e-9
let newton = -8
let far = 1
let most = 90

let sampled = @vsampled[dc]

* null searches in order: code, sign, supply (0 nominal, 1 high, 2 low), transient, whether a
* single point goes first, and the first estimate ca*null[ia] + cb*null[ib] + cd*null[ic] + cc
* A supply step moves the nulls at m = +9 and -9 alike by about 9 ps, so the second code at each
* supply starts from the first one's move.
compose im values 0 0 9 (-9) 4 (-4) 1 (-1) 9 (-9) 9 (-9)
compose is values 0 1 0 1 0 1 0 1 0 1 0 1
compose iv values 0 0 0 0 0 0 0 0 1 1 2 2
compose ipass values 1 1 1 1 1 1 1 1 2 2 2 2
compose irough values 1 0 1 0 0 0 0 0 1 0 1 0
compose ia values 0 0 0 0 0 0 0 0 2 3 2 3
compose ib values 0 0 0 2 2 3 2 3 0 8 0 10
compose ic values 0 0 0 0 0 0 0 0 0 2 0 2
compose ca values 0 1 1 2 0.555555555556 0.555555555556 0.888888888889 0.888888888889 1 1 1 1
compose cb values 0 0 0 (-1) 0.444444444444 0.444444444444 0.111111111111 0.111111111111 0 1 0 1
compose cd values 0 0 0 0 0 0 0 0 0 (-1) 0 (-1)
let cc = vector(length(im))*0
let cc[2] = 9*tnom/8
let half = 8e-12
let fullsweep = 1
let stride = 1
let shortest = 1
let knowntrim = -1
let steplimits = vector(3)*0 + 10e-12
let steplimits[1] = 5e-12

* Mismatch samples judge only the supply row, so their trim sweep ends at the code that the
* sequencer's rule picks, and they run the supply steps alone.
if sampled > 0.5
  compose im values 9 (-9) 9 (-9)
  compose is values 0 1 0 1
  compose iv values 1 1 2 2
  compose ipass values 2 2 2 2
  compose irough values 1 1 1 0
  compose ia values 0 0 0 1
  compose ib values 0 0 0 2
  compose ic values 0 0 0 0
  compose ca values 0 (-1) 1 1
  compose cb values 0 0 0 1
  compose cd values 0 0 0 (-1)
  let cc = vector(4)*0
  let cc[0] = 9*tnom/8
  let fullsweep = 0
  let shortest = 0
  echo "tadr: mismatch sample, trim sweep to the selected code and supply steps only"
end
* end of the searches
let count = length(im)

* search state: stage 0 new, 1 single point out, 2 ready for a pair, 3 first of the pair out,
* 4 second of the pair out
let stage = vector(count)*0
let est = vector(count)*0
let nulls = vector(count)*0
let slopes = vector(count)*0
let done = vector(count)*0
let pairs = vector(count)*0
let firstx = vector(count)*0
let firsty = vector(count)*0

* measurements by cycle of the present transient
let xin = vector(most)*0
let yout = vector(most)*0
let rt1 = vector(most)*0
let rt4 = vector(most)*0

* lead of the reference source edge over the div source edge for t_div - t_ref = 0, per supply
let lead = vector(3)*0 + 10*tnom + 290e-12
let leadset = vector(3)*0
let supplies = vector(3)*0 + vnom
let supplies[1] = vnom + 0.05
let supplies[2] = vnom - 0.05

* source levels now: c3 c2 c1 c0 sign t3 t2 t1 t0, then trim mode and supply
let srcnow = vector(9)*0 + vnom
let srcnew = vector(9)*0 + vnom
let tmnow = vnom
let vnow = vnom
let edge = vector(most)*0

let phaseno = 0
let selected = -1
let coarse = 1
let lastearly = -1
let recovery = -1
let failed = 0
let total = 0
let passno = 0
let refnow = 0
let refpwl = vector(12)*0

* a trim code given in advance skips the trim sweep
if knowntrim ge 0
  let selected = knowntrim
  let passno = 1
end
echo "run cycle edge role search m sign trim mode supply" > tadr_cycles.txt

while passno lt 2.5
  let pick = -1
  let jj = count - 1
  while jj ge 0
    if ipass[jj] eq passno
      let pick = jj
    end
    let jj = jj - 1
  end
  if passno gt 0.5 and pick lt 0
    let passno = passno + 1
    continue
  end
  * cycle records: role 0 idle, 1 trim, 2 single point, 3 and 4 a pair, 5 shortest cycle
  * The trim transient starts with an idle cycle and then the first trim code in trim mode. The
  * other two start from the lead that the trim transient measured, with a single point of
  * their first search in cycle 0.
  let edge = vector(most)*0
  let role = vector(most)*0
  let item = vector(most)*0 - 1
  let mcyc = vector(most)*0
  let scyc = vector(most)*0
  let tcyc = vector(most)*0
  let modecyc = vector(most)*0
  let vcyc = vector(most)*0
  let target = vector(most)*0
  let edge[0] = tfirst
  let edge[1] = tfirst + tcycle
  let srcnow = vector(9)*0 + vnom
  let tmnow = vnom
  let vnow = vnom
  let tstep = steplimits[passno]
  let srcnew = vector(9)*0 + vnom
  if passno gt 0.5
    let phaseno = 1
    let ja = ia[pick]
    let jb = ib[pick]
    let jc = ic[pick]
    let est[pick] = ca[pick]*nulls[ja] + cb[pick]*nulls[jb] + cd[pick]*nulls[jc] + cc[pick]
    let stage[pick] = 1
    let role[0] = 2
    let target[0] = est[pick]
    let jj = 0
    while jj lt 2
      let item[jj] = pick
      let mcyc[jj] = im[pick]
      let scyc[jj] = is[pick]
      let tcyc[jj] = selected
      let vcyc[jj] = iv[pick]
      let jj = jj + 1
    end
    let sup = iv[pick]
    let vnow = supplies[sup]
    if leadset[sup] lt 0.5
      let lead[sup] = lead[0]
    end
    let am = abs(im[pick])
    let srcnow[0] = vnom*(1 - (floor(am/8) - 2*floor(am/16)))
    let srcnow[1] = vnom*(1 - (floor(am/4) - 2*floor(am/8)))
    let srcnow[2] = vnom*(1 - (floor(am/2) - 2*floor(am/4)))
    let srcnow[3] = vnom*(1 - (am - 2*floor(am/2)))
    let srcnow[4] = vnom*(1 - is[pick])
    let srcnow[5] = vnom*(1 - (floor(selected/8) - 2*floor(selected/16)))
    let srcnow[6] = vnom*(1 - (floor(selected/4) - 2*floor(selected/8)))
    let srcnow[7] = vnom*(1 - (floor(selected/2) - 2*floor(selected/4)))
    let srcnow[8] = vnom*(1 - (selected - 2*floor(selected/2)))
    let srcnew = srcnow
  end

  * sources at cycle 0, the codes of cycle 1 and the supply of both
  let steps = vector(8)*0
  let steps[2] = edge[0] + tlatch
  let steps[4] = edge[0] + tlatch + 30e-12
  let steps[6] = far
  let n = 0
  foreach src vc3 vc2 vc1 vc0 vsg vt3 vt2 vt1 vt0
    let steps[1] = srcnow[n]
    let steps[3] = srcnow[n]
    let steps[5] = srcnew[n]
    let steps[7] = srcnew[n]
    alter $src pwl = steps
    let srcnow[n] = srcnew[n]
    let n = n + 1
  end
  let steps[1] = vnom
  let steps[3] = vnom
  let steps[5] = vnom
  let steps[7] = vnom
  alter vtm pwl = steps
  let steps[1] = vnow
  let steps[3] = vnow
  let steps[5] = vnow
  let steps[7] = vnow
  alter vsup pwl = steps

  * reference edge of cycle 0
  let sup = vcyc[0]
  let refnow = edge[0] + lead[sup] - target[0]
  let refpwl[1] = vnom
  let refpwl[2] = refnow - 25e-12
  let refpwl[3] = vnom
  let refpwl[4] = refnow
  let refpwl[6] = refnow + 4e-9
  let refpwl[8] = refnow + 4e-9 + 25e-12
  let refpwl[9] = vnom
  let refpwl[10] = far
  let refpwl[11] = vnom
  alter vref pwl = refpwl

  * clock at 3.05 GHz and modulus 30
  let tclockhigh = tnom/2 - 25e-12
  let tdivhigh = 14*tnom - 25e-12
  alter @vclk[pulse] = [ $&vnom 0 0 25p 25p $&tclockhigh $&tnom ]
  alter @vdiv[pulse] = [ $&vnom 0 $&tfirst 25p 25p $&tdivhigh $&tcycle ]

  let k = 0
  let running = 1
  let pauseat = edge[1] - tpause
  stop when time > $&pauseat
  tran $&tstep 2e-6
  while running > 0.5
    let tnow = time[length(time)-1]
    let tone = edge[k]
    let knext = k + 1
    let kafter = k + 2
    let sup = vcyc[k]

    * measure cycle k
    let ok = 0
    let tdv = -1
    let trf = -1
    meas tran tdv when v(xtadr.tdiv)=$&vh rise=1 from=$&tone to=$&tnow
    meas tran trf when v(ref)=$&vh rise=1 from=$&tone to=$&tnow
    let edges = (tdv gt tone) and (trf gt tone)
    if edges
      let lead[sup] = tdv - trf + (refnow - tone)
      let leadset[sup] = 1
    end
    if role[k] eq 1
      let ts = edge[knext] - tread
      meas tran rtone find v(ramp_time1) at=$&ts
      meas tran rtfour find v(ramp_time4) at=$&ts
      let rt1[k] = rtone gt vh
      let rt4[k] = rtfour gt vh
      let code = tcyc[k]
      let one = rt1[k]
      let four = rt4[k]
      echo "tadr: trim code $&code reads ramp_time[1] $&one, ramp_time[4] $&four"
    else
      let tmn = -1
      let tax = -1
      if edges
        meas tran tmn when v(out_main)=$&vh rise=1 from=$&tdv to=$&tnow
        meas tran tax when v(out_aux)=$&vh rise=1 from=$&tdv to=$&tnow
        let ok = (tmn gt tdv) and (tax gt tdv)
      end
      if ok
        let xin[k] = tdv - trf
        let yout[k] = tax - tmn
      else
        if role[k] gt 1
          echo "tadr: cycle $&k lacks an edge"
          let failed = failed + 1
        end
      end
    end

    * search state after cycle k
    let it = item[k]
    if it ge 0 and role[k] gt 1
      if role[k] eq 2
        let stage[it] = 0
        if ok
          let est[it] = xin[k] - yout[k]/newton
          let stage[it] = 2
        end
      end
      if role[k] eq 3
        if ok
          let firstx[it] = xin[k]
          let firsty[it] = yout[k]
        else
          let stage[it] = 2
        end
      end
      if role[k] eq 4
        let stage[it] = 2
        let pairs[it] = pairs[it] + 1
        if ok
          let slope = (yout[k] - firsty[it])/(xin[k] - firstx[it] + 1e-18)
          if slope lt -3 and slope gt -20
            let found = firstx[it] - firsty[it]/slope
            if abs(found - est[it]) le half/2
              let nulls[it] = found
              let slopes[it] = slope
              let done[it] = 1
            else
              let est[it] = found
            end
          else
            echo "tadr: no null between the pair of search $&it, slope $&slope"
            let failed = failed + 1
          end
        end
        if done[it] lt 0.5 and pairs[it] ge 3
          echo "tadr: search $&it has not closed in after three pairs"
          let failed = failed + 1
          let nulls[it] = est[it]
          let done[it] = 1
        end
        if done[it] gt 0.5
          let mv = im[it]
          let sv = is[it]
          let vv = iv[it]
          let nv = nulls[it]
          let sl = slopes[it]
          echo "tadr: null of m = $&mv, sign $&sv, supply $&vv at $&nv s, slope $&sl"
        end
      end
    end

    * trim sweep: read the code of cycle k, then take the next code in cycle k + 2
    * The codes only go up, because a code past the window crosses too late to be precharged
    * before the next cycle, which shortens that cycle's crossing. A full sweep stops at the first
    * code past the window, and a sample's at the first code clear of instant 1. With a stride,
    * the sweep steps that far while the codes fire early, and then goes up one code at a time
    * from the last early one. The two cycles after the first code clear of instant 1 are not
    * read, because that code or the one after it may lie past the window.
    let nextcode = -1
    if phaseno eq 0
      if k ge 1 and (recovery lt 0 or k gt recovery)
        let last = (rt4[k] lt 0.5) or (tcyc[k] ge 15)
        if fullsweep lt 0.5
          let last = last or (rt1[k] lt 0.5)
        end
        if coarse gt 0.5 and stride gt 1.5 and last and tcyc[k] gt 0
          let coarse = 0
          let last = 0
          let recovery = kafter
          let role[knext] = 0
        else
          if coarse gt 0.5 and rt1[k] gt 0.5
            let lastearly = tcyc[k]
          end
        end
        if last
          let jj = 1
          while jj le k
            if selected lt 0 and rt1[jj] lt 0.5 and rt4[jj] gt 0.5 and jj gt recovery
              let selected = tcyc[jj]
            end
            let jj = jj + 1
          end
          let phaseno = 1
        end
      end
      if phaseno eq 0
        let nextcode = tcyc[knext] + 1
        if coarse gt 0.5
          let nextcode = tcyc[knext] + stride
        end
        if kafter eq recovery or kafter eq recovery + 1
          let nextcode = lastearly + 1
        end
        if nextcode gt 15
          let nextcode = 15
        end
        if role[knext] gt 0.5 or knext ne recovery - 1
          let role[knext] = 1
        end
        if knext eq recovery
          let role[knext] = 0
        end
        let modecyc[knext] = 1
      else
        if selected lt 0
          echo "tadr: no trim code reads inside the window, code 8 used"
          let selected = 8
          let failed = failed + 1
        end
        echo "tadr: trim code $&selected selected"
        let running = 0
      end
    end

    * null searches: cycle k + 1 from the state of its search, then the search of cycle k + 2
    if phaseno eq 1 and running gt 0.5
      let alldone = 1
      let jj = 0
      while jj lt count
        if done[jj] lt 0.5 and ipass[jj] eq passno
          let alldone = 0
        end
        let jj = jj + 1
      end
      if alldone
        let phaseno = 2
      end
    end
    if phaseno eq 1 and running gt 0.5
      let it = item[knext]
      if it ge 0
        let role[knext] = 0
        if stage[it] eq 0 and done[it] lt 0.5
          let ja = ia[it]
          let jb = ib[it]
          let na = est[ja]
          if done[ja] gt 0.5
            let na = nulls[ja]
          end
          let nb = est[jb]
          if done[jb] gt 0.5
            let nb = nulls[jb]
          end
          let jc = ic[it]
          let nc = est[jc]
          if done[jc] gt 0.5
            let nc = nulls[jc]
          end
          let est[it] = ca[it]*na + cb[it]*nb + cd[it]*nc + cc[it]
          if irough[it]
            let role[knext] = 2
            let target[knext] = est[it]
            let stage[it] = 1
          else
            let stage[it] = 2
          end
        end
        if stage[it] eq 3 and done[it] lt 0.5
          let role[knext] = 4
          let target[knext] = est[it] + half
          let stage[it] = 4
        end
        if stage[it] eq 2 and done[it] lt 0.5
          let role[knext] = 3
          let target[knext] = est[it] - half
          let stage[it] = 3
        end
      end

      * the search of cycle k + 2, taking a pair that ends in cycle k + 1 as closed in
      * The supply changes only once every search at the present one has closed in, because the
      * first cycle after a step only guides the next point.
      let pick = -1
      let held = -1
      let present = vcyc[knext]
      let jj = count - 1
      while jj ge 0
        let busy = (item[knext] eq jj) and (role[knext] eq 4)
        if done[jj] lt 0.5 and iv[jj] eq present and ipass[jj] eq passno
          if busy
            let held = jj
          else
            let pick = jj
          end
        end
        let jj = jj - 1
      end
      if pick lt 0
        let pick = held
      end
      if pick lt 0
        let jj = count - 1
        while jj ge 0
          if done[jj] lt 0.5 and ipass[jj] eq passno
            let pick = jj
          end
          let jj = jj - 1
        end
      end
      if pick lt 0
        let pick = item[knext]
      end
      let item[kafter] = pick
      let mcyc[kafter] = im[pick]
      let scyc[kafter] = is[pick]
      let vcyc[kafter] = iv[pick]
      let tcyc[kafter] = selected
    end

    * cycle k + 1: reference edge and trim mode
    if phaseno lt 1.5 and running gt 0.5
      let sup = vcyc[knext]
      let refnow = edge[knext] + lead[sup] - target[knext]
      let refpwl[2] = refnow - 25e-12
      let refpwl[4] = refnow
      let refpwl[6] = refnow + 4e-9
      let refpwl[8] = refnow + 4e-9 + 25e-12
      alter vref pwl = refpwl
      let tmnew = vnom*(1 - modecyc[knext])
      if tmnew ne tmnow
        let steps = vector(8)*0
        let steps[1] = tmnow
        let steps[2] = edge[knext] + tlatch
        let steps[3] = tmnow
        let steps[4] = edge[knext] + tlatch + 30e-12
        let steps[5] = tmnew
        let steps[6] = far
        let steps[7] = tmnew
        alter vtm pwl = steps
        let tmnow = tmnew
      end

      * cycle k + 2: codes written once cycle k + 1 has latched its own
      let edge[kafter] = edge[knext] + tcycle
      if nextcode ge 0
        let tcyc[kafter] = nextcode
      end
      let am = abs(mcyc[kafter])
      let tv = tcyc[kafter]
      let srcnew[0] = vnom*(1 - (floor(am/8) - 2*floor(am/16)))
      let srcnew[1] = vnom*(1 - (floor(am/4) - 2*floor(am/8)))
      let srcnew[2] = vnom*(1 - (floor(am/2) - 2*floor(am/4)))
      let srcnew[3] = vnom*(1 - (am - 2*floor(am/2)))
      let srcnew[4] = vnom*(1 - scyc[kafter])
      let srcnew[5] = vnom*(1 - (floor(tv/8) - 2*floor(tv/16)))
      let srcnew[6] = vnom*(1 - (floor(tv/4) - 2*floor(tv/8)))
      let srcnew[7] = vnom*(1 - (floor(tv/2) - 2*floor(tv/4)))
      let srcnew[8] = vnom*(1 - (tv - 2*floor(tv/2)))
      let tchange = edge[knext] + tlatch
      let n = 0
      foreach src vc3 vc2 vc1 vc0 vsg vt3 vt2 vt1 vt0
        if srcnew[n] ne srcnow[n]
          let steps = vector(8)*0
          let steps[1] = srcnow[n]
          let steps[2] = tchange
          let steps[3] = srcnow[n]
          let steps[4] = tchange + 30e-12
          let steps[5] = srcnew[n]
          let steps[6] = far
          let steps[7] = srcnew[n]
          alter $src pwl = steps
          let srcnow[n] = srcnew[n]
        end
        let n = n + 1
      end

      * supply of cycle k + 2, stepped once cycle k + 1 has fired, while its ramps precharge
      let sup = vcyc[kafter]
      let vnew = supplies[sup]
      if vnew ne vnow
        let steps = vector(8)*0
        let steps[1] = vnow
        let steps[2] = edge[kafter] - 0.6e-9
        let steps[3] = vnow
        let steps[4] = edge[kafter] - 0.5e-9
        let steps[5] = vnew
        let steps[6] = far
        let steps[7] = vnew
        alter vsup pwl = steps
        let vnow = vnew
        if leadset[sup] lt 0.5
          let lead[sup] = lead[0]
        end
      end

      * progress
      let rk = role[knext]
      let ik = item[knext]
      let mk = mcyc[knext]
      let tk = tcyc[knext]
      let vk = vcyc[knext]
      let gk = target[knext]
      echo "tadr: cycle $&knext role $&rk search $&ik m $&mk trim $&tk supply $&vk target $&gk s"
    end

    * next pause, or the end of the transient
    delete all
    if phaseno lt 1.5 and running gt 0.5
      if kafter ge most - 4
        echo "tadr: the searches did not end within $&most cycles"
        let failed = failed + 1
        let running = 0
      else
        let pauseat = edge[kafter] - tpause
        stop when time > $&pauseat
        resume
      end
    else
      let running = 0
    end
    let k = k + 1
  end
  let cycles = k

  * shortest cycles: modulus 28 at 3.096 GHz with m = 0, +9 and -9 at their nulls
  * The div edge that was due moves four fast periods past the falling clock edge after the pause,
  * where the clock changes period. The pause lands while the clock source is high, so the new
  * pulse takes over without a glitch.
  if shortest gt 0.5 and phaseno eq 2 and passno eq 2
    let tnow = time[length(time)-1]
    let tclock = (floor((tnow + 0.1e-9)/tnom) + 1)*tnom
    let startfast = tclock + 4*tfast + clockphase
    let tdivhigh = 14*tfast - 25e-12
    let tshort = 28*tfast
    alter @vdiv[pulse] = [ $&vnom 0 $&startfast 25p 25p $&tdivhigh $&tshort ]
    let leadfast = lead[0] + 10*(tfast - tnom)
    compose mshort values 0 9 (-9)
    compose sshort values 0 0 1
    let tshorts = vector(3)*0
    let tshorts[0] = nulls[0]
    let tshorts[1] = nulls[0] + (nulls[2] - nulls[0])*tfast/tnom
    let tshorts[2] = nulls[0] + (nulls[3] - nulls[0])*tfast/tnom
    let jj = 0
    while jj lt 3
      let edge[k + jj] = startfast + jj*tshort
      let role[k + jj] = 5
      let item[k + jj] = -1
      let mcyc[k + jj] = mshort[jj]
      let scyc[k + jj] = sshort[jj]
      let tcyc[k + jj] = selected
      let modecyc[k + jj] = 0
      let vcyc[k + jj] = 0
      let target[k + jj] = tshorts[jj]
      let jj = jj + 1
    end

    * codes of the first short cycle now, through the open latches, the others 1 ns into the
    * cycle before theirs
    let ta = tnow + 50e-12
    let tb = edge[k] + tlatch
    let tc = edge[k + 1] + tlatch
    let n = 0
    foreach src vc3 vc2 vc1 vc0 vsg
      let steps = vector(16)*0
      let steps[1] = srcnow[n]
      let steps[2] = ta
      let steps[3] = srcnow[n]
      let steps[4] = ta + 30e-12
      let steps[6] = tb
      let steps[8] = tb + 30e-12
      let steps[10] = tc
      let steps[12] = tc + 30e-12
      let steps[14] = far
      let jj = 0
      while jj lt 3
        let am = abs(mshort[jj])
        let bits = vector(5)*0
        let bits[0] = floor(am/8) - 2*floor(am/16)
        let bits[1] = floor(am/4) - 2*floor(am/8)
        let bits[2] = floor(am/2) - 2*floor(am/4)
        let bits[3] = am - 2*floor(am/2)
        let bits[4] = sshort[jj]
        let steps[4*jj + 5] = vnom*(1 - bits[n])
        let steps[4*jj + 7] = vnom*(1 - bits[n])
        let jj = jj + 1
      end
      alter $src pwl = steps
      let n = n + 1
    end
    let steps = vector(8)*0
    let steps[1] = vnow
    let steps[2] = ta
    let steps[3] = vnow
    let steps[4] = ta + 100e-12
    let steps[5] = vnom
    let steps[6] = far
    let steps[7] = vnom
    alter vsup pwl = steps
    let vnow = vnom
    let refs = vector(26)*0
    let refs[1] = vnom
    let jj = 0
    while jj lt 3
      let refnow = edge[k + jj] + leadfast - tshorts[jj]
      let refs[8*jj + 2] = refnow - 25e-12
      let refs[8*jj + 3] = vnom
      let refs[8*jj + 4] = refnow
      let refs[8*jj + 6] = refnow + 4e-9
      let refs[8*jj + 8] = refnow + 4e-9 + 25e-12
      let refs[8*jj + 9] = vnom
      let jj = jj + 1
    end
    let refs[24] = far
    let refs[25] = vnom
    alter vref pwl = refs

    * clock period change at the falling edge after the pause
    let pauseat = tclock - 100e-12
    delete all
    stop when time > $&pauseat
    resume
    let tclockhigh = tfast/2 - 25e-12
    alter @vclk[pulse] = [ $&vnom 0 $&tclock 25p 25p $&tclockhigh $&tfast ]
    let tend = startfast + 3*tshort + 0.3e-9
    delete all
    stop when time > $&tend
    resume
    let cycles = k + 3
    echo "tadr: shortest cycles from $&startfast s"
  end

  * keep the waveforms and the schedule for the post script
  if passno eq 0
    wrdata tadr_trim.txt v(xtadr.tdiv) v(div) v(ref) v(out_main) v(out_aux) v(xtadr.up) v(xtadr.dn) v(vdd) v(xtadr.ramp_main) v(xtadr.ramp_aux) v(ramp_time0) v(ramp_time1) v(ramp_time2) v(ramp_time3) v(ramp_time4) v(ramp_time5) v(xtadr.c3) v(xtadr.c2) v(xtadr.c1) v(xtadr.c0) v(xtadr.sgn) v(xtadr.t3) v(xtadr.t2) v(xtadr.t1) v(xtadr.t0)
  end
  if passno eq 1
    wrdata tadr_run.txt v(xtadr.tdiv) v(div) v(ref) v(out_main) v(out_aux) v(xtadr.up) v(xtadr.dn) v(vdd) v(xtadr.ramp_main) v(xtadr.ramp_aux) v(ramp_time0) v(ramp_time1) v(ramp_time2) v(ramp_time3) v(ramp_time4) v(ramp_time5) v(xtadr.c3) v(xtadr.c2) v(xtadr.c1) v(xtadr.c0) v(xtadr.sgn) v(xtadr.t3) v(xtadr.t2) v(xtadr.t1) v(xtadr.t0)
  end
  if passno eq 2
    wrdata tadr_supply.txt v(xtadr.tdiv) v(div) v(ref) v(out_main) v(out_aux) v(xtadr.up) v(xtadr.dn) v(vdd) v(xtadr.ramp_main) v(xtadr.ramp_aux) v(ramp_time0) v(ramp_time1) v(ramp_time2) v(ramp_time3) v(ramp_time4) v(ramp_time5) v(xtadr.c3) v(xtadr.c2) v(xtadr.c1) v(xtadr.c0) v(xtadr.sgn) v(xtadr.t3) v(xtadr.t2) v(xtadr.t1) v(xtadr.t0)
  end
  let jj = 0
  while jj lt cycles
    let ej = edge[jj]
    let rj = role[jj]
    let ij = item[jj]
    let mj = mcyc[jj]
    let sj = scyc[jj]
    let tj = tcyc[jj]
    let oj = modecyc[jj]
    let vj = vcyc[jj]
    echo "$&passno $&jj $&ej $&rj $&ij $&mj $&sj $&tj $&oj $&vj" >> tadr_cycles.txt
    let jj = jj + 1
  end
  let total = total + cycles
  destroy all
  let passno = passno + 1
end
if sampled gt 0.5
  echo "supply steps only" > tadr_sample.txt
end
echo "tadr: $&failed search failures in $&total cycles"
rusage time
.endc
.end
