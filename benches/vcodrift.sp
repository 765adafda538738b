DESQO oscillator testbench, frequency drift over temperature
* ==============================================================================
* vcodrift.sp  Band choice and tuning reach from -40 to 125 C
* ==============================================================================

* band code, up to four tuning levels of a run with the times of the steps
* between them, and the tank common mode at which the run starts
.param band  = 16
.param l0    = 0.9
.param l1    = 0.9
.param l2    = 0.9
.param l3    = 0.9
.param s1    = 100n
.param s2    = 200n
.param s3    = 300n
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

* 500 ohm source, so vtune settles within 1 ns of a step
vtune    vsource  0        pwl(0 {l0} {s1} {l0} {s1+50p} {l1} {s2} {l1} {s2+50p} {l2} {s3} {l2} {s3+50p} {l3})
rsource  vsource  vtune    500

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

* A 0.1 V kick across the coil, centred on the tank's mean common mode from the
* last run at the same temperature, where the drift-compensation well starts too
.ic v(outp)={cmset+0.05} v(outn)={cmset-0.05} v(xdut.cm)={cmset}
.ic v(xdiv.i_p)={vdd-0.30} v(xdiv.i_n)={vdd-0.38}
.ic v(xpre.q1)={vdd} v(xpre.q2)={vdd} v(xpre.r)=0 v(xpre.qa)=0 v(xpre.qb)=0

.save v(outp) v(outn) v(vtune) v(vmid) v(vdd)

.control

* This deck sets the temperature and the supply inside its own runs, because
* its point is the drift with temperature. A reset restores the corner's
* temperature, so each run sets its temperature after the reset.

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------

* A 256-cycle race leaves the chosen band up to 9 MHz from the target, or
* 17 MHz on a tie. Windows of four cycles start 1.4 ns after a tuning step,
* and 5 ns into a run whose figures are compared (2.6 ns for a search run),
* because the frequency creeps up by about 1 MHz while the amplitude settles.
let target   = 3.125e9
let select   = 9e6
let tie      = 17e6
let vlo      = 0.55
let vhi      = 1.25
let tcold    = -40
let thot     = 125
let ncyc     = 4
let tearly   = 2.6e-9
let tlate    = 5.0e-9
let tsettle  = 1.4e-9
let fslow    = 2.9e9
let hstep    = 6e-12
let fails    = vector(1)*0
let cmcold   = vector(1)*0 + 1.06
let cmhot    = vector(1)*0 + 1.10
let lev      = vector(4)*0
let wst      = vector(4)*0
let fw       = vector(4)*0
let cw       = vector(1)*0
let nlev     = vector(1)*0
let tstop    = vector(1)*0
let worsthot  = vector(1)*0 + 1e12
let worstcold = vector(1)*0 + 1e12
let worstcool = vector(1)*0 + 1e12

let supplies = vector(3)
let supplies[0] = 1.71
let supplies[1] = 1.8
let supplies[2] = 1.89

let vmcold   = vector(1)*0
let vmhot    = vector(1)*0
let runs     = vector(1)*0

let isup = 0
while isup < 3
  let vsup = supplies[isup]
  alterparam vdd = $&vsup

  * ----------------------------------------------------------------------------
  * vmid at both temperatures
  * ----------------------------------------------------------------------------

  * from the start of a short run, because a plain operating point would
  * leave the prescaler's dynamic nodes floating
  reset
  option temp = $&tcold
  tran 1p 10p
  let vmcold[0] = v(vmid)[0]
  destroy all
  reset
  option temp = $&thot
  tran 1p 10p
  let vmhot[0] = v(vmid)[0]
  destroy all

  * ----------------------------------------------------------------------------
  * Runs
  * ----------------------------------------------------------------------------

  * States: 0 searches the band nearest the target at -40 C and vmid, 1 takes
  * that band's reach at -40 C, 2 carries the common mode to 125 C, 3 takes the
  * same band's drift and reach at 125 C, 4 searches the band nearest the
  * target at 125 C, 5 and 6 take that band's reach at 125 C and at -40 C where
  * not known yet. Every search run holds vtune at that temperature's vmid, and
  * the search stops at two neighbours on either side of the target, keeping
  * the nearer, as the race against the neighbouring band does.
  let fmc = vector(32)*0
  let flc = vector(32)*0
  let fhc = vector(32)*0
  let fmh = vector(32)*0
  let flh = vector(32)*0
  let fhh = vector(32)*0
  let fdrift = 0
  let bsearch = 16
  let bcold = -1
  let bhot = -1
  let runs[0] = 0
  let state = 0
  while state < 7
    let need = 1
    let tnow = tcold
    let cmstart = cmcold
    if state = 0
      let bnow = bsearch
      let nlev[0] = 1
      let lev[0] = vmcold
    end
    if state = 1
      let bnow = bcold
      let nlev[0] = 3
      let lev[0] = vmcold
      let lev[1] = vlo
      let lev[2] = vhi
    end
    if state = 2
      let bnow = bcold
      let nlev[0] = 1
      let lev[0] = vmhot
    end
    if state = 3
      let bnow = bcold
      let nlev[0] = 4
      let lev[0] = vmcold
      let lev[1] = vmhot
      let lev[2] = vlo
      let lev[3] = vhi
    end
    if state = 4
      let bnow = bsearch
      let nlev[0] = 1
      let lev[0] = vmhot
      if fmh[bnow] > 0
        let need = 0
      end
    end
    if state = 5
      let bnow = bhot
      let nlev[0] = 3
      let lev[0] = vmhot
      let lev[1] = vlo
      let lev[2] = vhi
      if flh[bnow] > 0
        let need = 0
      end
    end
    if state = 6
      let bnow = bhot
      let nlev[0] = 2
      let lev[0] = vlo
      let lev[1] = vhi
      if flc[bnow] > 0
        let need = 0
      end
    end
    if state > 1 and state < 6
      let tnow = thot
      let cmstart = cmhot
    end

    if need > 0
      * levels, step times and windows
      let tfirst = tlate
      if state = 0 or state = 2 or state = 4
        let tfirst = tearly
      end
      let k = 0
      while k < 4
        if k < nlev
          let wst[k] = tfirst + k*((ncyc + 1)/fslow + 0.1e-9 + tsettle)
        else
          let lev[k] = lev[k - 1]
          let wst[k] = k
        end
        let k = k + 1
      end
      let last = nlev - 1
      let tstop[0] = wst[last] + (ncyc + 1)/fslow + 0.05e-9
      let t1s = wst[1] - tsettle
      let t2s = wst[2] - tsettle
      let t3s = wst[3] - tsettle
      let l0v = lev[0]
      let l1v = lev[1]
      let l2v = lev[2]
      let l3v = lev[3]
      alterparam band = $&bnow
      alterparam l0 = $&l0v
      alterparam l1 = $&l1v
      alterparam l2 = $&l2v
      alterparam l3 = $&l3v
      alterparam s1 = $&t1s
      alterparam s2 = $&t2s
      alterparam s3 = $&t3s
      alterparam cmset = $&cmstart
      reset
      option temp = $&tnow
      tran $&hstep $&tstop 0 $&hstep
      let runs[0] = runs + 1

      let rises = ncyc + 1
      let k = 0
      while k < nlev
        let ws = wst[k]
        let t1 = -1
        let t2 = -1
        meas tran t1 when v(outp)=v(outn) rise=1 from=$&ws > /dev/null
        meas tran t2 when v(outp)=v(outn) rise=$&rises from=$&ws > /dev/null
        if t2 > t1 and t1 > 0
          let fw[k] = ncyc/(t2 - t1)
          if k = 0
            let cmv = (v(outp) + v(outn))/2
            meas tran cmrun avg cmv from=$&t1 to=$&t2 > /dev/null
            let cw[0] = cmrun
          end
          if fw[k]*hstep > 0.02
            let fails[0] = fails + 1
          end
        else
          let fw[k] = 0
          let fails[0] = fails + 1
        end
        let k = k + 1
      end
      destroy all
      if tnow = tcold
        let cmcold[0] = cw
      else
        let cmhot[0] = cw
      end
    end

    * record this run
    if state = 0
      let fmc[bnow] = fw[0]
    end
    if state = 1
      let fmc[bnow] = fw[0]
      let flc[bnow] = fw[1]
      let fhc[bnow] = fw[2]
    end
    if state = 3
      let fdrift = fw[0]
      let fmh[bnow] = fw[1]
      let flh[bnow] = fw[2]
      let fhh[bnow] = fw[3]
      let bsearch = bcold
    end
    if state = 4 and need > 0
      let fmh[bnow] = fw[0]
    end
    if state = 5 and need > 0
      let fmh[bnow] = fw[0]
      let flh[bnow] = fw[1]
      let fhh[bnow] = fw[2]
    end
    if state = 6 and need > 0
      let flc[bnow] = fw[0]
      let fhc[bnow] = fw[1]
    end

    * next state, searching as the logic does: a higher code is a lower frequency
    if state = 0 or state = 4
      if state = 0
        let fsel = fmc
      else
        let fsel = fmh
      end
      let chosen = -1
      if fsel[bnow] > target
        let bnext = bnow + 1
      else
        let bnext = bnow - 1
      end
      if bnext < 0 or bnext > 31
        let chosen = bnow
      else
        if fsel[bnext] > 0
          if (fsel[bnow] - target)*(fsel[bnext] - target) <= 0
            let chosen = bnow
            if abs(fsel[bnext] - target) < abs(fsel[bnow] - target)
              let chosen = bnext
            end
          end
        end
      end
      if fsel[bnow] = 0
        let chosen = bnow
      end
      if chosen < 0
        let bsearch = bnext
      else
        if state = 0
          let bcold = chosen
          let state = 1
        else
          let bhot = chosen
          let state = 5
        end
      end
    else
      let state = state + 1
    end
    if runs > 20
      let fails[0] = fails + 1
      let state = 7
    end
  end

  * ----------------------------------------------------------------------------
  * Figures of this supply
  * ----------------------------------------------------------------------------

  * Reach on each side of the search frequency for a tie, with the band chosen
  * at the same temperature or at the other end of the range
  let tag = floor(vsup*100 + 0.5)
  if fails = 0
    let drift_mhz       = (fdrift - fmc[bcold])/1e6
    let hot_above_still = (fhh[bhot] - fmh[bhot])/1e6
    let hot_below_still = (fmh[bhot] - flh[bhot])/1e6
    let hot_above_warm  = (fhh[bcold] - fmc[bcold])/1e6
    let hot_below_warm  = (fmc[bcold] - flh[bcold])/1e6
    let cold_above_still = (fhc[bcold] - fmc[bcold])/1e6
    let cold_below_still = (fmc[bcold] - flc[bcold])/1e6
    let cold_above_cool  = (fhc[bhot] - fmh[bhot])/1e6
    let cold_below_cool  = (fmh[bhot] - flc[bhot])/1e6
    let reach_hot = hot_above_still
    if hot_below_still < reach_hot
      let reach_hot = hot_below_still
    end
    if hot_above_warm < reach_hot
      let reach_hot = hot_above_warm
    end
    if hot_below_warm < reach_hot
      let reach_hot = hot_below_warm
    end
    let reach_cold = cold_above_still
    if cold_below_still < reach_cold
      let reach_cold = cold_below_still
    end
    if cold_above_cool < reach_cold
      let reach_cold = cold_above_cool
    end
    if cold_below_cool < reach_cold
      let reach_cold = cold_below_cool
    end
    let reach_margin = hot_above_warm - select/1e6
    let tie_margin   = hot_above_warm - tie/1e6
    let cool_margin  = cold_above_cool - select/1e6
    if reach_hot < worsthot
      let worsthot[0] = reach_hot
    end
    if reach_cold < worstcold
      let worstcold[0] = reach_cold
    end
    if cool_margin < worstcool
      let worstcool[0] = cool_margin
    end
    let f_cold_ghz = fmc[bcold]/1e9
    let f_hot_ghz  = fdrift/1e9
    echo "band_cold_$&tag = $&bcold"
    echo "band_hot_$&tag = $&bhot"
    echo "vmid_cold_v_$&tag = $&vmcold"
    echo "vmid_hot_v_$&tag = $&vmhot"
    echo "f_cold_ghz_$&tag = $&f_cold_ghz"
    echo "f_hot_ghz_$&tag = $&f_hot_ghz"
    echo "drift_mhz_$&tag = $&drift_mhz"
    echo "hot_above_still_mhz_$&tag = $&hot_above_still"
    echo "hot_below_still_mhz_$&tag = $&hot_below_still"
    echo "hot_above_warm_mhz_$&tag = $&hot_above_warm"
    echo "hot_below_warm_mhz_$&tag = $&hot_below_warm"
    echo "cold_above_still_mhz_$&tag = $&cold_above_still"
    echo "cold_below_still_mhz_$&tag = $&cold_below_still"
    echo "cold_above_cool_mhz_$&tag = $&cold_above_cool"
    echo "cold_below_cool_mhz_$&tag = $&cold_below_cool"
    echo "reach_margin_mhz_$&tag = $&reach_margin"
    echo "tie_margin_mhz_$&tag = $&tie_margin"
    echo "cool_margin_mhz_$&tag = $&cool_margin"
    echo "runs_$&tag = $&runs"
  end
  let isup = isup + 1
end

if fails > 0
  echo "vcodrift bench: $&fails measures failed, figures withheld"
else
  echo "reach_hot_mhz = $&worsthot"
  echo "reach_cold_mhz = $&worstcold"
  echo "cool_margin_mhz = $&worstcool"
end

.endc

.end
