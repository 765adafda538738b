DESQO oscillator testbench, band and tuning sweep
* ==============================================================================
* vco.sp  Band coverage, overlap, tuning gain and vtune charge
* ==============================================================================

* band code and tuning voltage of one run, an optional late tuning step, and
* the tank common mode at which the run starts
.param band  = 16
.param vt    = 0.9
.param vstep = 0
.param tstep = 7n
.param cmset = 1.05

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

* 1 kohm source, so vtune settles in about 1 ns after a step
vtune    vsource  0        pwl(0 {vt} {tstep} {vt} {tstep+100p} {vt+vstep})
rsource  vsource  vtune    1k

* ------------------------------------------------------------------------------
* Oscillator, coil and divider load
* ------------------------------------------------------------------------------

xdut     outp outn vtune b0 b1 b2 b3 b4 ivco vddosc 0   vco
xcoil    outp outn 0                                  coil
xdiv     outp outn ck0 ck90 ck180 ck270 ckpre idiv vdddiv 0   iqdiv

cload0   ck0      0        200f
cload90  ck90     0        200f
cload180 ck180    0        200f
cload270 ck270    0        200f

* stand-in for the prescaler clock input
xpre     ckpre 0 0 vdd vdd  prein                  sky130_fd_sc_hd__inv_4

* The kick is 0.1 V across the coil. Under .ic the coil carries that voltage
* over its series resistance at the operating point, about 20 mA, which starts
* the tank close to its final swing. Larger kicks drive the devices far out of
* range and can stall the time step. The divider ring gets a small offset too.
* The kick is centred on the tank's mean common mode from the previous run,
* and the drift-compensation well starts there. That well settles over about
* 1.5 us, so started anywhere else it would stay put for the whole run.
.ic v(outp)={cmset+0.05} v(outn)={cmset-0.05} v(xdut.cm)={cmset}
.ic v(xdiv.i_p)={vdd-0.30} v(xdiv.i_n)={vdd-0.38}

.save v(outp) v(outn) v(vtune) v(vmid) v(vdd) i(vmosc) i(vtune)

.control

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------

let target   = 3.125e9
let vlo      = 0.55
let vhi      = 1.25
let dvk      = 0.025
let dvc      = 0.05
let settle   = 6n
let cycles   = 10
let last     = cycles + 1
let tend     = 10.5n
let nbands   = 32
let flo      = vector(32)*0
let fhi      = vector(32)*0
let fails    = vector(1)*0
let vmidv    = vector(1)*0
let vsupply  = vector(1)*0
let flock    = vector(1)*0
let cmest    = vector(1)*0 + 1.05

* ------------------------------------------------------------------------------
* Mid-rail voltage from the bias block
* ------------------------------------------------------------------------------

op
let vmidv[0] = v(vmid)
let vsupply[0] = v(vdd)
destroy all

* ------------------------------------------------------------------------------
* Tank common mode
* ------------------------------------------------------------------------------

alterparam band = 0
alterparam vt = $&vlo
reset
tran 6.4p $&tend 0 6.4p
let cmv = (v(outp) + v(outn))/2
meas tran cmrun avg cmv from=$&settle to=$&tend > /dev/null
let cmest[0] = cmrun
destroy all

* ------------------------------------------------------------------------------
* Band sweep at both ends of the tuning range
* ------------------------------------------------------------------------------

let b = 0
while b < nbands
  alterparam band = $&b
  let e = 0
  while e < 2
    if e = 0
      let vset = vlo
    else
      let vset = vhi
    end
    alterparam vt = $&vset
    alterparam cmset = $&cmest
    reset
    tran 6.4p $&tend 0 6.4p
    let t1 = -1
    let t2 = -1
    meas tran t1 when v(outp)=v(outn) rise=1 from=$&settle > /dev/null
    meas tran t2 when v(outp)=v(outn) rise=$&last from=$&settle > /dev/null
    let cmv = (v(outp) + v(outn))/2
    meas tran cmrun avg cmv from=$&settle to=$&tend > /dev/null
    if t2 > t1 and t1 > 0
      let f = cycles/(t2-t1)
      let cmest[0] = cmrun
    else
      let f = 0
      let fails[0] = fails + 1
    end
    if e = 0
      let flo[b] = f
    else
      let fhi[b] = f
    end
    destroy all
    let e = e + 1
  end
  let b = b + 1
end

* ------------------------------------------------------------------------------
* Band nearest the target at vmid
* ------------------------------------------------------------------------------

* The straight-line estimate picks two candidates on either side of the target,
* and a run of each at vmid decides.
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

let cand = vector(2)
let cand[0] = best
let cand[1] = other
let fcand = vector(2)*0
let pcand = vector(2)*0
let k = 0
while k < 2
  let b = cand[k]
  alterparam band = $&b
  alterparam vt = $&vmidv
  alterparam cmset = $&cmest
  reset
  tran 6.4p $&tend 0 6.4p
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(outp)=v(outn) rise=1 from=$&settle > /dev/null
  meas tran t2 when v(outp)=v(outn) rise=$&last from=$&settle > /dev/null
  let cmv = (v(outp) + v(outn))/2
  meas tran cmrun avg cmv from=$&settle to=$&tend > /dev/null
  let iosc = 0
  meas tran iosc avg i(vmosc) from=$&settle to=$&tend > /dev/null
  if t2 > t1 and t1 > 0 and iosc > 0
    let fcand[k] = cycles/(t2-t1)
    let cmest[0] = cmrun
  else
    let fails[0] = fails + 1
  end
  let pcand[k] = iosc*vsupply
  destroy all
  let k = k + 1
end
let pick = 0
if abs(fcand[1] - target) < abs(fcand[0] - target)
  let pick = 1
end
let bsel = cand[pick]
let fmid = fcand[pick]
let power = pcand[pick]
alterparam band = $&bsel

* ------------------------------------------------------------------------------
* Tuning gain at vmid
* ------------------------------------------------------------------------------

let vk = vector(2)
let vk[0] = vmidv - dvk
let vk[1] = vmidv + dvk
let fk = vector(2)*0
let k = 0
while k < 2
  let vset = vk[k]
  alterparam vt = $&vset
  alterparam cmset = $&cmest
  reset
  tran 6.4p $&tend 0 6.4p
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(outp)=v(outn) rise=1 from=$&settle > /dev/null
  meas tran t2 when v(outp)=v(outn) rise=$&last from=$&settle > /dev/null
  let cmv = (v(outp) + v(outn))/2
  meas tran cmrun avg cmv from=$&settle to=$&tend > /dev/null
  if t2 > t1 and t1 > 0
    let fk[k] = cycles/(t2-t1)
    let cmest[0] = cmrun
  else
    let fails[0] = fails + 1
  end
  destroy all
  let k = k + 1
end
let kvco = (fk[1] - fk[0])/(vk[1] - vk[0])

* ------------------------------------------------------------------------------
* Tuning voltage for the target in that band
* ------------------------------------------------------------------------------

* Secant on the five known points, then one run there and a last secant
let vp = vector(5)
let fp = vector(5)
let vp[0] = vlo
let fp[0] = flo[bsel]
let vp[1] = vk[0]
let fp[1] = fk[0]
let vp[2] = vmidv
let fp[2] = fmid
let vp[3] = vk[1]
let fp[3] = fk[1]
let vp[4] = vhi
let fp[4] = fhi[bsel]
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
alterparam vt = $&vlock
alterparam cmset = $&cmest
reset
tran 6.4p $&tend 0 6.4p
let t1 = -1
let t2 = -1
meas tran t1 when v(outp)=v(outn) rise=1 from=$&settle > /dev/null
meas tran t2 when v(outp)=v(outn) rise=$&last from=$&settle > /dev/null
let cmv = (v(outp) + v(outn))/2
meas tran cmrun avg cmv from=$&settle to=$&tend > /dev/null
if t2 > t1 and t1 > 0
  let flock[0] = cycles/(t2-t1)
  let cmest[0] = cmrun
else
  let fails[0] = fails + 1
end
destroy all
if flock < target
  let vpair = vp[jn]
  let fpair = fp[jn]
else
  let vpair = vp[j]
  let fpair = fp[j]
end
let vlock = vlock + (target - flock)*(vpair - vlock)/(fpair - flock)

* ------------------------------------------------------------------------------
* Charge per volt on vtune at both ends, while oscillating
* ------------------------------------------------------------------------------

* A 50 mV step inward at 9 ns. Each window spans whole cycles, so the
* second-harmonic ripple on vtune drops out of the charge and of the mean, and
* the small drift current before and after the step is taken out of the charge.
alterparam tstep = 9n
let cvt = vector(2)*0
let k = 0
while k < 2
  if k = 0
    let vset = vlo
    let dv = dvc
  else
    let vset = vhi
    let dv = -dvc
  end
  alterparam vt = $&vset
  alterparam vstep = $&dv
  alterparam cmset = $&cmest
  reset
  tran 6.4p 14n 0 6.4p
  let ta = -1
  let tb = -1
  let tc = -1
  let td = -1
  meas tran ta when v(outp)=v(outn) rise=1 from=6n > /dev/null
  meas tran tb when v(outp)=v(outn) rise=8 from=6n > /dev/null
  meas tran tc when v(outp)=v(outn) rise=1 from=11n > /dev/null
  meas tran td when v(outp)=v(outn) rise=8 from=11n > /dev/null
  if ta > 0 and tb > ta and tc > tb and td > tc
    meas tran qpre integ i(vtune) from=$&ta to=$&tb > /dev/null
    meas tran qpost integ i(vtune) from=$&tc to=$&td > /dev/null
    meas tran qall integ i(vtune) from=$&ta to=$&td > /dev/null
    meas tran vpre avg v(vtune) from=$&ta to=$&tb > /dev/null
    meas tran vpost avg v(vtune) from=$&tc to=$&td > /dev/null
    let qstep = qall - qpre*(9n - ta)/(tb - ta) - qpost*(td - 9n)/(td - tc)
    let cvt[k] = -qstep/(vpost - vpre)
  else
    let fails[0] = fails + 1
  end
  destroy all
  let k = k + 1
end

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
  let reach_lo_mhz   = (fmid - flo[bsel])/1e6
  let reach_hi_mhz   = (fhi[bsel] - fmid)/1e6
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
  echo "power_mw = $&power_mw"
end

.endc

.end
