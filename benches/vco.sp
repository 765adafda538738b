DESQO oscillator testbench, band and tuning sweep
* ==============================================================================
* vco.sp  Band coverage, overlap, tuning gain and vtune charge
* ==============================================================================

* band code, up to four tuning levels of a run with the times of the steps
* between them, and the tank common mode at which the run starts
.param band  = 16
.param va    = 0.9
.param vb    = 0.9
.param vc    = 0.9
.param vd    = 0.9
.param ta    = 100n
.param tb    = 200n
.param tc    = 300n
.param rsrc  = 200
.param cmset = 1.08

.options method=trap

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vdd      vdd      0        {vdd}

* ammeters, so the oscillator's own current is read apart from the divider's
vmosc    vdd      vddosc   0
vmdiv    vdd      vdddiv   0

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

xenable  vdd 0 0 vdd vdd  en                       sky130_fd_sc_hd__buf_2
xbias    en ivco idiv icp vmid vdd 0               bias

* stand-in for the pump's reference diode
xmicp    icp   icp   0  0  sky130_fd_pr__nfet_01v8  w=4  l=2  ad=1.16  as=1.16  pd=8.58  ps=8.58

* ------------------------------------------------------------------------------
* Band code
* ------------------------------------------------------------------------------

vcode0   code0    0        {vdd*(floor(band/1)  - 2*floor(band/2))}
vcode1   code1    0        {vdd*(floor(band/2)  - 2*floor(band/4))}
vcode2   code2    0        {vdd*(floor(band/4)  - 2*floor(band/8))}
vcode3   code3    0        {vdd*(floor(band/8)  - 2*floor(band/16))}
vcode4   code4    0        {vdd*(floor(band/16) - 2*floor(band/32))}

xdrive0  code0 0 0 vdd vdd  b0                     sky130_fd_sc_hd__buf_2
xdrive1  code1 0 0 vdd vdd  b1                     sky130_fd_sc_hd__buf_2
xdrive2  code2 0 0 vdd vdd  b2                     sky130_fd_sc_hd__buf_2
xdrive3  code3 0 0 vdd vdd  b3                     sky130_fd_sc_hd__buf_2
xdrive4  code4 0 0 vdd vdd  b4                     sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Tuning voltage
* ------------------------------------------------------------------------------

* 200 ohm source, so vtune settles within 0.5 ns of a step
vtune    vsource  0        pwl(0 {va} {ta} {va} {ta+50p} {vb} {tb} {vb} {tb+50p} {vc} {tc} {vc} {tc+50p} {vd})
rsource  vsource  vtune    {rsrc}

* ------------------------------------------------------------------------------
* Oscillator with the loop's loads
* ------------------------------------------------------------------------------

xdut     outp outn vtune b0 b1 b2 b3 b4 ivco vddosc 0   vco
xcoil    outp outn 0                                  coil
xdiv     outp outn ck0 ck90 ck180 ck270 ckpre idiv vdddiv 0   iqdiv

cload0   ck0      0        200f
cload90  ck90     0        200f
cload180 ck180    0        200f
cload270 ck270    0        200f

vmc      mcset    0        {vdd}
xmc      mcset 0 0 vdd vdd  mc                     sky130_fd_sc_hd__buf_2
xpre     ckpre mc divout vdd 0                     prescaler

* wires of the top level
cw_outp   outp    0        8f
cw_outn   outn    0        8f
cw_vtune  vtune   0        4f
cw_ckpre  ckpre   0        8f
cw_divout divout  0        5f

* The kick is 0.1 V across the coil. Under .ic the coil carries that voltage
* over its series resistance at the operating point, about 20 mA, which starts
* the tank close to its final swing. Larger kicks drive the devices far out of
* range and can stall the time step. The divider ring gets a small offset too.
* The kick is centred on the tank's mean common mode from the previous run,
* and the drift-compensation well starts there. That well settles over about
* 1.5 us, so started anywhere else it would stay put for the whole run.
.ic v(outp)={cmset+0.05} v(outn)={cmset-0.05} v(xdut.cm)={cmset}
.ic v(xdiv.i_p)={vdd-0.30} v(xdiv.i_n)={vdd-0.38}
.ic v(xpre.q1)={vdd} v(xpre.q2)={vdd} v(xpre.r)=0 v(xpre.qa)=0 v(xpre.qb)=0

.save v(outp) v(outn) v(vtune) v(vmid) v(vdd) v(ckpre) i(vmosc) i(vtune)

.control

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------

* The frequency creeps up by about 2 MHz over the first 3 ns of a run, while
* the amplitude settles, and by 0.1 MHz after 5 ns. The band sweep only needs
* a few MHz and reads early, and every figure that compares two frequencies
* within a band reads 5 ns in or later. The time step follows the expected
* frequency, so that every run keeps at least 50 steps a cycle.
let target   = 3.125e9
let vlo      = 0.55
let vhi      = 1.25
let dvk      = 0.025
let dvc      = 0.05
let nbands   = 32
let perstep  = 50
let tearly   = 1.6e-9
let tlate    = 5.0e-9
let flo      = vector(32)*0
let fhi      = vector(32)*0
let fails    = vector(1)*0
let vmidv    = vector(1)*0
let vsupply  = vector(1)*0
let cmest    = vector(1)*0 + 1.08
let fexp     = vector(1)*0 + 3.1e9
let fwindow  = vector(1)*0 + 2.5e9
let hstep    = vector(1)*0
let wst      = vector(4)*0
let fw       = vector(4)*0
let vw       = vector(4)*0
let cw       = vector(4)*0
let nwin     = vector(1)*0
let ncyc     = vector(1)*0
let tstop    = vector(1)*0

* ------------------------------------------------------------------------------
* Tank common mode and vmid
* ------------------------------------------------------------------------------

* vmid and the supply are read at the start of this run. A plain operating
* point would leave the prescaler's dynamic nodes floating.
alterparam band = 16
reset
let hstep[0] = floor(1e14/(perstep*fexp))*1e-14
tran $&hstep 4n 0 $&hstep
let vmidv[0] = v(vmid)[0]
let vsupply[0] = v(vdd)[0]
let cmv = (v(outp) + v(outn))/2
meas tran cmrun avg cmv from=2.6n to=4n > /dev/null
let cmest[0] = cmrun
destroy all

* ------------------------------------------------------------------------------
* Band sweep at both ends of the tuning range
* ------------------------------------------------------------------------------

* One run a band, from the lowest frequency up, with vtune stepped from vlo
* to vhi halfway. Two cycles a window.
let ncyc[0] = 2
let nwin[0] = 2
let b = nbands - 1
while b >= 0
  let span = (ncyc + 1)/fwindow
  let tstep1 = tearly + span + 0.1e-9
  let wst[0] = tearly
  let wst[1] = tstep1 + 0.5e-9
  let tstop[0] = wst[1] + span + 0.05e-9
  alterparam band = $&b
  alterparam va = $&vlo
  alterparam vb = $&vhi
  alterparam vc = $&vhi
  alterparam vd = $&vhi
  alterparam ta = $&tstep1
  alterparam tb = 200n
  alterparam tc = 300n
  alterparam cmset = $&cmest
  reset
  let hstep[0] = floor(1e14/(perstep*fexp))*1e-14
  tran $&hstep $&tstop 0 $&hstep

  let last = ncyc + 1
  let w = 0
  while w < nwin
    let ws = wst[w]
    let t1 = -1
    let t2 = -1
    meas tran t1 when v(outp)=v(outn) rise=1 from=$&ws > /dev/null
    meas tran t2 when v(outp)=v(outn) rise=$&last from=$&ws > /dev/null
    if t2 > t1 and t1 > 0
      let fw[w] = ncyc/(t2 - t1)
      let cmv = (v(outp) + v(outn))/2
      meas tran cmrun avg cmv from=$&t1 to=$&t2 > /dev/null
      let cw[w] = cmrun
    else
      let fw[w] = 0
      let fails[0] = fails + 1
    end
    let w = w + 1
  end

  let flo[b] = fw[0]
  let fhi[b] = fw[1]
  if fw[1] > 0
    let cmest[0] = cw[1]
    let fexp[0] = 1.03*fw[1]
    let fwindow[0] = 0.98*fw[0]
  end
  if fw[1]*hstep > 1/perstep
    let fails[0] = fails + 1
  end
  destroy all
  let b = b - 1
end

* ------------------------------------------------------------------------------
* Band nearest the target at vmid, and its tuning gain
* ------------------------------------------------------------------------------

* The straight-line estimate picks two candidates on either side of the
* target. A run of each holds vtune at vmid and then 25 mV below and above it.
let fest = flo + (fhi - flo)*(vmidv - vlo)/(vhi - vlo)
let err = abs(fest - target)
let best = 0
let b = 1
while b < nbands
  if err[b] < err[best]
    let best = b
  end
  let b = b + 1
end
if fest[best] > target
  let other = best + 1
else
  let other = best - 1
end
if other > nbands - 1
  let other = best - 1
end
if other < 0
  let other = best + 1
end

let fexp[0] = 1.03*fhi[best]
if fhi[other] > fhi[best]
  let fexp[0] = 1.03*fhi[other]
end
let fwindow[0] = 0.97*flo[best]
if flo[other] < flo[best]
  let fwindow[0] = 0.97*flo[other]
end

let cand   = vector(2)
let cand[0] = best
let cand[1] = other
let fcand  = vector(2)*0
let pcand  = vector(2)*0
let kcand  = vector(2)*0
let scand  = vector(2)*0
let dcand  = vector(2)*0
let vcand  = vector(6)*0
let gcand  = vector(6)*0
let ncyc[0] = 4
let nwin[0] = 3
let k = 0
while k < 2
  let b = cand[k]
  let vminus = vmidv - dvk
  let vplus  = vmidv + dvk
  let span = (ncyc + 1)/fwindow
  let tstep1 = tlate + span + 0.1e-9
  let tstep2 = tstep1 + 1e-9 + span + 0.1e-9
  let wst[0] = tlate
  let wst[1] = tstep1 + 1e-9
  let wst[2] = tstep2 + 1e-9
  let tstop[0] = wst[2] + span + 0.05e-9
  alterparam band = $&b
  alterparam va = $&vmidv
  alterparam vb = $&vminus
  alterparam vc = $&vplus
  alterparam vd = $&vplus
  alterparam ta = $&tstep1
  alterparam tb = $&tstep2
  alterparam tc = 300n
  alterparam cmset = $&cmest
  reset
  let hstep[0] = floor(1e14/(perstep*fexp))*1e-14
  tran $&hstep $&tstop 0 $&hstep

  let last = ncyc + 1
  let w = 0
  while w < nwin
    let ws = wst[w]
    let t1 = -1
    let t2 = -1
    meas tran t1 when v(outp)=v(outn) rise=1 from=$&ws > /dev/null
    meas tran t2 when v(outp)=v(outn) rise=$&last from=$&ws > /dev/null
    if t2 > t1 and t1 > 0
      let fw[w] = ncyc/(t2 - t1)
      meas tran vwin avg v(vtune) from=$&t1 to=$&t2 > /dev/null
      let vw[w] = vwin
      let cmv = (v(outp) + v(outn))/2
      meas tran cmrun avg cmv from=$&t1 to=$&t2 > /dev/null
      let cw[w] = cmrun
    else
      let fw[w] = 0
      let fails[0] = fails + 1
    end
    let w = w + 1
  end

  * supply current, tank swing and the divider's count over the first window
  let ta1 = wst[0]
  let tb1 = ta1 + ncyc/fw[0]
  let iosc = 0
  let swing = 0
  let c1 = -1
  let c2 = -1
  meas tran iosc avg i(vmosc) from=$&ta1 to=$&tb1 > /dev/null
  let tank = v(outp) - v(outn)
  meas tran swing pp tank from=$&ta1 to=$&tb1 > /dev/null
  let vhalf = vsupply/2
  meas tran c1 when v(ckpre)=$&vhalf rise=1 from=$&ta1 > /dev/null
  meas tran c2 when v(ckpre)=$&vhalf rise=3 from=$&ta1 > /dev/null
  if c2 > c1 and c1 > 0 and iosc > 0 and fw[2] > fw[1]
    let fcand[k] = fw[0]
    let pcand[k] = iosc*vsupply
    let kcand[k] = (fw[2] - fw[1])/(vw[2] - vw[1])
    let scand[k] = swing
    let dcand[k] = fw[0]*(c2 - c1)/2
    let i0 = 3*k
    let i1 = i0 + 1
    let i2 = i0 + 2
    let vcand[i0] = vw[0]
    let vcand[i1] = vw[1]
    let vcand[i2] = vw[2]
    let gcand[i0] = fw[0]
    let gcand[i1] = fw[1]
    let gcand[i2] = fw[2]
    let cmest[0] = cw[0]
  else
    let fails[0] = fails + 1
  end
  if fw[0]*hstep > 1/perstep
    let fails[0] = fails + 1
  end
  destroy all
  let k = k + 1
end

let pick = 0
if abs(fcand[1] - target) < abs(fcand[0] - target)
  let pick = 1
end
let bsel  = cand[pick]
let fmid  = fcand[pick]
let power = pcand[pick]
let kvco  = kcand[pick]
let swing_v = scand[pick]
let div_ratio = dcand[pick]

* ------------------------------------------------------------------------------
* Reach and charge per volt on vtune in that band
* ------------------------------------------------------------------------------

* One run steps vtune from vlo 50 mV inward, then to vhi and 50 mV inward.
* Each window spans eight whole cycles, so the second-harmonic ripple on vtune
* drops out of the charge and of the mean, and the small drift current before
* and after each 50 mV step is taken out of its charge. The source is 1 kohm
* here, because a stiffer source damps the second-harmonic ripple on vtune,
* which the loop's filter leaves free, and reads more charge (307 fF at
* 200 ohm against 302 fF at 500 ohm, typical, low end).
let fexp[0] = 1.03*fhi[bsel]
let fwindow[0] = 0.97*flo[bsel]
let ncyc[0] = 8
let span = (ncyc + 1)/fwindow
let tstep1 = tlate + span + 0.1e-9
let tstep2 = tstep1 + 2e-9 + span + 0.1e-9
let tstep3 = tstep2 + 2e-9 + span + 0.1e-9
let wst[0] = tlate
let wst[1] = tstep1 + 2e-9
let wst[2] = tstep2 + 2e-9
let wst[3] = tstep3 + 2e-9
let tstop[0] = wst[3] + span + 0.05e-9
let vlonext = vlo + dvc
let vhinext = vhi - dvc
let freach = vector(2)*0
let cvt = vector(2)*0
alterparam band = $&bsel
alterparam va = $&vlo
alterparam vb = $&vlonext
alterparam vc = $&vhi
alterparam vd = $&vhinext
alterparam ta = $&tstep1
alterparam tb = $&tstep2
alterparam tc = $&tstep3
alterparam rsrc = 1000
alterparam cmset = $&cmest
reset
let hstep[0] = floor(1e14/(perstep*fexp))*1e-14
tran $&hstep $&tstop 0 $&hstep

let tw = vector(8)*0
let last = ncyc + 1
let w = 0
while w < 4
  let ws = wst[w]
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(outp)=v(outn) rise=1 from=$&ws > /dev/null
  meas tran t2 when v(outp)=v(outn) rise=$&last from=$&ws > /dev/null
  if t2 > t1 and t1 > 0
    let fw[w] = ncyc/(t2 - t1)
    meas tran vwin avg v(vtune) from=$&t1 to=$&t2 > /dev/null
    let vw[w] = vwin
    let j0 = 2*w
    let j1 = j0 + 1
    let tw[j0] = t1
    let tw[j1] = t2
  else
    let fw[w] = 0
    let fails[0] = fails + 1
  end
  let w = w + 1
end

if fails = 0
  let freach[0] = fw[0]
  let freach[1] = fw[2]
  let vstep = vector(2)
  let vstep[0] = tstep1
  let vstep[1] = tstep3
  let k = 0
  while k < 2
    let j0 = 4*k
    let j1 = j0 + 1
    let j2 = j0 + 2
    let j3 = j0 + 3
    let tpa = tw[j0]
    let tpb = tw[j1]
    let tpc = tw[j2]
    let tpd = tw[j3]
    let tcap = vstep[k]
    let qpre = 0
    let qpost = 0
    let qall = 0
    meas tran qpre integ i(vtune) from=$&tpa to=$&tpb > /dev/null
    meas tran qpost integ i(vtune) from=$&tpc to=$&tpd > /dev/null
    meas tran qall integ i(vtune) from=$&tpa to=$&tpd > /dev/null
    let i0 = 2*k
    let i1 = i0 + 1
    let qstep = qall - qpre*(tcap - tpa)/(tpb - tpa) - qpost*(tpd - tcap)/(tpd - tpc)
    let cvt[k] = -qstep/(vw[i1] - vw[i0])
    let k = k + 1
  end
end
destroy all

* ------------------------------------------------------------------------------
* Tuning voltage for the target in that band
* ------------------------------------------------------------------------------

* Straight lines through the five points that are known, with no run to check
let vp = vector(5)
let fp = vector(5)
let i0 = 3*pick
let i1 = i0 + 1
let i2 = i0 + 2
let vp[0] = vlo
let fp[0] = freach[0]
let vp[1] = vcand[i1]
let fp[1] = gcand[i1]
let vp[2] = vcand[i0]
let fp[2] = gcand[i0]
let vp[3] = vcand[i2]
let fp[3] = gcand[i2]
let vp[4] = vhi
let fp[4] = freach[1]
let j = 0
let k = 0
while k < 4
  if fp[k] <= target
    let j = k
  end
  let k = k + 1
end
let jn = j + 1
let vlock = vp[j] + (target - fp[j])*(vp[jn] - vp[j])/(fp[jn] - fp[j])

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let omin = 1e9
let k = 0
while k < nbands - 1
  let kn = k + 1
  let step = ((flo[k] - flo[kn]) + (fhi[k] - fhi[kn]))/2
  let overlap = 100*(fhi[kn] - flo[k])/step
  if overlap < omin
    let omin = overlap
  end
  let k = k + 1
end

if bsel < nbands - 1
  let bnext = bsel + 1
else
  let bnext = bsel - 1
end
let bstep = abs((flo[bsel] - flo[bnext]) + (fhi[bsel] - fhi[bnext]))/2

* the divider must halve the tank, or the bench is not loaded as the loop
if abs(div_ratio - 2) > 0.02
  let fails[0] = fails + 1
end

if fails > 0
  echo "vco bench: $&fails measures failed, figures withheld"
else
  let fmin_ghz       = flo[nbands - 1]/1e9
  let fmax_ghz       = fhi[0]/1e9
  let overlap_pct    = omin
  let cvt_lo_ff      = cvt[0]*1e15
  let cvt_hi_ff      = cvt[1]*1e15
  let kvco_mhz_per_v = kvco/1e6
  * against the larger of the two vtune capacitances
  let cvt_max_ff     = cvt_lo_ff
  if cvt_hi_ff > cvt_lo_ff
    let cvt_max_ff   = cvt_hi_ff
  end
  let kvco_per_cvt   = kvco_mhz_per_v/(cvt_max_ff/1000)
  let reach_lo_mhz   = (fmid - freach[0])/1e6
  let reach_hi_mhz   = (freach[1] - fmid)/1e6
  let step_mhz       = bstep/1e6
  let fmid_ghz       = fmid/1e9
  let power_mw       = power*1e3
  echo "fmin_ghz = $&fmin_ghz"
  echo "fmax_ghz = $&fmax_ghz"
  echo "overlap_pct = $&overlap_pct"
  echo "cvt_lo_ff = $&cvt_lo_ff"
  echo "cvt_hi_ff = $&cvt_hi_ff"
  echo "kvco_mhz_per_v = $&kvco_mhz_per_v"
  echo "kvco_per_cvt = $&kvco_per_cvt"
  echo "reach_lo_mhz = $&reach_lo_mhz"
  echo "reach_hi_mhz = $&reach_hi_mhz"
  echo "step_mhz = $&step_mhz"
  echo "band_lock = $&bsel"
  echo "fmid_ghz = $&fmid_ghz"
  echo "vmid_v = $&vmidv"
  echo "vtune_lock_v = $&vlock"
  echo "tank_swing_v = $&swing_v"
  echo "divide_ratio = $&div_ratio"
  echo "power_mw = $&power_mw"
end

.endc

.end
