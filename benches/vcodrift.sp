DESQO oscillator testbench, frequency drift over temperature
* ==============================================================================
* vcodrift.sp  Frequency drift of one band from -40 to 125 C
* ==============================================================================

* band code and tuning voltage of one run, and the tank common mode at which
* the run starts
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

* This deck sets the temperature and the supply inside its own runs, because
* its point is the drift with temperature. A reset restores the corner's
* temperature, so each run sets its temperature after the reset.

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------

* A 256-cycle race leaves the chosen band up to 9 MHz from the target, or
* 17 MHz on a tie
let target   = 3.125e9
let select   = 9e6
let tie      = 17e6
let dvk      = 0.025
let vlo      = 0.55
let vhi      = 1.25
let settle   = 6n
let cycles   = 10
let last     = cycles + 1
let tend     = 10n
let nsteps   = 20
let fails    = vector(1)*0
let fnow     = vector(1)*0
let cmest    = vector(1)*0 + 1.05
let vnom     = vector(1)*0
let code     = vector(1)*0
let chosen   = vector(1)*0

let supplies = vector(3)
let supplies[0] = 1.71
let supplies[1] = 1.8
let supplies[2] = 1.89

let bits = vector(5)
let bits[0] = 16
let bits[1] = 8
let bits[2] = 4
let bits[3] = 2
let bits[4] = 1

* Steps of one supply. Step 0 reads vmid and the tank common mode, steps 1 to 5
* search the band at vmid as the logic does, and steps 6 and 7 race the result
* against its neighbour. Steps 13 and 15 only carry the common mode to the new
* temperature. Tuning voltage codes: 0 vmid, 1 vmid - dvk, 2 vmid + dvk, 3 vlo,
* 4 vhi.
let steptemp = vector(20)*0 - 40
let steptemp[13] = 27
let steptemp[14] = 27
let steptemp[15] = 125
let steptemp[16] = 125
let steptemp[17] = 125
let steptemp[18] = 125
let steptemp[19] = 125
let stepvt = vector(20)*0
let stepvt[8]  = 3
let stepvt[9]  = 1
let stepvt[11] = 2
let stepvt[12] = 4
let stepvt[16] = 1
let stepvt[18] = 2
let stepvt[19] = 4

let s = 0
while s < 3
  let vsup = supplies[s]
  alterparam vdd = $&vsup
  let vnom[0] = vsup/2
  let code[0] = 0
  let f = vector(20)*0

  * ----------------------------------------------------------------------------
  * Runs
  * ----------------------------------------------------------------------------

  let step = 0
  while step < nsteps
    let bnow = chosen
    if step = 0
      let bnow = 16
    end
    if step > 0 and step < 6
      let bit = step - 1
      let bnow = code + bits[bit]
    end
    if step = 6
      let bnow = code
    end
    if step = 7
      let bnow = code + 1
      if code > 30
        let bnow = code - 1
      end
    end
    let kind = stepvt[step]
    let vset = vnom
    if kind = 1
      let vset = vnom - dvk
    end
    if kind = 2
      let vset = vnom + dvk
    end
    if kind = 3
      let vset = vlo
    end
    if kind = 4
      let vset = vhi
    end
    let tnow = steptemp[step]

    alterparam band = $&bnow
    alterparam vt = $&vset
    alterparam cmset = $&cmest
    reset
    option temp = $&tnow
    tran 6.4p $&tend 0 6.4p
    let t1 = -1
    let t2 = -1
    meas tran t1 when v(outp)=v(outn) rise=1 from=$&settle > /dev/null
    meas tran t2 when v(outp)=v(outn) rise=$&last from=$&settle > /dev/null
    let cmv = (v(outp) + v(outn))/2
    meas tran cmrun avg cmv from=$&settle to=$&tend > /dev/null
    if t2 > t1 and t1 > 0
      let fnow[0] = cycles/(t2-t1)
      let cmest[0] = cmrun
    else
      let fnow[0] = 0
      let fails[0] = fails + 1
    end
    if step = 0
      let vnom[0] = v(vmid)[0]
    end
    destroy all
    let f[step] = fnow

    * band search: a higher code is a lower frequency
    if step > 0 and step < 6
      if fnow > target
        let code[0] = bnow
      end
    end
    if step = 7
      let chosen[0] = code
      if abs(fnow - target) < abs(f[6] - target)
        let chosen[0] = bnow
      end
    end
    let step = step + 1
  end

  * ----------------------------------------------------------------------------
  * Figures of this supply
  * ----------------------------------------------------------------------------

  let tag = floor(vsup*100 + 0.5)
  if fails = 0
    let f_cold_ghz    = f[10]/1e9
    let f_room_ghz    = f[14]/1e9
    let f_hot_ghz     = f[17]/1e9
    let drift         = f[17] - f[10]
    let drift_mhz     = drift/1e6
    let kvco_cold     = (f[11] - f[9])/(2*dvk)
    let kvco_hot      = (f[18] - f[16])/(2*dvk)
    let drift_vt_mv   = -1000*drift/((kvco_cold + kvco_hot)/2)
    let tc_mv_per_k   = drift_vt_mv/(steptemp[17] - steptemp[10])
    let reach_cold_lo = (f[10] - f[8])/1e6
    let reach_cold_hi = (f[12] - f[10])/1e6
    let reach_hot_hi  = (f[19] - f[17])/1e6
    * upward reach left at 125 C after the drift, with the band chosen low
    let reach_margin  = reach_hot_hi + drift_mhz - select/1e6
    let tie_margin    = reach_hot_hi + drift_mhz - tie/1e6
    * the same at -40 C for a band chosen low at 125 C
    let cool_margin   = reach_cold_hi - drift_mhz - select/1e6
    let kvco_cold_mhz = kvco_cold/1e6
    let kvco_hot_mhz  = kvco_hot/1e6
    echo "band_$&tag = $&chosen"
    echo "vmid_v_$&tag = $&vnom"
    echo "f_cold_ghz_$&tag = $&f_cold_ghz"
    echo "f_room_ghz_$&tag = $&f_room_ghz"
    echo "f_hot_ghz_$&tag = $&f_hot_ghz"
    echo "drift_mhz_$&tag = $&drift_mhz"
    echo "kvco_cold_mhz_per_v_$&tag = $&kvco_cold_mhz"
    echo "kvco_hot_mhz_per_v_$&tag = $&kvco_hot_mhz"
    echo "drift_vtune_mv_$&tag = $&drift_vt_mv"
    echo "vmid_tc_mv_per_k_$&tag = $&tc_mv_per_k"
    echo "reach_cold_lo_mhz_$&tag = $&reach_cold_lo"
    echo "reach_cold_hi_mhz_$&tag = $&reach_cold_hi"
    echo "reach_hot_hi_mhz_$&tag = $&reach_hot_hi"
    echo "reach_margin_mhz_$&tag = $&reach_margin"
    echo "tie_margin_mhz_$&tag = $&tie_margin"
    echo "cool_margin_mhz_$&tag = $&cool_margin"
  end
  let s = s + 1
end

if fails > 0
  echo "vcodrift bench: $&fails measures failed, figures withheld"
end

.endc

.end
